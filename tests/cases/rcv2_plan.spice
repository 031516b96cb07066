* RCV-2 and the NAND buffer as the receiver plan gives them
* The EN inverter's NMOS is at W 1 um, one width per row of the buffer, and the buffer is in LVT devices

.subckt rcv2 VDDRX VSS INA INB EN ENB NB OUT
XM2A X2 INA S2 VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.57 m=6
XM2B OUT2 INB S2 VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.57 m=6
XM3A X2 X2 VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=32
XM3B OUT2 X2 VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=32
XMT2 TD2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=16
XMSC S2 EN TD2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 m=1
XMSD VDDRX ENB TD2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 m=1
XM4 OUT OUT2 VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=8
XM5 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=2
.ends

.subckt nand_buffer VDDRX VSS IN EN ENB OUT
XMNA Y IN VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 m=1
XMNB Y EN VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 m=1
XMNC Y IN NX VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 m=1
XMND NX EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 m=1
XMIP OUT Y VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 m=1
XMIN OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 m=1
XMEP ENB EN VDDRX VDDRX sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 m=1
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 m=1
.ends
