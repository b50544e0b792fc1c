didring start and stop latency bench

.include $ROOT/bench/vc_line.inc
.include $ROOT/bench/logic_io.inc
.include $ROOT/bench/vc_search.inc

* Conversions 7 ns apart from 3 ns, so that the ring is back in its held state before the
* next one. The first six step DET-to-WIN across one LSB from 2 LSB,
* so that the ring crossings fall at six phases of the latches' decision. The seventh has DET
* 200 ps before WIN falls and an echo DET 50 ps after it. Every DET comes 150 ps after WIN rises.
.param lsb = 125p
.param t_edge = 50p
.param t_cycle = 7n
.param t_arm = 1n
.param t_readout = 2.8n
.param t_clear = 1n
.param t_first = 3n
.param t_det = 150p
.param live = {vdd*(1-search_on)}
.param interval1 = {2*lsb}
.param interval2 = {(2+1/6)*lsb}
.param interval3 = {(2+2/6)*lsb}
.param interval4 = {(2+3/6)*lsb}
.param interval5 = {(2+4/6)*lsb}
.param interval6 = {(2+5/6)*lsb}
.param interval7 = 200p
.param start1 = {t_first}
.param start2 = {t_first+t_cycle}
.param start3 = {t_first+2*t_cycle}
.param start4 = {t_first+3*t_cycle}
.param start5 = {t_first+4*t_cycle}
.param start6 = {t_first+5*t_cycle}
.param start7 = {t_first+6*t_cycle}
.param stop1 = {start1+t_det+interval1}
.param stop2 = {start2+t_det+interval2}
.param stop3 = {start3+t_det+interval3}
.param stop4 = {start4+t_det+interval4}
.param stop5 = {start5+t_det+interval5}
.param stop6 = {start6+t_det+interval6}
.param stop7 = {start7+t_det+interval7}

* supplies, held at zero while the Vc search runs; start_stop has its own for its idle current
VDD vdd 0 {live}
VDDT vdd_timing 0 {live}

* mismatch-free ring for the Vc search
VSEARCH_DD search_vdd 0 {vdd*search_on}
VSEARCH_VC search_vc 0 {vc_search}
VSEARCH_EN search_en_source 0 pulse(0 {vdd*search_on} 100p 50p 50p 1u 2u)
RSEARCH_EN search_en_source search_en 50
XSEARCH search_vc search_en search_p0 search_n0 search_vdd 0 vc_search_ring

* Vc through the buffer and 1 mm of line
VVCIN vcin_source 0 {vc_search}
RVCIN vcin_source vcin 50
XBUF vcin vcb vdd 0 vc_buffer
XLINE vcb vc vc_line

* ring, prescaler, sampler and the timing edges
XCORE vc en p0 n0 p1 n1 p2 n2 p3 n3 dts0 vdd 0 gro_core
XPRE dts0 enl q1 q2 vdd 0 prescaler
XSAMP ck vc p0 n0 p1 n1 p2 n2 p3 n3 q1 q2 f0 f1 f2 f3 pa0 pa1 pb0 pb1 halt vdd 0 sampler
XDUT det win arm clr rst_n halt en enl ck vc vdd_timing 0 start_stop

* logic pins, each loaded by one inverter
XLDET det vdd 0 logic_load
XLWIN win vdd 0 logic_load
XLENL enl vdd 0 logic_load
XLHALT halt vdd 0 logic_load
XLQ1 q1 vdd 0 logic_load
XLF0 f0 vdd 0 logic_load
XLF1 f1 vdd 0 logic_load
XLF2 f2 vdd 0 logic_load
XLF3 f3 vdd 0 logic_load
XLPA0 pa0 vdd 0 logic_load
XLPA1 pa1 vdd 0 logic_load
XLPB0 pb0 vdd 0 logic_load
XLPB1 pb1 vdd 0 logic_load

* Logic outputs: reset released at 1 ns, ARM falling 1 ns after each stop and rising again at
* the readout 2.8 ns after it, with CLR high for 1 ns from the readout. The readout waits for
* HALT, which comes up to 1.8 ns after WIN falls at ss (stop latency and halt delay). The logic's
* CLR lasts one 8 ns clock cycle. It is shortened here to keep the run short, and is on neither
* timed path.
VRST rst_source 0 pwl(0 0 1n 0 {1n+t_edge} {live})
XDRST rst_source rst_n vdd 0 logic_driver
VARM arm_source 0 pwl(0 0 1n 0 {1n+t_edge} {live}
+ {stop1+t_arm} {live} {stop1+t_arm+t_edge} 0 {stop1+t_readout} 0 {stop1+t_readout+t_edge} {live}
+ {stop2+t_arm} {live} {stop2+t_arm+t_edge} 0 {stop2+t_readout} 0 {stop2+t_readout+t_edge} {live}
+ {stop3+t_arm} {live} {stop3+t_arm+t_edge} 0 {stop3+t_readout} 0 {stop3+t_readout+t_edge} {live}
+ {stop4+t_arm} {live} {stop4+t_arm+t_edge} 0 {stop4+t_readout} 0 {stop4+t_readout+t_edge} {live}
+ {stop5+t_arm} {live} {stop5+t_arm+t_edge} 0 {stop5+t_readout} 0 {stop5+t_readout+t_edge} {live}
+ {stop6+t_arm} {live} {stop6+t_arm+t_edge} 0 {stop6+t_readout} 0 {stop6+t_readout+t_edge} {live}
+ {stop7+t_arm} {live} {stop7+t_arm+t_edge} 0 {stop7+t_readout} 0 {stop7+t_readout+t_edge} {live})
XDARM arm_source arm vdd 0 logic_driver
VCLR clr_source 0 pwl(0 0
+ {stop1+t_readout} 0 {stop1+t_readout+t_edge} {live} {stop1+t_readout+t_clear} {live} {stop1+t_readout+t_clear+t_edge} 0
+ {stop2+t_readout} 0 {stop2+t_readout+t_edge} {live} {stop2+t_readout+t_clear} {live} {stop2+t_readout+t_clear+t_edge} 0
+ {stop3+t_readout} 0 {stop3+t_readout+t_edge} {live} {stop3+t_readout+t_clear} {live} {stop3+t_readout+t_clear+t_edge} 0
+ {stop4+t_readout} 0 {stop4+t_readout+t_edge} {live} {stop4+t_readout+t_clear} {live} {stop4+t_readout+t_clear+t_edge} 0
+ {stop5+t_readout} 0 {stop5+t_readout+t_edge} {live} {stop5+t_readout+t_clear} {live} {stop5+t_readout+t_clear+t_edge} 0
+ {stop6+t_readout} 0 {stop6+t_readout+t_edge} {live} {stop6+t_readout+t_clear} {live} {stop6+t_readout+t_clear+t_edge} 0
+ {stop7+t_readout} 0 {stop7+t_readout+t_edge} {live} {stop7+t_readout+t_clear} {live} {stop7+t_readout+t_clear+t_edge} 0)
XDCLR clr_source clr vdd 0 logic_driver

* pins through 50 ohm with 50 ps edges
VWIN win_source 0 pwl(0 0
+ {start1} 0 {start1+t_edge} {live} {stop1} {live} {stop1+t_edge} 0
+ {start2} 0 {start2+t_edge} {live} {stop2} {live} {stop2+t_edge} 0
+ {start3} 0 {start3+t_edge} {live} {stop3} {live} {stop3+t_edge} 0
+ {start4} 0 {start4+t_edge} {live} {stop4} {live} {stop4+t_edge} 0
+ {start5} 0 {start5+t_edge} {live} {stop5} {live} {stop5+t_edge} 0
+ {start6} 0 {start6+t_edge} {live} {stop6} {live} {stop6+t_edge} 0
+ {start7} 0 {start7+t_edge} {live} {stop7} {live} {stop7+t_edge} 0)
RWIN win_source win 50
VDET det_source 0 pwl(0 0
+ {start1+t_det} 0 {start1+t_det+t_edge} {live} {start1+t_det+1n} {live} {start1+t_det+1n+t_edge} 0
+ {start2+t_det} 0 {start2+t_det+t_edge} {live} {start2+t_det+1n} {live} {start2+t_det+1n+t_edge} 0
+ {start3+t_det} 0 {start3+t_det+t_edge} {live} {start3+t_det+1n} {live} {start3+t_det+1n+t_edge} 0
+ {start4+t_det} 0 {start4+t_det+t_edge} {live} {start4+t_det+1n} {live} {start4+t_det+1n+t_edge} 0
+ {start5+t_det} 0 {start5+t_det+t_edge} {live} {start5+t_det+1n} {live} {start5+t_det+1n+t_edge} 0
+ {start6+t_det} 0 {start6+t_det+t_edge} {live} {start6+t_det+1n} {live} {start6+t_det+1n+t_edge} 0
+ {start7+t_det} 0 {start7+t_det+t_edge} {live} {start7+t_det+100p} {live} {start7+t_det+100p+t_edge} 0
+ {stop7+50p} 0 {stop7+50p+t_edge} {live} {stop7+1n} {live} {stop7+1n+t_edge} 0)
RDET det_source det 50

.control
set num_threads=1

* Run every conversion with a 10 ps step. At ss, -40 C, 5 ps moved the residue by 0.0011 LSB and
* each latency by 1 ps (0.17 %), well inside the 0.1 LSB to which the decision instant is bracketed.
save v(det) v(win) v(en) v(ck) v(halt) v(vdd) i(vddt) v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3)
save v(f0) v(f1) v(f2) v(f3) v(pa0) v(pa1) v(pb0) v(pb1)
* The maximum step is 9.74 ps, not 10 ps: with 5 ps steps landing on the 50 ps grid of the source
* corners, the ss run stopped with a time step too small at a WIN corner.
tran 10p 52n 0 9.74p

* idle current of start_stop, armed, with WIN low and the flip-flops clear
meas tran supply_v find v(vdd) at=2n
meas tran idle_a avg i(vddt) from=1.8n to=2.9n
echo "vdd_v = $&supply_v" > start_stop_figures.txt
echo "idle_current_a = $&idle_a" >> start_stop_figures.txt

* waveforms for the post step
let s0 = v(p0) - v(n0)
let s1 = v(p1) - v(n1)
let s2 = v(p2) - v(n2)
let s3 = v(p3) - v(n3)
set wr_singlescale
set wr_vecnames
wrdata start_stop_waves.txt s0 s1 s2 s3 v(det) v(win) v(en) v(ck) v(halt) v(f0) v(f1) v(f2) v(f3) v(pa0) v(pa1) v(pb0) v(pb1)
shell $ROOT/scripts/cpu_time
.endc
.end
