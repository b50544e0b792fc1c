Ring fine-code DNL, one stop a conversion
* Every conversion starts the ring from its held state, stops it once with a falling WIN edge,
* reads the four phase latches and holds the ring again, as in use. The code boundaries of one
* settled period are found by bisecting the stop over many conversions in one transient, which
* pauses after each conversion while the next stop is chosen and added to the WIN and EN sources.
* A free run and two warm-up conversions come first, because their start is from the operating
* point or from a longer hold rather than from the hold after a conversion. EN falls at the same
* time in every conversion, so that each one leaves the ring in the same state.
* VC is the searched Vc from an ideal source. The search times this same ring with its mismatch
* switched off, and the run's mismatch returns for the conversions.
.include vc_search.inc
.include logic_io.inc

* supply and Vc
VDD search_vdd 0 {vdd}
VC vc 0 {vc_search}

* EN starts the search trials, then carries the conversions from its second source
VEN en_mid 0 pulse(0 {vdd*search_on} 100p 50p 50p 1u 2u)
VENC en_source en_mid pwl(0 0 1u 0)
REN en_source en 50
VWIN win_source 0 pwl(0 {vdd} 1u {vdd})
RWIN win_source win 50

* ring with its prescaler and sampler, its phase outputs loaded by the logic's inputs
.subckt dnl_ring VC EN WIN CK P0 N0 P1 N1 P2 N2 P3 N3 F0 F1 F2 F3 VDD VSS MC_MM_SWITCH=0
XCORE VC EN P0 N0 P1 N1 P2 N2 P3 N3 DTS0 VDD VSS gro_core
XPRE DTS0 EN Q1 Q2 VDD VSS prescaler
XCK WIN CK VDD VSS sampler_inv wn=2 wp=16
XSAMP CK VC P0 N0 P1 N1 P2 N2 P3 N3 Q1 Q2 F0 F1 F2 F3 PA0 PA1 PB0 PB1 HALT VDD VSS sampler
XL0 F0 VDD VSS logic_load
XL1 F1 VDD VSS logic_load
XL2 F2 VDD VSS logic_load
XL3 F3 VDD VSS logic_load
.ends dnl_ring
XRING vc en win ck search_p0 search_n0 p1 n1 p2 n2 p3 n3 f0 f1 f2 f3 search_vdd 0 dnl_ring
+ MC_MM_SWITCH={MC_MM_SWITCH*(1-search_on)}

.control
set num_threads=1
option klu
set max_step = 5p

* Conversion timing: the measured period runs from the second rising crossing of stage 0 after
* EN to the third, or later where the ring takes longer to settle. EN falls 0.4 ns after the
* period's end. The ring's hold engages up to 3 ns after EN falls (at ss), and the ring then runs
* on to its held state. The first warm-up conversion is held for 8 ns and timed, and every later
* one is held until 0.6 ns after that ring stopped. The latches are read at the end of the hold,
* because their SR latches keep the decision through the precharge and a latch near its decision
* point can take 0.5 ns to resolve.
setplot const
let supply = @vdd[dc]
let dnl_rise = 2
let dnl_read = 0.4n
let dnl_hold = 8n
let dnl_settle = 0.6n
let dnl_edge = 50p
let dnl_bracket = 2.8p
let dnl_tests_max = 64

* Search intervals. Boundary 0 is searched from the latches' clock delay, and each later one
* around its free-run crossing less the sampling delay of a boundary already found: 8 and 2 from
* 0, 3 from 1, and 4 to 7 from the same latch's rising boundary, because the sampling delay
* follows the stage more than its edge. Boundary 1 gets the widest interval.
let dnl_order = vector(9)
let dnl_order[0] = 0
let dnl_order[1] = 8
let j = 2
while j lt 9
  let dnl_order[j] = j - 1
  let j = j + 1
end
let dnl_ref = vector(9)*0
let dnl_ref[3] = 1
let dnl_ref[4] = 0
let dnl_ref[5] = 1
let dnl_ref[6] = 2
let dnl_ref[7] = 3
let dnl_span = vector(9)*0 + 8p
let dnl_span[1] = 20p
let dnl_span[8] = dnl_bracket
let dnl_grow = vector(9)*0 + 8p

* Boundary state: the latest stop before, the earliest stop after, and the search interval
let dnl_lo = vector(9)*0
let dnl_hi = vector(9)*0
let dnl_lo_ok = vector(9)*0
let dnl_hi_ok = vector(9)*0
let dnl_low = vector(9)*0
let dnl_high = vector(9)*0
let dnl_prior = vector(9)*0
let dnl_c = vector(9)*0
let dnl_clock = 0
let dnl_tau = vector(9)*0

* Source points and slots; slot 0 is the free run and slots 1 and 2 the warm-ups
let dnl_points = 8*(dnl_tests_max + 3) + 10
let en_points = vector(dnl_points)*0
let win_points = vector(dnl_points)*0
let win_points[1] = supply
let dnl_slot = 0
let dnl_start = 100p
let dnl_slot_start = vector(dnl_tests_max + 3)*0
let dnl_slot_fall = vector(dnl_tests_max + 3)*0
let dnl_slot_read = vector(dnl_tests_max + 3)*0
let dnl_slot_stop = vector(dnl_tests_max + 3)*0
let dnl_slot_k = vector(dnl_tests_max + 3)*0
let dnl_running = 0
let dnl_done = 0
let dnl_after = -1
echo "slot boundary stop_ps first_rise_ps f0 f1 f2 f3" > dnl.txt

while const.dnl_done eq 0
  setplot const

  * Choose the next conversion: the free run, a warm-up, or the next test of the first open
  * boundary in the order 0, 8, 1 to 7
  let k = -1
  if dnl_slot eq 0
    let stop = 13n
    let fall = 13n + dnl_read
  end
  if dnl_slot eq 1 or dnl_slot eq 2
    let stop = dnl_c[8] + 50p
    let fall = dnl_c[8] + dnl_read
  end
  if dnl_slot ge 3
    let fall = dnl_c[8] + dnl_read
    let j = 0
    while j lt 9
      let b = dnl_order[j]
      let open = 1
      if dnl_lo_ok[b] and dnl_hi_ok[b]
        if dnl_hi[b] - dnl_lo[b] le dnl_bracket
          let open = 0
        end
      end
      if open and k lt 0
        let k = b
      end
      let j = j + 1
    end
    if k lt 0 or dnl_slot ge dnl_tests_max + 3
      let dnl_done = 1
    end
  end

  if dnl_done eq 0 and k ge 0
    * Set a boundary's search interval when it is first tested
    if dnl_prior[k] eq 0
      let reference = dnl_ref[k]
      let centre = dnl_c[k] - dnl_tau[reference]
      let dnl_low[k] = centre - dnl_span[k]
      let dnl_high[k] = centre + dnl_span[k]
      if k eq 0
        let dnl_low[k] = dnl_c[0] - 4*dnl_clock
        let dnl_high[k] = dnl_c[0] - 0.5*dnl_clock
      end
      let dnl_prior[k] = 1
    end
    let low = dnl_low[k]
    let high = dnl_high[k]
    if dnl_lo_ok[k]
      let low = dnl_lo[k]
    end
    if dnl_hi_ok[k]
      let high = dnl_hi[k]
    end
    let stop = (low + high)/2
    if high - low le dnl_bracket
      if dnl_lo_ok[k]
        let stop = high
      else
        let stop = low
      end
    end
  end

  if dnl_done eq 0
    * Add the conversion to the sources, then run on until its latches have been read
    let i = dnl_slot
    let dnl_slot_start[i] = dnl_start
    let dnl_slot_stop[i] = stop
    let dnl_slot_fall[i] = fall
    let dnl_slot_k[i] = k
    let en_points[8*i + 2] = dnl_start
    let en_points[8*i + 4] = dnl_start + dnl_edge
    let en_points[8*i + 5] = supply
    let en_points[8*i + 6] = dnl_start + fall
    let en_points[8*i + 7] = supply
    let en_points[8*i + 8] = dnl_start + fall + dnl_edge
    let win_points[8*i + 2] = dnl_start + stop
    let win_points[8*i + 3] = supply
    let win_points[8*i + 4] = dnl_start + stop + dnl_edge
    let win_points[8*i + 6] = dnl_start + fall
    let win_points[8*i + 8] = dnl_start + fall + dnl_edge
    let win_points[8*i + 9] = supply
    let last = 8*i + 9
    set last = "$&last"
    let en_now = en_points[0,$last]
    let win_now = win_points[0,$last]
    alter @venc[pwl] = en_now
    alter @vwin[pwl] = win_now
    let hold = dnl_hold
    if dnl_slot eq 0
      let hold = 2n
    end
    let pause = dnl_start + fall + dnl_edge + hold - 50p
    let dnl_slot_read[i] = pause - 10p
    set pause = "$&pause"
    let dnl_start = dnl_start + fall + dnl_edge + hold
    if dnl_running eq 0
      let dnl_running = 1
      save search_p0 search_n0 p1 n1 p2 n2 p3 n3 f0 f1 f2 f3 ck
      stop when time > $pause
      tran $max_step 1u
      set dnl_plot = "$curplot"
    else
      delete all
      stop when time > $pause
      resume
      setplot $dnl_plot
    end

    * Slot 0: free-run crossings from the second rising crossing of stage 0 over eleven periods.
    * The measured period is the first whose code widths change by under 0.005 LSB in the next
    * period, because at ss an alternating pattern of the stage delays takes several periods to
    * settle after the start.
    if const.dnl_slot eq 0
      let first = const.dnl_slot_start[0]
      set from = "$&first"
      let free = vector(89)*0
      meas tran dnl_cross when v(search_p0)=v(search_n0) rise=2 from=$from
      let free[0] = dnl_cross - first
      let n = 1
      while n le 88
        let stage = n - 4*floor(n/4)
        let rising = (n - 8*floor(n/8)) lt 4
        set stage = "$&stage"
        let after = free[n - 1] + first + 60p
        set from = "$&after"
        let dnl_cross = 0
        if rising
          if stage eq 0
            meas tran dnl_cross when v(search_p0)=v(search_n0) rise=1 from=$from
          else
            meas tran dnl_cross when v(p$stage)=v(n$stage) rise=1 from=$from
          end
        else
          if stage eq 0
            meas tran dnl_cross when v(search_p0)=v(search_n0) fall=1 from=$from
          else
            meas tran dnl_cross when v(p$stage)=v(n$stage) fall=1 from=$from
          end
        end
        let free[n] = dnl_cross - first
        let n = n + 1
      end
      let chosen = -1
      let p = 0
      while p lt 10
        let lsb = (free[8*p + 8] - free[8*p])/8
        let change = 0
        let k = 0
        while k lt 8
          let width = free[8*p + k + 1] - free[8*p + k]
          let next = free[8*p + k + 9] - free[8*p + k + 8]
          if abs(next - width) gt change
            let change = abs(next - width)
          end
          let k = k + 1
        end
        if chosen lt 0 and change lt 0.005*lsb
          let chosen = p
        end
        let p = p + 1
      end
      if chosen lt 0
        echo "dnl: FAILED, the free-run code widths do not settle in eleven periods"
        quit 1
      end
      let const.dnl_rise = chosen + 2
      echo "period = $&const.dnl_rise" > dnl_free.txt
      let n = 0
      while n le 16
        let crossing = free[8*chosen + n]
        echo "crossing_$&n = $&crossing" >> dnl_free.txt
        if n le 8
          let const.dnl_c[n] = crossing
        end
        let n = n + 1
      end
      let stop = first + const.dnl_slot_stop[0]
      set from = "$&stop"
      let half = const.supply/2
      set half = "$&half"
      meas tran dnl_ck when v(ck)=$half rise=1 from=$from
      let const.dnl_clock = dnl_ck - stop
      let period = const.dnl_c[8] - const.dnl_c[0]
      echo "dnl: free-run period $&period s, latch clock delay $&const.dnl_clock s"
    end

    * Slot 1: time the ring's stop after EN falls, from the last sign change of any stage, and
    * hold every later conversion that long
    if const.dnl_slot eq 1
      let fall = const.dnl_slot_start[1] + const.dnl_slot_fall[1]
      let last = length(time) - 1
      let moment = time[1,last]
      let sign0 = pos(v(search_p0) - v(search_n0))
      let sign1 = pos(v(p1) - v(n1))
      let sign2 = pos(v(p2) - v(n2))
      let sign3 = pos(v(p3) - v(n3))
      let change = abs(sign0[1,last] - sign0[0,last - 1]) + abs(sign1[1,last] - sign1[0,last - 1])
      let change = change + abs(sign2[1,last] - sign2[0,last - 1]) + abs(sign3[1,last] - sign3[0,last - 1])
      let stopped = vecmax(moment*(change gt 0)*(moment gt fall))
      if stopped lt fall
        let stopped = fall
      end
      let const.dnl_hold = stopped - fall + const.dnl_settle
      echo "dnl: the ring stops $&const.dnl_hold s after EN falls, with its settling"
    end

    * Later slots: read the tested latch
    let const.dnl_after = -1
    if const.dnl_slot ge 3
      let start = const.dnl_slot_start[const.dnl_slot]
      let read = const.dnl_slot_read[const.dnl_slot]
      set from = "$&start"
      set at = "$&read"
      let dnl_first = 0
      meas tran dnl_first when v(search_p0)=v(search_n0) rise=1 from=$from
      meas tran dnl_f0 find v(f0) at=$at
      meas tran dnl_f1 find v(f1) at=$at
      meas tran dnl_f2 find v(f2) at=$at
      meas tran dnl_f3 find v(f3) at=$at
      let k = const.dnl_slot_k[const.dnl_slot]
      let stage = k - 4*floor(k/4)
      let level = dnl_f0
      if stage eq 1
        let level = dnl_f1
      end
      if stage eq 2
        let level = dnl_f2
      end
      if stage eq 3
        let level = dnl_f3
      end
      let const.dnl_after = level gt const.supply/2
      if k ge 4 and k lt 8
        let const.dnl_after = level lt const.supply/2
      end
      let stop_ps = const.dnl_slot_stop[const.dnl_slot]*1e12
      let first_ps = (dnl_first - start)*1e12
      echo "$&const.dnl_slot $&k $&stop_ps $&first_ps $&dnl_f0 $&dnl_f1 $&dnl_f2 $&dnl_f3" >> dnl.txt
    end

    * Narrow the tested boundary, widening its search interval past an end that proved wrong
    setplot const
    if dnl_after ge 0
      let k = dnl_slot_k[dnl_slot]
      let stop = dnl_slot_stop[dnl_slot]
      if dnl_after
        if dnl_hi_ok[k] eq 0 or stop lt dnl_hi[k]
          let dnl_hi[k] = stop
        end
        let dnl_hi_ok[k] = 1
        if dnl_lo_ok[k] eq 0 and stop le dnl_low[k]
          let dnl_low[k] = stop - dnl_grow[k]
          let dnl_grow[k] = 2*dnl_grow[k]
        end
      else
        if dnl_lo_ok[k] eq 0 or stop gt dnl_lo[k]
          let dnl_lo[k] = stop
        end
        let dnl_lo_ok[k] = 1
        if dnl_hi_ok[k] eq 0 and stop ge dnl_high[k]
          let dnl_high[k] = stop + dnl_grow[k]
          let dnl_grow[k] = 2*dnl_grow[k]
        end
      end

      * Keep the sampling delay of a boundary once it is found
      if dnl_lo_ok[k] and dnl_hi_ok[k]
        if dnl_hi[k] - dnl_lo[k] le dnl_bracket
          let dnl_tau[k] = dnl_c[k] - (dnl_lo[k] + dnl_hi[k])/2
        end
      end
    end
    setplot const
    let dnl_slot = dnl_slot + 1
  end
end

let conversions = const.dnl_slot - 3
echo "supply = $&const.supply" > dnl_figures.txt
echo "conversions = $&conversions" >> dnl_figures.txt
echo "dnl: $&conversions conversions"
shell $ROOT/scripts/cpu_time
.endc
.end
