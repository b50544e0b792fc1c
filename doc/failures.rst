Design failures
===============

Each entry is a failure met while the circuit was built, with its cause and the fix that is now in
the tree.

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
   * - In the mismatch sweep the input gm spread reached 21.9 % at ss (25 of 100 samples over
       15 %; nominal 12.2 %), at commit d6a4709.
     - Two causes. The steering mirror MSD:MTN (8 um x 2 um and 6 um x 2 um) sets the N pair's
       tail against the P pair's, and its mismatch moved that ratio by up to 4.4 %; at l = 2 um
       its ratio also ran low at ss. And the bench took the gm of one device of each pair, which
       moves to first order with the pair's current split (set by the mismatch of the folded
       stage), while a pair's transconductance to a differential input, 2 gm1 gm2/(gm1 + gm2),
       moves only to second order.
     - MSD and MTN are 32 um x 8 um and 24 um x 8 um, and buffer_track takes each pair's
       2 gm1 gm2/(gm1 + gm2). In design runs of 20 samples a corner the worst spread fell to
       8.1 % (ss), 8.8 % (tt) and 11.1 % (ff), with a standard deviation near 0.5 %; with the
       new bench alone the ss spread stayed at 12.8 % nominal and 14.8 % worst, and with the
       new mirror alone the ss samples still reached 14.6 %. Phase margin 61.5 deg worst.

Ring core
---------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With all four tails gated, the low nodes floated up by 0.25 V in the hold, and the first
       period ran 4.7% long.
     - The clamps released before the tails engaged, and the EN driver was heavily loaded.
     - The tails of stages 0, 2 and 3 stay on, and only stage 1 is gated.
   * - The ring never started from one search trial at 0.99 V at tt.
     - The gated stage 1 had a second DC solution, with both outputs of stage 0 high joining P1
       to N1 through its pair.
     - A half-strength clamp on N0, checked from a forced common-mode start at every corner
       across the Vc window.
   * - The 1 ns Vc at ff was 1.65 V, above the 1.53 V end of the window.
     - The fixed pull-ups alone nearly reached 1 GHz at ff.
     - Triode devices at 1 um length, a narrower cross-coupled pair and Vc loads of 1.75 um.
   * - Phase steps alternated between 130 ps and 120 ps.
     - The P-side clamp's inner node carried about 2 fF more than the N side's.
     - Identical node-facing clamp devices, with the N clamp weakened by a series device
       underneath.
   * - At ss the first period was 3.06% long.
     - ss gate delay in the EN drivers and extra load on ENB.
     - Less load on ENB and stronger driver devices.
   * - A search from one distant point left a 0.25% period error at ff.
     - A secant from far away overshoots on the curved tuning law.
     - A bracketing fourth trial and a quadratic fit through the last three.
   * - The DNL vernier bunched its samples, and at ss left 27 of 128 latch outputs stale.
     - A fixed WIN period missed the period moved by mismatch, and half-period WIN left too
       little time to resolve.
     - The run measures its own period first, and samples once per period plus 1/64 with WIN
       low for 0.35 ns.
   * - Codes near boundaries swapped by about 6 ps in the DNL bench.
     - Latch kickback slows the ring by about 1.2% under repeated sampling.
     - A code density weighted by each sample's phase cell.
   * - The drawn ring could not reach 1 GHz at ss, and the searched Vc at tt fell to 0.25 V, below
       the 0.30 V end of the window.
     - The drawn wiring puts 17 fF to 18 fF on each ring net, against the 4 fF that the cells
       were sized for.
     - Vc loads widened from 1.75 um to 3.5 um, chosen from step runs at ss with 20 fF on each ring
       net (2.6 um gave 0.226 V, every device 1.5 times wider gave 0.190 V, 3.5 um gave 0.368 V).
   * - After the resize the first period was 4.05 % long at ss on the extracted core.
     - The EN drivers took about 62 ps at ss before stage 1's response from the held state.
     - XE2 and XE3 widened to 56 um and 48 um, and XE1 and XE4 narrowed to 1 um to keep the EN
       pin's load down.
   * - The first drawn channel gave 38 fF to 40 fF on each ring net.
     - Each tap ran the full height of the row beside other ring tracks 0.18 um away.
     - The channel runs over the middle of the row with a VSS shield beside every ring track.
   * - Layout checks failed on ring nets shorted to VDD, met1 and met3 spacing, a met2 notch, an
       NMOS more than 15 um from a substrate tap, and one MIM top plate left open.
     - Band heights computed without the tracks, pads too close on thin straps, a strap that no
       longer reached VC after the driver grew.
     - Heights computed with the tracks, pad fill between close pads, a second substrate tap rail,
       and a met4 strap spanning both MIM rows.
   * - The DNL bench fired the latches every period and stepped its samples by 1/8 LSB, so every
       figure it gave had a resolution of 0.125 LSB to 0.133 LSB and one ss mismatch sample left a
       0.456 LSB hole in the period that still counted. Taken one stop a conversion, with each
       code boundary bisected, the same circuit read 0.731 LSB in ss sample 12.
     - Latches that fire every period slow the ring by about 1.2 %, more than a finer vernier step,
       and a sample's phase was taken from crossings that its own kick had moved.
     - The dnl bench now takes one stop a conversion from the held state and bisects the nine code
       boundaries of one settled period to 2.8 ps, in one transient that pauses after each
       conversion. It prints the widest bracket as its resolution (row dnl_resolution, 0.03 LSB at
       most) and fails a run that leaves a boundary unbracketed, starts a conversion from another
       state, or reads a latch that has not resolved.
   * - In ss mismatch samples the fine codes alternated long and short by up to 0.35 LSB, stages 0
       and 2 against stages 1 and 3, while the ring's own crossings in the same samples alternated
       by about 0.1 LSB. At ss the nominal ring also took five periods after the start to settle
       its code widths to 0.005 LSB a period.
     - Each stage passed the skew between its P and N edges on to the next stage with a gain near
       -1 at ss, so a small mismatch set up an alternating skew. In ss sample 4 the pairs of stages
       0 and 2 crossed near 1.19 V and those of 1 and 3 near 0.67 V, against 0.93 V for every stage
       nominally. The phase latches decide on the common mode of the crossing as well as on its
       time: with the latches' own mismatch switched off, their sampling delay still alternated
       by 32 ps between stages in ss sample 1.
     - The cross-coupled loads were widened from 0.6 um to 2.4 um, which ties the two edges of a
       stage together. In a copy of ss sample 4 the two crossing levels came to 0.80 V and 1.08 V;
       in the dnl bench the worst of six ss samples fell to 0.084 LSB (one code's sigma 0.041
       LSB), from 0.28 LSB in the four samples that had finished before, and the ring settles
       within its second period at ss. Vc at ss fell
       from 0.43 V to 0.38 V.
   * - A differential preamplifier ahead of each phase latch, tried so that the latch would see a
       fixed common mode, kept the same alternation in ss mismatch samples.
     - Its delay followed the input common mode, from 52 ps at 1.19 V to 104 ps at 0.66 V (ss
       sample 4), because its tail current does; low-Vt inputs made the range 27 ps to 89 ps.
     - Not kept. The ring was mended instead, as above.
   * - In the start_stop bench at ss the ring's first steps came out of Johnson order.
     - The conversions were 4 ns apart, and with XE1 at 1 um the hold takes about 3 ns to
       re-engage at ss.
     - The bench's conversions are 7 ns apart. In use the WIN low time is at least 34 ns.

Sources of the fine-code DNL spread
-----------------------------------

The spread of the fine codes over mismatch was split by switching the mismatch of one device
group on at a time, with the same 30 seeds at each corner (``scripts/dnl_groups.py``). The first
table is the ring alone: code widths from the crossings of each stage's P and N in a free run of
the extracted core as it stood before the cross-coupled loads were widened, loaded by its
prescaler and sampler. Each entry is one code's DNL sigma (the rms over the eight codes of each
code's standard deviation) and the group's share of the total variance. The shares add up to
more than 100 % at ss because the pair's and the Vc loads' skews add to each other there.

.. list-table::
   :header-rows: 1

   * - Mismatch switched on
     - ss
     - tt
     - ff
   * - Every device
     - 0.041 LSB
     - 0.021 LSB
     - 0.015 LSB
   * - Input pair
     - 0.034 LSB, 70 %
     - 0.017 LSB, 65 %
     - 0.013 LSB, 69 %
   * - Vc loads
     - 0.026 LSB, 40 %
     - 0.011 LSB, 29 %
     - 0.007 LSB, 20 %
   * - Cross-coupled loads
     - 0.003 LSB, 0.5 %
     - 0.004 LSB, 3 %
     - 0.004 LSB, 5 %
   * - phase_out clamps
     - 0.003 LSB, 0.6 %
     - 0.002 LSB, 0.7 %
     - 0.002 LSB, 2 %
   * - Triode devices, gating switch, converters
     - 0.002 LSB or less each
     - 0.001 LSB or less each
     - 0.001 LSB or less each
   * - EN drivers, phase latches, prescaler, the rest of the core
     - under 0.0001 LSB
     - under 0.0001 LSB
     - under 0.0001 LSB

The ring's own crossings therefore stayed well inside the budget of 0.15 LSB a code. The codes
that the latches took did not: in ss sample 1 the phase latches' sampling delays spread by 57 ps
with only their own mismatch switched on (the bleeders carried all of it, see the sampler
entries), and by 32 ps between stages with only the ring's mismatch switched on, because the
latches' decision followed the common mode at which each stage's pair crossed. That common mode
alternated from stage to stage with the skew described in the ring entries above, which is also
why the worst samples alternated long and short codes with stages 0 and 2 slow and 1 and 3 fast.
With 1 um bleeders and 2.4 um cross-coupled loads the dnl bench gives the spread recorded in the
mismatch sweep record.

Sampler and prescaler
---------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A TSPC stage drew 387 uA while CLK was low.
     - Its y-node reset fought the clocked precharge.
     - A CLK-gated device in series with the reset.
   * - In the mismatch sweep (commit 108f404, stopped unfinished: 30 tt, 17 ss and 13 ff samples
       done), the sampling margins missed their 0.5 LSB windows in 7 samples: at ff PB's margin
       at F = 0 in samples 1, 5, 9, 12 and 13 (0.32 LSB worst, slack -0.18 LSB); at ss PB's at
       F = 3 in sample 8 (0.33 LSB) and PA's at F = 4 in sample 26 (0.39 LSB). Nine ss samples
       decoded a code 2 LSB from the ring steps against at most 1. The tt samples, and every run
       without mismatch, met every row (smallest slack 0.21 LSB at tt, 0.15 LSB at ff).
     - Rerunning the failing samples with mismatch switched off block by block showed two
       causes. At ff the circuit hardly moved: gro_core's and the prescaler's mismatch shifted
       t_p by only 0.03 LSB to 0.05 LSB, but the stops near one prescaler change of one direction
       lie about 0.68 LSB apart, so the shift moved one stop across the PB latches' decision and
       the measured PB window by 0.4 LSB (ff sample 13: 0.69 LSB with mismatch in the sampler
       alone, 0.32 LSB with mismatch everywhere but the sampler). What failed was the 0.15 LSB
       of slack left without mismatch. At ss D - t_p was too long (PB at F = 3), because D - t_p
       was four square-edge inverters, whose delay in LSB doubles from ff to ss, while part of
       t_p is the ring's edge, which Vc holds. In ss sample 26 the PA margin lost about 0.3 LSB
       to gro_core's mismatch (t_p longer) and 0.43 LSB to the same stop spacing. The code
       errors: nearly every stop of every ss run decodes one step more than the ring steps
       before the stop plus the start latency, because in this bench the latches' sampling
       latency exceeds the ring's start latency by 0.81 LSB to 0.95 LSB (the bench clocks the
       latches from WIN through one inverter and starts the ring from an ideal EN), and
       gro_core's mismatch spreads the phase latches' sampling instants against the ring's
       crossings by up to 0.42 LSB, so a stop just before a ring step decodes two more.
     - The four inverters of D are replaced by a copy of a ring stage on VC, loaded by 28 fF of MIM
       on each side, whose delay in LSB changes by only 1.2 times from ff to ss; Q1B, Q2B and their
       copy in D are 1/2 um instead of the minimum, and a minimum inverter loads CKAB. The seven
       failing samples then meet every margin (smallest slack 0.10 LSB, ff sample 12; ss sample 26
       0.44 LSB; ss sample 8 0.42 LSB), and so do tt, ss and ff without mismatch (0.40, 0.72 and
       0.15 LSB), in ``signoff sim`` runs of the sampler bench and in the sweep's decks of the seven
       samples with the new sampler put in (same seeds). The copy draws its Vc load's current at all
       times, about 0.24 mA. ss sample 8 now decodes a code 2 LSB from the ring steps (it read 1
       before, and sample 26 went from 2 to 1); the bench's latency reference is unchanged. The
       sweep has not yet been rerun on this circuit, so sampler_margin_mismatch and sampler_code
       stay open for ss and ff in it, listed in signoff/pending. Tried and dropped on the way: two
       unloaded stages (the second is 2.8 times slower at ss than at ff), one unloaded stage (D too
       short, about 0.24 LSB at ff), loads of 18 fF and 36 fF (D - t_p 1.82/1.32 and 2.46/1.85 LSB
       at ss/ff, bracketing 28 fF), 4 fF and 8 fF on CKAB (PA too late at ff), and a larger Q1B
       alone (direction skew 0.75 against 0.81 LSB in ss sample 26).
   * - The sampling margins miss the time-step rule (halving the step must move a figure by
       under 0.05 %), after three attempts: 10 ps to 5 ps moved the smallest margin from
       0.189 LSB to 0.146 LSB (schematic core); 5 ps to 2.5 ps from 0.4025 LSB to 0.4017 LSB
       (0.20 %); 2.5 ps to 1.25 ps from 0.4023 LSB to 0.4017 LSB (0.15 %).
     - A margin is the distance between two latch decisions, each timed to about 0.1 ps by the
       solver; 0.05 % of a 0.4 LSB margin is 0.025 ps.
     - None. The bench runs at 10 ps, where the margin is 0.0048 LSB above the 2.5 ps figure,
       and the row stays in signoff/pending with the best figure, 0.15 % at 2.5 ps.
   * - The D-path converter copy drew up to 200 uA.
     - N was high while WIN was high, so the converter conducted all the time.
     - Inputs swapped so that N is low while WIN is high, and a footer opened by HALT.
   * - The SR latches sat metastable at the operating point.
     - The bench started with WIN high.
     - The bench starts with WIN low.
   * - The sampling delay of the phase latches was 1.3 LSB.
     - The first clock inverter gave a 75 ps edge.
     - One skewed inverter drives the sample clock, giving about 0.8 LSB.
   * - HALT came before the PB outputs (margin -1.3 LSB).
     - The SR latch and output inverter lagged the decision by 100 ps to 130 ps.
     - A longer halt chain and wider NAND PMOS.
   * - D - t_p reached -0.1 LSB at ff, then 4 + t_p - D reached 0.46 LSB at ss.
     - Part of t_p is the ring converter's slope-limited delay, which does not track gate delay.
     - D re-centred by its inverter count and last inverter size.
   * - 4 - t_p was about 0.7 LSB at ss.
     - t_p is long (2.2 LSB to 2.4 LSB at tt) because of the ring converter.
     - The PA latches are clocked two inverters after the phase latches.
   * - The smallest sampling margin is -0.015 LSB at ff, where D - t_p reads 0.485 LSB.
     - D is plain gate delay, while the ring converter's part of t_p stays nearly constant in LSB,
       and the bench reports the lower end of a bracket about 0.5 LSB wide.
     - Narrowing the last D inverter from 0.7 um to 0.55 um did not move the ff figure (0.484
       LSB). The later rebuild of the D path, below, fixed it.
   * - The vernier of the sampler bench did not cover the period, and PA1 and PB1 were never
       bounded.
     - Stops kick the ring and lengthen its period, and the second train kept the same prescaler
       bit.
     - The period is measured under stops, and the second train is offset by half a step.
   * - sampler_margin was -0.215 LSB at ss (4 + t_p - D at 0.285 LSB) and -0.015 LSB at ff.
     - CKD came from a small inverter that also clocked the halt copy, and its slow edge at ss put
       the PB latches' sampling about 0.7 LSB after the clock crossing.
     - A 1.5/4 CKD driver, and the D path built from copies of the t_p path (the ring's converter,
       the TSPC flip-flop with its twin as load, the output buffer), each loaded as the original.
   * - A converter copy fed by RC-shaped ring-like edges slowed 2.2 times from ff to ss, against
       1.6 times for the ring's converter.
     - The resistors and MIM capacitors follow the corner, while Vc holds the ring's slopes.
     - Square edges into the copy. No copy without VC follows the constant-time share of t_p.
   * - A held stop drew 80 uA.
     - The logic-pin dummy on the buffer copy had its ports swapped and fought the node.
     - Port order corrected.
   * - The sampler measurement failed at ss with no sampling delay that agreed with every stop.
     - The PA and PB latches compare Q with the slower Q1B, so their sampling delay differs by 0.4
       LSB to 0.6 LSB between rising and falling changes.
     - A separate range for each direction.
   * - In the dnl bench, which bisects the stop of one conversion at a time, stops at the same
       time read different codes. Pairs of conversions (one that sets the latch, then a test at
       a fixed stop) showed that a phase latch repeated its previous decision whenever the clock
       came within about 20 ps to 50 ps before the ring's crossing at tt: after a 0 it read 0 and
       after a 1 it read 1.
     - Two causes. The ring's inputs swing rail to rail and often cross while the latch
       evaluates; once one input had fallen, that side of the StrongARM had no path to the tail,
       and the latch could stall half-resolved (outn 1.3 V, outp 0.84 V) until the next
       precharge, so the SR latch kept its last state. And the SR latch hung directly on outn and
       outp loaded them by the state it held while they were still within a few hundred
       millivolts of each other, which favoured the last decision.
     - A bleeder from each drain node to the tail, so that both sides can always regenerate,
       and equal inverters between outn, outp and a NOR SR latch. Pairs of conversions then read
       the same bit after a 0 and after a 1 at every stop tried (clock 10 ps to 40 ps before the
       crossing).
   * - With minimum bleeders (0.42 um by 0.15 um) the phase latches' sampling delays spread by up
       to 57 ps from latch to latch in an ss sample with only the latches' mismatch switched on.
     - The bleeders carry current through the whole slow evaluation at ss, so their mismatch acts
       as an offset over a long integration. Switching the latches' device groups on one at a time
       gave the bleeders the whole spread; the input pair moved the delays by about 3 ps, the NMOS
       of the regenerating pair by about 9 ps and its PMOS by about 1 ps.
     - Bleeders 1 um long, which cut the spread to 10 ps. With the buffered SR latches the PB
       outputs settle later, so two inverters were added to the halt chain (halt margin 0.88 LSB
       at ff, from 0.54 LSB; halt delay 10.9 LSB at ss). The latches decide about 35 ps earlier
       against the ring's crossing than before the bleeders, which moved the latency residue to
       0.25, 0.20 and 0.07 LSB at tt, ss and ff (from -0.06, -0.11 and -0.05 LSB) and left t_p
       at ff 0.04 LSB above its 0.8 LSB bound.
   * - In the mismatch sweep, t_p fell to 0.750 LSB and 0.776 LSB against its 0.8 LSB bound in ff
       samples 23 and 28 of 30; at tt, 85 C it is 0.844 LSB without mismatch.
     - t_p is shortest where the prescaler's converter and flip-flop are fastest against the
       ring's Vc-held period, at ff and at 85 C, and the bleeders left it 0.06 LSB above its
       bound at ff. The figure is taken at the ends of sampling-delay ranges 0.4 LSB to 0.6 LSB
       wide, so it is a lower bound.
     - Not mended (signoff/pending). PA's clock could move earlier, which pa_f4's 2.4 LSB at ff
       allows, but pa_f4 at ss (1.28 LSB) and its ss samples must be held at the same time.

Start and stop
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - EN and CK came out as short pulses instead of holding.
     - The power-on clear used an NMOS diode, and body effect left its detect node at 0.65 V, so
       the clear never let go.
     - A PMOS diode.
   * - CK was 35 ps late.
     - The CK driver's first stage drove three times the load of the EN path's.
     - That stage scaled by three, and Q padded to the same load.
   * - With no start delay the latency residue was -0.92, -0.97 and -0.90 LSB at tt, ss and ff.
     - The two paths differed by only 14 ps, so the one LSB of start delay was missing.
     - A start delay.
   * - A start delay copied from the phase latch's StrongARM half gave +0.07, +0.52 and -0.27 LSB.
     - Gate delays scale with the corner while the LSB is held by Vc.
     - A copy of a ring stage on VC as the start delay.
   * - The power-on clear let go at 1.59 V at tt and 1.55 V at ss, and a low-Vt diode never
       asserted it.
     - The diode's threshold sat too close to the supply.
     - A short-L standard PMOS diode and a smaller capacitor.
   * - The latency residue reached 0.47 LSB at ss against its 0.5 LSB limit (0.29 LSB at tt).
     - The CK path's replica of gro_core's EN drivers still had the sizes of the first EN
       drivers (6, 18, 36 and 6 um) after gro_core's own grew to 1, 56, 48 and 1 um, so the two
       paths no longer matched by construction.
     - The replica is gro_core's EN drivers with every width times three, as CK carries about
       three times ENI's load. The residue is -0.06, -0.11 and -0.05 LSB at tt, ss and ff
       (``signoff sim signoff/didring.toml start_stop`` on the sampler with its new PB delay).
   * - With the CK replica at gro_core's sizes, power_on_clear failed at tt, ss and ff: at ss CK
       had not yet risen 0.4 ns after WIN fell, and at tt it was still at 1.18 V 1.5 ns after
       RST_N fell.
     - The bench read CK sooner than the stop path's latency, which now matches the start path's
       (0.58 ns at ss), and the replica lets CK go through its 3 um hold-release device, as
       gro_core's 1 um device lets ENI go.
     - The bench reads CK 1.4 ns after WIN falls and EN and CK 5 ns after RST_N falls, well
       inside the four CLK cycles before the next window; 0 failures at tt, ss and ff, and the
       planted clear fault still gives 3 failures at every corner.
   * - With both flip-flops forced set in the ramp, the power-on clear left them set after a 1 ms
       supply ramp. It let go at 0.41 V at tt, and at 0.19 V to 0.85 V over the corner ends at
       -40 C and 85 C (0.45 V to 0.66 V on the 10 us ramp at 85 C).
     - The diode carried only the ramp's charging current (about 90 pA for 1 ms) and the off
       device's leakage, so its drop all but vanished on a slow ramp, most of all at 85 C.
     - POR holds a bias on the diode through two 20 um LVT NMOS until it lets go, and an LVT NMOS
       threshold replaces the inverter's share of VDD, so the clear lets go at 0.86 V (ff, 85 C) to
       1.47 V (ss, -40 C) on the 1 ms ramp, and the bias is off afterwards. Each stage leans toward
       POR high, because at 85 C the detect node otherwise rose with its leakage before POR did.
       Once POR has let go, the clear and its two NOR gates draw 3 nA at ss, -40 C and 0.17 uA at
       ff, 85 C (0.2 nA and 4 nA before), most of it in the detector's short PMOS.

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
   * - A window opening 25 ns after the previous one closed was lost with no flag.
     - ARM rose with the readout while CLR was still clearing the hit flag, the taken flag and the
       counters.
     - ARM rises one CLK cycle after the clear, so such a window is ignored and sets SHORT_GAP.
   * - After RST_N was released in an open window, the logic armed at once.
     - WIN's synchroniser reset to low, so the first look at WIN was stale.
     - The synchroniser resets high, and arming waits until WIN is seen low.

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every measurement of the first convert run failed.
     - The supply value was read as a control vector, but it is a netlist parameter.
     - The bench measures the supply node at 5 ns and takes half of it as the threshold.
   * - The convert bench at ss stopped with a time step too small at the very end of the run.
     - The end of the run (110 ns) fell exactly on the start of a CLK edge.
     - The runs end off the CLK edges (111 ns and 185.5 ns), and the include says why.
   * - The convert, convert_long and sampler benches failed with no vector search_vdd.
     - The Vc search include stopped placing its own ring copy, and those benches still relied on it.
     - Each bench that drives Vc through the buffer places the mismatch-free copy itself.
   * - ``make convert`` stopped with an error although both conversion rows were met.
     - ``signoff sim`` exits non-zero when any row of the bench misses, the open latency row included.
     - The target is judged by the two conversion rows that signoff prints.
   * - Every whole-circuit conversion stopped with a time step too small at the first breakpoint
       after a logic output changed, at tt too, once the maximum step was 5 ps.
     - The logic's output bridges ramped over 50 ps. Runs without the co-simulation, or with a
       different breakpoint source, showed that the failure follows the bridges' ramps; minbreak,
       Gear integration and rshunt did not help.
     - The bridges switch in 1 ps and the logic drivers, on transistors, make the edges.
   * - The first convert window gave no result.
     - It opened before the logic had armed after RST_N.
     - The first window opens at 50 ns.
   * - The Vc search spent half of each run in a powered-down copy of the ring.
     - The copy must sit in the same run as the bench.
     - The supply-step bench searches on its own ring, with Vc held through 1 ohm during the
       search and 1 Tohm after it (205 s instead of 532 s, with the same code error). The other
       benches still carry the copy.
   * - The start_stop bench at ss stopped with a time step too small at a WIN corner at 31 ns, with
       no co-simulation in the run.
     - Not fully explained. The 5 ps maximum step divides the 50 ps grid of the source corners;
       the failure moved when the step changed (a convert run with 4 ps failed at 14 ns instead
       of 30 ns), more Newton iterations did not help, and it did not occur at 4.87 ps.
     - A maximum step of 4.87 ps in that bench.
   * - convert_range (64.3 ns and 100.7 ns windows, run only by make convert) stopped with a time
       step too small at 282.3 ns at tt, ss and ff, 24.6 ns after its second stop, during the
       readout; the trouble node named was inside vc_buffer. Its first run, on a loaded
       machine, had passed the bench's 60-minute limit instead.
     - The readout's logic outputs change exactly on an accepted time point: the input bridge
       posts CLK at the 5 ps step where it sees the crossing, and the bridges' 100 ps and the
       logic's 200 ps are whole steps. The step out of that point was cut to ngspice's smallest
       step, 1e-11 of the maximum step or 5e-23 s, and failed there (last step 6.25e-24 s).
       The first readout, at 138.3 ns, met the same coincidence and passed. From 2^-22 s
       (238.4 ns) on, neighbouring times in double precision lie 5.29e-23 s apart, more than the
       smallest step, and both readouts run there at 5 ps failed: convert's 9.3 ns window moved
       160 ns later stopped the same way at 242.3 ns. The sequence bench, whose 10 ps step gives
       a smallest step of 1e-22 s, reads out up to 320 ns without a stop. A 5.25 ps step, whose
       smallest step is still under the spacing, also passed: the outputs then change inside a
       step, which ngspice cuts to meet them. So the stop needs both the coincidence and a
       smallest step under the spacing; how ngspice then fails inside the step was not traced.
       The named node, the source of MQK in vc_buffer, was the same in both failures, and
       nothing in the buffer moves at that instant.
     - convert.inc takes the maximum step from the deck, and convert, convert_long and
       convert_range use 5.3 ps, which removes both conditions (smallest step 5.3e-23 s, and
       100 ps is not a whole number of steps). The step bench read 124.973 ps at 5 ps and
       124.975 ps at 5.3 ps. convert_range then gave codes 514 and 805 at tt, 513 and 804 at
       ss, 514 and 806 at ff for 514 LSB and 805 LSB. The halving run of convert at 2.5 ps had
       stopped the same way at 122.3 ns (past 2^-23 s the spacing is 2.65e-23 s, over the
       2.5e-23 s smallest step), so the halving pair is now 5.3 ps and 2.65 ps.
   * - The full-scale conversion gave no value in a sign-off run.
     - With the extracted core and a 5 ps step it takes about 24 CPU-minutes, and on a loaded
       machine it passed the bench's 30-minute limit.
     - The limit is 120 minutes for convert_long and 60 minutes for convert.
   * - The start_stop bench gave no value at ss in a fresh-clone run of ``.ci/run``: HALT came
       1.76 ns after WIN fell, after the bench read the latches at 1.7 ns.
     - The halt chain had been lengthened by two inverters for the buffered phase latches, and the
       bench's readout was still timed for the shorter chain.
     - The bench's readout (ARM rising, CLR) is 2.8 ns after the stop and the latches are read at
       2.7 ns; the measurement's tests hold a HALT at 1.8 ns and fail one at 2.75 ns. Latency
       residue at ss +0.20 LSB on commit bb6c3dc.
   * - The power-on bench passed 3 of its 6 idle checks with the clear removed.
     - Nothing set the flip-flops before the clear, and one flip-flop in each ramp powered up clear
       by itself.
     - Both flip-flops are forced set through 1 kOhm until the supply reaches 0.65 V. With the clear
       removed, all nine idle checks fail over the three ramps at every corner end.
   * - On the 1 ms ramp every read after the ramp fell at the same instant, 1.0002 ms, and the
       run stopped there.
     - ngspice's ``$&`` keeps six significant digits, and 1 ms + 202 ns needs seven.
     - Read times come from a vector of the time since the ramp ended, and stop times are written
       out.
   * - On the 1 ms ramp at ss both latches sat at mid-rail after POR let go, and EN read set.
     - A maximum step of 1 us; the 333 ns and 100 ns steps cleared both latches.
     - The slow ramps' maximum step is a five-thousandth of the ramp (200 ns for 1 ms).
   * - The sampler bench's smallest margin at ff, 85 C read 0.0407 LSB at its 10 ps step against
       0.0598 LSB at 5 ps.
     - At 10 ps the prescaler's edges came about 3 ps late, which shortened t_p.
     - Both of the bench's transients step at 5 ps; 2.5 ps moves the margin by 0.001 LSB.
   * - A fresh-clone CI took 35.5 minutes against its 30 minute aim once the sampler and
       start_stop ran at both temperature ends of every corner.
     - Those rows ran ten runs more, and the step and gate_on benches timed a second copy of the
       ring for the Vc search, which doubled their netlists.
     - The temperature ends run only where they weaken a row, step and gate_on search on their
       own ring with trials of 3.5 ns, and the convert, start_stop and supply_step benches step
       as long as the time-step rule allows; the next run took 29.1 minutes.
   * - The sampler's mismatch sweep gave no figure for ss sample 22.
     - Its F0 latch decides 0.2 LSB later on a falling stage-0 crossing than on a rising one, and
       the measurement takes one sampling-delay range for each phase latch, widened by 2 ps.
     - Not mended: the phase latches' ranges are to be taken by direction, as the prescaler
       latches' already are. The other 89 samples gave figures (signoff/pending).
   * - A fresh-clone CI run of commit 5901e19 read code 18 for the 82.4 LSB power-up window of the
       sequence bench at ss, so sequence_cases failed.
     - Not traced. Every saved node matched two passing reruns of the same deck to the last digit,
       except the code bit worth 64 LSB, so the co-simulated logic counted two prescaler cycles
       fewer from the same inputs. One candidate is ngspice's Verilator shim, which frees its
       VerilatedContext at the end of setup while the model still points to it.
     - Not mended. The row still gates CI. A second fresh-clone run of the same commit passed.


Build
-----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Any ``.if`` in a deck with the kit's models gave "Undefined parameter" errors.
     - ngspice 45 with the SKY130 models.
     - The benches use no ``.if``.
   * - ngspice's vlnggen wrote the co-simulation library as a hidden file named ``.so``.
     - vlnggen names the library after the first source ending in ``.v``, and the sources end in
       ``.sv``.
     - The Makefile renames the library to ``didring_ctrl.so``.
