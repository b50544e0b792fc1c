Vc buffer loop gain
.include bench/vc_line.inc
.param vin=0.9

* supply and input
VDD vdd 0 {vdd}
VIN vinsrc 0 dc {vin} ac 1
RIN vinsrc vcin 50

* buffer, line and ring held in reset
XBUF vcin vc vdd 0 vc_buffer
XLINE vc vcring vc_line
VEN ensrc 0 0
REN ensrc en 50
XCORE vcring en p0 n0 p1 n1 p2 n2 p3 n3 dts0 vdd 0 gro_core

.control
set num_threads=1
save vc vcin vdd

* find the supply for the VCIN points
op
set supply = "$&v(vdd)"
set points = 9
echo "$supply" > supply.txt

* sweep VCIN over the range and keep the closed-loop response
* The loop closes inside the cell at the VC port, so no series break is reachable from here.
* The post step takes the loop gain as T = H / (1 - H) from H = VC / VCIN, which is exact for a
* unity-feedback amplifier that sees only VCIN - VC.
set k = 0
while $k < $points
  let level = 0.15 + $k*($supply - 0.3)/($points - 1)
  set level = "$&level"
  alterparam vin = $level
  reset
  ac dec 40 100 2g
  let response = v(vc)/v(vcin)
  wrdata loop_{$k}.txt response
  echo "$level" > level_{$k}.txt
  let next = $k + 1
  set k = "$&next"
end

shell $ROOT/scripts/cpu_time
.endc
.end
