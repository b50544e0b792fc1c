* Whole circuit: the IP, its Vc line, the co-simulated logic, the clock and the pin loads
*
* A deck includes bench/vc_search.inc, spice/didring.sp, bench/vc_line.inc and
* bench/logic_io.inc, then this file, and drives the nodes rst, det and win itself through
* 50 ohm with edges of {t_edge}. {live} is the supply once the Vc search is done.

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
XDUT vcin vcb vc det win arm clr rst enl q1 f0 f1 f2 f3 pa0 pa1 pb0 pb1 halt vdd 0 didring
XLINE vcb vc vc_line

* system clock through 50 ohm with 50 ps edges
VCLK clk_source 0 pulse(0 {live} 2n {t_edge} {t_edge} 3.95n 8n)
RCLK clk_source clk 50

* every logic input loaded by an inverter
XL1 clk vddl 0 logic_load
XL2 rst vddl 0 logic_load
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
XL15 enl vddl 0 logic_load

* control logic, co-simulated, with explicit bridge delays
* d_cosim lists each vector's bits from the most significant down.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={t_in} fall_delay={t_in}
* The bridges switch in 1 ps and the logic drivers shape the edges that the IP sees. With
* 50 ps bridge ramps, a 5 ps maximum step and the co-simulation's irreversible steps, the run
* stopped with a time step too small at the first breakpoint after a logic output changed.
.model from_logic dac_bridge out_low=0 out_high={live} out_undef={vdd/2} input_load=1f
+ t_rise=1p t_fall=1p
.model ctrl d_cosim simulation="$ROOT/build/cosim/didring_ctrl.so" delay={t_logic}
ABIN [clk rst win enl halt q1 f0 f1 f2 f3 pa0 pa1 pb0 pb1]
+ [dclk drst dwin den dhalt dq1 df0 df1 df2 df3 dpa0 dpa1 dpb0 dpb1] to_logic
ACTRL [dpb1 dpb0 dpa1 dpa0 df3 df2 df1 df0 dq1 dhalt den dwin drst dclk]
+ [dgap dbad dnohit dovf dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dclr darm] ctrl
ABOUT [darm dclr dvalid dovf dnohit dbad dgap dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9]
+ [arm_logic clr_logic valid ovf nohit bad gap c0 c1 c2 c3 c4 c5 c6 c7 c8 c9] from_logic
XARM arm_logic arm vddl 0 logic_driver
XCLR clr_logic clr vddl 0 logic_driver

