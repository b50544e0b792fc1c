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
     - buffer_loop gives the worst phase margin over nine VCIN points at every corner (row buffer_phase_margin). buffer_track prints the input gm spread (row buffer_gm_spread, 30 tt samples in sign-off); the mismatch sweep in doc/mismatch.rst holds it and the phase margin at tt, ss and ff over 100 samples a corner.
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
     - The sampler bench steps the stop event across F = 7 to 0 and F = 3 to 4 at every corner, and in two mismatch samples at tt (the project's rows sampler_margin, sampler_margin_mismatch and sampler_code). sampler_margin has been met at ff since the D path was rebuilt (S4). Mismatch at ss and ff is not run in CI; the mismatch sweep runs it (doc/mismatch.rst).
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
     - The convert windows read 3 LSB under their DET-to-WIN interval at tt, ss and ff, and with DET
       200 ps before WIN fell the code was 0 with no flag, because DET reached EN through the
       co-simulated logic while WIN reached the latches through one inverter.
     - start_stop puts both timing edges on transistors. DET and WIN pass identical input stages
       into identical set-only flip-flops. The stop copy drives the latch clocks through a
       replica of gro_core's EN drivers, and the start path carries a copy of a ring stage on
       VC, so its added delay is one LSB at every corner.
     - latency_residue (start_stop bench, every corner and two mismatch samples) and
       latency_match (convert, whose third window is 0.3 ns).
   * - S3
     - serious
     - The step bench with a 20 ps step read 125.44 ps at tt, against 124.96 ps at 5 ps, so the
       convert benches ran the ring 0.35 % slow.
     - Every bench whose figure is a time runs at a 5 ps maximum step. A tighter trtol at 20 ps
       did not help (125.40 ps), and 10 ps with trtol=1 read 125.06 ps.
     - The 125.4 ns conversion now reads 1003, exactly its interval, at tt (convert_long). The
       halving runs recorded in doc/timestep.rst, which scripts/halve_step repeats: the ring
       period, the first period and supply_step meet the rule; the DNL moves by 0.32 % of itself
       (0.0004 LSB; a second attempt from 2.5 ps gave no figure at 1.25 ps) and the sampling
       margins by 0.15 % to 0.20 % (three attempts down to 1.25 ps); the whole-circuit
       conversion has no halving run yet. All three are listed in signoff/pending.
   * - S4
     - serious
     - sampler_margin was -0.015 LSB at ff, because the D path's converter copy no longer matched
       the ring's converter.
     - D is built from copies of the cells in the t_p path (the ring's converter, the TSPC
       flip-flop with its twin as load, the output buffer), each loaded as the original, then a
       copy of a ring stage on VC loaded by MIM, and CKD has a sharp driver. The stage follows
       the part of t_p that Vc holds constant, which no inverter did: with four inverters in
       its place D - t_p moved from 1.1 LSB (ff) to 2.5 LSB (ss), and mismatch samples at ss
       and ff missed their 0.5 LSB windows (doc/failures.rst).
     - sampler_margin and sampler_margin_mismatch at every corner, and the sampler part of the
       mismatch sweep.
   * - S5
     - serious
     - Whole-circuit conversions of about 100 ns and 128 ns at ss stopped with a time step too
       small at a CLK edge after the readout.
     - The cause was in the bench: the logic's output bridges ramped over 50 ps while the
       co-simulation advances only on accepted steps, and the first source breakpoint after a
       logic output changed then failed. The same run stopped at tt once the step was 5 ps. The
       bridges now switch in 1 ps and the logic drivers, on transistors, shape the edges.
     - The convert bench at tt, ss and ff in sign-off, which failed this way at tt before the
       change. make convert ran convert and convert_long (9.3 ns to 125.4 ns) at tt, ss and ff
       without a stop, recorded in doc/convert.rst, but its convert_range bench stopped with a
       time step too small during a readout at every corner. With the whole-circuit benches at
       a 5.3 ps maximum step (doc/failures.rst) make convert ran all three benches at tt, ss
       and ff on commit 23b401a, recorded in doc/convert.rst.
   * - S6
     - serious
     - Sign-off runs mismatch at tt only, and one ss sample put the buffer's input gm spread at
       21.7 % against its 15 % budget.
     - make mismatch runs dnl, sampler, buffer_track and buffer_loop at tt, ss and ff with fixed
       seeds, and the gm spread and the mismatch phase margin are rows of their own. Its first
       run found the spread at 21.9 % at ss (25 of 100 samples over 15 %): the steering mirror
       is now 16 times the area, and the bench takes each pair's differential transconductance
       rather than one device's (doc/failures.rst).
     - buffer_gm_spread and buffer_phase_margin_mismatch in sign-off (tt samples), and the sweep
       in doc/mismatch.rst: buffer_track, buffer_loop and dnl met at tt, ss and ff; the sampler
       sweep is to be run again on the new PB delay (listed in signoff/pending).
   * - S7
     - serious
     - Matching CK to EN leaves the latch's sampling delay against the ring's first-transition
       delay, a residue that moves by about 0.75 LSB between corners.
     - The match is made at the sampling instant. A copy of the latch's StrongARM half as the
       start delay scaled by 1.49 at ss and 0.63 at ff, so a copy of a ring stage on VC was used.
     - latency_residue at every corner.
   * - S8
     - serious (open)
     - With t_p at 2.2 to 2.4 LSB at tt, 4 - t_p can fall under 0.5 LSB at ss.
     - The PB delay was rebuilt on a ring stage (S4). Without mismatch every margin holds at
       both temperature ends of every corner, the least at tt, 85 C (0.044 LSB, t_p 0.844 LSB).
       The mismatch sweep on the present circuit (30 samples at each of tt, ss and ff) left t_p
       at 0.750 LSB and 0.776 LSB against 0.8 LSB in ff samples 23 and 28, and ss sample 22
       without a figure, because its F0 latch decides 0.2 LSB later on a falling stage-0
       crossing than on a rising one, which the measurement's single range for a phase latch
       does not allow. The code error stayed at 1 LSB in every sample.
     - sampler_margin, sampler_code and their rows at tt, 85 C, and the sampler section of the
       mismatch sweep record; listed in signoff/pending.
   * - S9
     - serious
     - A DET echo 50 ps after WIN falls cleared EN before the latches sampled.
     - The start flip-flop is set-only (D = Q + WIN and ARM).
     - The sequence bench's echo case, and the start_stop bench.
   * - S10
     - serious
     - ARM made from WIN rising came 300 ps late, so a DET 150 ps after WIN rose started nothing
       while the logic recorded a hit.
     - ARM rises at the readout while WIN is low, and the hit flag comes from EN.
     - The sequence bench's early-DET case, and the decode test.
   * - S11
     - blocker
     - A stop copy cleared by HALT made HALT a pulse that the CLK synchroniser missed, and a
       start flip-flop that powered up set ran the ring into the counters.
     - The logic clears the stop copy with CLR at readout and after an ignored window, and both
       flip-flops clear on RST_N and on a power-on clear.
     - power_on_clear (start_stop forced set in three supply ramps, 20 ns to 1 ms), and the
       sequence bench's power-up and reset cases.
   * - S12
     - serious
     - At a fixed Vc the ring's period falls by 0.165 %/mV of VDD at tt, so a 1 mV supply step
       early in a conversion moves a full-scale code by about 1.7 LSB.
     - The decap returned to VDD was tried and not kept. A 2 mV step gave 3.08 LSB at full scale
       with the decap to VSS and 3.08 LSB with it to VDD at tt, because the buffer pulls Vc back
       within about 10 ns. The datasheet states the sensitivity and the supply noise that the
       IP needs.
     - supply_step_error (supply_step bench, every corner).
   * - T1
     - serious
     - The dnl bench fired the latches every period and stepped its samples by 1/8 LSB, so every
       figure carried a resolution of 0.125 LSB to 0.133 LSB, one ss mismatch sample left a 0.456
       LSB hole in the period and still counted, and the row was judged on tt samples whose worst
       (0.559 LSB at ss in the sweep) sat within one step of the limit. One stop a conversion, the
       same circuit read 0.731 LSB in ss sample 12, with one code's DNL at 0.29 LSB rms.
     - The dnl bench takes one stop a conversion from the held state in the first period that has
       settled and bisects all nine code boundaries of that period to 2.8 ps in one paused
       transient. It prints its resolution and fails a run with a boundary left unbracketed, a
       conversion started from another state or a latch read unresolved. The bisection then
       showed that the phase latches kept their last decision, that their bleeders' mismatch
       spread their sampling delays, and that the ring's alternating skew between stages moved
       their decisions; the latches and the ring's cross-coupled loads were mended (see the
       design failure log).
     - Rows dnl, dnl_corners, dnl_resolution and dnl_resolution_mismatch; make mismatch's dnl
       section, 30 samples a corner with one code's sigma and mean + 3 sigma, in the mismatch
       sweep record.
   * - T2
     - serious
     - Rows with samples are judged on tt samples only, so DNL and buffer tracking were never run
       at ss or ff in sign-off.
     - The rows dnl_corners and buffer_tracking_corners hold them at every corner without
       mismatch.
     - Those rows.
   * - T7
     - moderate
     - The drawn ring nets carried 16.84 fF (P1) to 18.43 fF (N0), a 9 % spread and about four
       times the device load that the cells were sized for.
     - gro_core is drawn in two facing rows, stages 0 and 1 in one and 3 and 2 in the other, so
       that each ring connection spans one stage and its phase_out, with every ring track of one
       length between its partner and a VSS shield. The ring nets extract at 11.9 fF to 12.1 fF,
       a spread of 1.8 %.
     - ``python3 -m measure.ring_nets`` on the netlist of ``signoff extract signoff/gro_core.toml
       gro_core``, recorded in the layout section of the datasheet.
   * - T3
     - serious
     - No bench reached slow-hot or fast-cold. At ss, 1.62 V, 85 C the first period was 2.92 % off
       on the extracted core against 3 %, the Vc search failed at tt and ff at -40 C, and the
       project's timing rows had never run at the temperature ends.
     - The Vc search keeps its trials where it can time them. After the ring's resizing for the
       fine DNL, the first period's worst is 2.37 % at ss, 85 C. Every block's shortest bench ran
       at -40 C and 85 C at tt, ss and ff (see Crossed corners). The temperature ends weaken the
       sampling margins (tt at 85 C has the least slack after ff) and move the latency residue
       (at ss, 85 C), so those rows also run where they are weakened. The Vc buffer's rows and bias
       start-up keep their worst figures at the locked corners, and keep their corners.
     - mean_step, first_period and power_on_clear at both ends of every corner;
       sampler_margin_hot, sampler_code_hot and latency_residue_hot.
   * - T4
     - serious
     - The power-on bench never forced a flip-flop set, so with the clear removed it gave 3
       failures of 6 checks, and the clear's amplitude on a slow ramp was bounded by nothing.
     - The bench pulls both flip-flops set through 1 kohm until the supply reaches 0.65 V, in a
       20 ns, a 10 us and a 1 ms ramp, and a force that does not take voids the run. POR must
       reach 90 % of the supply where the supply is 0.6 V or more. The 1 ms ramp showed that the
       old clear let go at 0.19 V to 0.85 V, because its diode carried only leakage, so the clear
       was redrawn with a bias on its diode that POR switches off (see the design failure log).
       With the clear removed, all 9 guarded checks fail at every corner and temperature end.
     - power_on_clear and its planted fault.
   * - T5
     - serious
     - The start and stop paths were said to match by construction, while DET passes two
       inverters and WIN one and a ring-stage copy tuned at three corners takes up the rest.
     - The datasheet states how the match is made, stage by stage and load by load. The residue
       is held at both temperature ends and across mismatch at ss and ff.
     - latency_residue, latency_residue_hot and latency_residue_mismatch, the temperature ends
       in doc/crossed_corners.rst, and the start_stop section of the mismatch sweep record (30
       samples at each of ss and ff).
   * - T6
     - serious
     - The datasheet said that the IP draws its running current only while it measures, but the
       held ring, the two ring-stage copies and the Vc buffer keep drawing current between
       conversions.
     - The convert bench takes the whole IP's supply current while armed and waiting for a
       window, and the datasheet states it. The two ring-stage copies stay on. Each one's output
       must sit low before its timed rise, and a low output draws its Vc load's current. With
       its tail off the output floats high, which would raise EN in start_stop and hold the PB
       latches' clock high in the sampler, so that they could precharge only within the PB delay
       after the stop.
     - idle_current (convert bench, every corner).
   * - T8
     - minor
     - The time-step rule asked 0.05 % of a 0.4 LSB margin, which is below the solver's scatter.
     - A figure in time must move by under 0.05 % when the step is halved, and a figure in LSB by
       under 0.005 LSB.
     - The time-step record in doc/timestep.rst.
   * - T9
     - serious (budget)
     - A fresh-clone CI took 56.7 min, with the three sequence runs starting 33 min in.
     - The project's own rows are listed longest bench first, so the long runs start early, and
       gro_core's sign-off runs beside didring's. Each bench's step is the longest that meets
       the time-step rule for its row figures. The step and gate_on benches search Vc on their
       own ring instead of a second copy, which had doubled the netlist, and a search trial
       lasts 3.5 ns instead of 4.5 ns. The temperature ends run only where they weaken a row.
     - The CPU table in the README, from a fresh-clone run.
   * - T10
     - minor
     - The datasheet promised power-up without RST_N, which fails on slow ramps at sf, 85 C, and a
       code equal to the truncated interval, which mismatch scales.
     - Both statements are narrowed.
     - The datasheet's wording, no bench.
