start_stop power-on clear bench

.include $ROOT/bench/logic_io.inc

* Two supply ramps from zero, 10 us and 20 ns. The logic holds RST_N high through the ramp, so
* only the power-on clear can reset the flip-flops. A conversion follows each ramp to show that
* the clear has let go (WIN rises, DET rises, WIN falls, HALT and CLR stay low), and RST_N then
* falls in mid-conversion and must clear EN and CK.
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

.control
set num_threads=1
save v(vdd) v(en) v(ck) v(enl) v(xdut.por)
echo "" > power_on.txt

* slow ramp, 10e-6 s
alterparam ramp = 10e-6
reset
let stop_time = 10e-6 + 210e-9
let idle_time = 10e-6 + 199e-9
let run_time = 10e-6 + 202e-9
let stopped_time = 10e-6 + 204.4e-9
let reset_time = 10e-6 + 209.5e-9
set stop_time = "$&stop_time"
set idle_time = "$&idle_time"
set run_time = "$&run_time"
set stopped_time = "$&stopped_time"
set reset_time = "$&reset_time"
tran 100p $stop_time 0 1n
meas tran settled find v(vdd) at=$idle_time
meas tran en_idle find v(en) at=$idle_time
meas tran ck_idle find v(ck) at=$idle_time
meas tran enl_idle find v(enl) at=$idle_time
meas tran en_run find v(en) at=$run_time
meas tran ck_run find v(ck) at=$stopped_time
meas tran en_reset find v(en) at=$reset_time
meas tran ck_reset find v(ck) at=$reset_time
let por_excess = v(xdut.por) - 0.5*v(vdd)
meas tran por_release when por_excess=0 fall=last
meas tran release find v(vdd) at=por_release
echo "slow_vdd_v = $&settled" >> power_on.txt
echo "slow_en_idle_v = $&en_idle" >> power_on.txt
echo "slow_ck_idle_v = $&ck_idle" >> power_on.txt
echo "slow_enl_idle_v = $&enl_idle" >> power_on.txt
echo "slow_en_run_v = $&en_run" >> power_on.txt
echo "slow_ck_run_v = $&ck_run" >> power_on.txt
echo "slow_en_reset_v = $&en_reset" >> power_on.txt
echo "slow_ck_reset_v = $&ck_reset" >> power_on.txt
echo "slow_release_v = $&release" >> power_on.txt

* fast ramp, 20e-9 s
alterparam ramp = 20e-9
reset
let stop_time = 20e-9 + 210e-9
let idle_time = 20e-9 + 199e-9
let run_time = 20e-9 + 202e-9
let stopped_time = 20e-9 + 204.4e-9
let reset_time = 20e-9 + 209.5e-9
set stop_time = "$&stop_time"
set idle_time = "$&idle_time"
set run_time = "$&run_time"
set stopped_time = "$&stopped_time"
set reset_time = "$&reset_time"
tran 100p $stop_time 0 1n
meas tran settled find v(vdd) at=$idle_time
meas tran en_idle find v(en) at=$idle_time
meas tran ck_idle find v(ck) at=$idle_time
meas tran enl_idle find v(enl) at=$idle_time
meas tran en_run find v(en) at=$run_time
meas tran ck_run find v(ck) at=$stopped_time
meas tran en_reset find v(en) at=$reset_time
meas tran ck_reset find v(ck) at=$reset_time
let por_excess = v(xdut.por) - 0.5*v(vdd)
meas tran por_release when por_excess=0 fall=last
meas tran release find v(vdd) at=por_release
echo "fast_vdd_v = $&settled" >> power_on.txt
echo "fast_en_idle_v = $&en_idle" >> power_on.txt
echo "fast_ck_idle_v = $&ck_idle" >> power_on.txt
echo "fast_enl_idle_v = $&enl_idle" >> power_on.txt
echo "fast_en_run_v = $&en_run" >> power_on.txt
echo "fast_ck_run_v = $&ck_run" >> power_on.txt
echo "fast_en_reset_v = $&en_reset" >> power_on.txt
echo "fast_ck_reset_v = $&ck_reset" >> power_on.txt
echo "fast_release_v = $&release" >> power_on.txt

shell $ROOT/scripts/cpu_time
.endc
.end
