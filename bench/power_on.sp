start_stop power-on clear bench

.include $ROOT/bench/logic_io.inc

* Three supply ramps from zero, 20 ns, 10 us and 1 ms. The logic holds RST_N high through the
* ramp, so only the power-on clear can reset the flip-flops. Both flip-flops are held set from the
* start of each ramp and let go at force_level, a supply at which a latch keeps its state and well
* below the clear's release, so each idle check after the ramp reads a flip-flop that only the
* clear can have cleared. On the 20 ns ramp, and on the 10 us ramp at -40 C, POR asserts only
* after the force lets go, and the latches hold the set until it does.
* A conversion follows each ramp to show that the clear has let go (WIN rises, DET rises, WIN
* falls, HALT and CLR stay low), and RST_N then falls in mid-conversion and must clear EN and CK.
* CK is read 1.4 ns after WIN falls, past the stop path's latency, which matches the start path's
* (up to 0.6 ns at ss). EN and CK are read 5 ns after RST_N falls: the CK replica lets CK go
* through its small hold-release device, as gro_core lets ENI go, and the next window is at least
* four CLK cycles away.
.param ramp = 10u
.param t_edge = 50p
.param t_settle = 200n
.param t_win = {ramp+t_settle}
.param t_det = {t_win+1n}
.param t_stop = {t_win+3n}
.param t_reset = {t_stop+1.5n}
.param force_level = 0.65
.param t_force = {ramp*force_level/vdd}

VDD vdd 0 pwl(0 0 {ramp} {vdd})

* Vc, which comes up with the replica loop, follows the supply at about its typical ratio
VVC vc_source 0 pwl(0 0 {ramp} {0.45*vdd})
RVC vc_source vc 50

* logic outputs: reset inactive until mid-conversion, ARM high, CLR low, and HALT low
VRST rst_source 0 pwl(0 0 {ramp} {vdd} {t_reset} {vdd} {t_reset+t_edge} 0 {t_reset+2n} 0 {t_reset+2n+t_edge} {vdd})
XDRST rst_source rst_n vdd 0 logic_driver
XDARM vdd arm vdd 0 logic_driver
XDCLR 0 clr vdd 0 logic_driver
XDHALT 0 halt vdd 0 logic_driver

* pins through 50 ohm, low until the conversion
VWIN win_source 0 pwl(0 0 {t_win} 0 {t_win+t_edge} {vdd} {t_stop} {vdd} {t_stop+t_edge} 0)
RWIN win_source win 50
VDET det_source 0 pwl(0 0 {t_det} 0 {t_det+t_edge} {vdd})
RDET det_source det 50

XDUT det win arm clr rst_n halt en enl ck vc vdd 0 start_stop

* EN and CK loaded by a gate each, ENL by a logic pin and the prescaler's reset inverter
XLEN en vdd 0 logic_load
XLCK ck vdd 0 logic_load
XLENL enl vdd 0 logic_load
XLPRST enl vdd 0 logic_load

* Force both flip-flops set through 1 kOhm on each latch node until the supply reaches
* force_level. The conductances fall to zero with FORCE, so they load nothing afterwards. The
* nodes are reached by their flattened names, which join the block's own nets.
VFORCE force 0 pwl(0 1 {t_force} 1 {t_force+t_edge} 0)
BFQ vdd xdut.q i = 1m*v(force)*(v(vdd)-v(xdut.q))
BFQB xdut.qb 0 i = 1m*v(force)*v(xdut.qb)
BFQC vdd xdut.qc i = 1m*v(force)*(v(vdd)-v(xdut.qc))
BFQCB xdut.qcb 0 i = 1m*v(force)*v(xdut.qcb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(ck) v(enl) v(force) v(xdut.por) v(xdut.q) v(xdut.qb) v(xdut.qc) v(xdut.qcb) v(xdut.qci)
echo "" > power_on.txt

* Maximum steps: 20 ps on the 20 ns ramp, and a five-thousandth of the ramp on the slow ones.
* The slow ramps need no finer step to follow the supply, but where POR lets go a step of 1 us
* left both latches at mid-rail at ss on the 1 ms ramp, a solver artifact that 333 ns and 100 ns
* steps do not show. The conversion after each ramp is resolved by the edges' breakpoints: EN
* and CK rise within 6 ps of a 2 ps run, and the 10 us ramp's EN delay is unchanged at 100 ps.
* Stop times are written out and read times taken from a vector, because $& keeps six
* significant digits (1 ms + 202 ns prints as 1.0002 ms).
set names = ( fast slow slowest )
set stops = ( 240e-9 10.22e-6 1000.22e-6 )
set steps = ( 20e-12 2e-9 200e-9 )
let index = 0
foreach ramp 20e-9 10e-6 1e-3
  let index = index + 1
  set name = $names[$&index]
  set stop_time = $stops[$&index]
  set step_max = $steps[$&index]
  alterparam ramp = $ramp
  reset
  tran $step_max $stop_time 0 $step_max
  let after = time - $ramp

  * latch nodes as the force lets go, ENL and QCI read through the block's own inverters
  meas tran force_vdd find v(vdd) when v(force)=0.9 fall=1
  meas tran force_q find v(xdut.q) when v(force)=0.9 fall=1
  meas tran force_qb find v(xdut.qb) when v(force)=0.9 fall=1
  meas tran force_qc find v(xdut.qc) when v(force)=0.9 fall=1
  meas tran force_qcb find v(xdut.qcb) when v(force)=0.9 fall=1
  meas tran force_enl find v(enl) when v(force)=0.9 fall=1
  meas tran force_qci find v(xdut.qci) when v(force)=0.9 fall=1
  echo "{$name}_force_vdd_v = $&force_vdd" >> power_on.txt
  echo "{$name}_force_q_v = $&force_q" >> power_on.txt
  echo "{$name}_force_qb_v = $&force_qb" >> power_on.txt
  echo "{$name}_force_qc_v = $&force_qc" >> power_on.txt
  echo "{$name}_force_qcb_v = $&force_qcb" >> power_on.txt
  echo "{$name}_force_enl_v = $&force_enl" >> power_on.txt
  echo "{$name}_force_qci_v = $&force_qci" >> power_on.txt

  * outputs after the ramp and through the conversion
  meas tran settled find v(vdd) when after=199e-9
  meas tran en_idle find v(en) when after=199e-9
  meas tran ck_idle find v(ck) when after=199e-9
  meas tran enl_idle find v(enl) when after=199e-9
  meas tran en_run find v(en) when after=202e-9
  meas tran ck_run find v(ck) when after=204.4e-9
  meas tran en_reset find v(en) when after=209.5e-9
  meas tran ck_reset find v(ck) when after=209.5e-9
  echo "{$name}_vdd_v = $&settled" >> power_on.txt
  echo "{$name}_en_idle_v = $&en_idle" >> power_on.txt
  echo "{$name}_ck_idle_v = $&ck_idle" >> power_on.txt
  echo "{$name}_enl_idle_v = $&enl_idle" >> power_on.txt
  echo "{$name}_en_run_v = $&en_run" >> power_on.txt
  echo "{$name}_ck_run_v = $&ck_run" >> power_on.txt
  echo "{$name}_en_reset_v = $&en_reset" >> power_on.txt
  echo "{$name}_ck_reset_v = $&ck_reset" >> power_on.txt

  * POR against the supply, for the clear's amplitude and release
  wrdata power_on_{$name}.txt v(vdd) v(xdut.por)
end

shell $ROOT/scripts/cpu_time
.endc
.end
