Design failures
===============

Each entry is a failure met while the first circuit was built, with its cause and the fix that
is now in the tree.

Vc buffer
---------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - At ss the bias settled in a second, nearly dead state (0.09 uA, VBP close to VBN).
     - The start-up pull-down MS3 drained VBP into VBN.
     - MS3's source goes to VSS.
   * - The PMOS cascodes sat in triode (10 mV across them) and the loop gain was only 60 dB to
       66 dB.
     - MQP2 dropped too much voltage.
     - MQP2 became a wider low-Vt device.
   * - At ff the output PMOS gate sat only about 0.3 V below VDD, and the gain at the ends of the
       range fell to 47 dB to 55 dB.
     - No headroom was left for MT and MC2.
     - Longer MT and cascodes, and an output PMOS narrowed from 200 um to 100 um.
   * - The N-pair gm was 35% above the P-pair gm.
     - The steered tail was mirrored 1:1.
     - The N-tail mirror ratio is 0.75.
   * - The offset sigma was 1.9 mV, a 3 sigma of 5.7 mV against 5 mV.
     - Input pairs and mirror too small for their mismatch.
     - Larger pairs and MT, giving a sigma of 1.36 mV.
   * - Enlarging the mirror MK to 12 um x 4.5 um for offset dropped the ff phase margin to 50 deg.
     - The gate pole of MK moved down.
     - MK back to 8 um x 3 um, and the Miller capacitors raised from 0.68 pF to 1.15 pF each.
   * - The DC sweep of the tracking bench needed gmin stepping at every point (107 s a sample).
     - ngspice's operating point with the kit's models under the HSPICE compatibility mode.
     - A slow transient ramp of 10 mV/us replaces the DC sweep.

Control logic
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A window of a few nanoseconds gave no result, and later results were shifted by one window.
     - The readout waited for WIN to be seen high by the CLK synchroniser, which misses a window
       shorter than a clock cycle.
     - WIN rising sets an asynchronous armed flag, and the readout follows the synchronised flags.
   * - After a short WIN gap the first result read the second window's phase (code 64 for 56).
     - The latches sample at every WIN falling edge, and the readout came after the ignored
       window had closed.
     - The logic holds the phase, prescaler samples and counts of the armed window on the first
       HALT edge.
   * - EN was unknown after reset in the decode test.
     - HALT was high from time zero, so the clear of the EN flip-flop never saw a rising edge in
       simulation.
     - The decode test raises HALT after time zero, as the sampler does at power-up.

Build
-----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ngspice's vlnggen wrote the co-simulation library as a hidden file named ``.so``.
     - vlnggen names the library after the first source ending in ``.v``, and the sources end in
       ``.sv``.
     - The Makefile renames the library to ``didring_ctrl.so``.
