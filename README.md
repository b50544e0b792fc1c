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
                        +--> [sampler: 4 phase latches, PA and PB latches, delay D, halt delay]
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

The figures below come from the sign-off run of commit 7acf303 (`signoff run
signoff/didring.toml` in the working tree, on 8 cores), unless a row names another run. gro_core
is drawn by `layout/gro_core.py` and every bench simulates its extracted netlist (capacitance
only); vc_buffer, start_stop, prescaler and sampler are schematics with estimated wire loads. Every
block is transistors, and the logic runs in ngspice through d_cosim. The drawn core alone,
`signoff run signoff/gro_core.toml`, ends SIGNOFF PASS: zero DRC errors, LVS match, and the first
period met at tt, ss and ff. `python3 scripts/results_table.py` prints the sign-off tables from a
finished run.

| row | limit | result | where |
|---|---|---|---|
| mean fine step | 125 ps within 3% | 124.90 ps to 124.99 ps | tt, ss, ff, extracted core, Vc through the buffer |
| fine DNL | 0.6 LSB | 0.263 LSB worst | tt, 16 mismatch samples, extracted core |
| first period after gate-on | within 3% | 1.50% worst | ss (tt 0.20%, ff 1.31%), extracted core |
| buffer phase margin | 55 deg or more | 61.6 deg worst | ff, worst of nine Vc points |
| buffer tracking error | 8 mV | 5.46 mV worst | tt, 30 mismatch samples |
| active power | 6 mW | 3.98 mW | tt |
| conversion, 9.3 ns, 2.6 ns and 0.3 ns windows | 1 LSB | 1 LSB | tt, ss, ff |
| conversion near full scale (125.4 ns) | 1 LSB | code 1003 for 1003 LSB, 1 LSB against 1002 ring steps | tt, separate run of the bench as committed |
| start and stop latency match (own row) | 1 LSB | 0 LSB at tt and ff, -1 LSB at ss | code minus the DET-to-WIN interval |
| latency residue (own row) | 0.5 LSB | 0.30 LSB at tt, 0.47 LSB at ss | start_stop bench, separate runs with the bench as committed |
| sampling margins (own row) | 0 LSB slack | 0.15 LSB worst | ff (tt 0.41, ss 0.24, two mismatch samples 0.34 and 0.33) |
| supply step (own row) | 2.5 LSB/mV | 1.50 LSB/mV worst | ss, full-scale code error per mV of a VDD step |
| INL on the model, model agreement | 1.5 LSB, 2% | not built | |
| logic bench, reset test, flow slack | | not built (decode test passes in CI) | |

Each convert window's code against its DET-to-WIN interval and against the ring's own steps from
EN to the sample clock (the conversion row holds the second to 1 LSB, latency_match the first):

| window | interval | tt: code, code - interval, code - steps | ss | ff |
|---|---|---|---|---|
| 1 | 9.3 ns (74 LSB) | 74, 0, +1 | 73, -1, 0 | 74, 0, +1 |
| 2 | 2.6 ns (20 LSB) | 20, 0, 0 | 20, 0, +1 | 20, 0, 0 |
| 3 | 0.3 ns (2 LSB) | 2, 0, +1 | 1, -1, 0 | 2, 0, +1 |

A later run of `.ci/run` in a fresh clone of commit 5e8855f, with an empty home folder, ended
SIGNOFF OPEN for didring (21 of 32 rows met, the other 11 the model, logic and flow rows listed as
not built) and SIGNOFF PASS for gro_core, with exit 0 after 57 minutes on 8 cores, and gave the
same figures. The run of 7acf303 ended SIGNOFF FAIL on three rows, each fixed in the tree since: the full-scale
conversion ran past the bench's 30-minute limit on the loaded machine (the limit is now 120
minutes), and the start_stop bench stopped with a time step too small at ss, and so gave no
latency residue (its maximum step is now 4.87 ps; the residue figures above come from runs of the
bench as committed). Everything that is not met or not built is listed in `signoff/pending` with
its reason, and `make test` prints that list at the end. The planted faults are a Miller capacitor a tenth of its
size in vc_buffer (caught by the phase margin row), a power-on clear that never asserts (caught by
power_on_clear) and, in the drawn core, a via left out of the decap's return (caught by LVS).

| bench | runs | CPU s per run, largest |
|---|---|---|
| bias_start | 3 | 11 |
| buffer_loop | 3 + 4 samples | 18 |
| buffer_track | 3 + 30 samples | 7 |
| convert | 3 | 1369 |
| dnl | 16 samples | 233 |
| gate_on | 3 | 155 |
| power_on | 3 | 15 |
| sampler | 3 + 2 samples | 704 |
| step | 3 | 220 |
| supply_step | 3 | 475 |

The CPU times were read in a run that shared the machine with other simulations, so they are
upper bounds.

## Set-up and use

On a fresh machine, from the repository root:

| what | command |
|---|---|
| convert known intervals from 0.3 ns to 125.4 ns on the whole circuit at tt, ss and ff, and record each code against its interval in doc/convert.rst (the main job) | `make convert` |
| pass the tests: unit tests, the decode test, the layout of gro_core and sign-off of every configuration | `make test` |

Both commands install what they need first (`make setup`). The machine must provide ngspice with
its XSPICE code models, Verilator, Icarus Verilog, KLayout's Python module, Magic and Netgen, the
SKY130 PDK under `$PDK_ROOT`, and `signoff`. `make convert` takes about an hour on 8 cores.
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
