didring conversion near full scale
.include bench/vc_search.inc
.include spice/didring.sp
.include bench/vc_line.inc
.include bench/logic_io.inc

* one window of 125.4 ns, code 1003; the other windows lie past the end of the run
.param t_win1 = 50n
.param t_det1 = 53n
.param t_int1 = 125.4n
.param t_win2 = 400n
.param t_det2 = 402n
.param t_int2 = 10n
.param t_win3 = 500n
.param t_det3 = 502n
.param t_int3 = 10n

.control
set windows = 1
set tstop = 207n
set max_step = 5.3p
.endc

.include bench/convert.inc
.end
