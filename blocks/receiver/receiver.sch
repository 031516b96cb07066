v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by blocks/receiver/layout.py --schematic from its sizes file. Edit the script, not this schematic.} -400 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 2 0 {name=port1 lab=VDDRX sim_pinnumber=1}
N -400 0 -360 0 {lab=VDDRX}
C {lab_pin.sym} -360 0 0 1 {name=lab1 lab=VDDRX}
C {iopin.sym} -400 40 2 0 {name=port2 lab=VSS sim_pinnumber=2}
N -400 40 -360 40 {lab=VSS}
C {lab_pin.sym} -360 40 0 1 {name=lab2 lab=VSS}
C {iopin.sym} -400 80 2 0 {name=port3 lab=DQ sim_pinnumber=3}
N -400 80 -360 80 {lab=DQ}
C {lab_pin.sym} -360 80 0 1 {name=lab3 lab=DQ}
C {iopin.sym} -400 120 2 0 {name=port4 lab=VREF sim_pinnumber=4}
N -400 120 -360 120 {lab=VREF}
C {lab_pin.sym} -360 120 0 1 {name=lab4 lab=VREF}
C {iopin.sym} -400 160 2 0 {name=port5 lab=EN sim_pinnumber=5}
N -400 160 -360 160 {lab=EN}
C {lab_pin.sym} -360 160 0 1 {name=lab5 lab=EN}
C {iopin.sym} -400 200 2 0 {name=port6 lab=IBIAS sim_pinnumber=6}
N -400 200 -360 200 {lab=IBIAS}
C {lab_pin.sym} -360 200 0 1 {name=lab6 lab=IBIAS}
C {iopin.sym} -400 240 2 0 {name=port7 lab=OUT sim_pinnumber=7}
N -400 240 -360 240 {lab=OUT}
C {lab_pin.sym} -360 240 0 1 {name=lab7 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=BIAS_MA W=2 L=1 nf=1 mult=2 model=pfet_01v8_lvt}
N 20 30 20 50 {lab=IBIAS}
C {lab_pin.sym} 20 50 0 1 {name=lab8 lab=IBIAS}
N -20 0 -40 0 {lab=IBIAS}
C {lab_pin.sym} -40 0 0 0 {name=lab9 lab=IBIAS}
N 20 -30 20 -50 {lab=VDDRX}
C {lab_pin.sym} 20 -50 0 1 {name=lab10 lab=VDDRX}
N 20 0 40 0 {lab=VDDRX}
C {lab_pin.sym} 40 0 0 1 {name=lab11 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=BIAS_MB W=2 L=1 nf=1 mult=2 model=pfet_01v8_lvt}
N 340 30 340 50 {lab=NB}
C {lab_pin.sym} 340 50 0 1 {name=lab12 lab=NB}
N 300 0 280 0 {lab=IBIAS}
C {lab_pin.sym} 280 0 0 0 {name=lab13 lab=IBIAS}
N 340 -30 340 -50 {lab=VDDRX}
C {lab_pin.sym} 340 -50 0 1 {name=lab14 lab=VDDRX}
N 340 0 360 0 {lab=VDDRX}
C {lab_pin.sym} 360 0 0 1 {name=lab15 lab=VDDRX}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=NB_MA W=2 L=1 nf=1 mult=2 model=nfet_01v8}
N 660 -30 660 -50 {lab=NB}
C {lab_pin.sym} 660 -50 0 1 {name=lab16 lab=NB}
N 620 0 600 0 {lab=NB}
C {lab_pin.sym} 600 0 0 0 {name=lab17 lab=NB}
N 660 30 660 50 {lab=VSS}
C {lab_pin.sym} 660 50 0 1 {name=lab18 lab=VSS}
N 660 0 680 0 {lab=VSS}
C {lab_pin.sym} 680 0 0 1 {name=lab19 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=rcv1_M1_MA W=4 L=1 nf=1 mult=48 model=pfet_01v8_lvt}
N 980 30 980 50 {lab=OUTA}
C {lab_pin.sym} 980 50 0 1 {name=lab20 lab=OUTA}
N 940 0 920 0 {lab=DQ}
C {lab_pin.sym} 920 0 0 0 {name=lab21 lab=DQ}
N 980 -30 980 -50 {lab=S1}
C {lab_pin.sym} 980 -50 0 1 {name=lab22 lab=S1}
N 980 0 1000 0 {lab=VDDRX}
C {lab_pin.sym} 1000 0 0 1 {name=lab23 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=rcv1_M1_MB W=4 L=1 nf=1 mult=48 model=pfet_01v8_lvt}
N 1300 30 1300 50 {lab=OUTB}
C {lab_pin.sym} 1300 50 0 1 {name=lab24 lab=OUTB}
N 1260 0 1240 0 {lab=VREF}
C {lab_pin.sym} 1240 0 0 0 {name=lab25 lab=VREF}
N 1300 -30 1300 -50 {lab=S1}
C {lab_pin.sym} 1300 -50 0 1 {name=lab26 lab=S1}
N 1300 0 1320 0 {lab=VDDRX}
C {lab_pin.sym} 1320 0 0 1 {name=lab27 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=rcv1_MRP_MA W=4 L=1 nf=1 mult=6 model=pfet_01v8_lvt}
N 1620 30 1620 50 {lab=VDR}
C {lab_pin.sym} 1620 50 0 1 {name=lab28 lab=VDR}
N 1580 0 1560 0 {lab=VREF}
C {lab_pin.sym} 1560 0 0 0 {name=lab29 lab=VREF}
N 1620 -30 1620 -50 {lab=VSR}
C {lab_pin.sym} 1620 -50 0 1 {name=lab30 lab=VSR}
N 1620 0 1640 0 {lab=VDDRX}
C {lab_pin.sym} 1640 0 0 1 {name=lab31 lab=VDDRX}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 240 0 0 {name=rcv1_R_ZERO L=8.225 mult=1 model=res_xhigh_po_1p41}
N 0 270 0 290 {lab=ZC}
C {lab_pin.sym} 0 290 0 1 {name=lab32 lab=ZC}
N 0 210 0 190 {lab=VDR}
C {lab_pin.sym} 0 190 0 1 {name=lab33 lab=VDR}
N -20 240 -40 240 {lab=VSS}
C {lab_pin.sym} -40 240 0 0 {name=lab34 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 320 240 0 0 {name=rcv1_R_TRACK1 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 320 270 320 290 {lab=VSR}
C {lab_pin.sym} 320 290 0 1 {name=lab35 lab=VSR}
N 320 210 320 190 {lab=rcv1_R_chain2_1}
C {lab_pin.sym} 320 190 0 1 {name=lab36 lab=rcv1_R_chain2_1}
N 300 240 280 240 {lab=VSS}
C {lab_pin.sym} 280 240 0 0 {name=lab37 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 640 240 0 0 {name=rcv1_R_TRACK2 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 640 270 640 290 {lab=rcv1_R_chain2_1}
C {lab_pin.sym} 640 290 0 1 {name=lab38 lab=rcv1_R_chain2_1}
N 640 210 640 190 {lab=rcv1_R_chain2_2}
C {lab_pin.sym} 640 190 0 1 {name=lab39 lab=rcv1_R_chain2_2}
N 620 240 600 240 {lab=VSS}
C {lab_pin.sym} 600 240 0 0 {name=lab40 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 960 240 0 0 {name=rcv1_R_TRACK3 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 960 270 960 290 {lab=rcv1_R_chain2_2}
C {lab_pin.sym} 960 290 0 1 {name=lab41 lab=rcv1_R_chain2_2}
N 960 210 960 190 {lab=rcv1_R_chain2_3}
C {lab_pin.sym} 960 190 0 1 {name=lab42 lab=rcv1_R_chain2_3}
N 940 240 920 240 {lab=VSS}
C {lab_pin.sym} 920 240 0 0 {name=lab43 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1280 240 0 0 {name=rcv1_R_TRACK4 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1280 270 1280 290 {lab=rcv1_R_chain2_3}
C {lab_pin.sym} 1280 290 0 1 {name=lab44 lab=rcv1_R_chain2_3}
N 1280 210 1280 190 {lab=rcv1_R_chain2_4}
C {lab_pin.sym} 1280 190 0 1 {name=lab45 lab=rcv1_R_chain2_4}
N 1260 240 1240 240 {lab=VSS}
C {lab_pin.sym} 1240 240 0 0 {name=lab46 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 240 0 0 {name=rcv1_R_TRACK5 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1600 270 1600 290 {lab=rcv1_R_chain2_4}
C {lab_pin.sym} 1600 290 0 1 {name=lab47 lab=rcv1_R_chain2_4}
N 1600 210 1600 190 {lab=rcv1_R_chain2_5}
C {lab_pin.sym} 1600 190 0 1 {name=lab48 lab=rcv1_R_chain2_5}
N 1580 240 1560 240 {lab=VSS}
C {lab_pin.sym} 1560 240 0 0 {name=lab49 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 480 0 0 {name=rcv1_R_TRACK6 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 0 510 0 530 {lab=rcv1_R_chain2_5}
C {lab_pin.sym} 0 530 0 1 {name=lab50 lab=rcv1_R_chain2_5}
N 0 450 0 430 {lab=VSS}
C {lab_pin.sym} 0 430 0 1 {name=lab51 lab=VSS}
N -20 480 -40 480 {lab=VSS}
C {lab_pin.sym} -40 480 0 0 {name=lab52 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 320 480 0 0 {name=rcv1_R_LA L=8.225 mult=1 model=res_xhigh_po_1p41}
N 320 510 320 530 {lab=OUTA}
C {lab_pin.sym} 320 530 0 1 {name=lab53 lab=OUTA}
N 320 450 320 430 {lab=VSS}
C {lab_pin.sym} 320 430 0 1 {name=lab54 lab=VSS}
N 300 480 280 480 {lab=VSS}
C {lab_pin.sym} 280 480 0 0 {name=lab55 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 640 480 0 0 {name=rcv1_R_REP1 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 640 510 640 530 {lab=VDR}
C {lab_pin.sym} 640 530 0 1 {name=lab56 lab=VDR}
N 640 450 640 430 {lab=rcv1_R_chain4_1}
C {lab_pin.sym} 640 430 0 1 {name=lab57 lab=rcv1_R_chain4_1}
N 620 480 600 480 {lab=VSS}
C {lab_pin.sym} 600 480 0 0 {name=lab58 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 960 480 0 0 {name=rcv1_R_REP2 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 960 510 960 530 {lab=rcv1_R_chain4_1}
C {lab_pin.sym} 960 530 0 1 {name=lab59 lab=rcv1_R_chain4_1}
N 960 450 960 430 {lab=rcv1_R_chain4_2}
C {lab_pin.sym} 960 430 0 1 {name=lab60 lab=rcv1_R_chain4_2}
N 940 480 920 480 {lab=VSS}
C {lab_pin.sym} 920 480 0 0 {name=lab61 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1280 480 0 0 {name=rcv1_R_REP3 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1280 510 1280 530 {lab=rcv1_R_chain4_2}
C {lab_pin.sym} 1280 530 0 1 {name=lab62 lab=rcv1_R_chain4_2}
N 1280 450 1280 430 {lab=rcv1_R_chain4_3}
C {lab_pin.sym} 1280 430 0 1 {name=lab63 lab=rcv1_R_chain4_3}
N 1260 480 1240 480 {lab=VSS}
C {lab_pin.sym} 1240 480 0 0 {name=lab64 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 480 0 0 {name=rcv1_R_REP4 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1600 510 1600 530 {lab=rcv1_R_chain4_3}
C {lab_pin.sym} 1600 530 0 1 {name=lab65 lab=rcv1_R_chain4_3}
N 1600 450 1600 430 {lab=rcv1_R_chain4_4}
C {lab_pin.sym} 1600 430 0 1 {name=lab66 lab=rcv1_R_chain4_4}
N 1580 480 1560 480 {lab=VSS}
C {lab_pin.sym} 1560 480 0 0 {name=lab67 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 720 0 0 {name=rcv1_R_REP5 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 0 750 0 770 {lab=rcv1_R_chain4_4}
C {lab_pin.sym} 0 770 0 1 {name=lab68 lab=rcv1_R_chain4_4}
N 0 690 0 670 {lab=rcv1_R_chain4_5}
C {lab_pin.sym} 0 670 0 1 {name=lab69 lab=rcv1_R_chain4_5}
N -20 720 -40 720 {lab=VSS}
C {lab_pin.sym} -40 720 0 0 {name=lab70 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 320 720 0 0 {name=rcv1_R_REP6 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 320 750 320 770 {lab=rcv1_R_chain4_5}
C {lab_pin.sym} 320 770 0 1 {name=lab71 lab=rcv1_R_chain4_5}
N 320 690 320 670 {lab=rcv1_R_chain4_6}
C {lab_pin.sym} 320 670 0 1 {name=lab72 lab=rcv1_R_chain4_6}
N 300 720 280 720 {lab=VSS}
C {lab_pin.sym} 280 720 0 0 {name=lab73 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 640 720 0 0 {name=rcv1_R_REP7 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 640 750 640 770 {lab=rcv1_R_chain4_6}
C {lab_pin.sym} 640 770 0 1 {name=lab74 lab=rcv1_R_chain4_6}
N 640 690 640 670 {lab=rcv1_R_chain4_7}
C {lab_pin.sym} 640 670 0 1 {name=lab75 lab=rcv1_R_chain4_7}
N 620 720 600 720 {lab=VSS}
C {lab_pin.sym} 600 720 0 0 {name=lab76 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 960 720 0 0 {name=rcv1_R_REP8 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 960 750 960 770 {lab=rcv1_R_chain4_7}
C {lab_pin.sym} 960 770 0 1 {name=lab77 lab=rcv1_R_chain4_7}
N 960 690 960 670 {lab=VSS}
C {lab_pin.sym} 960 670 0 1 {name=lab78 lab=VSS}
N 940 720 920 720 {lab=VSS}
C {lab_pin.sym} 920 720 0 0 {name=lab79 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1280 720 0 0 {name=rcv1_R_LB L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1280 750 1280 770 {lab=OUTB}
C {lab_pin.sym} 1280 770 0 1 {name=lab80 lab=OUTB}
N 1280 690 1280 670 {lab=VSS}
C {lab_pin.sym} 1280 670 0 1 {name=lab81 lab=VSS}
N 1260 720 1240 720 {lab=VSS}
C {lab_pin.sym} 1240 720 0 0 {name=lab82 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 720 0 0 {name=rcv1_R_SET1 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1600 750 1600 770 {lab=VDDRX}
C {lab_pin.sym} 1600 770 0 1 {name=lab83 lab=VDDRX}
N 1600 690 1600 670 {lab=rcv1_R_chain6_1}
C {lab_pin.sym} 1600 670 0 1 {name=lab84 lab=rcv1_R_chain6_1}
N 1580 720 1560 720 {lab=VSS}
C {lab_pin.sym} 1560 720 0 0 {name=lab85 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 960 0 0 {name=rcv1_R_SET2 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 0 990 0 1010 {lab=rcv1_R_chain6_1}
C {lab_pin.sym} 0 1010 0 1 {name=lab86 lab=rcv1_R_chain6_1}
N 0 930 0 910 {lab=rcv1_R_chain6_2}
C {lab_pin.sym} 0 910 0 1 {name=lab87 lab=rcv1_R_chain6_2}
N -20 960 -40 960 {lab=VSS}
C {lab_pin.sym} -40 960 0 0 {name=lab88 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 320 960 0 0 {name=rcv1_R_SET3 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 320 990 320 1010 {lab=rcv1_R_chain6_2}
C {lab_pin.sym} 320 1010 0 1 {name=lab89 lab=rcv1_R_chain6_2}
N 320 930 320 910 {lab=rcv1_R_chain6_3}
C {lab_pin.sym} 320 910 0 1 {name=lab90 lab=rcv1_R_chain6_3}
N 300 960 280 960 {lab=VSS}
C {lab_pin.sym} 280 960 0 0 {name=lab91 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 640 960 0 0 {name=rcv1_R_SET4 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 640 990 640 1010 {lab=rcv1_R_chain6_3}
C {lab_pin.sym} 640 1010 0 1 {name=lab92 lab=rcv1_R_chain6_3}
N 640 930 640 910 {lab=rcv1_R_chain6_4}
C {lab_pin.sym} 640 910 0 1 {name=lab93 lab=rcv1_R_chain6_4}
N 620 960 600 960 {lab=VSS}
C {lab_pin.sym} 600 960 0 0 {name=lab94 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 960 960 0 0 {name=rcv1_R_SET5 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 960 990 960 1010 {lab=rcv1_R_chain6_4}
C {lab_pin.sym} 960 1010 0 1 {name=lab95 lab=rcv1_R_chain6_4}
N 960 930 960 910 {lab=rcv1_R_chain6_5}
C {lab_pin.sym} 960 910 0 1 {name=lab96 lab=rcv1_R_chain6_5}
N 940 960 920 960 {lab=VSS}
C {lab_pin.sym} 920 960 0 0 {name=lab97 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1280 960 0 0 {name=rcv1_R_SET6 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1280 990 1280 1010 {lab=rcv1_R_chain6_5}
C {lab_pin.sym} 1280 1010 0 1 {name=lab98 lab=rcv1_R_chain6_5}
N 1280 930 1280 910 {lab=rcv1_R_chain6_6}
C {lab_pin.sym} 1280 910 0 1 {name=lab99 lab=rcv1_R_chain6_6}
N 1260 960 1240 960 {lab=VSS}
C {lab_pin.sym} 1240 960 0 0 {name=lab100 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 960 0 0 {name=rcv1_R_SET7 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1600 990 1600 1010 {lab=rcv1_R_chain6_6}
C {lab_pin.sym} 1600 1010 0 1 {name=lab101 lab=rcv1_R_chain6_6}
N 1600 930 1600 910 {lab=rcv1_R_chain6_7}
C {lab_pin.sym} 1600 910 0 1 {name=lab102 lab=rcv1_R_chain6_7}
N 1580 960 1560 960 {lab=VSS}
C {lab_pin.sym} 1560 960 0 0 {name=lab103 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 1200 0 0 {name=rcv1_R_SET8 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 0 1230 0 1250 {lab=rcv1_R_chain6_7}
C {lab_pin.sym} 0 1250 0 1 {name=lab104 lab=rcv1_R_chain6_7}
N 0 1170 0 1150 {lab=rcv1_R_chain6_8}
C {lab_pin.sym} 0 1150 0 1 {name=lab105 lab=rcv1_R_chain6_8}
N -20 1200 -40 1200 {lab=VSS}
C {lab_pin.sym} -40 1200 0 0 {name=lab106 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 320 1200 0 0 {name=rcv1_R_SET9 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 320 1230 320 1250 {lab=rcv1_R_chain6_8}
C {lab_pin.sym} 320 1250 0 1 {name=lab107 lab=rcv1_R_chain6_8}
N 320 1170 320 1150 {lab=rcv1_R_chain6_9}
C {lab_pin.sym} 320 1150 0 1 {name=lab108 lab=rcv1_R_chain6_9}
N 300 1200 280 1200 {lab=VSS}
C {lab_pin.sym} 280 1200 0 0 {name=lab109 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 640 1200 0 0 {name=rcv1_R_SET10 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 640 1230 640 1250 {lab=rcv1_R_chain6_9}
C {lab_pin.sym} 640 1250 0 1 {name=lab110 lab=rcv1_R_chain6_9}
N 640 1170 640 1150 {lab=rcv1_R_chain6_10}
C {lab_pin.sym} 640 1150 0 1 {name=lab111 lab=rcv1_R_chain6_10}
N 620 1200 600 1200 {lab=VSS}
C {lab_pin.sym} 600 1200 0 0 {name=lab112 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 960 1200 0 0 {name=rcv1_R_SET11 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 960 1230 960 1250 {lab=rcv1_R_chain6_10}
C {lab_pin.sym} 960 1250 0 1 {name=lab113 lab=rcv1_R_chain6_10}
N 960 1170 960 1150 {lab=rcv1_R_chain6_11}
C {lab_pin.sym} 960 1150 0 1 {name=lab114 lab=rcv1_R_chain6_11}
N 940 1200 920 1200 {lab=VSS}
C {lab_pin.sym} 920 1200 0 0 {name=lab115 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1280 1200 0 0 {name=rcv1_R_SET12 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1280 1230 1280 1250 {lab=rcv1_R_chain6_11}
C {lab_pin.sym} 1280 1250 0 1 {name=lab116 lab=rcv1_R_chain6_11}
N 1280 1170 1280 1150 {lab=VSET}
C {lab_pin.sym} 1280 1150 0 1 {name=lab117 lab=VSET}
N 1260 1200 1240 1200 {lab=VSS}
C {lab_pin.sym} 1240 1200 0 0 {name=lab118 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 1200 0 0 {name=rcv1_R_SET13 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1600 1230 1600 1250 {lab=VSET}
C {lab_pin.sym} 1600 1250 0 1 {name=lab119 lab=VSET}
N 1600 1170 1600 1150 {lab=rcv1_R_chain6_13}
C {lab_pin.sym} 1600 1150 0 1 {name=lab120 lab=rcv1_R_chain6_13}
N 1580 1200 1560 1200 {lab=VSS}
C {lab_pin.sym} 1560 1200 0 0 {name=lab121 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 1440 0 0 {name=rcv1_R_SET14 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 0 1470 0 1490 {lab=rcv1_R_chain6_13}
C {lab_pin.sym} 0 1490 0 1 {name=lab122 lab=rcv1_R_chain6_13}
N 0 1410 0 1390 {lab=rcv1_R_chain6_14}
C {lab_pin.sym} 0 1390 0 1 {name=lab123 lab=rcv1_R_chain6_14}
N -20 1440 -40 1440 {lab=VSS}
C {lab_pin.sym} -40 1440 0 0 {name=lab124 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 320 1440 0 0 {name=rcv1_R_SET15 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 320 1470 320 1490 {lab=rcv1_R_chain6_14}
C {lab_pin.sym} 320 1490 0 1 {name=lab125 lab=rcv1_R_chain6_14}
N 320 1410 320 1390 {lab=rcv1_R_chain6_15}
C {lab_pin.sym} 320 1390 0 1 {name=lab126 lab=rcv1_R_chain6_15}
N 300 1440 280 1440 {lab=VSS}
C {lab_pin.sym} 280 1440 0 0 {name=lab127 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 640 1440 0 0 {name=rcv1_R_SET16 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 640 1470 640 1490 {lab=rcv1_R_chain6_15}
C {lab_pin.sym} 640 1490 0 1 {name=lab128 lab=rcv1_R_chain6_15}
N 640 1410 640 1390 {lab=VSS}
C {lab_pin.sym} 640 1390 0 1 {name=lab129 lab=VSS}
N 620 1440 600 1440 {lab=VSS}
C {lab_pin.sym} 600 1440 0 0 {name=lab130 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1440 0 0 {name=rcv1_MT_MA W=4 L=1 nf=1 mult=4 model=pfet_01v8_lvt}
N 980 1470 980 1490 {lab=VSR}
C {lab_pin.sym} 980 1490 0 1 {name=lab131 lab=VSR}
N 940 1440 920 1440 {lab=PBIAS}
C {lab_pin.sym} 920 1440 0 0 {name=lab132 lab=PBIAS}
N 980 1410 980 1390 {lab=VDDRX}
C {lab_pin.sym} 980 1390 0 1 {name=lab133 lab=VDDRX}
N 980 1440 1000 1440 {lab=VDDRX}
C {lab_pin.sym} 1000 1440 0 1 {name=lab134 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1440 0 0 {name=rcv1_MT_MB W=4 L=1 nf=1 mult=17 model=pfet_01v8_lvt}
N 1300 1470 1300 1490 {lab=TD1}
C {lab_pin.sym} 1300 1490 0 1 {name=lab135 lab=TD1}
N 1260 1440 1240 1440 {lab=PBIAS}
C {lab_pin.sym} 1240 1440 0 0 {name=lab136 lab=PBIAS}
N 1300 1410 1300 1390 {lab=VDDRX}
C {lab_pin.sym} 1300 1390 0 1 {name=lab137 lab=VDDRX}
N 1300 1440 1320 1440 {lab=VDDRX}
C {lab_pin.sym} 1320 1440 0 1 {name=lab138 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1440 0 0 {name=rcv1_MS_MA W=4 L=0.35 nf=1 mult=4 model=pfet_01v8_lvt}
N 1620 1470 1620 1490 {lab=S1}
C {lab_pin.sym} 1620 1490 0 1 {name=lab139 lab=S1}
N 1580 1440 1560 1440 {lab=ENB}
C {lab_pin.sym} 1560 1440 0 0 {name=lab140 lab=ENB}
N 1620 1410 1620 1390 {lab=TD1}
C {lab_pin.sym} 1620 1390 0 1 {name=lab141 lab=TD1}
N 1620 1440 1640 1440 {lab=VDDRX}
C {lab_pin.sym} 1640 1440 0 1 {name=lab142 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1680 0 0 {name=rcv1_MS_MB W=4 L=0.35 nf=1 mult=4 model=pfet_01v8_lvt}
N 20 1710 20 1730 {lab=VSS}
C {lab_pin.sym} 20 1730 0 1 {name=lab143 lab=VSS}
N -20 1680 -40 1680 {lab=EN}
C {lab_pin.sym} -40 1680 0 0 {name=lab144 lab=EN}
N 20 1650 20 1630 {lab=TD1}
C {lab_pin.sym} 20 1630 0 1 {name=lab145 lab=TD1}
N 20 1680 40 1680 {lab=VDDRX}
C {lab_pin.sym} 40 1680 0 1 {name=lab146 lab=VDDRX}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 320 1680 0 0 {name=rcv1_MO_MA W=4 L=0.57 nf=1 mult=2 model=nfet_03v3_nvt}
N 340 1650 340 1630 {lab=OTAX}
C {lab_pin.sym} 340 1630 0 1 {name=lab147 lab=OTAX}
N 300 1680 280 1680 {lab=VDR}
C {lab_pin.sym} 280 1680 0 0 {name=lab148 lab=VDR}
N 340 1710 340 1730 {lab=OTAT}
C {lab_pin.sym} 340 1730 0 1 {name=lab149 lab=OTAT}
N 340 1680 360 1680 {lab=VSS}
C {lab_pin.sym} 360 1680 0 1 {name=lab150 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 640 1680 0 0 {name=rcv1_MO_MB W=4 L=0.57 nf=1 mult=2 model=nfet_03v3_nvt}
N 660 1650 660 1630 {lab=PBIAS}
C {lab_pin.sym} 660 1630 0 1 {name=lab151 lab=PBIAS}
N 620 1680 600 1680 {lab=VSET}
C {lab_pin.sym} 600 1680 0 0 {name=lab152 lab=VSET}
N 660 1710 660 1730 {lab=OTAT}
C {lab_pin.sym} 660 1730 0 1 {name=lab153 lab=OTAT}
N 660 1680 680 1680 {lab=VSS}
C {lab_pin.sym} 680 1680 0 1 {name=lab154 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1680 0 0 {name=rcv1_MOL_MA W=2 L=1 nf=1 mult=2 model=pfet_01v8_lvt}
N 980 1710 980 1730 {lab=OTAX}
C {lab_pin.sym} 980 1730 0 1 {name=lab155 lab=OTAX}
N 940 1680 920 1680 {lab=OTAX}
C {lab_pin.sym} 920 1680 0 0 {name=lab156 lab=OTAX}
N 980 1650 980 1630 {lab=VDDRX}
C {lab_pin.sym} 980 1630 0 1 {name=lab157 lab=VDDRX}
N 980 1680 1000 1680 {lab=VDDRX}
C {lab_pin.sym} 1000 1680 0 1 {name=lab158 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1680 0 0 {name=rcv1_MOL_MB W=2 L=1 nf=1 mult=2 model=pfet_01v8_lvt}
N 1300 1710 1300 1730 {lab=PBIAS}
C {lab_pin.sym} 1300 1730 0 1 {name=lab159 lab=PBIAS}
N 1260 1680 1240 1680 {lab=OTAX}
C {lab_pin.sym} 1240 1680 0 0 {name=lab160 lab=OTAX}
N 1300 1650 1300 1630 {lab=VDDRX}
C {lab_pin.sym} 1300 1630 0 1 {name=lab161 lab=VDDRX}
N 1300 1680 1320 1680 {lab=VDDRX}
C {lab_pin.sym} 1320 1680 0 1 {name=lab162 lab=VDDRX}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1680 0 0 {name=rcv1_MOT_MA W=2 L=1 nf=1 mult=2 model=nfet_01v8}
N 1620 1650 1620 1630 {lab=OTAT}
C {lab_pin.sym} 1620 1630 0 1 {name=lab163 lab=OTAT}
N 1580 1680 1560 1680 {lab=NB}
C {lab_pin.sym} 1560 1680 0 0 {name=lab164 lab=NB}
N 1620 1710 1620 1730 {lab=VSS}
C {lab_pin.sym} 1620 1730 0 1 {name=lab165 lab=VSS}
N 1620 1680 1640 1680 {lab=VSS}
C {lab_pin.sym} 1640 1680 0 1 {name=lab166 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1920 0 0 {name=rcv1_CM_C1 W=11 L=11 MF=1 model=cap_mim_m3_1}
N 0 1890 0 1870 {lab=PBIAS}
C {lab_pin.sym} 0 1870 0 1 {name=lab167 lab=PBIAS}
N 0 1950 0 1970 {lab=ZC}
C {lab_pin.sym} 0 1970 0 1 {name=lab168 lab=ZC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1920 0 0 {name=rcv1_CM_C2 W=11 L=11 MF=1 model=cap_mim_m3_1}
N 320 1890 320 1870 {lab=PBIAS}
C {lab_pin.sym} 320 1870 0 1 {name=lab169 lab=PBIAS}
N 320 1950 320 1970 {lab=ZC}
C {lab_pin.sym} 320 1970 0 1 {name=lab170 lab=ZC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1920 0 0 {name=rcv1_CM_C3 W=11 L=11 MF=1 model=cap_mim_m3_1}
N 640 1890 640 1870 {lab=PBIAS}
C {lab_pin.sym} 640 1870 0 1 {name=lab171 lab=PBIAS}
N 640 1950 640 1970 {lab=ZC}
C {lab_pin.sym} 640 1970 0 1 {name=lab172 lab=ZC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1920 0 0 {name=rcv1_CM_C4 W=11 L=11 MF=1 model=cap_mim_m3_1}
N 960 1890 960 1870 {lab=PBIAS}
C {lab_pin.sym} 960 1870 0 1 {name=lab173 lab=PBIAS}
N 960 1950 960 1970 {lab=ZC}
C {lab_pin.sym} 960 1970 0 1 {name=lab174 lab=ZC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1920 0 0 {name=rcv2_M3_MA W=2 L=1 nf=1 mult=32 model=pfet_01v8_lvt}
N 1300 1950 1300 1970 {lab=X2}
C {lab_pin.sym} 1300 1970 0 1 {name=lab175 lab=X2}
N 1260 1920 1240 1920 {lab=X2}
C {lab_pin.sym} 1240 1920 0 0 {name=lab176 lab=X2}
N 1300 1890 1300 1870 {lab=VDDRX}
C {lab_pin.sym} 1300 1870 0 1 {name=lab177 lab=VDDRX}
N 1300 1920 1320 1920 {lab=VDDRX}
C {lab_pin.sym} 1320 1920 0 1 {name=lab178 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1920 0 0 {name=rcv2_M3_MB W=2 L=1 nf=1 mult=32 model=pfet_01v8_lvt}
N 1620 1950 1620 1970 {lab=OUT2}
C {lab_pin.sym} 1620 1970 0 1 {name=lab179 lab=OUT2}
N 1580 1920 1560 1920 {lab=X2}
C {lab_pin.sym} 1560 1920 0 0 {name=lab180 lab=X2}
N 1620 1890 1620 1870 {lab=VDDRX}
C {lab_pin.sym} 1620 1870 0 1 {name=lab181 lab=VDDRX}
N 1620 1920 1640 1920 {lab=VDDRX}
C {lab_pin.sym} 1640 1920 0 1 {name=lab182 lab=VDDRX}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=rcv2_TAIL2_MA W=2 L=1 nf=1 mult=2 model=nfet_01v8}
N 20 2130 20 2110 {lab=OUT3}
C {lab_pin.sym} 20 2110 0 1 {name=lab183 lab=OUT3}
N -20 2160 -40 2160 {lab=NB}
C {lab_pin.sym} -40 2160 0 0 {name=lab184 lab=NB}
N 20 2190 20 2210 {lab=VSS}
C {lab_pin.sym} 20 2210 0 1 {name=lab185 lab=VSS}
N 20 2160 40 2160 {lab=VSS}
C {lab_pin.sym} 40 2160 0 1 {name=lab186 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 2160 0 0 {name=rcv2_TAIL2_MB W=2 L=1 nf=1 mult=16 model=nfet_01v8}
N 340 2130 340 2110 {lab=TD2}
C {lab_pin.sym} 340 2110 0 1 {name=lab187 lab=TD2}
N 300 2160 280 2160 {lab=NB}
C {lab_pin.sym} 280 2160 0 0 {name=lab188 lab=NB}
N 340 2190 340 2210 {lab=VSS}
C {lab_pin.sym} 340 2210 0 1 {name=lab189 lab=VSS}
N 340 2160 360 2160 {lab=VSS}
C {lab_pin.sym} 360 2160 0 1 {name=lab190 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 640 2160 0 0 {name=rcv2_M2_MA W=4 L=0.57 nf=1 mult=6 model=nfet_03v3_nvt}
N 660 2130 660 2110 {lab=X2}
C {lab_pin.sym} 660 2110 0 1 {name=lab191 lab=X2}
N 620 2160 600 2160 {lab=OUTA}
C {lab_pin.sym} 600 2160 0 0 {name=lab192 lab=OUTA}
N 660 2190 660 2210 {lab=S2}
C {lab_pin.sym} 660 2210 0 1 {name=lab193 lab=S2}
N 660 2160 680 2160 {lab=VSS}
C {lab_pin.sym} 680 2160 0 1 {name=lab194 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 960 2160 0 0 {name=rcv2_M2_MB W=4 L=0.57 nf=1 mult=6 model=nfet_03v3_nvt}
N 980 2130 980 2110 {lab=OUT2}
C {lab_pin.sym} 980 2110 0 1 {name=lab195 lab=OUT2}
N 940 2160 920 2160 {lab=OUTB}
C {lab_pin.sym} 920 2160 0 0 {name=lab196 lab=OUTB}
N 980 2190 980 2210 {lab=S2}
C {lab_pin.sym} 980 2210 0 1 {name=lab197 lab=S2}
N 980 2160 1000 2160 {lab=VSS}
C {lab_pin.sym} 1000 2160 0 1 {name=lab198 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2160 0 0 {name=rcv2_MS_MC W=2 L=0.15 nf=1 mult=1 model=nfet_01v8}
N 1300 2130 1300 2110 {lab=S2}
C {lab_pin.sym} 1300 2110 0 1 {name=lab199 lab=S2}
N 1260 2160 1240 2160 {lab=EN}
C {lab_pin.sym} 1240 2160 0 0 {name=lab200 lab=EN}
N 1300 2190 1300 2210 {lab=TD2}
C {lab_pin.sym} 1300 2210 0 1 {name=lab201 lab=TD2}
N 1300 2160 1320 2160 {lab=VSS}
C {lab_pin.sym} 1320 2160 0 1 {name=lab202 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2160 0 0 {name=rcv2_MS_MD W=2 L=0.15 nf=1 mult=1 model=nfet_01v8}
N 1620 2130 1620 2110 {lab=VDDRX}
C {lab_pin.sym} 1620 2110 0 1 {name=lab203 lab=VDDRX}
N 1580 2160 1560 2160 {lab=ENB}
C {lab_pin.sym} 1560 2160 0 0 {name=lab204 lab=ENB}
N 1620 2190 1620 2210 {lab=TD2}
C {lab_pin.sym} 1620 2210 0 1 {name=lab205 lab=TD2}
N 1620 2160 1640 2160 {lab=VSS}
C {lab_pin.sym} 1640 2160 0 1 {name=lab206 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=rcv2_M4_MA W=2 L=1 nf=1 mult=8 model=pfet_01v8_lvt}
N 20 2430 20 2450 {lab=OUT3}
C {lab_pin.sym} 20 2450 0 1 {name=lab207 lab=OUT3}
N -20 2400 -40 2400 {lab=OUT2}
C {lab_pin.sym} -40 2400 0 0 {name=lab208 lab=OUT2}
N 20 2370 20 2350 {lab=VDDRX}
C {lab_pin.sym} 20 2350 0 1 {name=lab209 lab=VDDRX}
N 20 2400 40 2400 {lab=VDDRX}
C {lab_pin.sym} 40 2400 0 1 {name=lab210 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 2400 0 0 {name=nand_buffer_PULLUP_MA W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt}
N 340 2430 340 2450 {lab=Y}
C {lab_pin.sym} 340 2450 0 1 {name=lab211 lab=Y}
N 300 2400 280 2400 {lab=OUT3}
C {lab_pin.sym} 280 2400 0 0 {name=lab212 lab=OUT3}
N 340 2370 340 2350 {lab=VDDRX}
C {lab_pin.sym} 340 2350 0 1 {name=lab213 lab=VDDRX}
N 340 2400 360 2400 {lab=VDDRX}
C {lab_pin.sym} 360 2400 0 1 {name=lab214 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 2400 0 0 {name=nand_buffer_PULLUP_MB W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt}
N 660 2430 660 2450 {lab=Y}
C {lab_pin.sym} 660 2450 0 1 {name=lab215 lab=Y}
N 620 2400 600 2400 {lab=EN}
C {lab_pin.sym} 600 2400 0 0 {name=lab216 lab=EN}
N 660 2370 660 2350 {lab=VDDRX}
C {lab_pin.sym} 660 2350 0 1 {name=lab217 lab=VDDRX}
N 660 2400 680 2400 {lab=VDDRX}
C {lab_pin.sym} 680 2400 0 1 {name=lab218 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 2400 0 0 {name=nand_buffer_PULLUP_ME W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt}
N 980 2430 980 2450 {lab=ENB}
C {lab_pin.sym} 980 2450 0 1 {name=lab219 lab=ENB}
N 940 2400 920 2400 {lab=EN}
C {lab_pin.sym} 920 2400 0 0 {name=lab220 lab=EN}
N 980 2370 980 2350 {lab=VDDRX}
C {lab_pin.sym} 980 2350 0 1 {name=lab221 lab=VDDRX}
N 980 2400 1000 2400 {lab=VDDRX}
C {lab_pin.sym} 1000 2400 0 1 {name=lab222 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 2400 0 0 {name=nand_buffer_INVERTER_MA W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt}
N 1300 2430 1300 2450 {lab=OUT}
C {lab_pin.sym} 1300 2450 0 1 {name=lab223 lab=OUT}
N 1260 2400 1240 2400 {lab=Y}
C {lab_pin.sym} 1240 2400 0 0 {name=lab224 lab=Y}
N 1300 2370 1300 2350 {lab=VDDRX}
C {lab_pin.sym} 1300 2350 0 1 {name=lab225 lab=VDDRX}
N 1300 2400 1320 2400 {lab=VDDRX}
C {lab_pin.sym} 1320 2400 0 1 {name=lab226 lab=VDDRX}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2400 0 0 {name=nand_buffer_SERIES_MC W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt}
N 1620 2370 1620 2350 {lab=Y}
C {lab_pin.sym} 1620 2350 0 1 {name=lab227 lab=Y}
N 1580 2400 1560 2400 {lab=OUT3}
C {lab_pin.sym} 1560 2400 0 0 {name=lab228 lab=OUT3}
N 1620 2430 1620 2450 {lab=NX}
C {lab_pin.sym} 1620 2450 0 1 {name=lab229 lab=NX}
N 1620 2400 1640 2400 {lab=VSS}
C {lab_pin.sym} 1640 2400 0 1 {name=lab230 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2640 0 0 {name=nand_buffer_SERIES_MD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt}
N 20 2610 20 2590 {lab=VSS}
C {lab_pin.sym} 20 2590 0 1 {name=lab231 lab=VSS}
N -20 2640 -40 2640 {lab=EN}
C {lab_pin.sym} -40 2640 0 0 {name=lab232 lab=EN}
N 20 2670 20 2690 {lab=NX}
C {lab_pin.sym} 20 2690 0 1 {name=lab233 lab=NX}
N 20 2640 40 2640 {lab=VSS}
C {lab_pin.sym} 40 2640 0 1 {name=lab234 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 2640 0 0 {name=nand_buffer_PULLDOWN_ME W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt}
N 340 2610 340 2590 {lab=ENB}
C {lab_pin.sym} 340 2590 0 1 {name=lab235 lab=ENB}
N 300 2640 280 2640 {lab=EN}
C {lab_pin.sym} 280 2640 0 0 {name=lab236 lab=EN}
N 340 2670 340 2690 {lab=VSS}
C {lab_pin.sym} 340 2690 0 1 {name=lab237 lab=VSS}
N 340 2640 360 2640 {lab=VSS}
C {lab_pin.sym} 360 2640 0 1 {name=lab238 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 2640 0 0 {name=nand_buffer_PULLDOWN_MI W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt}
N 660 2610 660 2590 {lab=OUT}
C {lab_pin.sym} 660 2590 0 1 {name=lab239 lab=OUT}
N 620 2640 600 2640 {lab=Y}
C {lab_pin.sym} 600 2640 0 0 {name=lab240 lab=Y}
N 660 2670 660 2690 {lab=VSS}
C {lab_pin.sym} 660 2690 0 1 {name=lab241 lab=VSS}
N 660 2640 680 2640 {lab=VSS}
C {lab_pin.sym} 680 2640 0 1 {name=lab242 lab=VSS}
