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

Both timing edges are on transistors. DET and WIN each pass an input inverter into a set-only
flip-flop of one design in start_stop; DET passes one inverter more, so that both flip-flop clocks
rise through a PMOS. The start flip-flop drives the ring's EN through a copy of a ring stage on VC,
and the stop copy drives the latch clocks through a replica of gro_core's EN drivers scaled by
three. The two paths are matched by sizing, not built as copies of each other (the datasheet's
Operation section gives them stage by stage): the stage copy is sized so that the start latency
less the stop latency stays within half an LSB of one LSB, which the latency residue row holds at
both temperature ends of every corner and the mismatch sweep at ss and ff. The logic arms the
start flip-flop with ARM, takes its hit flag from EN, and clears the stop copy with CLR at readout.

The code is {H[4:0], P[1:0], F[2:0]}: F is the ring phase sampled at the stop event, P the state of
a divide-by-four prescaler clocked by the ring, and H the count of 4 ns prescaler cycles kept in the
logic. The decode picks the prescaler sample and the coarse counter that are stable around the stop
event, so no boundary between the three fields can cause a large error.

## Results

The figures below come from `.ci/run` in a fresh clone of commit cd8bc2f with an empty home
folder, on 8 cores (2026-12-22, 29.1 minutes), unless a row names another run. A second
fresh-clone run, of commit 3de21c2 (documents and comments changed since), gave every sign-off
figure unchanged in 25.0 minutes. gro_core is drawn by
`layout/gro_core.py` and every bench simulates its extracted netlist (capacitance only); vc_buffer,
start_stop, prescaler and sampler are schematics with estimated wire loads. Every block is
transistors, and the logic runs in ngspice through d_cosim. signoff/gro_core.toml ends SIGNOFF
PASS (zero DRC errors, LVS match, the first period at both temperature ends of every corner);
signoff/didring.toml ends SIGNOFF OPEN, open only on the rows listed in `signoff/pending`.
`python3 scripts/results_table.py` prints the sign-off tables from a finished run.

| row | limit | result | where |
|---|---|---|---|
| mean fine step | 125 ps within 3% | 124.95 ps to 125.00 ps | tt, ss, ff at -40 C and 85 C, extracted core, Vc through the buffer |
| fine DNL | 0.6 LSB | 0.068 LSB worst in 16 tt samples; 0.010 to 0.015 LSB at tt, ss, ff; 0.131 LSB worst in 90 mismatch samples | extracted core; the 90 samples (30 at each of tt, ss, ff, worst at ss) from `make mismatch` on commit fb8b700 |
| DNL bench resolution (own rows) | 0.03 LSB | 0.0219 LSB worst | ff; 0.0201 LSB in the 16 tt samples |
| first period after gate-on | within 3% | 2.37% worst | ss, 85 C (0.32% to 1.77% at the other five corner ends), extracted core |
| buffer phase margin | 55 deg or more | 61.5 deg worst; 64.7 deg in 4 tt samples; 60.4 deg in 300 mismatch samples | ff; the 300 samples from `make mismatch` |
| buffer tracking error | 8 mV | 5.46 mV worst in 30 tt samples; 0.69 mV at ff without mismatch; 6.4 mV in 300 mismatch samples | the 300 samples from `make mismatch` |
| buffer input gm spread (own row) | 15% | 8.84% worst | tt, 30 samples (11.1% in 300 samples from `make mismatch`) |
| active power | 6 mW | 4.04 mW | tt (3.17 mW at ss, 5.13 mW at ff) |
| idle current, armed and waiting (own row) | 2 mA | 1.86 mA worst | ff (1.73 mA at tt, 1.55 mA at ss) |
| conversion, 9.3 ns, 2.6 ns and 0.3 ns windows | 1 LSB | 1 LSB | tt, ss, ff |
| conversion near full scale (125.4 ns) | 1 LSB | 0 LSB against ring steps | tt in sign-off; tt, ss and ff from `make convert` (doc/convert.rst, commit 23b401a, an earlier ring) |
| start and stop latency match (own row) | 1 LSB | 0 LSB at tt, ss and ff | code minus the DET-to-WIN interval |
| latency residue (own row) | 0.5 LSB | +0.25 LSB worst | tt (ss +0.20, ss at 85 C +0.21, ff +0.07, two tt samples +0.24 and +0.27; -0.05 to +0.31 in 60 samples at ss and ff from `make mismatch`) |
| sampling margins (own row) | 0 LSB slack | 0.044 LSB worst | tt at 85 C, t_p 0.84 LSB against 0.8 (tt 0.45, ss 0.24, ff 0.06, two tt samples 0.10 and 0.51); `make mismatch` misses in two of 30 ff samples (`signoff/pending`) |
| supply step (own row) | 2.5 LSB/mV | 1.55 LSB/mV worst | ss, full-scale code error per mV of a VDD step |
| power-on clear (own row) | 0 failures | 0 | both temperature ends of tt, ss and ff; both flip-flops forced set in 20 ns, 10 us and 1 ms ramps |
| wrong or unflagged results over the sequence cases (own row) | 0 | 0 | tt, ss, ff |
| INL on the model, model agreement | 1.5 LSB, 2% | not built | |
| logic bench, reset test, flow slack | | not built (decode test passes in CI) | |

Each convert window's code against its DET-to-WIN interval and against the ring's own steps from
EN to the sample clock (the conversion row holds the second to 1 LSB, latency_match the first);
tt, ss and ff read alike:

| window | interval | code | code - interval | code - ring steps |
|---|---|---|---|---|
| 1 | 9.3 ns (74 LSB) | 74 | 0 | +1 |
| 2 | 2.6 ns (20 LSB) | 20 | 0 | 0 |
| 3 | 0.3 ns (2 LSB) | 2 | 0 | +1 |

Everything that is not met or not built is listed in `signoff/pending` with its reason, and `make
test` prints that list at the end. The planted faults are a Miller capacitor a tenth of its size in
vc_buffer (caught by the phase margin row), a power-on clear left out of both clear gates (caught by
power_on_clear, which then fails all nine of its guarded checks at every corner and temperature
end, with the patch applied to a copy of commit 072fc99) and, in the drawn core, a via left out of the decap's return (caught by LVS).

`make mismatch` (doc/mismatch.rst) has recorded every bench on the present circuit. dnl, over
30 samples a corner at tt, ss and ff (commit fb8b700, whose ring, prescaler and sampler are
device for device those of this tree), is worst at 0.131 LSB at ss; one code's DNL has a sigma
of 0.024 LSB at tt, 0.045 at ss and 0.021 at ff, and its |mean| + 3 sigma is 0.090, 0.163 and 0.079
LSB. The latency residue over 30 samples at each of ss and ff stays between -0.049 LSB and +0.308
LSB (commit 9567761). buffer_track and buffer_loop over 100 samples a corner meet every row: 6.4 mV
tracking error, 11.1 % gm spread and 60.4 deg phase margin at worst. The sampler sweep (commit
5ce1065, 30 samples a corner) meets every margin in 87 samples; t_p falls to 0.750 LSB and 0.776
LSB against 0.8 LSB in two ff samples, and one ss sample gives no figure because its F0 latch's
rising and falling decisions lie 0.2 LSB apart, more than the measurement allows. Both are listed
in `signoff/pending`.
`make convert` (doc/convert.rst) has recorded convert, convert_long and convert_range at tt, ss and
ff on commit 23b401a, before the ring and latches were resized: intervals of 0.3 ns to 125.4 ns,
every code within 1 LSB of its DET-to-WIN interval and of the ring's own steps.

CPU time of each bench in the run of commit 3de21c2 (`scripts/cpu_time`, read by
`scripts/results_table.py`):

| bench | runs | CPU s per run, largest | CPU s, all runs |
|---|---|---|---|
| bias_start | 3 | 4 | 12 |
| buffer_loop | 7 | 13 | 64 |
| buffer_track | 33 | 4 | 81 |
| convert | 3 | 352 | 973 |
| convert_long | 1 | 680 | 680 |
| dnl | 19 | 278 | 4360 |
| gate_on | 6 | 53 | 218 |
| power_on | 6 | 15 | 84 |
| sampler | 6 | 174 | 985 |
| sequence | 3 | 585 | 1712 |
| start_stop | 6 | 180 | 996 |
| step | 6 | 85 | 403 |
| supply_step | 3 | 110 | 314 |

didring's sign-off took about 10 900 CPU-seconds (181 CPU-minutes) and 24.6 minutes of wall
time, with gro_core's sign-off beside it. The whole `.ci/run` took 25.0 minutes of wall time and
188 CPU-minutes; the run of cd8bc2f, on the same benches, took 29.1 minutes and 216 CPU-minutes,
because this machine's speed varied by about a quarter between runs. The project's own rows are
listed longest bench first, so the three sequence runs start about 11 minutes in.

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
into build/gds/gro_core.gds, and `sh scripts/halve_step BENCH CORNER [temp=85]` repeats a bench with its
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
