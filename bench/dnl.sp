Ring fine-code DNL from a vernier sweep of the sample clock
* The sampler's four phase latches sample the ring on each falling WIN edge. WIN runs at the
* ring period plus 1/64 of it, so the samples step through the ring in 1/8 LSB steps. 68 samples
* cover a little more than one period, which leaves no gap while the period is within 5 % of
* the one measured first. WIN stays low for 0.35 ns, for the latches to resolve. The period is
* the run's own because mismatch moves it by a percent or so, and each sample's phase comes from
* the rising zero crossings of P0 - N0 around it. Latch kickback slows the ring by about 1.2 %
* while it is sampled this often. VC is the searched Vc from an ideal source. The search times
* this same ring with its mismatch switched off, and the run's mismatch returns for the samples.
.include vc_search.inc
.param sample_period = 1.015625n

* supply and Vc; the ring itself is timed by the Vc search, without its mismatch
VDD search_vdd 0 {vdd}
VC vc 0 {vc_search}

* EN rises at 100 ps, and the sample clock starts after two ring periods once the search is done
VEN en_source 0 pulse(0 {vdd} 100p 50p 50p 1u 2u)
REN en_source en 50
VWIN win_source 0 pulse({vdd} {vdd*search_on} 2.5n 50p 50p 250p {sample_period})
RWIN win_source win 50

* ring with its prescaler and sampler
.subckt dnl_ring VC EN WIN P0 N0 F0 F1 F2 F3 VDD VSS MC_MM_SWITCH=0
XCORE VC EN P0 N0 P1 N1 P2 N2 P3 N3 DTS0 VDD VSS gro_core
XPRE DTS0 EN Q1 Q2 VDD VSS prescaler
XCK WIN CK VDD VSS sampler_inv wn=2 wp=16
XSAMP CK VC P0 N0 P1 N1 P2 N2 P3 N3 Q1 Q2 F0 F1 F2 F3 PA0 PA1 PB0 PB1 HALT VDD VSS sampler
.ends dnl_ring
XRING vc en win search_p0 search_n0 f0 f1 f2 f3 search_vdd 0 dnl_ring MC_MM_SWITCH={MC_MM_SWITCH*(1-search_on)}

.control
set num_threads=1
set wr_singlescale
save win search_p0 search_n0 f0 f1 f2 f3

* Measure the ring period, then set the sample clock from it
tran 5p 4.4n
meas tran period_start when v(search_p0)=v(search_n0) rise=2
meas tran period_stop when v(search_p0)=v(search_n0) rise=3
let sample_time = (period_stop - period_start)*(1 + 1/64)
let stop_time = 2.5e-9 + 69.6*sample_time
set sample_value = "$&sample_time"
set stop_value = "$&stop_time"
alterparam sample_period = $sample_value
reset
save win search_p0 search_n0 f0 f1 f2 f3

* Sample 68 times and keep the waves
tran 5p $stop_value
wrdata dnl.txt v(win) v(search_p0) v(search_n0) v(f0) v(f1) v(f2) v(f3)

shell $ROOT/scripts/cpu_time
.endc
.end
