didring conversion across the middle of the range
.include bench/vc_search.inc
.include spice/didring.sp
.include bench/vc_line.inc
.include bench/logic_io.inc

* two windows, 64.3 ns and 100.7 ns; the third lies past the end of the run
.param t_win1 = 50n
.param t_det1 = 53n
.param t_int1 = 64.3n
.param t_win2 = 155n
.param t_det2 = 157n
.param t_int2 = 100.7n
.param t_win3 = 500n
.param t_det3 = 502n
.param t_int3 = 10n

.control
set windows = 2
set tstop = 287n
set max_step = 5.3p
.endc

.include bench/convert.inc
.end
