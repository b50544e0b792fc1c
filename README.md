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
 EN ---------------------+-----------------------+------------------------+
                         |                                                |
                  [gro_core: 4 x gro_cell + 4 x phase_out]                |
                   ring nodes P0/N0 .. P3/N3      DTS0 ---> [prescaler] --+--> Q1, Q2
                         |                                                |
 WIN ---> [sampler: 4 phase latches, PA and PB latches, delay D, halt delay]
                         |  F[3:0], PA[1:0], PB[1:0], HALT
                         v
 DET, CLK, RST_N --> [didring_ctrl, SystemVerilog] <-- Q1
                         |
                         +--> EN, CODE[9:0], VALID, OVF, NOHIT, BAD_PHASE, SHORT_GAP
```

The code is {H[4:0], P[1:0], F[2:0]}: F is the ring phase sampled at the stop event, P the state of
a divide-by-four prescaler clocked by the ring, and H the count of 4 ns prescaler cycles kept in the
logic. The decode picks the prescaler sample and the coarse counter that are stable around the stop
event, so no boundary between the three fields can cause a large error.

## Results

RESULTS_TABLE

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
