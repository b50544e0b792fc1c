Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification and
working failing cases through it. Each finding below changed the plan. The last column names the
bench, row or test that covers the finding in this tree, or says that the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Item
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - At ss, -40 C and 1.62 V, Vtn + Vtp of standard devices is above VDD, so neither buffer input
       pair conducts for VCIN between about 0.52 V and 0.94 V, and a two-diode class-AB bias stack
       needs about 2.1 V.
     - Low-Vt input pairs and a low-Vt class-AB bias stack.
     - buffer_track prints the largest current that both input-pair tails carry at once, held above 0.5 uA at every corner by the project's row buffer_pair_overlap. bias_start runs at every corner (row bias_startup).
   * - R2
     - serious
     - Where both pairs conduct, the input gm doubles and a loop set to 60 deg on one pair drops to
       about 41 deg.
     - Tail-current steering holds the input gm within 15% over the range.
     - buffer_loop gives the worst phase margin over nine VCIN points at every corner (row buffer_phase_margin). buffer_track prints the input gm spread, which was within 15% without mismatch at every corner in design runs, but one ss mismatch sample reached 21.7%; that budget line is still open, and the sign-off run's mismatch samples are at tt only.
   * - R3
     - serious
     - At ss the standard-Vt Vc loads turn off above about 0.72 V, and 1 GHz needs a tuning gain
       above the budget.
     - Low-Vt Vc loads, a Vc window of 0.30 V to VDD-0.45 V, tuning gain up to 2 GHz/V, and a
       rebalanced mean-step budget.
     - step prints the searched Vc and the tuning gain at every corner, both inside the window and under 2 GHz/V (row mean_step).
   * - R4
     - serious
     - Resetting the ratioed low level (0.15 V to 0.3 V) to VSS lengthens the first period by 6% to
       8%, and a reset state other than F = 0 lets the first DTS0 edge race the prescaler reset.
     - Every node is held within 50 mV of its running level in state F = 0, stage 0 positive.
     - gate_on at every corner (row first_period). The first period runs from EN at half supply on the gro_core pin to the first rising zero crossing of P0 - N0, and the bench says so.
   * - R5
     - serious
     - The sampling window bounded D and t_p separately, so D moved out of its 100 ps window at ss
       and ff, and PA at F = 7 was taken only t_p before a prescaler change.
     - Six margins relative to t_p at every corner and mismatch sample, D built from the DTS and
       TSPC cell types, each nominal at the geometric middle of its window.
     - The sampler bench steps the stop event across F = 7 to 0 and F = 3 to 4 at every corner, and in two mismatch samples at tt (the project's rows sampler_margin, sampler_margin_mismatch and sampler_code). sampler_margin is open at ff (-0.015 LSB) and listed in signoff/pending. Mismatch at ss and ff is not run in CI.
   * - R6
     - serious
     - With the C-1 and CM-1 offsets, codes 1000 to 1023 need C = 32, so a 5-bit counter wraps and
       128.5 ns reads 4 with no OVF.
     - Six-bit counters that hold at 63, OVF at a decoded count of 32 or more, CODE saturated at
       1023.
     - Decode test (Icarus): intervals of 124 ns to 136 ns, 200 ns, 300 ns and 1 us, all passing.
   * - R7
     - minor
     - An invalid phase pattern decoded to the nearest valid state gives a corner-dependent error
       of up to 6 LSB.
     - A fixed table to the valid state of the same s0, with a status bit.
     - Decode test (Icarus): all eight invalid patterns, each with its status bit, all passing.
   * - R8
     - minor
     - A WIN low time shorter than the readout re-arms the logic and clears the counters before the
       decode, and the result is lost with no flag.
     - Counters cleared at readout, a WIN rising edge before the readout ignored and flagged.
     - Decode test (Icarus): back-to-back windows at the shortest low time and a short gap, all
       passing.
   * - R9
     - serious
     - A MOS decap on VC is depleted at one end of the Vc range, which triples the gate-on droop and
       moves the buffer's load pole.
     - The kit's MIM capacitor as the Vc decap.
     - The Vc decap in gro_core is the kit's MIM capacitor (about 4 pF). gate_on runs at each corner's searched Vc and buffer_loop over the whole Vc range. gate_on at both ends of the Vc window is not run yet.
   * - R10
     - serious
     - The bench costs left no margin in CI, and every run repeats the Vc search.
     - An in-process secant search of at most four trials, faults aimed at short benches, a cap of
       160 CPU-minutes.
     - Every bench prints its own CPU time (cpu_time_s), and the README keeps the table of measured times from the last CI run. The Vc search is an in-process secant of four trials with a quadratic fit, and the planted faults aim at buffer_loop.
   * - S1
     - serious
     - At ss a Q1 edge can reach the counters after the stop event, because HALT must still pass
       the logic's input buffer, the EN clear and the enable gates, giving a 32 LSB error.
     - The logic holds the counts together with the phase samples on the HALT edge itself, so
       the enable path no longer counts. The margin that remains (halt delay plus the HALT-to-hold
       clock delay under 16 LSB + t_p + the Q1 clock delay) needs routed delays.
     - Not built yet. The rule is in the logic's source and the case is listed in signoff/pending until the flow gives routed delays.
   * - S2
     - serious
     - DET reaches the ring through the logic and the EN driver, while WIN reaches the latches
       through only the sample clock buffer, so short intervals read 0 and long ones read low by a
       corner-dependent amount.
     - The sample clock is a single fast inverter, and the logic's DET-to-EN path is the only large difference left. A matched delay of WIN into the sampler is not built yet.
     - Still open. The convert bench prints latency_offset_lsb (code minus the DET-to-WIN interval) and the project's row latency_match is listed in signoff/pending.
