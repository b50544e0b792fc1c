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

The figures below come from one run of `.ci/run` in a fresh clone of commit 191d777, with an
empty home folder, on an 8-core machine of the kind CI uses. Every circuit figure is from the
schematic with estimated wire loads, because gro_core is not drawn yet, and every block is
transistors. The logic runs in ngspice through d_cosim. `python3 scripts/results_table.py` prints these tables from
a finished run.

| row | limit | result | where |
|---|---|---|---|
| mean fine step | 125 ps within 3% | 124.89 ps to 124.97 ps | tt, ss, ff, Vc through the buffer |
| fine DNL | 0.6 LSB | 0.135 LSB worst | tt, 16 mismatch samples |
| first period after gate-on | within 3% | 1.49% worst | ss (tt 0.02%) |
| buffer phase margin | 55 deg or more | 61.7 deg worst | ff, worst of nine Vc points |
| buffer tracking error | 8 mV | 5.46 mV worst | tt, 30 mismatch samples |
| both buffer input pairs conducting (own row) | 0.5 uA | 2.86 uA worst | ss (tt and ff higher) |
| bias start-up | 5 us | 0 us (in band before VDD reaches 90%) | tt, ss, ff |
| active power | 6 mW | 2.07 mW | tt |
| conversion, 9.3 ns and 2.6 ns windows | 1 LSB | 1 LSB | tt, ss, ff |
| conversion near full scale (125.4 ns) | 1 LSB | 1 LSB (code 997) | tt |
| sampling margins (own row) | 0 LSB slack | -0.015 LSB, open | ff (tt 0.50, ss 0.19, mismatch 0.37) |
| decoded code across F boundaries (own row) | 1 LSB | 1 LSB | tt, ss, ff |
| start and stop latency match (own row) | 1 LSB | -3 LSB, open | tt, ss, ff |
| INL on the model, model agreement | 1.5 LSB, 2% | not built | |
| logic bench, reset test, flow slack | | not built (decode test passes in CI) | |

The run's verdict is SIGNOFF OPEN: every row that fails is in `signoff/pending`, with its reason.
The one planted fault (a Miller capacitor a tenth of its size in vc_buffer) is caught by the phase
margin row.

| bench | runs | CPU s per run, largest | CPU s, all runs |
|---|---|---|---|
| bias_start | 3 | 4 | 12 |
| buffer_loop | 3 | 8 | 22 |
| buffer_track | 33 | 3 | 74 |
| convert | 3 | 248 | 713 |
| convert_long | 1 | 375 | 375 |
| dnl | 16 | 200 | 3092 |
| gate_on | 3 | 146 | 428 |
| sampler | 5 | 364 | 1743 |
| step | 3 | 213 | 610 |

The benches took 118 CPU-minutes in all, and the whole of `.ci/run` took 18 minutes of wall time
on 8 cores. A bench that searches its Vc through a copy of the ring also simulates that copy,
powered down, for the whole run. In a design run of the sampler bench at tt, a copy with gate
loads only cut the run from 351 s to 214 s, but it found a different Vc, so it is not used.

## Set-up and use

On a fresh machine, from the repository root:

| what | command |
|---|---|
| convert a few known intervals on the whole circuit at the typical corner (the main job) | `make convert` |
| pass the tests: unit tests, the decode test and sign-off of every configuration | `make test` |

Both commands install what they need first (`make setup`). The machine must provide ngspice with
its XSPICE code models, Verilator, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, and `signoff`.

`signoff` is the tool that this project needs for its sign-off. It runs every bench at the typical,
slow and fast corners and holds each figure to the specification. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which `make test` prints at the end.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the analog top `didring` |
| rtl/ | the conversion control logic and its co-simulation wrapper |
| bench/ | ngspice testbenches, one per figure |
| measure/ | the figure arithmetic that runs after each bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurements, the decode test, planted faults |
| doc/ | datasheet, design review and failure log |
