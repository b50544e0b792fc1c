* Vc search at the bench's corner
*
* Use: include this file in a testbench deck ahead of the deck's own .control block
* (".include vc_search.inc" from bench/). Its .control block runs first, in the same ngspice run.
* It times the ring whose stage 0 is on nodes search_p0 and search_n0, whose supply is on node
* search_vdd and whose VC comes from an ideal source at {vc_search}, and whose EN rises at
* 100 ps. A bench with an ideal Vc names its own ring's nodes so and hands its ring
* MC_MM_SWITCH={MC_MM_SWITCH*(1-search_on)} (see dnl.sp). A bench whose Vc goes through the
* buffer places the mismatch-free copy instead:
*   VSEARCH_DD search_vdd 0 {vdd*search_on}
*   VSEARCH_VC search_vc 0 {vc_search}
*   VSEARCH_EN search_en_source 0 pulse(0 {vdd*search_on} 100p 50p 50p 1u 2u)
*   RSEARCH_EN search_en_source search_en 50
*   XSEARCH search_vc search_en search_p0 search_n0 search_vdd 0 vc_search_ring
* The search finds the Vc at which that ring runs at 1.000 ns and resets the circuit with it.
* After it:
*   {vc_search}          the found Vc, for the bench's own VCIN or VC source
*   {search_on}          0, and 1 during the search; gate the bench's other supplies and
*                        stimuli with {1-search_on} so that they sit still while the trials run
*   const.vc_found       the found Vc in V, for the bench's .control block
*   const.tuning_gain    the tuning gain near the found Vc in Hz/V (negative)
*   vc_search.txt        vc_v and tuning_gain_ghz_per_v, in the run folder
*   vc_search_trials.txt one line a trial: Vc in V and frequency in GHz
* Each trial is a 4.5 ns transient, timed over its second period. A trial that does not
* oscillate fails its meas, which voids the run.

.param vc_search = 0.3
.param search_on = 1

* Keep the copy mismatch-free: the parameter shadows the global switch for every device inside.
.subckt vc_search_ring VC EN P0 N0 VDD VSS MC_MM_SWITCH=0
XCORE VC EN P0 N0 P1 N1 P2 N2 P3 N3 DTS0 VDD VSS gro_core
XPRE DTS0 EN Q1 Q2 VDD VSS prescaler
XSAMP VSS VC P0 N0 P1 N1 P2 N2 P3 N3 Q1 Q2 F0 F1 F2 F3 PA0 PA1 PB0 PB1 HALT VDD VSS sampler
.ends vc_search_ring

.control
set num_threads=1

* Keep the search state in the const plot, which outlives each transient
setplot const
let search_target = 1
let search_trial = 1
let search_vc = 0.3
let search_next = 0
let search_gain = 0
let search_vc0 = 0
let search_f0 = 0
let search_vc1 = 0
let search_f1 = 0
let search_vc2 = 0
let search_f2 = 0
let vc_found = 0
let tuning_gain = 0

* Run four trials: the low end of the window, a step with a typical gain, a secant step, and a
* secant step pushed 10 mV past the root (20 mV at least) so that the last two bracket it
while const.search_trial le 4
  set search_value = "$&const.search_vc"
  alterparam vc_search = $search_value
  reset
  tran 5p 4.5n
  meas tran search_start when v(search_p0)=v(search_n0) rise=2
  meas tran search_stop when v(search_p0)=v(search_n0) rise=3
  meas tran search_supply find v(search_vdd) at=1n
  let const.search_vc2 = const.search_vc1
  let const.search_f2 = const.search_f1
  let const.search_vc1 = const.search_vc0
  let const.search_f1 = const.search_f0
  let const.search_vc0 = const.search_vc
  let const.search_f0 = 1e-9/(search_stop - search_start)
  echo "vc search: trial $&const.search_trial at $search_value V, $&const.search_f0 GHz"
  echo "$search_value $&const.search_f0" >> vc_search_trials.txt

  if const.search_trial eq 1
    let const.search_next = const.search_vc0 + (const.search_f0 - const.search_target)/1.2
  else
    let const.search_gain = (const.search_f0 - const.search_f1)/(const.search_vc0 - const.search_vc1)
    let const.search_next = const.search_vc0 + (const.search_target - const.search_f0)/const.search_gain
  end
  if const.search_trial eq 3
    let search_sign = 1
    if const.search_next lt const.search_vc0
      let search_sign = -1
    end
    let search_step = const.search_next - const.search_vc0
    if abs(search_step) lt 0.02
      let search_step = 0.02*search_sign
    end
    let const.search_next = const.search_vc0 + search_step + 0.01*search_sign
  end
  if const.search_next lt 0.1
    let const.search_next = 0.1
  end
  if const.search_next gt search_supply - 0.2
    let const.search_next = search_supply - 0.2
  end
  let const.search_vc = const.search_next
  let const.search_trial = const.search_trial + 1
end

* Interpolate Vc as a quadratic in frequency through the last three trials
let search_t = const.search_target
let search_a = const.search_f2
let search_b = const.search_f1
let search_c = const.search_f0
let search_wa = (search_t - search_b)*(search_t - search_c)/((search_a - search_b)*(search_a - search_c))
let search_wb = (search_t - search_a)*(search_t - search_c)/((search_b - search_a)*(search_b - search_c))
let search_wc = (search_t - search_a)*(search_t - search_b)/((search_c - search_a)*(search_c - search_b))
let const.vc_found = const.search_vc2*search_wa + const.search_vc1*search_wb + const.search_vc0*search_wc
let const.tuning_gain = const.search_gain*1e9

* Hand the result to the bench
echo "vc_v = $&const.vc_found" > vc_search.txt
echo "tuning_gain_ghz_per_v = $&const.search_gain" >> vc_search.txt
set search_value = "$&const.vc_found"
alterparam vc_search = $search_value
alterparam search_on = 0
reset
.endc
