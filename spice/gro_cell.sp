* Gated delay cell
.subckt gro_cell INP INN OUTP OUTN VC EN VDD VSS

* input pair, each side pulling down the opposite output
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ fast fall, and a low level of 40 to 60 mV at 1 ns
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* gating switch
XM0 TAIL EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ twice the pair, so it adds little to the pull-down

* cross-coupled pull-ups
XM3 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ small, so Vc still sets the rise at ff
XM4 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78

* Vc loads
XM5 OUTN VC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 as=1.015 ad=1.015 ps=7.58 pd=7.58 $ low Vt, wide enough for 1 ns at ss with about 18 fF of drawn wiring on each ring net
XM6 OUTP VC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 as=1.015 ad=1.015 ps=7.58 pd=7.58

* triode bandwidth extension
XM7 OUTN VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, a small fixed share that holds ss under 2 GHz/V
XM8 OUTP VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends gro_cell
