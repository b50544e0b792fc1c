didring conversion across coarse boundaries
.include bench/vc_search.inc
.include spice/didring.sp
.include bench/vc_line.inc
.include bench/logic_io.inc

* three windows, 9.3 ns, 2.6 ns and 0.3 ns, each opening about 36 ns after the previous one
* closes, just over the shortest WIN low time; the first opens once the logic has armed after
* RST_N
.param t_win1 = 50n
.param t_det1 = 53n
.param t_int1 = 9.3n
.param t_win2 = 99n
.param t_det2 = 101n
.param t_int2 = 2.6n
.param t_win3 = 140n
.param t_det3 = 142n
.param t_int3 = 0.3n

.control
set windows = 3
set tstop = 171n
set max_step = 10.6p
.endc

.include bench/convert.inc
.end
