didring conversion across coarse boundaries
.include bench/vc_search.inc
.include spice/didring.sp
.include bench/vc_line.inc
.include bench/logic_io.inc

* two windows, 9.3 ns and 2.6 ns, the second at the shortest WIN low time after the readout
.param t_win1 = 20n
.param t_det1 = 23n
.param t_int1 = 9.3n
.param t_win2 = 70n
.param t_det2 = 72n
.param t_int2 = 2.6n

.control
set windows = 2
set tstop = 111n
.endc

.include bench/convert.inc
.end
