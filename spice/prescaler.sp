* didring prescaler

* TSPC flip-flop, O = !D taken on CLK rising
* RY high (while CLK is high) and ROB low both force O high.
.subckt prescaler_tspc CLK D O RY ROB VDD VSS

* input stage
XMP1 n1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ x must rise within half a 1 GHz clock
XMP2 x CLK n1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN3 x D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* precharged stage
XMP4 y CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clock devices kept small, they load DTS0
XMN5 y CLK n2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ fast y fall, the slow edge of O
XMN6 n2 x VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMN6R y RY n4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMN6C n4 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset only while CLK is high, so it never fights MP4

* output stage
XMP7 O y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ rise matched to the two-device fall
XMN8 O CLK n3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN9 n3 y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP7R O ROB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, it never fights the output stage
.ends

* inverter
.subckt prescaler_inv A Y VDD VSS wn=0.5 wp=1
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends

.subckt prescaler CLK EN Q1 Q2 VDD VSS

* reset while EN is low
XPRST EN PRST VDD VSS prescaler_inv wn=0.42 wp=0.84 $ minimum, reset timing is relaxed

* Johnson pair, Q1 <= !Q2 and Q2 <= Q1
XFF1 CLK O2 O1 PRST EN VDD VSS prescaler_tspc
XFF2 CLK Q1 O2 PRST EN VDD VSS prescaler_tspc

* output buffers
XQ1 O1 Q1 VDD VSS prescaler_inv wn=1.5 wp=3 $ 15 fF of two latch pairs, an inverter, a logic pin and wire
XQ2 O2 Q2 VDD VSS prescaler_inv wn=1.5 wp=3
.ends
