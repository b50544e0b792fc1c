Drawn ring core, first period after gate-on
* The first period runs from EN crossing VDD/2 at the gro_core pin to the first rising zero
* crossing of P0 - N0, as in the whole-circuit bench. Here gro_core is checked alone: Vc comes
* from an ideal source at the searched value, and the core drives its own prescaler and phase
* latches, drawn as schematics.
.include bench/vc_search.inc
.include spice/prescaler.sp
.include spice/sampler.sp

* supplies and references; search_vdd only names the ring's supply for the Vc search
VDD vdd 0 {vdd}
VSEARCH_DD search_vdd 0 {vdd}
VHALF half 0 {vdd/2}
VC vc 0 {vc_search}

* The Vc search times this bench's own ring, whose EN rises at 100 ps in each trial and at 1 ns
* in the run. The ring has no mismatch here, because its row runs at the corners only.
VEN en_source 0 pulse(0 {vdd} {100p + 900p*(1 - search_on)} 50p 50p 100n 200n)
REN en_source en 50

* ring with its prescaler and sampler; the sample clock stays low so that the window stays open
XCORE vc en search_p0 search_n0 p1 n1 p2 n2 p3 n3 dts0 vdd 0 gro_core
XPRE dts0 en q1 q2 vdd 0 prescaler
XSAMP 0 vc search_p0 search_n0 p1 n1 p2 n2 p3 n3 q1 q2 f0 f1 f2 f3 pa0 pa1 pb0 pb1 halt vdd 0 sampler

.control
set num_threads=1
save en search_p0 search_n0 dts0 vc half
tran 5p 7.6n

* Record EN, the ring's rising crossings, the first DTS0 edge and Vc around gate-on
meas tran en_rise when v(en)=v(half) rise=1
meas tran dts0_first when v(dts0)=v(half) rise=1
meas tran vc_held avg v(vc) from=0.5n to=1n
meas tran vc_low min v(vc) from=1n to=3n
echo "en_rise = $&en_rise" > gate_on.txt
echo "dts0_first = $&dts0_first" >> gate_on.txt
echo "vc_held = $&vc_held" >> gate_on.txt
echo "vc_low = $&vc_low" >> gate_on.txt
let crossing = 1
while crossing le 6
  set count = "$&crossing"
  let rise_time = 0
  meas tran ring_rise_$count when v(search_p0)=v(search_n0) rise=$count
  let rise_time = ring_rise_$count
  echo "crossing_$count = $&rise_time" >> gate_on.txt
  let crossing = crossing + 1
end

shell $ROOT/scripts/cpu_time
.endc
.end
