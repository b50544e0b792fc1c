Vc buffer bias start-up
.include bench/vc_line.inc

* supply ramp of 10 us, with VCIN following at half the supply
VDD vdd 0 pwl(0 0 10u {vdd})
VIN vinsrc 0 pwl(0 0 10u {vdd/2})
RIN vinsrc vcin 50

* buffer, line and ring held in reset
XBUF vcin vc vdd 0 vc_buffer
XLINE vc vcring vc_line
VEN ensrc 0 0
REN ensrc en 50
XCORE vcring en p0 n0 p1 n1 p2 n2 p3 n3 dts0 vdd 0 gro_core

.control
set num_threads=1
set wr_singlescale
save vdd @m.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id]

* ramp from a dead start and keep the supply and the bias branch current
tran 10n 40u 0 20n uic
let bias = @m.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id]
wrdata bias.txt v(vdd) bias

shell $ROOT/scripts/cpu_time
.endc
.end
