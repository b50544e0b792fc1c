* Whole-circuit conversion: the IP, its Vc line, the co-simulated logic and the stimuli
*
* A deck includes bench/vc_search.inc, then sets with .param the window times (t_win1, t_det1,
* t_int1, t_win2, t_det2, t_int2) and in its own .control block the variables windows and tstop,
* and then includes this file. The second window may lie past tstop. Keep tstop off the CLK
* edges (2 ns and 6 ns plus multiples of 8 ns): a source edge that starts exactly at the end of
* the run stops ngspice with a time step too small.
* The stop event of the ring count is the sample clock at the latches (xdut.ck rising).

.param t_in = 100p
.param t_logic = 200p
.param t_edge = 50p
.param live = {vdd*(1 - search_on)}

* supplies, the IP's own and the logic's
VDD vdd 0 {live}
VDDL vddl 0 {live}

* Vc from the replica loop
VVC vcin_source 0 {vc_search}
RVC vcin_source vcin 50

* mismatch-free ring for the Vc search
VSEARCH_DD search_vdd 0 {vdd*search_on}
VSEARCH_VC search_vc 0 {vc_search}
VSEARCH_EN search_en_source 0 pulse(0 {vdd*search_on} 100p 50p 50p 1u 2u)
RSEARCH_EN search_en_source search_en 50
XSEARCH search_vc search_en search_p0 search_n0 search_vdd 0 vc_search_ring

* the IP with its Vc line
XDUT vcin vcb vc en_ip win q1 f0 f1 f2 f3 pa0 pa1 pb0 pb1 halt vdd 0 didring
XLINE vcb vc vc_line

* stimuli through 50 ohm with 50 ps edges
VCLK clk_source 0 pulse(0 {live} 2n {t_edge} {t_edge} 3.95n 8n)
RCLK clk_source clk 50
VRST rst_source 0 pwl(0 0 10n 0 {10n+t_edge} {live})
RRST rst_source rst 50
VDET det_source 0 pwl(0 0 {t_det1} 0 {t_det1+t_edge} {live} {t_det1+2n} {live} {t_det1+2n+t_edge} 0
+ {t_det2} 0 {t_det2+t_edge} {live} {t_det2+2n} {live} {t_det2+2n+t_edge} 0)
RDET det_source det 50
VWIN win_source 0 pwl(0 0 {t_win1} 0 {t_win1+t_edge} {live} {t_det1+t_int1} {live}
+ {t_det1+t_int1+t_edge} 0 {t_win2} 0 {t_win2+t_edge} {live} {t_det2+t_int2} {live}
+ {t_det2+t_int2+t_edge} 0)
RWIN win_source win 50

* every logic input loaded by an inverter
XL1 clk vddl 0 logic_load
XL2 rst vddl 0 logic_load
XL3 det vddl 0 logic_load
XL4 win vddl 0 logic_load
XL5 halt vddl 0 logic_load
XL6 q1 vddl 0 logic_load
XL7 f0 vddl 0 logic_load
XL8 f1 vddl 0 logic_load
XL9 f2 vddl 0 logic_load
XL10 f3 vddl 0 logic_load
XL11 pa0 vddl 0 logic_load
XL12 pa1 vddl 0 logic_load
XL13 pb0 vddl 0 logic_load
XL14 pb1 vddl 0 logic_load

* control logic, co-simulated, with explicit bridge delays
* d_cosim lists each vector's bits from the most significant down.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={t_in} fall_delay={t_in}
.model from_logic dac_bridge out_low=0 out_high={live} out_undef={vdd/2} input_load=1f
+ t_rise={t_edge} t_fall={t_edge}
.model ctrl d_cosim simulation="$ROOT/build/cosim/didring_ctrl.so" delay={t_logic}
ABIN [clk rst det win halt q1 f0 f1 f2 f3 pa0 pa1 pb0 pb1]
+ [dclk drst ddet dwin dhalt dq1 df0 df1 df2 df3 dpa0 dpa1 dpb0 dpb1] to_logic
ACTRL [dpb1 dpb0 dpa1 dpa0 df3 df2 df1 df0 dq1 dhalt dwin ddet drst dclk]
+ [dgap dbad dnohit dovf dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 den] ctrl
ABOUT [den dvalid dovf dnohit dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9]
+ [en_logic valid ovf nohit c0 c1 c2 c3 c4 c5 c6 c7 c8 c9] from_logic
XEN en_logic en_ip vddl 0 logic_driver

.control
set num_threads=1

* Run the conversions
save v(vdd) v(en_ip) v(win) v(det) v(valid) v(ovf) v(nohit) v(xdut.ck) i(VDD)
+ v(xdut.p0) v(xdut.n0) v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2) v(xdut.p3) v(xdut.n3)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
tran 20p $tstop
meas tran supply find v(vdd) at=5n
let half = supply/2
echo "vdd = $&supply" > convert_figures.txt

* Record each window's edges and code
let k = 1
while k le $windows
  set window = "w$&k"
  meas tran t_en when v(en_ip)=half rise=$&k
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
