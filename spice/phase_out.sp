* Phase hold and converter
.subckt phase_out P N LOWP LOWN OUT VDD VSS

* low clamp on P, a replica of the stage pull-down
XLP1 P VDD LP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ the input device
XLP2 LP LOWP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ the gating switch

* Clamp N at under half strength. It is used only where the stage's own pull-down is also on,
* and must leave N within 50 mV of its running level. XLN2 matches XLP2 so that P and N carry
* the same load. With a smaller device here the rising steps ran 8 % longer than the falling.
XLN1 N VDD LN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLN2 LN LOWN LS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XLN3 LS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sets the strength

* self-biased converter, its output O falls when P is above N
XDA X N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDB X X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror diode, draws current only while N is high
XDC O P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDD O X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output inverter
XI1 OUT O VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XI2 OUT O VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends phase_out
