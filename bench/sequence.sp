didring conversion sequences
* Seven windows through the whole circuit, six cases that once went wrong: the first conversion
* after a power-up with the start flip-flop set, a DET echo 50 ps after WIN falls, a DET 150 ps
* after WIN rises, a window that opens before the readout (ignored and flagged), a window cut
* by RST_N, and a conversion after that reset. Windows that must convert open 36 ns or more after
* the previous one closes. The post step checks every VALID against the
* DET-to-WIN interval of its window and the flags. The time step is 10 ps: the figure is a count
* of wrong results, and codes are allowed 2 LSB.
.include bench/vc_search.inc
.include spice/didring.sp
.include bench/vc_line.inc
.include bench/logic_io.inc

* Power up with the start flip-flop set and the power-on clear's capacitor empty
.ic v(xdut.xedge.q)={vdd} v(xdut.xedge.qb)=0 v(xdut.xedge.xpor.a)=0

* pins through 50 ohm with 50 ps edges; RST_N is high from the start
VRST rst_source 0 pwl(0 {live} 236n {live} {236n+t_edge} 0 246n 0 {246n+t_edge} {live})
RRST rst_source rst 50
VDET det_source 0 pwl(0 0
+ 22n 0 {22n+t_edge} {live} 24n {live} {24n+t_edge} 0
+ 72n 0 {72n+t_edge} {live} 74n {live} {74n+t_edge} 0
+ 92.15n 0 {92.15n+t_edge} {live} 94n {live} {94n+t_edge} 0
+ 130.15n 0 {130.15n+t_edge} {live} 132n {live} {132n+t_edge} 0
+ 174n 0 {174n+t_edge} {live} 176n {live} {176n+t_edge} 0
+ 186n 0 {186n+t_edge} {live} 188n {live} {188n+t_edge} 0
+ 232n 0 {232n+t_edge} {live} 234n {live} {234n+t_edge} 0
+ 282n 0 {282n+t_edge} {live} 284n {live} {284n+t_edge} 0)
RDET det_source det 50
VWIN win_source 0 pwl(0 0
+ 20n 0 {20n+t_edge} {live} 32.3n {live} {32.3n+t_edge} 0
+ 70n 0 {70n+t_edge} {live} 92.1n {live} {92.1n+t_edge} 0
+ 130n 0 {130n+t_edge} {live} 135.35n {live} {135.35n+t_edge} 0
+ 172n 0 {172n+t_edge} {live} 180.1n {live} {180.1n+t_edge} 0
+ 184n 0 {184n+t_edge} {live} 192n {live} {192n+t_edge} 0
+ 230n 0 {230n+t_edge} {live} 242n {live} {242n+t_edge} 0
+ 280n 0 {280n+t_edge} {live} 289.7n {live} {289.7n+t_edge} 0)
RWIN win_source win 50

.include bench/whole.inc

.control
set num_threads=1

* Run the six cases and keep the pins and results for the post step
save v(win) v(det) v(rst) v(xdut.en) v(valid) v(nohit) v(ovf) v(gap) v(bad)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
tran 10p 320n
set wr_singlescale
set wr_vecnames
wrdata sequence_waves.txt v(win) v(det) v(rst) v(xdut.en) v(valid) v(nohit) v(ovf) v(gap) v(bad)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
shell $ROOT/scripts/cpu_time
.endc
.end
