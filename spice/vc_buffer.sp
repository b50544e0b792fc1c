* Vc unity buffer
.subckt vc_buffer VCIN VC VDD VSS

* constant-gm bias, about 5.4 uA at tt
XMB1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ reference diode, long for mirror accuracy
XMB2 VBP VBN RS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ four times MB1 sets the gm
XMB3 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ wide so VBP leaves headroom at ss
XMB4 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ matches MB3
XRB RS VSS VSS sky130_fd_pr__res_high_po w=1 l=42 $ about 14 kohm, sets the bias

* start-up
XMS1 ST VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak pull-up, well under 1 uA
XMS2 ST VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ holds ST low once the bias runs
XMS3 VBP ST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls VBP down while ST is high

* input pairs
XMTP TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ 2 x bias, wide for headroom at ss mid-range
XMP1 FNR VCIN TP VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=3 as=34.8 ad=34.8 ps=240.58 pd=240.58 $ weak inversion, area for offset
XMP2 FNL VC TP VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=3 as=34.8 ad=34.8 ps=240.58 pd=240.58 $ matches MP1
XMN1 FPR VCIN TN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=3 as=17.4 ad=17.4 ps=120.58 pd=120.58 $ weak inversion, area for offset
XMN2 FPL VC TN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=3 as=17.4 ad=17.4 ps=120.58 pd=120.58 $ matches MN1

* tail steering
XMSW SW VREF TP VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=3 as=17.4 ad=17.4 ps=120.58 pd=120.58 $ takes the P tail once VCIN passes VREF
XMSD SW SW VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ steering mirror input, 256 um2 so that its ratio to MTN holds under mismatch
XMTN TN SW VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ 0.75 of the P tail evens the pair gm; l=8 also matches the ratio at ss
XMRI VREF VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ about 1.4 uA
XMRD VREF VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ VREF about 0.6 V, inside the overlap

* folded summing stage
XMT1 FPL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=108 l=3 as=31.32 ad=31.32 ps=216.58 pd=216.58 $ about 8 uA, area for offset
XMT2 FPR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=108 l=3 as=31.32 ad=31.32 ps=216.58 pd=216.58 $ matches MT1
XMC1 LT VCP FPL VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ low-Vt cascode fits under VDD - Vsg(MOP) at ff
XMC2 GP VCP FPR VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ matches MC1
XMC3 LB VCN FNL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ cascode
XMC4 GN VCN FNR VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ matches MC3
XMK1 FNL LB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=3 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ mirror, kept short because its gate pole costs phase margin
XMK2 FNR LB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=3 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches MK1

* floating current source, left branch
XMFP LB VABP LT VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ copy of MAP
XMFN LT VABN LB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of MAN

* class-AB control, right branch
XMAP GN VABP GP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 0.67 x MAP2 density at mid branch current
XMAN GP VABN GN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 0.67 x MAN2 density at mid branch current

* class-AB bias stacks
XMAI VABN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ about 4 uA into the stack
XMAN2 VABN VABN DN VSS sky130_fd_pr__nfet_01v8_lvt w=2.67 l=0.5 as=0.774 ad=0.774 ps=5.92 pd=5.92 $ copy of MAN
XMAN1 DN DN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 as=4.06 ad=4.06 ps=28.58 pd=28.58 $ copy of MON, about 1/7
XMAK VABP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ about 4 uA out of the stack
XMAP2 VABP VABP DP VDD sky130_fd_pr__pfet_01v8_lvt w=10.67 l=0.5 as=3.094 ad=3.094 ps=21.92 pd=21.92 $ copy of MAP
XMAP1 DP DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 as=4.06 ad=4.06 ps=28.58 pd=28.58 $ copy of MOP, about 1/7

* cascode bias
XMQI VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ about 1.4 uA
XMQN1 VCN VCN QN VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ copy of MC3 at higher density
XMQN2 QN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ leaves 0.24 to 0.33 V across MK over corners
XMQK VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 3 uA
XMQP1 VCP VCP QP VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ copy of MC1 at higher density
XMQP2 QP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ leaves 0.13 to 0.27 V across MT over corners

* output stage, class AB
XMOP VC GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 as=29 ad=29 ps=200.58 pd=200.58 $ narrow enough that Vsg leaves room for MT and MC2 at ff
XMON VC GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 as=29 ad=29 ps=200.58 pd=200.58 $ wide for a low Vdsat at VC = 0.15 V

* Miller compensation, about 1.2 pF each
XCM1 GP VC sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCM2 GN VC sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* wire estimates
CwGP GP VSS 10f
CwGN GN VSS 10f
CwFPL FPL VSS 10f
CwFPR FPR VSS 10f
CwFNL FNL VSS 10f
CwFNR FNR VSS 10f
CwLB LB VSS 10f
CwLT LT VSS 5f
CwTP TP VSS 5f
CwTN TN VSS 5f
CwVC VC VSS 20f

.ends vc_buffer
