* didring sampler
.include gro_cell.sp

* inverter
.subckt sampler_inv A Y VDD VSS wn=0.5 wp=1
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends

* two-input NOR
.subckt sampler_nor A B Y VDD VSS
XMPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pair, twice the inverter's PMOS
XMPB Y B n1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends

* sense-amplifier flip-flop, OUT = (INP > INN) at CK rising
.subckt sampler_latch INP INN CK OUT VDD VSS

* StrongARM stage
XMT tail CK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the input pair, for a short aperture
XM1 xl INP tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, to limit kickback on the ring; offset 3 sigma under 1 ps of ring slope
XM2 xr INN tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM3 outn outp xl VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ regeneration, sized with the input pair
XM4 outp outn xr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM5 outn outp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM6 outp outn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Bleeders from both drains to the tail. The ring's inputs are rail to rail and often cross while
* the latch evaluates; the side whose input has fallen then had no path to the tail, and the latch
* stalled half-resolved for the rest of the window and kept its last decision.
XMBL xl VDD tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, so that its mismatch moves the decision little
XMBR xr VDD tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* precharge
XMPL xl CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, 0.5 ns of precharge is ample
XMPR xr CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPN outn CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPP outp CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* Buffer both outputs before the SR latch. An SR latch on outn and outp loaded them unequally by
* the state it held, while they were still close, so the latch favoured its last decision over
* some 30 ps of input timing.
XBN outn outnb VDD VSS sampler_inv wn=0.5 wp=1
XBP outp outpb VDD VSS sampler_inv wn=0.5 wp=1

* SR latch and output
XS outpb qb q VDD VSS sampler_nor
XR outnb q qb VDD VSS sampler_nor
XO qb OUT VDD VSS sampler_inv wn=0.5 wp=1 $ drives one logic pin
.ends

* TSPC flip-flop, a copy of the prescaler's
.subckt sampler_tspc CLK D O RY ROB VDD VSS

* input stage
XMP1 n1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP2 x CLK n1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN3 x D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* precharged stage
XMP4 y CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN5 y CLK n2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ fast y fall, the slow edge of O
XMN6 n2 x VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMN6R y RY n4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMN6C n4 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset only while CLK is high, so it never fights MP4

* output stage
XMP7 O y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ rise matched to the two-device fall
XMN8 O CLK n3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN9 n3 y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP7R O ROB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

* differential-to-single converter, a copy of the ring's with a footer on the N side
* Both devices on ENF keep the copy idle while the ring runs: the footer opens the N branch and
* the precharge holds O high. Once the stop has passed, N is low and the copy draws nothing.
.subckt sampler_dts P N OUT ENF VDD VSS
XDA x N f VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDF f ENF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice XDA, so it adds little delay
XDB x x VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDC o P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDD o x VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDK o ENF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, off before the edge
XI1 OUT o VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XI2 OUT o VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends

* gate loads of one prescaler output: two latch inputs, the Johnson feedback input and a logic pin
.subckt sampler_qload A VDD VSS
XL1 VSS A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XL2 VSS A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XL3 VDD A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XL4 VSS A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL5 A Y VDD VSS sampler_inv wn=0.42 wp=0.84
.ends

.subckt sampler CK VC P0 N0 P1 N1 P2 N2 P3 N3 Q1 Q2 F0 F1 F2 F3 PA0 PA1 PB0 PB1 HALT VDD VSS

* reset of the delay copies, high while CK is low
XCKR CK CKR VDD VSS sampler_inv wn=0.5 wp=1

* phase latches
XF0 P0 N0 CK F0 VDD VSS sampler_latch
XF1 P1 N1 CK F1 VDD VSS sampler_latch
XF2 P2 N2 CK F2 VDD VSS sampler_latch
XF3 P3 N3 CK F3 VDD VSS sampler_latch

* prescaler latches, each against its own complement
* PA is clocked two inverters after the phase latches. This centres t_p, which is long
* because of the converter in front of the prescaler, between its limits at ss and ff.
XCKA1 CK CKAB VDD VSS sampler_inv wn=0.5 wp=1
XCKA2 CKAB CKA VDD VSS sampler_inv wn=1 wp=2 $ drives two latch clocks
XQ1B Q1 Q1B VDD VSS sampler_inv wn=1 wp=2 $ 2.4 times minimum, so Q1B lags Q1 less
XQ2B Q2 Q2B VDD VSS sampler_inv wn=1 wp=2
XPA0 Q1 Q1B CKA PA0 VDD VSS sampler_latch
XPA1 Q2 Q2B CKA PA1 VDD VSS sampler_latch
XPB0 Q1 Q1B CKD PB0 VDD VSS sampler_latch
XPB1 Q2 Q2B CKD PB1 VDD VSS sampler_latch

* PB delay D, copies of the t_p path: the ring's converter with its output inverter, a prescaler
* flip-flop and its output buffer, each loaded as the original, then a ring stage on VC. Square
* edges drive the converter copy. Ring-like edges shaped by poly resistors made it 2.2 times
* slower at ss than at ff, against 1.6 times for the ring's own converter and 1.8 times with
* square edges, because the resistors and MIM capacitors follow the corner while the ring's
* slopes are held by Vc.
* The stage replaces four inverters, with which D - t_p ran from 1.1 LSB at ff to 2.5 LSB at ss
* and left 0.15 LSB of slack at each end. Its output rises on the Vc load's current, so its delay
* in LSB changes by only 1.2 times from ff to ss, and its load capacitors set D.
XDI CK DCKB VDD VSS sampler_inv wn=0.5 wp=1
XDP DCKB DP VDD VSS sampler_inv wn=0.5 wp=1
XDN CK DN VDD VSS sampler_inv wn=0.5 wp=1
XDC DP DN DOUT CK VDD VSS sampler_dts
XDT DOUT VDD DO CKR CK VDD VSS sampler_tspc
XDL DOUT VDD DL CKR CK VDD VSS sampler_tspc $ the prescaler's second flip-flop, as a load
XDQ DO DQ VDD VSS sampler_inv wn=1.5 wp=3
XDQL DQ VDD VSS sampler_qload
XDB1 DQ D1 VDD VSS sampler_inv wn=1 wp=2 $ as Q1B
XDB2 D1 D2 VDD VSS sampler_inv wn=0.5 wp=1
* Like a ring stage, the copy draws its Vc load's current at all times, about 0.23 mA. Gating its
* tail with CK would leave CKD high while idle.
XDS D2 D1 DSP DSN VC VDD VDD VSS gro_cell $ a ring stage itself, its gating switch held on, so it follows every resizing
XDSO DSP D5 VDD VSS sampler_inv wn=1.5 wp=3
XDB6 D5 CKD VDD VSS sampler_inv wn=1.5 wp=4 $ a sharp edge, so the PB latches sample as promptly after CKD as the phase latches after CK

* halt delay, a second TSPC copy and thirteen inverters after CKD
XHT CKD VDD HO CKR CK VDD VSS sampler_tspc
XHB1 HO H1 VDD VSS sampler_inv wn=0.5 wp=1
XHB2 H1 H2 VDD VSS sampler_inv wn=0.5 wp=1
XHB3 H2 H3 VDD VSS sampler_inv wn=0.5 wp=1
XHB4 H3 H4 VDD VSS sampler_inv wn=0.5 wp=1
XHB5 H4 H5 VDD VSS sampler_inv wn=0.5 wp=1
XHB6 H5 H6 VDD VSS sampler_inv wn=0.5 wp=1
XHB7 H6 H7 VDD VSS sampler_inv wn=0.5 wp=1
XHB8 H7 H8 VDD VSS sampler_inv wn=0.5 wp=1
XHB9 H8 H9 VDD VSS sampler_inv wn=0.5 wp=1
XHB10 H9 H10 VDD VSS sampler_inv wn=0.5 wp=1
XHB11 H10 H11 VDD VSS sampler_inv wn=0.5 wp=1
XHB12 H11 H12 VDD VSS sampler_inv wn=0.5 wp=1 $ two more after the flip-flops' buffered SR latches slowed the PB outputs
XHB13 H12 HALT VDD VSS sampler_inv wn=1 wp=2 $ drives the logic pin

* gate load on the PA clock
XCKAL CKAB CKAL VDD VSS sampler_inv wn=0.42 wp=0.84 $ PA 0.12 LSB later at ss and 0.08 LSB at ff, for the ss mismatch samples

* wire estimates
CwCK CK VSS 10f $ wire estimate, clock spine over eight latches
CwCKA CKA VSS 4f $ wire estimate
CwCKD CKD VSS 4f $ wire estimate
CwDOUT DOUT VSS 2f $ wire estimate, as on DTS0

* stage loads, about 28 fF of MIM each (16 % more at high C, 16 % less at low C)
XCDSP DSP VSS sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ sets D
XCDSN DSN VSS sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ balances the stage
.ends
