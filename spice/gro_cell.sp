* Gated delay cell
.subckt gro_cell INP INN OUTP OUTN VC EN VDD VSS

* input pair, each side pulling down the opposite output
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ fast fall, and a low level of 40 to 60 mV at 1 ns
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* gating switch
XM0 TAIL EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ twice the pair, so it adds little to the pull-down

* Cross-coupled pull-ups. At 0.6 um each stage passed the skew between its P and N edges on to the
* next with a gain near -1 at ss, so mismatch set up an alternating pattern in which the pairs of
* stages 0 and 2 crossed near 1.2 V and those of 1 and 3 near 0.7 V, and the phase latches' decision
* followed it. Four times wider, the skew dies within a period and Vc still sets the rise at ff.
XM3 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ ties the two edges of the stage together
XM4 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38

* Vc loads
XM5 OUTN VC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 as=1.015 ad=1.015 ps=7.58 pd=7.58 $ low Vt, 1 ns at ss with Vc near 0.38 V, 12 fF of drawn wiring on each ring net
XM6 OUTP VC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 as=1.015 ad=1.015 ps=7.58 pd=7.58

* triode bandwidth extension
XM7 OUTN VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, a small fixed share that holds ss under 2 GHz/V
XM8 OUTP VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends gro_cell
