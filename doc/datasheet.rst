didring datasheet
=================

didring measures the interval from a detected pulse (DET rising) to the close of the ranging
window (WIN falling) and returns a 10-bit code with a 125 ps LSB, so the full scale is 128 ns.
The converter is a gated ring oscillator of four pseudo-differential stages. It is held in a known
phase state while idle, starts on DET and stops just after WIN falls. Held, it still draws more
than half of its running current (see Performance).

Operation
---------

You open a window by raising WIN. The first rising edge of DET inside an armed window sets the
start flip-flop, whose output EN releases the ring and the prescaler together. The ring steps
through eight phase states per 1 ns period. Its stage-0 converter clocks a divide-by-four
prescaler, and the prescaler's Q1 output clocks two six-bit counters in the logic.

Both timing edges stay on transistors, and the start and stop paths are matched by sizing, not
built as copies of each other. DET passes two inverters and WIN one into a set-only flip-flop of
one design, so that both flip-flop clocks rise through a PMOS into equal loads. The start
flip-flop is gated by WIN and by ARM from the logic, and its copy is set by WIN falling. Their
outputs Q and QC each carry 9 um of gate. From Q the start path runs through two inverters, a
copy of a ring stage on VC, one more inverter and the EN driver into gro_core's EN drivers (57 um
of gate) and on to stage 1's gating switch. From QC the stop path runs through an inverter, a driver
at three times the EN driver's widths and a replica of gro_core's EN drivers at three times their
widths to CK, and then through the phase latches' decision. CK carries about five times ENI's
gate width (21 um of latch, clock-inverter and delay-path gates, against stage 1's 4 um switch)
and 10 fF of wire against 4 fF. The stage copy rises on its Vc load's current as the ring's steps
do, so its delay follows the LSB over corners, and its output inverter's threshold sets the share
of the delay that the Vc load holds. It is sized so that the ring's first transition comes one
LSB after the start-equivalent of the sampling instant. What is left is the latency residue,
held within 0.5 LSB at tt, ss and ff, at both ends of the temperature range and in mismatch (see
Performance), so the code is the interval truncated to whole steps of the ring.

When WIN falls, CK rises and the four phase latches and the first pair of prescaler latches (PA)
sample at once. A second pair (PB) samples a delay D later, and HALT follows after the halt
delay. HALT clears the start flip-flop, which stops the ring, resets its phase and resets the
prescaler. The logic holds the samples and counts on the HALT edge, synchronises to CLK, decodes
and raises VALID for one CLK cycle. At that readout it pulses CLR, which clears the stop copy (so
CK and HALT fall) and the counters, and one CLK cycle later it raises ARM if WIN is low. A later
DET edge in the same window, or one just after WIN falls, never clears EN.

The code is {H[4:0], P[1:0], F[2:0]}. F is the ring phase, P the prescaler state and H the count of
completed 4 ns prescaler cycles. The decode takes P from PB when the stage-0 sign is high (F is 0
to 3) and from PA otherwise. It takes the count from the counter that is stable around the stop
event: C-1 for P in states 1 and 2, CM-1 for state 3 and CM for state 0, where C counts on Q1 rising
and CM loads C on Q1 falling. A decoded count of 32 or more sets OVF and saturates CODE at 1023.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - VCIN
     - input
     - Vc from the replica loop, 0.15 V to VDD-0.15 V
   * - VCB, VC
     - internal
     - buffer output and ring control input, joined by the Vc line of the level above
   * - DET
     - input
     - detected pulse, the first rising edge in an armed window starts the ring
   * - WIN
     - input
     - ranging window, high while open, its falling edge is the stop event
   * - CLK, RST_N
     - input
     - 125 MHz system clock, asynchronous active-low reset that also clears both flip-flops of
       start_stop
   * - ARM, CLR
     - internal
     - from the logic to start_stop: ARM gates DET, CLR clears the stop copy at readout
   * - EN, CK, HALT
     - internal
     - start flip-flop output, sample clock, and the stop event after the halt delay
   * - CODE[9:0]
     - output
     - result, valid while VALID is high and held until the next result
   * - VALID
     - output
     - high for one CLK cycle when CODE, OVF, NOHIT and BAD_PHASE are updated
   * - OVF
     - output
     - the interval was 128 ns or longer, CODE is 1023
   * - NOHIT
     - output
     - the window closed with no DET, CODE is 0
   * - BAD_PHASE
     - output
     - the sampled phase was not a valid Johnson state and was decoded by the fixed table
   * - SHORT_GAP
     - output
     - the last WIN rising edge came before the previous readout and was ignored

Timing requirements
-------------------

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Requirement
     - Value
   * - WIN low time between windows
     - 4 CLK cycles plus the halt delay and the logic's output delay (34 ns at 125 MHz; the
       testbenches use 36 ns)
   * - DET after WIN rising
     - 150 ps or more
   * - RST_N at power-up
     - Hold RST_N low until the supply is up. The power-on clear of start_stop holds both
       flip-flops clear at tt, ss and ff on ramps of 20 ns to 1 ms, and fails to assert on slow
       ramps with slow NMOS and fast PMOS devices at 85 C.
   * - Intervals of 128 ns or more
     - read as OVF with CODE 1023

A WIN rising edge that comes too early is ignored and sets SHORT_GAP. The result of the previous
window is not disturbed.

Invalid phase patterns
----------------------

A phase sample that is not one of the eight Johnson states is decoded to a valid state with the
same stage-0 sign, so the prescaler sample stays matched to it, and BAD_PHASE is set.

.. list-table::
   :header-rows: 1

   * - Sampled F[3:0]
     - Decoded F
   * - 0101, 1001
     - 1
   * - 1011, 1101
     - 2
   * - 0110, 1010
     - 5
   * - 0010, 0100
     - 6

Layout of gro_core
------------------

gro_core is drawn by ``layout/gro_core.py`` in two facing rows: stages 0 and 1 with their
phase_out cells in the lower row, turned through 180 degrees, and stages 2 and 3 in the upper row,
with a dummy at each row end. Each ring connection then spans one stage and its phase_out. The
eight ring nets run in a met3 channel between the rows, each track of the same length between its
partner and a VSS shield. VC runs on a strap over each row, the EN driver sits beyond stage 1 and
the 4 pF MIM decap lies beside the rows. The cell measures 96.3 um by 71.4 um.

The ring nets' extracted capacitance, from ``python3 -m measure.ring_nets`` on the netlist that
``signoff extract signoff/gro_core.toml gro_core`` writes (commit fb8b700):

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To ground and supplies (fF)
     - To other nets (fF)
   * - P0
     - 11.877
     - 7.130
     - 4.747
   * - N0
     - 12.013
     - 7.021
     - 4.993
   * - P1
     - 11.958
     - 7.130
     - 4.828
   * - N1
     - 12.085
     - 7.032
     - 5.053
   * - P2
     - 11.876
     - 7.154
     - 4.722
   * - N2
     - 12.013
     - 7.146
     - 4.867
   * - P3
     - 11.997
     - 7.178
     - 4.819
   * - N3
     - 12.028
     - 7.532
     - 4.497

The largest is 1.75 % above the smallest (N1 over P2). The first drawn core put 16.84 fF to
18.43 fF on them.

.. image:: gro_core_layout.png

Performance
-----------

The figures below are from the sign-off step of ``.ci/run`` on commit cd8bc2f, at the corner's
searched Vc. gro_core is the drawn core, extracted with capacitance only; the buffer, start_stop,
prescaler and sampler are schematics with estimated wire loads. The corners are tt (1.80 V, 27 C),
ss (1.62 V, -40 C, high R and C) and ff (1.98 V, 85 C, low R and C).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Largest fine DNL, dnl bench, resolution 0.020 to 0.022 LSB (LSB)
     - 0.012
     - 0.010
     - 0.015
   * - Buffer phase margin, worst of nine Vc points (deg)
     - 65.2
     - 67.0
     - 61.5
   * - Active power of the IP while converting (mW)
     - 4.04
     - 3.17
     - 5.13
   * - Idle current, armed and waiting, ring held (mA)
     - 1.73
     - 1.55
     - 1.86
   * - Code minus the DET-to-WIN interval, windows of 9.3 ns, 2.6 ns and 0.3 ns (LSB)
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - Code error of a full-scale conversion per mV of a supply step (LSB/mV)
     - 1.30
     - 1.55
     - 1.07
   * - Ring period change per mV of VDD at fixed Vc (%)
     - -0.140
     - -0.176
     - -0.111
   * - Smallest sampling margin against its bound (LSB)
     - 0.45
     - 0.24
     - 0.06
   * - Latency residue, resolution 0.10 to 0.11 LSB (LSB)
     - +0.25
     - +0.20
     - +0.07

The step and gate_on benches run at both ends of the temperature range at each corner's process,
supply and R and C. The sampler, start_stop and power-on benches were run there too, outside CI
(see the crossed-corners record). The sampling margin is least at tt, 85 C (0.044 LSB, t_p
0.84 LSB) and the latency residue moves furthest at ss, 85 C (+0.21 LSB), and sign-off runs both
of those; the power-on clear runs at both ends of every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, -40 C
     - tt, 85 C
     - ss, -40 C
     - ss, 85 C
     - ff, -40 C
     - ff, 85 C
   * - Vc for a 1.000 ns period (V)
     - 0.751
     - 0.722
     - 0.381
     - 0.384
     - 1.152
     - 1.122
   * - Tuning gain (GHz/V)
     - -1.34
     - -1.20
     - -1.83
     - -1.59
     - -1.01
     - -0.89
   * - Mean fine step, Vc through the buffer (ps)
     - 124.99
     - 124.98
     - 124.98
     - 124.95
     - 125.00
     - 124.98
   * - First period error after gate-on (%)
     - 0.32
     - 0.83
     - 0.94
     - 2.37
     - 1.77
     - 0.40

The code is the interval truncated to whole steps of the ring, and a step is 125 ps when the ring
matches the ring that set Vc. A 0.3 ns window reads 2 at tt. The worst code error against the
ring's own transitions is 1 LSB at every corner, from stops that land within the phase latches'
aperture. Mismatch between the two rings, and the buffer's offset (see Error budget), scale the
code. In mismatch samples the code can then differ from the truncated interval by several LSB
at long intervals.

A supply step within a conversion is not followed by the replica loop, so it moves the code. From
the table, 1 LSB at full scale needs the supply to stay within about 0.65 mV over the 128 ns of a
conversion at ss, above the Vc buffer's bandwidth of about 5 MHz. The Vc decap returned to VDD
instead of VSS made no difference to a 2 mV step (3.08 LSB either way at tt, schematic core),
because the buffer pulls Vc back within about 10 ns, so it stays returned to VSS.

Between conversions the IP still draws most of its running current. The convert bench averages
the whole IP's supply current while it is armed and waiting for the next window, with the ring
held: 1.73 mA at tt, 1.55 mA at ss and 1.86 mA at ff (row idle_current, at most 2 mA), against
2.25 mA at tt while converting. Budget the supply for it at all times. The held ring keeps the
tails of three stages on, to hold every node near its running level. The start_stop bench reads
about 200 uA for start_stop, armed and idle, and the sampler bench a hold current of about 200 uA,
most of each in its copy of a ring stage. The Vc buffer draws 146 uA at tt. The two ring-stage
copies stay on between conversions: each one's output must sit low before its timed rise, and a
low output draws its Vc load's current. The power-on clear draws under 0.2 uA once it has let go.

Error budget
------------

The datasheet's budget lines are to be measured from block runs. Those measured so far are
listed with the bench that gave them. The rest wait for the model and the noise bench.

.. list-table::
   :header-rows: 1

   * - Line
     - Budget
     - Measured
   * - Ring and latch mismatch, as fine DNL
     - 0.05 LSB and 0.02 LSB
     - one code's DNL sigma 0.024 LSB (tt), 0.045 LSB (ss), 0.021 LSB (ff) over 30 samples a
       corner, worst 0.131 LSB (make mismatch, dnl, commit fb8b700, extracted core); the shares of
       the ring, its loads and the latches are in the design failure log
   * - Buffer offset through the tuning gain
     - 5 mV, 1.0% of the step
     - 3 sigma offset 4.0 mV (buffer_track, 30 samples, tt), 0.64% at the tt gain of 1.61 GHz/V
   * - Vc droop at gate-on
     - 5 mV
     - 0.43 mV at worst (gate_on, ff at 85 C)
   * - Start-state error
     - 15 ps
     - +23.6 ps at ss, 85 C and -17.7 ps at ff, -40 C, over the budget line, +9.4 ps at ss and
       -4.0 ps at ff (gate_on, the whole first-period error, extracted core, commit cd8bc2f); the
       first_period row's 3 % holds at every corner end
   * - Supply sensitivity
     - 0.5%
     - 0.111 %/mV (ff) to 0.176 %/mV (ss) of the period at fixed Vc; 1.07 LSB/mV to 1.55 LSB/mV
       at full scale for a step early in a conversion (supply_step, commit cd8bc2f)
   * - Jitter and Vc noise at 100 ns
     - 0.15 and 0.2 LSB rms
     - not measured yet (the noise bench is not built)
