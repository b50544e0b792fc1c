Vc buffer tracking
.include bench/vc_line.inc

* supplies and input, with a separate buffer supply to read its current
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VIN vinsrc 0 pwl(0 0.15 10u 0.15 160u {vdd-0.15})
RIN vinsrc vcin 50

* buffer, line and ring held in reset
XBUF vcin vc vddb 0 vc_buffer
XLINE vc vcring vc_line
VEN ensrc 0 0
REN ensrc en 50
XCORE vcring en p0 n0 p1 n1 p2 n2 p3 n3 dts0 vdd 0 gro_core

.control
set num_threads=1
set wr_singlescale
save vcin vc vddb vddb#branch
save @m.xbuf.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbuf.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xbuf.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbuf.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xbuf.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xbuf.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm]
save @m.xbuf.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xbuf.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm]

* ramp VCIN at 10 mV/us, which leaves a lag far below 1 uV, and keep the error, tails and input gm
tran 0.5u 160u 10u 0.5u
let error = v(vc) - v(vcin)
let ptail = @m.xbuf.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbuf.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
let ntail = @m.xbuf.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xbuf.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
let supply_current = -i(vddb)
* each pair's transconductance from its differential input to its differential output current
* is 2 gm1 gm2/(gm1 + gm2), the harmonic mean of its two devices' gm, so an unequal current split
* moves it only to second order
let gmp1 = @m.xbuf.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gmp2 = @m.xbuf.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm]
let gmn1 = @m.xbuf.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmn2 = @m.xbuf.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm]
let input_gm = 2*gmp1*gmp2/(gmp1 + gmp2 + 1e-30) + 2*gmn1*gmn2/(gmn1 + gmn2 + 1e-30)
wrdata track.txt v(vcin) error ptail ntail supply_current v(vddb) input_gm

shell $ROOT/scripts/cpu_time
.endc
.end
