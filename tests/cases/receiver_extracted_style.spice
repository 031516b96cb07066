* Receiver fragment in Magic's extracted style, written by hand: X names, one device per finger with drain and source swapped on some, a dummy, coupling capacitors, a continued line and both xhigh_po forms
.subckt receiver VDDRX VSS DQ VREF EN IBIAS OUT
X0 OUTA DQ S1 VDDRX sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=1.14 ps=8.57 w=4 l=1
X1 S1 DQ OUTA VDDRX sky130_fd_pr__pfet_01v8_lvt ad=1.14 pd=8.57 as=0.56 ps=4.28 w=4 l=1
X2 S1 VREF OUTB VDDRX sky130_fd_pr__pfet_01v8_lvt ad=1.14 pd=8.57 as=0.56 ps=4.28 w=4 l=1
X3 OUTB VREF S1 VDDRX sky130_fd_pr__pfet_01v8_lvt
+ ad=0.56 pd=4.28 as=1.14 ps=8.57 w=4 l=1
X4 S1 VDDRX S1 VDDRX sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=1
X5 OUTA VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X6 OUTB VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=8.225
X7 S2 OUTA X2 VSS sky130_fd_pr__nfet_03v3_nvt ad=1.14 pd=8.57 as=0.56 ps=4.28 w=4 l=0.57
X8 OUT2 OUTB S2 VSS sky130_fd_pr__nfet_03v3_nvt ad=0.56 pd=4.28 as=1.14 ps=8.57 w=4 l=0.57
X9 PBIAS VSET OTAT VSS sky130_fd_pr__nfet_03v3_nvt ad=1.14 pd=8.57 as=0.56 ps=4.28 w=4 l=0.57
X10 VDDRX OTAX PBIAS VDDRX sky130_fd_pr__pfet_01v8_lvt ad=0.57 pd=4.57 as=0.28 ps=2.28 w=2 l=1
X11 TD1 PBIAS VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=1.14 ps=8.57 w=4 l=1
X12 VSR PBIAS VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=1.14 ps=8.57 w=4 l=1
X13 S1 ENB TD1 VDDRX sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=1.14 ps=8.57 w=4 l=0.35
X14 VDR VREF VSR VDDRX sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=1.14 ps=8.57 w=4 l=1
Cw0 OUTA VSS 1.2e-15
Cw1 PBIAS VDDRX 3.4e-16
.ends receiver
