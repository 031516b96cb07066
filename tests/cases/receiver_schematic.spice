* Receiver of blocks/*/sizes.toml at schematic level (the issue 8 plan with the bias loop's Miller network and the NAND buffer in LVT), flat with devices named X0, X1, ... as signoff extracts it; written from the plan's device list, m= and mult= for fingers (mult scales the kit's mismatch), junctions of 0.29 um x W
.subckt receiver VDDRX VSS DQ VREF EN IBIAS OUT
X0 IBIAS IBIAS VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1 mult=2 m=2
X1 NB IBIAS VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1 mult=2 m=2
X2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1 mult=2 m=2
X3 OUTA DQ S1 VDDRX sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1 mult=48 m=48
X4 OUTB VREF S1 VDDRX sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1 mult=48 m=48
X5 OUTA VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X6 OUTB VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X7 TD1 PBIAS VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1 mult=17 m=17
X8 VSR PBIAS VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1 mult=4 m=4
X9 S1 ENB TD1 VDDRX sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.35 mult=4 m=4
X10 VSS EN TD1 VDDRX sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.35 mult=4 m=4
X11 VDR VREF VSR VDDRX sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1 mult=6 m=6
X12 VDR RREP0 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X13 RREP0 RREP1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X14 RREP1 RREP2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X15 RREP2 RREP3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X16 RREP3 RREP4 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X17 RREP4 RREP5 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X18 RREP5 RREP6 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X19 RREP6 VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X20 VSR RTRACK0 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X21 RTRACK0 RTRACK1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X22 RTRACK1 RTRACK2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X23 RTRACK2 RTRACK3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X24 RTRACK3 RTRACK4 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X25 RTRACK4 VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X26 VDDRX RSET0 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X27 RSET0 RSET1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X28 RSET1 RSET2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X29 RSET2 RSET3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X30 RSET3 RSET4 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X31 RSET4 RSET5 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X32 RSET5 RSET6 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X33 RSET6 RSET7 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X34 RSET7 RSET8 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X35 RSET8 RSET9 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X36 RSET9 RSET10 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X37 RSET10 VSET VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X38 VSET RSET12 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X39 RSET12 RSET13 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X40 RSET13 RSET14 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X41 RSET14 VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225
X42 OTAX VDR OTAT VSS sky130_fd_pr__nfet_03v3_nvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.57 mult=2 m=2
X43 PBIAS VSET OTAT VSS sky130_fd_pr__nfet_03v3_nvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.57 mult=2 m=2
X44 OTAX OTAX VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1 mult=2 m=2
X45 PBIAS OTAX VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1 mult=2 m=2
X46 OTAT NB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1 mult=2 m=2
X47 X2 OUTA S2 VSS sky130_fd_pr__nfet_03v3_nvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.57 mult=6 m=6
X48 OUT2 OUTB S2 VSS sky130_fd_pr__nfet_03v3_nvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.57 mult=6 m=6
X49 X2 X2 VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1 mult=32 m=32
X50 OUT2 X2 VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1 mult=32 m=32
X51 TD2 NB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1 mult=16 m=16
X52 S2 EN TD2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15 mult=1 m=1
X53 VDDRX ENB TD2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15 mult=1 m=1
X54 OUT3 OUT2 VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1 mult=8 m=8
X55 OUT3 NB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1 mult=2 m=2
X56 Y OUT3 VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35 mult=1 m=1
X57 Y EN VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35 mult=1 m=1
X58 Y OUT3 NX VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 mult=1 m=1
X59 NX EN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 mult=1 m=1
X60 OUT Y VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35 mult=1 m=1
X61 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 mult=1 m=1
X62 ENB EN VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35 mult=1 m=1
X63 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 mult=1 m=1
X64 PBIAS ZC sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=4
X65 ZC VDR VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225 mult=1 m=1
.ends receiver
