* didring analog top
.include vc_buffer.sp
.include start_stop.sp
.include gro_core.sp
.include prescaler.sp
.include sampler.sp

* VCB is the buffer output and VC the ring's Vc input; the Vc line between them is placed by the
* level above, so that several channels can share one buffered line.
.subckt didring VCIN VCB VC DET WIN ARM CLR RST_N ENL Q1 F0 F1 F2 F3 PA0 PA1 PB0 PB1 HALT VDD VSS

* Vc buffer
XBUF VCIN VCB VDD VSS vc_buffer

* start flip-flop, stop copy and sample clock
XEDGE DET WIN ARM CLR RST_N HALT EN ENL CK VC VDD VSS start_stop

* ring, phase outputs and Vc decap
XCORE VC EN P0 N0 P1 N1 P2 N2 P3 N3 DTS0 VDD VSS gro_core

* coarse prescaler
XPRE DTS0 ENL Q1 Q2 VDD VSS prescaler

* phase and prescaler samplers, halt delay
XSAMP CK VC P0 N0 P1 N1 P2 N2 P3 N3 Q1 Q2 F0 F1 F2 F3 PA0 PA1 PB0 PB1 HALT VDD VSS sampler

.ends didring
