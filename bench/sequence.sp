didring conversion sequences
* Six windows through the whole circuit, each a case that once went wrong: the first conversion
* after a power-up with the start flip-flop set, a DET echo 50 ps after WIN falls, a DET 150 ps
* after WIN rises, a window that opens before the readout (ignored and flagged), a window cut
* by RST_N, and a conversion after that reset. The post step checks every VALID against the
* DET-to-WIN interval of its window and the flags. The time step is 10 ps: the figure is a count
* of wrong results, and codes are allowed 2 LSB.
.include bench/vc_search.inc
.include spice/didring.sp
.include bench/vc_line.inc
.include bench/logic_io.inc

* Power up with the start flip-flop set and the power-on clear's capacitor empty
.ic v(xdut.xedge.q)={vdd} v(xdut.xedge.qb)=0 v(xdut.xedge.xpor.a)=0

* pins through 50 ohm with 50 ps edges; RST_N is high from the start
VRST rst_source 0 pwl(0 {live} 206n {live} {206n+t_edge} 0 216n 0 {216n+t_edge} {live})
RRST rst_source rst 50
VDET det_source 0 pwl(0 0
+ 22n 0 {22n+t_edge} {live} 24n {live} {24n+t_edge} 0
+ 62n 0 {62n+t_edge} {live} 64n {live} {64n+t_edge} 0
+ 82.15n 0 {82.15n+t_edge} {live} 84n {live} {84n+t_edge} 0
+ 110.15n 0 {110.15n+t_edge} {live} 112n {live} {112n+t_edge} 0
+ 142n 0 {142n+t_edge} {live} 144n {live} {144n+t_edge} 0
+ 156n 0 {156n+t_edge} {live} 158n {live} {158n+t_edge} 0
+ 202n 0 {202n+t_edge} {live} 204n {live} {204n+t_edge} 0
+ 242n 0 {242n+t_edge} {live} 244n {live} {244n+t_edge} 0)
RDET det_source det 50
VWIN win_source 0 pwl(0 0
+ 20n 0 {20n+t_edge} {live} 32.3n {live} {32.3n+t_edge} 0
+ 60n 0 {60n+t_edge} {live} 82.1n {live} {82.1n+t_edge} 0
+ 110n 0 {110n+t_edge} {live} 115.35n {live} {115.35n+t_edge} 0
+ 140n 0 {140n+t_edge} {live} 148.1n {live} {148.1n+t_edge} 0
+ 152n 0 {152n+t_edge} {live} 160n {live} {160n+t_edge} 0
+ 200n 0 {200n+t_edge} {live} 212n {live} {212n+t_edge} 0
+ 240n 0 {240n+t_edge} {live} 249.7n {live} {249.7n+t_edge} 0)
RWIN win_source win 50

.include bench/whole.inc

.control
set num_threads=1

* Run the six cases and keep the pins and results for the post step
save v(win) v(det) v(rst) v(xdut.en) v(valid) v(nohit) v(ovf) v(gap) v(bad)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
tran 10p 283n
set wr_singlescale
set wr_vecnames
wrdata sequence_waves.txt v(win) v(det) v(rst) v(xdut.en) v(valid) v(nohit) v(ovf) v(gap) v(bad)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
shell $ROOT/scripts/cpu_time
.endc
.end
