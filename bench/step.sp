Ring mean fine step, Vc through the buffer
* The mean step is the time of 16 ring periods over 128, taken between the first and the
* seventeenth rising zero crossing of P0 - N0 after gate-on. VCIN is the searched Vc, through the
* buffer and the Vc line. gro_core has a supply of its own so that its power can be read.
.include vc_search.inc
.include vc_line.inc

* supplies, off while the Vc search runs
VDD vdd 0 {vdd*(1-search_on)}
VDDC vddc 0 {vdd*(1-search_on)}
VCIN vcin_source 0 {vc_search}
RCIN vcin_source vcin 50

* EN rises at 1 ns from the held state
VEN en_source 0 pulse(0 {vdd*(1-search_on)} 1n 50p 50p 100n 200n)
REN en_source en 50

* buffer, line, ring with its prescaler and sampler; the sample clock stays low
XBUF vcin vcb vdd 0 vc_buffer
XLINE vcb vc vc_line
XCORE vc en p0 n0 p1 n1 p2 n2 p3 n3 dts0 vddc 0 gro_core
XPRE dts0 en q1 q2 vdd 0 prescaler
XSAMP 0 vc p0 n0 p1 n1 p2 n2 p3 n3 q1 q2 f0 f1 f2 f3 pa0 pa1 pb0 pb1 halt vdd 0 sampler

* mismatch-free ring for the Vc search
VSEARCH_DD search_vdd 0 {vdd*search_on}
VSEARCH_VC search_vc 0 {vc_search}
VSEARCH_EN search_en_source 0 pulse(0 {vdd*search_on} 100p 50p 50p 1u 2u)
RSEARCH_EN search_en_source search_en 50
XSEARCH search_vc search_en search_p0 search_n0 search_vdd 0 vc_search_ring

.control
set num_threads=1
save p0 n0 vddc vddc#branch
tran 5p 18.6n

* Record the ring's rising crossings and the core's supply current between the first and the last
meas tran supply find v(vddc) at=1n
echo "supply = $&supply" > step.txt
let crossing = 1
while crossing le 17
  set count = "$&crossing"
  let rise_time = 0
  meas tran ring_rise_$count when v(p0)=v(n0) rise=$count
  let rise_time = ring_rise_$count
  echo "crossing_$count = $&rise_time" >> step.txt
  let crossing = crossing + 1
end
set first = "$&ring_rise_1"
set last = "$&ring_rise_17"
meas tran core_current avg i(vddc) from=$first to=$last
echo "core_current = $&core_current" >> step.txt

shell $ROOT/scripts/cpu_time
.endc
.end
