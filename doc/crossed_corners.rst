Crossed corners
===============

The locked corners put slow transistors with cold, low supply and high R and C (ss), and fast
transistors with hot, high supply and low R and C (ff). The runs below take each block's shortest
bench to the other combinations that the specification's ranges allow, once and outside CI. The
blocks that are not drawn are schematics with estimated wire loads, and gro_core is the drawn and
extracted core.

Both temperature ends
---------------------

Every bench ran at -40 C and 85 C at the process, supply and R and C of each locked corner
(``signoff sim signoff/didring.toml BENCH --corner tt,ss,ff --at temp=-40,85``). ss at -40 C and
ff at 85 C are the locked corners themselves.

.. list-table::
   :header-rows: 1

   * - Bench (row)
     - tt, -40 C
     - tt, 85 C
     - ss, -40 C
     - ss, 85 C
     - ff, -40 C
     - ff, 85 C
   * - step (mean_step), ps
     - 124.99
     - 124.98
     - 124.98
     - 124.95
     - 125.00
     - 124.98
   * - gate_on (first_period), %
     - 0.32
     - 0.83
     - 0.94
     - 2.37
     - 1.77
     - 0.40
   * - sampler (sampler_margin), smallest slack in LSB
     - 0.502
     - 0.044
     - 0.236
     - 0.739
     - 0.109
     - 0.060
   * - sampler, t_p in LSB (at least 0.8)
     - 1.302
     - 0.844
     - 1.510
     - 1.539
     - 0.909
     - 0.860
   * - sampler (sampler_code), LSB
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - start_stop (latency_residue), LSB
     - +0.249
     - +0.246
     - +0.196
     - +0.214
     - +0.047
     - +0.069
   * - buffer_loop (buffer_phase_margin), deg
     - 64.8
     - 65.4
     - 67.0
     - 67.5
     - 61.5
     - 61.5
   * - buffer_track (buffer_tracking_corners), mV
     - 0.37
     - 0.56
     - 0.42
     - 0.55
     - 0.31
     - 0.69
   * - buffer_track (buffer_pair_overlap), uA
     - 3.58
     - 4.95
     - 2.97
     - 4.20
     - 4.41
     - 6.16
   * - bias_start (bias_startup), us
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - power_on (power_on_clear), failures
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The step and gate_on figures are from the CI run of commit 1d71be3, whose ring, core and buffer
are those of this tree. The sampler's are from the sampler section of the mismatch sweep, at its
5 ps step (commit 5ce1065), and start_stop's and the buffer's from runs of commit 3535f68
(start_stop at its former 4.87 ps step, which moves the residue by about 0.001 LSB). The power-on
figures are from commit 072fc99, where the clear lets go at 1.42 V to 1.48 V at -40 C and at
0.86 V to 0.89 V at 85 C on the slow ramps.

Nothing failed. The temperature ends do weaken two of the project's timing rows. At tt, 85 C the
sampling slack falls from 0.46 LSB at 27 C to 0.044 LSB, because t_p shortens, and at ss, 85 C
the latency residue is 0.02 LSB further from zero than at ss, -40 C. Sign-off therefore runs the
sampler at tt, 85 C (rows sampler_margin_hot and sampler_code_hot) and start_stop at ss, 85 C
(row latency_residue_hot) besides the locked corners. The other ends leave these figures
better than the locked corners do, or move them by under 0.01 LSB, and are not run again in
sign-off. power_on_clear runs at both ends of every corner, because its release level moves by
about 0.6 V between them. The buffer's figures and bias start-up keep their worst at the locked
corners.

Supply and R and C crossings
----------------------------

A configuration that includes signoff/didring.toml adds four corners (bench/crossed_corners.toml):

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - R and C
   * - ss_hv
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_lv
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_lowrc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_highrc
     - ff
     - 1.98 V
     - 85 C
     - high

Each bench ran at the four on commit d366023, with ``--at temp=-40`` at ss_hv and ss_lowrc and
``--at temp=85`` at ff_lv and ff_highrc for the rows that run at both temperature ends.

.. list-table::
   :header-rows: 1

   * - Bench (row)
     - ss_hv
     - ff_lv
     - ss_lowrc
     - ff_highrc
   * - gate_on (first_period), %
     - 0.25
     - 0.59
     - 0.93
     - 0.39
   * - buffer_loop (buffer_phase_margin), deg
     - 67.4
     - 60.9
     - 61.6
     - 68.0
   * - bias_start (bias_startup), us
     - 0
     - 0
     - 0
     - 0
   * - power_on (power_on_clear), failures
     - 0
     - 0
     - 0
     - 0
   * - sampler (sampler_margin), LSB
     - 0.466
     - 0.451
     - 0.733
     - 0.052
   * - sampler (sampler_code), LSB
     - 1
     - 1
     - 1
     - 1
   * - start_stop (latency_residue), LSB
     - +0.253
     - +0.247
     - +0.197
     - +0.069

Nothing failed at the crossings either. The prescaler has no bench of its own and was exercised
through the sampler bench. The whole circuit last ran at these corners on commit 1f6e5ed, before
the ring and latches were resized for the fine DNL: convert met every code within 1 LSB of its
ring steps at all four, and the sequence bench gave no wrong or unflagged result at ss_hv and
ff_lv. It has not been run at them on this circuit.
