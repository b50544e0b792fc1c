* Gated ring oscillator core
.include gro_cell.sp
.include phase_out.sp

.subckt gro_core VC EN P0 N0 P1 N1 P2 N2 P3 N3 DTS0 VDD VSS

* Hold state F = 0 with every node at its running level. Stages 0, 2 and 3 keep their gating
* switches on and agree with their inputs in that state. Stage 1, the next to move, is gated and
* its P1 clamped through a replica pull-down. The N0 clamp keeps stage 1's inputs apart: with
* both high, its pair joins P1 to N1 and the ring can hold a common-mode state that never runs.

* ring, crossed at stage 0
X0 N3 P3 P0 N0 VC VDD VDD VSS gro_cell
X1 P0 N0 P1 N1 VC ENI VDD VSS gro_cell
X2 P1 N1 P2 N2 VC VDD VDD VSS gro_cell
X3 P2 N2 P3 N3 VC VDD VDD VSS gro_cell

* phase hold and converters
XO0 P0 N0 VSS ENB DTS0 VDD VSS phase_out
XO1 P1 N1 ENB VSS DTS1 VDD VSS phase_out
XO2 P2 N2 VSS VSS DTS2 VDD VSS phase_out
XO3 P3 N3 VSS VSS DTS3 VDD VSS phase_out

* EN drivers, skewed for the rising edge. The driver delay and stage 1's answer from the held
* state grow at ss and shrink at ff, so the first period runs long at ss and short at ff by
* about the same amount with these sizes. A replica of this chain sits in start_stop and must
* keep the same sizes.
XE1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ releases the hold, not timed, so kept off the EN load
XE2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=0.15 as=16.24 ad=16.24 ps=112.58 pd=112.58 $ ENB carries XE3 and the clamp gates of stages 0 and 1
XE3 ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 as=13.92 ad=13.92 ps=96.58 pd=96.58 $ the timed edge, PMOS kept fast for ss
XE4 ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* replicas of the prescaler's clock pins (two TSPC stages) on the unused converters
XL1P VDD DTS1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XL1N VSS DTS1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.84 l=0.15 as=1.6936 ad=1.6936 ps=12.26 pd=12.26
XL2P VDD DTS2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XL2N VSS DTS2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.84 l=0.15 as=1.6936 ad=1.6936 ps=12.26 pd=12.26
XL3P VDD DTS3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XL3N VSS DTS3 VSS VSS sky130_fd_pr__nfet_01v8 w=5.84 l=0.15 as=1.6936 ad=1.6936 ps=12.26 pd=12.26

* Vc decoupling, 4 pF of MIM, which holds its value over the whole Vc range
XCV1 VC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCV2 VC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCV3 VC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCV4 VC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends gro_core
