* Whole-circuit conversion of up to three windows
*
* A deck includes bench/vc_search.inc, spice/didring.sp, bench/vc_line.inc and
* bench/logic_io.inc, then sets with .param the times of three windows (t_winK,
* t_detK, t_intK for K = 1 to 3) and in its own .control block the variables windows, tstop and
* max_step, and then includes this file. The later windows may lie past tstop. Keep tstop off the
* CLK edges (2 ns and 6 ns plus multiples of 8 ns): a source edge that starts exactly at the end
* of the run stops ngspice with a time step too small.
* The decks use a 5.3 ps maximum step, or 10.6 ps for convert, whose figures do not move at
* 5.3 ps; neither divides the bridges' 100 ps or the logic's 200 ps. With 5 ps the readout's logic outputs changed exactly on an accepted time point, and
* where neighbouring times in double precision lie further apart than ngspice's smallest step
* (1e-11 of the maximum step; past 238 ns at 5 ps, past 119 ns at 2.5 ps) the run stopped there
* with a time step too small.
* The ring count runs from EN at gro_core (xdut.en rising) to the sample clock at the latches
* (xdut.ck rising).

* pins through 50 ohm with 50 ps edges
VRST rst_source 0 pwl(0 0 10n 0 {10n+t_edge} {live})
RRST rst_source rst 50
VDET det_source 0 pwl(0 0 {t_det1} 0 {t_det1+t_edge} {live} {t_det1+2n} {live} {t_det1+2n+t_edge} 0
+ {t_det2} 0 {t_det2+t_edge} {live} {t_det2+2n} {live} {t_det2+2n+t_edge} 0
+ {t_det3} 0 {t_det3+t_edge} {live} {t_det3+2n} {live} {t_det3+2n+t_edge} 0)
RDET det_source det 50
VWIN win_source 0 pwl(0 0 {t_win1} 0 {t_win1+t_edge} {live} {t_det1+t_int1} {live}
+ {t_det1+t_int1+t_edge} 0 {t_win2} 0 {t_win2+t_edge} {live} {t_det2+t_int2} {live}
+ {t_det2+t_int2+t_edge} 0 {t_win3} 0 {t_win3+t_edge} {live} {t_det3+t_int3} {live}
+ {t_det3+t_int3+t_edge} 0)
RWIN win_source win 50

.include whole.inc

.control
set num_threads=1

* Run the conversions
save v(vdd) v(xdut.en) v(win) v(det) v(arm) v(valid) v(ovf) v(nohit) v(xdut.ck) i(VDD)
+ v(xdut.p0) v(xdut.n0) v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2) v(xdut.p3) v(xdut.n3)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
tran 5p $tstop 0 $max_step
meas tran supply find v(vdd) at=5n
let half = supply/2
echo "vdd = $&supply" > convert_figures.txt

* Record each window's edges and code
let k = 1
while k le $windows
  set window = "w$&k"
  meas tran t_en when v(xdut.en)=half rise=$&k
  meas tran t_stop when v(xdut.ck)=half rise=$&k
  meas tran t_det when v(det)=half rise=$&k
  meas tran t_win when v(win)=half fall=$&k
  meas tran t_valid when v(valid)=half rise=$&k
  let interval = t_win - t_det
  let t_read = t_valid + 2n
  echo "{$window}_t_en = $&t_en" >> convert_figures.txt
  echo "{$window}_t_stop = $&t_stop" >> convert_figures.txt
  echo "{$window}_interval = $&interval" >> convert_figures.txt
  meas tran level find v(nohit) at=$&t_read
  echo "{$window}_nohit = $&level" >> convert_figures.txt
  meas tran level find v(ovf) at=$&t_read
  echo "{$window}_ovf = $&level" >> convert_figures.txt
  let bit = 0
  while bit le 9
    meas tran level find v(c$&bit) at=$&t_read
    echo "{$window}_c$&bit = $&level" >> convert_figures.txt
    let bit = bit + 1
  end
  if k eq 1
    let from = t_en + 1n
    meas tran ivdd avg i(VDD) from=$&from to=$&t_stop
    echo "ivdd = $&ivdd" >> convert_figures.txt
  end
  let k = k + 1
end

* Take the idle current while armed, from ARM rising after the first readout to the next window
if $windows ge 2
  meas tran t_armed when v(arm)=half rise=2
  meas tran t_next when v(win)=half rise=2
  let from = t_armed + 1n
  let to = t_next - 0.2n
  meas tran iidle avg i(VDD) from=$&from to=$&to
  echo "idle_from = $&from" >> convert_figures.txt
  echo "idle_to = $&to" >> convert_figures.txt
  echo "iidle = $&iidle" >> convert_figures.txt
end

* Write the stage voltages for the ring count
let d0 = v(xdut.p0) - v(xdut.n0)
let d1 = v(xdut.p1) - v(xdut.n1)
let d2 = v(xdut.p2) - v(xdut.n2)
let d3 = v(xdut.p3) - v(xdut.n3)
set wr_singlescale
set wr_vecnames = false
wrdata convert_waves.txt d0 d1 d2 d3
shell $ROOT/scripts/cpu_time
.endc
