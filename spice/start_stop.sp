* didring start and stop edges
.include gro_cell.sp

* inverter
.subckt start_stop_inv A Y VDD VSS wn=0.5 wp=1
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends

* two-input NOR
.subckt start_stop_nor A B Y VDD VSS
XMPA m A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPB Y B m VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

* two-input NAND
.subckt start_stop_nand A B Y VDD VSS
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNA Y A m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNB m B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends

* Set-only flip-flop, set on CK rising while G is high, cleared while R_N or RB_N is low
* A three-input NAND takes the clock, its delayed complement and G, so SETB is a pulse of five
* inverter delays after the clock edge. The SR latch keeps Q static for the whole conversion.
.subckt start_stop_flop CK G R_N RB_N Q QB VDD VSS

* clock pulse
XD1 CK d1 VDD VSS start_stop_inv
XD2 d1 d2 VDD VSS start_stop_inv
XD3 d2 d3 VDD VSS start_stop_inv
XD4 d3 d4 VDD VSS start_stop_inv
XD5 d4 ckdb VDD VSS start_stop_inv $ five minimum stages, a pulse long enough to set the latch at ss

* set pulse, the timed fall through three series devices
XSP1 setb CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, the rise ends the pulse and is not timed
XSP2 setb ckdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XSP3 setb G VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XSN1 setb CK s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ wide, three in series carry the timed fall
XSN2 s1 ckdb s2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSN3 s2 G VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* SR latch, Q = !(SETB and QB), QB = !(Q and R_N and RB_N)
XQP1 Q setb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ the timed rise
XQP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XQN1 Q setb q1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clears Q, not timed
XQN2 q1 QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XBP1 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, so QB loads the timed Q little
XBP2 QB R_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XBP3 QB RB_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XBN1 QB Q b1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XBN2 b1 R_N b2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XBN3 b2 RB_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends

* Power-on clear, POR high until VDD is a PMOS diode drop above an LVT NMOS threshold
* POR keeps a bias on the diode until it lets go, so the release does not follow the ramp's speed,
* and the bias is off afterwards. Every stage leans toward POR high, which must be reached before
* the diode's leakage lifts the detect node at 85 C.
.subckt start_stop_por POR VDD VSS
XPD1 a a VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 0.2 um leaks the node up at 85 C before POR rises; 8 um wide lowers the release at -40 C
XPD2 a POR m VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ diode bias while POR is high
XPD3 m POR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ two in series: one lets go at 1.53 V at ss, -40 C, four at 0.77 V at ff, 85 C
XPDC a VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF, holds the node on a fast ramp
XPN sense a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ its threshold, not an inverter's share of VDD, adds to the diode drop
XPP sense a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ short, so SENSE rises with VDD over XPN's leakage; L = 0.5 um never asserts POR
XPI1 sense porb VDD VSS start_stop_inv wn=2 wp=0.42 $ leans low, against the short PMOS's leakage at low VDD
XPI2 porb POR VDD VSS start_stop_inv wn=0.42 wp=2 $ leans high, drives both NOR gates
.ends

.subckt start_stop DET WIN ARM CLR RST_N HALT EN ENL CK VC VDD VSS

* input stages, one for each pin
XDI DET detb VDD VSS start_stop_inv wn=1 wp=2 $ 3 um on each pin, a few fF behind 50 ohm
XWI WIN wck VDD VSS start_stop_inv wn=1 wp=2

* power-on and clear inputs
XPOR por VDD VSS start_stop_por
XHN HALT por halt_n VDD VSS start_stop_nor
XCN CLR por clr_n VDD VSS start_stop_nor

* start flip-flop on DET rising, gated by WIN and ARM
XDCK detb dck VDD VSS start_stop_inv wn=1 wp=2 $ as XWI, so both clocks rise through the same PMOS into the same load
XGN WIN ARM gate_n VDD VSS start_stop_nand
XGI gate_n gate VDD VSS start_stop_inv
XSTART dck gate RST_N halt_n q qb VDD VSS start_stop_flop

* stop copy on WIN falling, always set
XSTOP wck VDD RST_N clr_n qc qcb VDD VSS start_stop_flop

* Start delay, a copy of a ring stage driven from Q. Its output rises on the Vc load's current,
* as the ring's steps do, so the delay holds near one LSB at every corner. The start path needs
* exactly that: without it the two paths differ by 14 ps at tt, ss and ff. A copy of the phase
* latch's StrongARM half was tried first and scaled by 1.49 at ss and 0.63 at ff.
XSN q sn VDD VSS start_stop_inv wn=2 wp=4 $ INN falls first, so the rise starts from the Vc load alone
XSP sn sp VDD VSS start_stop_inv wn=1 wp=2
XSTAGE sp sn sop son VC VDD VDD VSS gro_cell
XSO sop so VDD VSS start_stop_inv wn=1.5 wp=3 $ its threshold sets the share of the delay that the Vc load holds

* EN driver, with Q loaded as the CK driver loads its copy
XEB so EN VDD VSS start_stop_inv wn=2 wp=6 $ into gro_core's EN drivers, 57 um of gate (XE1 and XE2), rise favoured
XEP q qpad VDD VSS start_stop_inv wn=1 wp=2 $ pads Q to the 9 um that XCA puts on QC

* other loads of EN, driven from the latch's other side so they stay off the timed edge
XLA qb ENL VDD VSS start_stop_inv wn=1 wp=2 $ a logic pin, the prescaler's reset inverter and wire

* CK driver, the EN driver scaled by three
XCA qc qci VDD VSS start_stop_inv wn=3 wp=6 $ drives XCB at a fan-out of about three
XCB qci cke VDD VSS start_stop_inv wn=6 wp=18 $ XEB times three
XLAC qcb enlc VDD VSS start_stop_inv wn=1 wp=2 $ dummy of the ENL buffer

* Replica of gro_core's EN drivers, every width times three. CK carries about three times
* ENI's load: four latch clocks (8 um NMOS, 7.4 um PMOS), the clock inverters and D-path pins
* (about 6 um) and 10 fF of wire, against stage 1's 4 um gating switch and 4 fF on ENI.
XRE1 renb cke VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XRE2 renb cke VSS VSS sky130_fd_pr__nfet_01v8 w=168 l=0.15 as=48.72 ad=48.72 ps=336.58 pd=336.58
XRE3 CK renb VDD VDD sky130_fd_pr__pfet_01v8 w=144 l=0.15 as=41.76 ad=41.76 ps=288.58 pd=288.58
XRE4 CK renb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* loads of ENB in gro_core, the two hold switches, times three
XRL1 VSS renb VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
XRL2 VSS renb VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
.ends start_stop
