* Vc search at the bench's corner
*
* Use: include this file in a testbench deck ahead of the deck's own .control block
* (".include vc_search.inc" from bench/). Its .control block runs first, in the same ngspice run.
* It times the ring whose stage 0 is on nodes search_p0 and search_n0, whose supply is on node
* search_vdd and whose VC comes from an ideal source at {vc_search}, and whose EN rises at
* 100 ps. A bench with an ideal Vc names its own ring's nodes so and hands its ring
* MC_MM_SWITCH={MC_MM_SWITCH*(1-search_on)} (see dnl.sp). A bench whose Vc goes through the
* buffer may also time its own ring, with VC held at {vc_search} through 1 ohm while the search
* runs (see step.sp, and sampler.sp for a ring with mismatch). Where the circuit itself drives
* the ring's EN, as in the whole-circuit decks, the bench places the mismatch-free copy instead:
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
* Each trial is a 3.5 ns transient timed between the second and third rising crossings of
* P0 - N0, and a ring too slow to show three in that window is timed again over 12 ns. The search ends once
* its trials bracket the root within 5% in frequency, or once a trial lands within 0.1% of it
* with the root bracketed. It fails the run (ngspice exits with status 1) if a trial shows no
* period in 12 ns, if the Vc window holds no root, or if eight trials do not end it.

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
let search_trial = 0
let search_done = 0
let search_vc = 0.3
let search_next = 0
let search_gain = 0
let search_period = 0
let search_vc0 = 0
let search_f0 = 0
let search_vc1 = 0
let search_f1 = 0
let search_vc2 = 0
let search_f2 = 0
let search_fast_vc = 0
let search_fast_f = 0
let search_slow_vc = 0
let search_slow_f = 0
let vc_found = 0
let tuning_gain = 0

while const.search_trial lt 8
  let const.search_trial = const.search_trial + 1
  set search_value = "$&const.search_vc"
  alterparam vc_search = $search_value
  reset

  * Time the trial, over the long window if the short one holds fewer than three rising
  * crossings. Count them first, because a meas that finds nothing voids the run.
  let const.search_period = 0
  foreach search_window 3.5n 12n
    if const.search_period eq 0
      tran 5p $search_window
      meas tran search_supply find v(search_vdd) at=1n
      let search_diff = v(search_p0) - v(search_n0)
      let search_last = length(search_diff) - 1
      let search_rises = pos(pos(search_diff[1,search_last]) - pos(search_diff[0,search_last - 1]))
      let search_count = mean(search_rises)*search_last
      if search_count gt 2.5
        meas tran search_start when v(search_p0)=v(search_n0) rise=2
        meas tran search_stop when v(search_p0)=v(search_n0) rise=3
        let const.search_period = search_stop - search_start
      end
    end
  end
  if const.search_period le 0
    echo "vc search: FAILED, trial $&const.search_trial at $search_value V shows no ring period in 12 ns"
    quit 1
  end

  * Record the trial
  let const.search_vc2 = const.search_vc1
  let const.search_f2 = const.search_f1
  let const.search_vc1 = const.search_vc0
  let const.search_f1 = const.search_f0
  let const.search_vc0 = const.search_vc
  let const.search_f0 = 1e-9/const.search_period
  echo "vc search: trial $&const.search_trial at $search_value V, $&const.search_f0 GHz"
  echo "$search_value $&const.search_f0" >> vc_search_trials.txt

  * Narrow the bracket: the fast side is the low-Vc side
  if const.search_f0 gt const.search_target
    let const.search_fast_vc = const.search_vc0
    let const.search_fast_f = const.search_f0
  else
    let const.search_slow_vc = const.search_vc0
    let const.search_slow_f = const.search_f0
  end
  let search_bracket = 0
  if const.search_fast_f gt 0 and const.search_slow_f gt 0
    let search_bracket = 1
  end

  * Stop once both ends of the bracket are within 5%, or the trial itself is within 0.1%
  if search_bracket eq 1 and const.search_trial ge 3
    let search_close = 0
    if const.search_fast_f lt 1.05*const.search_target and const.search_slow_f gt 0.95*const.search_target
      let search_close = 1
    end
    if abs(const.search_f0 - const.search_target) lt 0.001*const.search_target
      let search_close = 1
    end
    if search_close eq 1
      let const.search_done = 1
      let const.search_gain = (const.search_f0 - const.search_f1)/(const.search_vc0 - const.search_vc1)
      break
    end
  end

  * Take the first step with a gain steeper than the ring's mean gain from 0.3 V to the root at
  * any corner (2.0 GHz/V at most). Above 0.3 V the frequency is convex in Vc, so the step falls
  * short of the root and its trial fits the short window.
  if const.search_trial eq 1
    let const.search_gain = -2.5
  else

    * Take a secant step, or the first step's gain if the secant is flat or rising
    let const.search_gain = (const.search_f0 - const.search_f1)/(const.search_vc0 - const.search_vc1)
    if const.search_gain gt -0.4 or const.search_gain lt -8
      let const.search_gain = -2.5
    end
  end
  let const.search_next = const.search_vc0 + (const.search_target - const.search_f0)/const.search_gain

  * Push a secant step 10 mV past the root (20 mV at least) until the root is bracketed
  if const.search_trial ge 2 and search_bracket eq 0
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

  * Keep the step inside the bracket and the window
  if search_bracket eq 1
    if const.search_next le const.search_fast_vc or const.search_next ge const.search_slow_vc
      let const.search_next = const.search_fast_vc + (const.search_fast_f - const.search_target)*(const.search_slow_vc - const.search_fast_vc)/(const.search_fast_f - const.search_slow_f)
    end
  end
  let search_low = 0.1
  let search_high = search_supply - 0.2
  if const.search_next lt search_low
    let const.search_next = search_low
  end
  if const.search_next gt search_high
    let const.search_next = search_high
  end

  * Give up if the window holds no root: the step would leave it from a trial at its edge
  if abs(const.search_next - const.search_vc0) lt 1e-6
    echo "vc search: FAILED, the ring does not reach $&const.search_target GHz between 0.1 V and VDD - 0.2 V"
    quit 1
  end
  let const.search_vc = const.search_next
end
if const.search_done eq 0
  echo "vc search: FAILED, eight trials did not close in on the root"
  quit 1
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

* Fall back to a straight line across the bracket if the quadratic leaves it
if const.vc_found le const.search_fast_vc or const.vc_found ge const.search_slow_vc
  let const.vc_found = const.search_fast_vc + (const.search_fast_f - search_t)*(const.search_slow_vc - const.search_fast_vc)/(const.search_fast_f - const.search_slow_f)
end
let const.tuning_gain = const.search_gain*1e9

* Hand the result to the bench
echo "vc_v = $&const.vc_found" > vc_search.txt
echo "tuning_gain_ghz_per_v = $&const.search_gain" >> vc_search.txt
set search_value = "$&const.vc_found"
alterparam vc_search = $search_value
alterparam search_on = 0
reset
.endc
