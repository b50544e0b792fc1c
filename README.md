# didring

didring is a time-to-digital converter IP for the ranging receiver of a UWB radio chip in SKY130.
It converts the interval from a detected pulse (DET rising) to the close of the ranging window (WIN
falling) into a 10-bit code with a 125 ps LSB over 128 ns, at 1.62 V to 1.98 V and -40 C to 85 C.
A four-stage pseudo-differential gated ring oscillator is held in a known phase state until DET,
runs at 1.000 ns per period with eight 125 ps phase steps, and stops shortly after WIN falls. The
period is set by a control voltage from an off-block replica loop, copied onto the ring by a
class-AB unity buffer.

```
 VCIN --[vc_buffer]-- VCB ==== Vc line ==== VC --+-- MIM decap
                                                 |
 DET, WIN --> [start_stop: start flip-flop, stop copy, CK replica driver] <-- ARM, CLR
                 |  EN                         |  CK             ^ HALT
                 v                             v                 |
            [gro_core: 4 x gro_cell + 4 x phase_out]             |
             ring nodes P0/N0 .. P3/N3    DTS0 ---> [prescaler] --+--> Q1, Q2
                        |                                         |
                        +--> [sampler: 4 phase latches, PA and PB latches, delay D on VC, halt delay]
                                  |  F[3:0], PA[1:0], PB[1:0], HALT
                                  v
 WIN, CLK, RST_N, EN --> [didring_ctrl, SystemVerilog] <-- Q1
                                  |
                                  +--> ARM, CLR, CODE[9:0], VALID, OVF, NOHIT, BAD_PHASE, SHORT_GAP
```

Both timing edges are on transistors. DET and WIN pass identical input stages into identical
set-only flip-flops in start_stop. The start flip-flop drives the ring's EN through a copy of a
ring stage on VC, and the stop copy drives the latch clocks through a replica of the ring's EN
drivers, so the start and stop latencies match by construction at every corner. The logic arms
the start flip-flop with ARM, takes its hit flag from EN, and clears the stop copy with CLR at
readout.

The code is {H[4:0], P[1:0], F[2:0]}: F is the ring phase sampled at the stop event, P the state of
a divide-by-four prescaler clocked by the ring, and H the count of 4 ns prescaler cycles kept in the
logic. The decode picks the prescaler sample and the coarse counter that are stable around the stop
event, so no boundary between the three fields can cause a large error.

## Results

The figures below come from the sign-off step of `.ci/run` in a fresh clone of commit 23b401a with
an empty home folder, on 8 cores (2026-12-21), unless a row names another run. gro_core is drawn by
`layout/gro_core.py` and every bench simulates its extracted netlist (capacitance only); vc_buffer,
start_stop, prescaler and sampler are schematics with estimated wire loads. Every block is
transistors, and the logic runs in ngspice through d_cosim. The drawn core alone, `signoff run
signoff/gro_core.toml`, ends SIGNOFF PASS: zero DRC errors, LVS match, and the first period met at
tt, ss and ff. `python3 scripts/results_table.py` prints the sign-off tables from a finished run.

| row | limit | result | where |
|---|---|---|---|
| mean fine step | 125 ps within 3% | 124.90 ps to 124.99 ps | tt, ss, ff, extracted core, Vc through the buffer |
| fine DNL | 0.6 LSB | 0.263 LSB worst at tt (16 samples); 0.559 LSB in 90 mismatch samples | extracted core; the 90 samples (30 at each of tt, ss, ff, worst at ss) from `make mismatch` on commit 1f6e5ed |
| first period after gate-on | within 3% | 1.50% worst | ss (tt 0.20%, ff 1.31%), extracted core |
| buffer phase margin | 55 deg or more | 61.5 deg worst; 60.4 deg in 300 mismatch samples | ff; the samples from `make mismatch` (doc/mismatch.rst) |
| buffer tracking error | 8 mV | 5.46 mV worst; 6.44 mV in 300 mismatch samples | tt, 30 samples; the 300 from `make mismatch` |
| buffer input gm spread (own row) | 15% | 8.84% worst; 11.1% in 300 mismatch samples | tt, 30 samples; the 300 from `make mismatch` |
| active power | 6 mW | 4.48 mW | tt |
| conversion, 9.3 ns, 2.6 ns and 0.3 ns windows | 1 LSB | 1 LSB | tt, ss, ff |
| conversion near full scale (125.4 ns) | 1 LSB | 1 LSB against ring steps; code 1003 for 1003 LSB | tt in sign-off; tt, ss and ff from `make convert` (doc/convert.rst) |
| start and stop latency match (own row) | 1 LSB | 0 LSB at tt, ss and ff | code minus the DET-to-WIN interval |
| latency residue (own row) | 0.5 LSB | -0.11 LSB worst | ss (tt -0.06, ff -0.05, two mismatch samples -0.09 and -0.06) |
| sampling margins (own row) | 0 LSB slack | 0.15 LSB worst | ff (tt 0.40, ss 0.72, two tt mismatch samples 0.50 and 0.51) |
| supply step (own row) | 2.5 LSB/mV | 1.50 LSB/mV worst | ss, full-scale code error per mV of a VDD step |
| power-on clear (own row) | 0 failures | 0 | tt, ss, ff, design runs on commit b9a47eb (see below) |
| wrong or unflagged results over the sequence cases (own row) | 0 | 0 | tt, ss, ff |
| INL on the model, model agreement | 1.5 LSB, 2% | not built | |
| logic bench, reset test, flow slack | | not built (decode test passes in CI) | |

Each convert window's code against its DET-to-WIN interval and against the ring's own steps from
EN to the sample clock (the conversion row holds the second to 1 LSB, latency_match the first):

| window | interval | tt: code, code - interval, code - steps | ss | ff |
|---|---|---|---|---|
| 1 | 9.3 ns (74 LSB) | 74, 0, +1 | 74, 0, +1 | 74, 0, 0 |
| 2 | 2.6 ns (20 LSB) | 20, 0, 0 | 20, 0, 0 | 20, 0, 0 |
| 3 | 0.3 ns (2 LSB) | 2, 0, +1 | 2, 0, +1 | 2, 0, +1 |

In that run of `.ci/run` gro_core ended SIGNOFF PASS with its layout fault caught, and didring met
20 of its 32 rows. 11 of the others are the model, logic and flow rows, listed as not built. The
twelfth was power_on_clear, which failed at every corner because the power-on bench read CK
sooner than the stop path's latency, which then had just been matched to the start path's. The
bench now reads CK later (doc/failures.rst), and on commit b9a47eb it gives 0 failures at tt, ss
and ff, while the planted clear fault still gives 3. A whole `.ci/run` of that commit had not
finished when these figures were written. The run shared the machine with `make convert` and a
time-step halving run, so its wall time (spec step 65 minutes) and the CPU times are upper bounds.
Everything that is not met or not built is listed in `signoff/pending` with its reason, and `make
test` prints that list at the end. The planted faults are a Miller capacitor a tenth of its size in
vc_buffer (caught by the phase margin row), a power-on clear that never asserts (caught by
power_on_clear) and, in the drawn core, a via left out of the decap's return (caught by LVS).

`make mismatch` (doc/mismatch.rst) has recorded buffer_track and buffer_loop over 100 samples a
corner at tt, ss and ff on commit 108f404, and dnl over 30 samples a corner on commit 1f6e5ed,
with every row met (largest DNL 0.559 LSB, at ss). Its sampler sweep has to be run again: on the
old PB delay 7 of the 60 samples run held a sampling margin short of its 0.5 LSB window, and with
the ring stage on VC in the PB delay those seven meet every margin, though one ss sample decodes
a code 2 LSB from the ring steps (doc/failures.rst).
`make convert` (doc/convert.rst) has recorded convert, convert_long and convert_range at tt, ss and
ff on commit 23b401a: intervals of 0.3 ns to 125.4 ns, every code within 1 LSB of its DET-to-WIN
interval and of the ring's own steps (17 of 18 codes equal to the interval, 806 for 805 LSB at
ff).

| bench | runs | CPU s per run, largest | CPU s, all runs |
|---|---|---|---|
| bias_start | 3 | 13 | 33 |
| buffer_loop | 7 | 23 | 131 |
| buffer_track | 33 | 8 | 208 |
| convert | 3 | 1093 | 3120 |
| convert_long | 1 | 1256 | 1256 |
| dnl | 16 | 310 | 4679 |
| gate_on | 3 | 205 | 602 |
| power_on | 3 | 12 | 33 |
| sampler | 5 | 290 | 1279 |
| sequence | 3 | 1087 | 3148 |
| start_stop | 5 | 431 | 2112 |
| step | 3 | 267 | 794 |
| supply_step | 3 | 420 | 1199 |

The whole of didring's sign-off takes about 18 600 CPU-seconds (310 CPU-minutes) as read in that
loaded run, against a plan of 160 CPU-minutes for all of CI; the whole-circuit benches (convert,
convert_long, sequence) take 40 % of it, and the whole `.ci/run` took 69 minutes of wall time.

## Set-up and use

On a fresh machine, from the repository root:

| what | command |
|---|---|
| convert known intervals from 0.3 ns to 125.4 ns on the whole circuit at tt, ss and ff, and record each code against its interval in doc/convert.rst (the main job) | `make convert` |
| pass the tests: unit tests, the decode test, the layout of gro_core and sign-off of every configuration | `make test` |

Both commands install what they need first (`make setup`). The machine must provide ngspice with
its XSPICE code models, Verilator, Icarus Verilog, KLayout's Python module, Magic and Netgen, the
SKY130 PDK under `$PDK_ROOT`, and `signoff`. `make convert` takes one to two hours on 8 cores.
`make mismatch` runs the long mismatch sweep into doc/mismatch.rst, `make layout` draws gro_core
into build/gds/gro_core.gds, and `sh scripts/halve_step BENCH CORNER` repeats a bench with its
time step halved.

`signoff` is the tool that this project needs for its sign-off. It runs every bench at the typical,
slow and fast corners and holds each figure to the specification. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which `make test` prints at the end.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the analog top `didring` |
| layout/ | the klayout.db script that draws gro_core |
| rtl/ | the conversion control logic and its co-simulation wrapper |
| bench/ | ngspice testbenches, one per figure |
| measure/ | the figure arithmetic that runs after each bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurements, the decode test, planted faults |
| doc/ | datasheet, design review and failure log |
