Ring period and code error after a supply step, Vc through the buffer
* VDD steps by {supply_step} at 8 ns, seven periods after gate-on, while VCIN stays put as the
* replica loop would within a conversion. The post step compares every stage-0 rising
* crossing of P0 - N0 with the period before the step and integrates the difference over a
* full-scale conversion. The time step is 10 ps. At ss, 5 ps moved the code error by 0.003 LSB
* and the period by 0.025 %.
.include vc_search.inc
.include vc_line.inc
.param supply_step = 2m
.param step_time = 8n

* supply, stepped only after the Vc search
VDD search_vdd 0 pwl(0 {vdd} {step_time+1u*search_on} {vdd}
+ {step_time+50p+1u*search_on} {vdd+supply_step})
VCIN vcin_source 0 {vc_search}
RCIN vcin_source vcin 50

* Vc search on this ring: VC is held at the trial value through 1 ohm while the search runs,
* and the source is left behind 1 Tohm for the run itself
VSEARCH_VC search_vc 0 {vc_search}
RSEARCH_VC search_vc vc {1 + 1e12*(1 - search_on)}

* EN rises at 100 ps in each search trial and at 1 ns in the run
VEN en_source 0 pulse(0 {vdd} {100p + 900p*(1 - search_on)} 50p 50p 1u 2u)
REN en_source en 50

* buffer, line, ring with its prescaler and sampler; the sample clock stays low
XBUF vcin vcb search_vdd 0 vc_buffer
XLINE vcb vc vc_line
XCORE vc en search_p0 search_n0 p1 n1 p2 n2 p3 n3 dts0 search_vdd 0 gro_core
XPRE dts0 en q1 q2 search_vdd 0 prescaler
XSAMP 0 vc search_p0 search_n0 p1 n1 p2 n2 p3 n3 q1 q2 f0 f1 f2 f3 pa0 pa1 pb0 pb1 halt search_vdd 0 sampler

.control
set num_threads=1
save search_p0 search_n0 vc search_vdd
tran 10p 140n

* Write the ring's differential stage 0, Vc and the supply
let s0 = v(search_p0) - v(search_n0)
set wr_singlescale
set wr_vecnames = false
wrdata supply_step_waves.txt s0 v(vc) v(search_vdd)
shell $ROOT/scripts/cpu_time
.endc
.end
