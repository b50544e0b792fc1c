Ring mean fine step, Vc through the buffer
* The mean step is the time of 16 ring periods over 128, taken between the first and the
* seventeenth rising zero crossing of P0 - N0 after gate-on. VCIN is the searched Vc, through the
* buffer and the Vc line. gro_core has a supply of its own so that its power can be read.
.include vc_search.inc
.include vc_line.inc

* supplies; search_vdd only names the ring's supply for the Vc search
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VSEARCH_DD search_vdd 0 {vdd}
VCIN vcin_source 0 {vc_search}
RCIN vcin_source vcin 50

* The Vc search times this bench's own ring. VC is held at the trial value through 1 ohm while
* the search runs and let go for the run, and EN rises at 100 ps in each trial and at 1 ns in the
* run. The ring has no mismatch here, because its row runs at the corners only.
VSEARCH_VC search_vc 0 {vc_search}
RSEARCH_VC search_vc vc {1 + 1e12*(1 - search_on)}
VEN en_source 0 pulse(0 {vdd} {100p + 900p*(1 - search_on)} 50p 50p 100n 200n)
REN en_source en 50

* buffer, line, ring with its prescaler and sampler; the sample clock stays low
XBUF vcin vcb vdd 0 vc_buffer
XLINE vcb vc vc_line
XCORE vc en search_p0 search_n0 p1 n1 p2 n2 p3 n3 dts0 vddc 0 gro_core
XPRE dts0 en q1 q2 vdd 0 prescaler
XSAMP 0 vc search_p0 search_n0 p1 n1 p2 n2 p3 n3 q1 q2 f0 f1 f2 f3 pa0 pa1 pb0 pb1 halt vdd 0 sampler

.control
set num_threads=1
save search_p0 search_n0 vddc vddc#branch
tran 5p 18.6n

* Record the ring's rising crossings and the core's supply current between the first and the last
meas tran supply find v(vddc) at=1n
echo "supply = $&supply" > step.txt
let crossing = 1
while crossing le 17
  set count = "$&crossing"
  let rise_time = 0
  meas tran ring_rise_$count when v(search_p0)=v(search_n0) rise=$count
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
