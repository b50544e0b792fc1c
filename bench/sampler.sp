didring sampler timing bench

.include $ROOT/bench/vc_line.inc
.include $ROOT/bench/logic_io.inc
.include $ROOT/bench/vc_search.inc

* WIN schedule of the first run: four stops from 6.6 ns, 2 ns apart, then one stop at 15 ns held
* for 5.5 ns, long enough to average the supply current over a prescaler cycle after HALT
.param win_start = 6.6n
.param win_second = 1u
.param win_period = 2n
.param win_low = 1.45n
.param win_edges = 4
.param hold_start = 15n

* supplies; search_vdd only names the ring's supply for the Vc search
VDD vdd 0 {vdd}
VDDS vdd_sampler 0 {vdd}
VDDP vdd_prescaler 0 {vdd}
VSEARCH_DD search_vdd 0 {vdd}

* Vc search on this bench's own ring: VC is held at the trial value through 1 ohm while the
* search runs and let go (1 Tohm) for the run, and the ring, prescaler and sampler run without
* their mismatch during the search (see vc_search.inc)
VSEARCH_VC search_vc 0 {vc_search}
RSEARCH_VC search_vc vc {1 + 1e12*(1 - search_on)}

* drive Vc through the buffer and 1 mm of line
VVCIN vcin_source 0 {vc_search}
RVCIN vcin_source vcin 50
XBUF vcin vcb vdd 0 vc_buffer
XLINE vcb vc vc_line

* ring, prescaler and sampler, with stage 0 on the nodes that the Vc search times
.subckt sampler_dut VC EN CK P0 N0 P1 N1 P2 N2 P3 N3 Q1 Q2 F0 F1 F2 F3 PA0 PA1 PB0 PB1 HALT
+ VDD VDDP VDDS VSS MC_MM_SWITCH=0
XCORE VC EN P0 N0 P1 N1 P2 N2 P3 N3 DTS0 VDD VSS gro_core
XPRE DTS0 EN Q1 Q2 VDDP VSS prescaler
XSAMP CK VC P0 N0 P1 N1 P2 N2 P3 N3 Q1 Q2 F0 F1 F2 F3 PA0 PA1 PB0 PB1 HALT VDDS VSS sampler
.ends sampler_dut
XDUT vc en ck search_p0 search_n0 p1 n1 p2 n2 p3 n3 q1 q2 f0 f1 f2 f3 pa0 pa1 pb0 pb1 halt
+ vdd vdd_prescaler vdd_sampler 0 sampler_dut MC_MM_SWITCH={MC_MM_SWITCH*(1-search_on)}
XCK win ck vdd_sampler 0 sampler_inv wn=2 wp=16

* load every logic pin with one inverter
XLEN en vdd 0 logic_load
XLWIN win vdd 0 logic_load
XLQ1 q1 vdd 0 logic_load
XLF0 f0 vdd 0 logic_load
XLF1 f1 vdd 0 logic_load
XLF2 f2 vdd 0 logic_load
XLF3 f3 vdd 0 logic_load
XLPA0 pa0 vdd 0 logic_load
XLPA1 pa1 vdd 0 logic_load
XLPB0 pb0 vdd 0 logic_load
XLPB1 pb1 vdd 0 logic_load
XLH halt vdd 0 logic_load

* start the ring at 100 ps in each search trial, and once at 1 ns in the run
VEN en_source 0 pulse(0 {vdd} {100p + 900p*(1 - search_on)} 50p 50p 1u 2u)
REN en_source en 50

* WIN starts low, so every latch has resolved at the operating point, and is armed at 0.3 ns.
* Two trains of stop edges follow, each covering one ring period in steps of two periods
* plus 1/win_edges of a period. The second train follows on, half a step later, and sees
* the other prescaler bit at each ring phase.
* WIN is held high during the search, so that the sample clock is low as it is in the run
VWIN win_arm 0 pwl(0 {vdd*search_on} 0.3n {vdd*search_on} 0.35n {vdd})
VWINA win_first win_arm pulse(0 {-vdd*(1-search_on)} {win_start} 50p 50p {win_low} {win_period} {win_edges})
VWINB win_trains win_first pulse(0 {-vdd*(1-search_on)} {win_second} 50p 50p {win_low} {win_period} {win_edges})
VWINH win_source win_trains pulse(0 {-vdd*(1-search_on)} {hold_start} 50p 50p 5.5n 1u 1)
RWIN win_source win 50

.control
set num_threads=1
setplot const
let edges = 24
let ring_period = 0
let train_period = 0
let win_start = 3.5e-9
let win_second = 0
let stop_time = 0

* Both transients step at 5 ps. At ff, 85 C, 10 ps left the prescaler's edges 3 ps late and
* margin_min_lsb 0.026 LSB low; 2.5 ps moves it by 0.001 LSB.

* measure the idle supply currents before the first stop, then the ring period under stops
* 2 ns apart, because every stop kicks the ring and lengthens its mean period
save v(search_p0) v(search_n0) v(vdd) i(vdds) i(vddp)
tran 5p 20.6n
let s0 = v(search_p0) - v(search_n0)
meas tran supply_v find v(vdd) at=2n
meas tran sampler_a avg i(vdds) from=2.5n to=6.5n
meas tran prescaler_a avg i(vddp) from=2.5n to=6.5n
meas tran sampler_hold_a avg i(vdds) from=16.5n to=20.5n
meas tran period_start when s0=0 rise=8
meas tran period_stop when s0=0 rise=12
let const.ring_period = (period_stop - period_start)/4
echo "vdd_v = $&supply_v" > sampler_figures.txt
echo "sampler_current_a = $&sampler_a" >> sampler_figures.txt
echo "prescaler_current_a = $&prescaler_a" >> sampler_figures.txt
echo "sampler_hold_current_a = $&sampler_hold_a" >> sampler_figures.txt
echo "ring_period_s = $&const.ring_period" >> sampler_figures.txt

* place the two stop trains
let const.train_period = 2*const.ring_period*(1 + 0.5/const.edges)
let const.win_second = const.win_start + const.edges*const.train_period + 0.5*const.ring_period/const.edges
let const.stop_time = const.win_second + (const.edges - 1)*const.train_period + 1.6e-9
echo "train_period_s = $&const.train_period" >> sampler_figures.txt
echo "train_edges = $&const.edges" >> sampler_figures.txt
set value = "$&const.train_period"
alterparam win_period = $value
set value = "$&const.win_start"
alterparam win_start = $value
set value = "$&const.win_second"
alterparam win_second = $value
set value = "$&const.edges"
alterparam win_edges = $value
alterparam hold_start = 1e-6
reset

* run the trains and write the waveforms for the post step
save v(search_p0) v(search_n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(q1) v(q2) v(xdut.xsamp.q1b) v(xdut.xsamp.q2b) v(win) v(en) v(halt)
save v(f0) v(f1) v(f2) v(f3) v(pa0) v(pa1) v(pb0) v(pb1)
save v(xdut.xsamp.xpb0.outp) v(xdut.xsamp.xpb0.outn) v(xdut.xsamp.xpb1.outp) v(xdut.xsamp.xpb1.outn)
set value = "$&const.stop_time"
tran 5p $value
let s0 = v(search_p0) - v(search_n0)
let s1 = v(p1) - v(n1)
let s2 = v(p2) - v(n2)
let s3 = v(p3) - v(n3)
let q1d = v(q1) - v(xdut.xsamp.q1b)
let q2d = v(q2) - v(xdut.xsamp.q2b)
let pb0d = (v(xdut.xsamp.xpb0.outp) + v(xdut.xsamp.xpb0.outn) - abs(v(xdut.xsamp.xpb0.outp) - v(xdut.xsamp.xpb0.outn)))/2
let pb1d = (v(xdut.xsamp.xpb1.outp) + v(xdut.xsamp.xpb1.outn) - abs(v(xdut.xsamp.xpb1.outp) - v(xdut.xsamp.xpb1.outn)))/2
set wr_singlescale
set wr_vecnames
wrdata sampler_waves.txt s0 s1 s2 s3 q1d q2d v(win) v(en) v(halt) v(f0) v(f1) v(f2) v(f3) v(pa0) v(pa1) v(pb0) v(pb1) pb0d pb1d
shell $ROOT/scripts/cpu_time
.endc
.end
