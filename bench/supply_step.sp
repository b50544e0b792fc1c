Ring period and code error after a supply step, Vc through the buffer
* VDD steps by {supply_step} at 8 ns, seven periods after gate-on, while VCIN stays put as the
* replica loop would within a conversion. The post step compares every stage-0 rising
* crossing of P0 - N0 with the period before the step and integrates the difference over a
* full-scale conversion.
.include vc_search.inc
.include vc_line.inc
.param supply_step = 2m
.param step_time = 8n

* supplies, off while the Vc search runs, stepped together
VDD vdd 0 pwl(0 {vdd*(1-search_on)} {step_time} {vdd*(1-search_on)}
+ {step_time+50p} {(vdd+supply_step)*(1-search_on)})
VCIN vcin_source 0 {vc_search}
RCIN vcin_source vcin 50

* EN rises at 1 ns from the held state
VEN en_source 0 pulse(0 {vdd*(1-search_on)} 1n 50p 50p 1u 2u)
REN en_source en 50

* buffer, line, ring with its prescaler and sampler; the sample clock stays low
XBUF vcin vcb vdd 0 vc_buffer
XLINE vcb vc vc_line
XCORE vc en p0 n0 p1 n1 p2 n2 p3 n3 dts0 vdd 0 gro_core
XPRE dts0 en q1 q2 vdd 0 prescaler
XSAMP 0 p0 n0 p1 n1 p2 n2 p3 n3 q1 q2 f0 f1 f2 f3 pa0 pa1 pb0 pb1 halt vdd 0 sampler

* mismatch-free ring for the Vc search
VSEARCH_DD search_vdd 0 {vdd*search_on}
VSEARCH_VC search_vc 0 {vc_search}
VSEARCH_EN search_en_source 0 pulse(0 {vdd*search_on} 100p 50p 50p 1u 2u)
RSEARCH_EN search_en_source search_en 50
XSEARCH search_vc search_en search_p0 search_n0 search_vdd 0 vc_search_ring

.control
set num_threads=1
save p0 n0 vc vdd
tran 5p 140n

* Write the ring's differential stage 0, Vc and the supply
let s0 = v(p0) - v(n0)
set wr_singlescale
set wr_vecnames = false
wrdata supply_step_waves.txt s0 v(vc) v(vdd)
shell $ROOT/scripts/cpu_time
.endc
.end
