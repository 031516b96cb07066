v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by blocks/rcv1/layout.py --schematic from its sizes file. Edit the script, not this schematic.} -400 -160 0 0 0.4 0.4 {}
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
C {iopin.sym} -400 200 2 0 {name=port6 lab=ENB sim_pinnumber=6}
N -400 200 -360 200 {lab=ENB}
C {lab_pin.sym} -360 200 0 1 {name=lab6 lab=ENB}
C {iopin.sym} -400 240 2 0 {name=port7 lab=NB sim_pinnumber=7}
N -400 240 -360 240 {lab=NB}
C {lab_pin.sym} -360 240 0 1 {name=lab7 lab=NB}
C {iopin.sym} -400 280 2 0 {name=port8 lab=OUTA sim_pinnumber=8}
N -400 280 -360 280 {lab=OUTA}
C {lab_pin.sym} -360 280 0 1 {name=lab8 lab=OUTA}
C {iopin.sym} -400 320 2 0 {name=port9 lab=OUTB sim_pinnumber=9}
N -400 320 -360 320 {lab=OUTB}
C {lab_pin.sym} -360 320 0 1 {name=lab9 lab=OUTB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1_MA W=4 L=1 nf=1 mult=48 model=pfet_01v8_lvt}
N 20 30 20 50 {lab=OUTA}
C {lab_pin.sym} 20 50 0 1 {name=lab10 lab=OUTA}
N -20 0 -40 0 {lab=DQ}
C {lab_pin.sym} -40 0 0 0 {name=lab11 lab=DQ}
N 20 -30 20 -50 {lab=S1}
C {lab_pin.sym} 20 -50 0 1 {name=lab12 lab=S1}
N 20 0 40 0 {lab=VDDRX}
C {lab_pin.sym} 40 0 0 1 {name=lab13 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=M1_MB W=4 L=1 nf=1 mult=48 model=pfet_01v8_lvt}
N 340 30 340 50 {lab=OUTB}
C {lab_pin.sym} 340 50 0 1 {name=lab14 lab=OUTB}
N 300 0 280 0 {lab=VREF}
C {lab_pin.sym} 280 0 0 0 {name=lab15 lab=VREF}
N 340 -30 340 -50 {lab=S1}
C {lab_pin.sym} 340 -50 0 1 {name=lab16 lab=S1}
N 340 0 360 0 {lab=VDDRX}
C {lab_pin.sym} 360 0 0 1 {name=lab17 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=MRP_MA W=4 L=1 nf=1 mult=6 model=pfet_01v8_lvt}
N 660 30 660 50 {lab=VDR}
C {lab_pin.sym} 660 50 0 1 {name=lab18 lab=VDR}
N 620 0 600 0 {lab=VREF}
C {lab_pin.sym} 600 0 0 0 {name=lab19 lab=VREF}
N 660 -30 660 -50 {lab=VSR}
C {lab_pin.sym} 660 -50 0 1 {name=lab20 lab=VSR}
N 660 0 680 0 {lab=VDDRX}
C {lab_pin.sym} 680 0 0 1 {name=lab21 lab=VDDRX}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 960 0 0 0 {name=R_ZERO L=8.225 mult=1 model=res_xhigh_po_1p41}
N 960 30 960 50 {lab=ZC}
C {lab_pin.sym} 960 50 0 1 {name=lab22 lab=ZC}
N 960 -30 960 -50 {lab=VDR}
C {lab_pin.sym} 960 -50 0 1 {name=lab23 lab=VDR}
N 940 0 920 0 {lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=lab24 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1280 0 0 0 {name=R_TRACK1 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1280 30 1280 50 {lab=VSR}
C {lab_pin.sym} 1280 50 0 1 {name=lab25 lab=VSR}
N 1280 -30 1280 -50 {lab=R_chain2_1}
C {lab_pin.sym} 1280 -50 0 1 {name=lab26 lab=R_chain2_1}
N 1260 0 1240 0 {lab=VSS}
C {lab_pin.sym} 1240 0 0 0 {name=lab27 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 0 0 0 {name=R_TRACK2 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1600 30 1600 50 {lab=R_chain2_1}
C {lab_pin.sym} 1600 50 0 1 {name=lab28 lab=R_chain2_1}
N 1600 -30 1600 -50 {lab=R_chain2_2}
C {lab_pin.sym} 1600 -50 0 1 {name=lab29 lab=R_chain2_2}
N 1580 0 1560 0 {lab=VSS}
C {lab_pin.sym} 1560 0 0 0 {name=lab30 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 240 0 0 {name=R_TRACK3 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 0 270 0 290 {lab=R_chain2_2}
C {lab_pin.sym} 0 290 0 1 {name=lab31 lab=R_chain2_2}
N 0 210 0 190 {lab=R_chain2_3}
C {lab_pin.sym} 0 190 0 1 {name=lab32 lab=R_chain2_3}
N -20 240 -40 240 {lab=VSS}
C {lab_pin.sym} -40 240 0 0 {name=lab33 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 320 240 0 0 {name=R_TRACK4 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 320 270 320 290 {lab=R_chain2_3}
C {lab_pin.sym} 320 290 0 1 {name=lab34 lab=R_chain2_3}
N 320 210 320 190 {lab=R_chain2_4}
C {lab_pin.sym} 320 190 0 1 {name=lab35 lab=R_chain2_4}
N 300 240 280 240 {lab=VSS}
C {lab_pin.sym} 280 240 0 0 {name=lab36 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 640 240 0 0 {name=R_TRACK5 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 640 270 640 290 {lab=R_chain2_4}
C {lab_pin.sym} 640 290 0 1 {name=lab37 lab=R_chain2_4}
N 640 210 640 190 {lab=R_chain2_5}
C {lab_pin.sym} 640 190 0 1 {name=lab38 lab=R_chain2_5}
N 620 240 600 240 {lab=VSS}
C {lab_pin.sym} 600 240 0 0 {name=lab39 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 960 240 0 0 {name=R_TRACK6 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 960 270 960 290 {lab=R_chain2_5}
C {lab_pin.sym} 960 290 0 1 {name=lab40 lab=R_chain2_5}
N 960 210 960 190 {lab=VSS}
C {lab_pin.sym} 960 190 0 1 {name=lab41 lab=VSS}
N 940 240 920 240 {lab=VSS}
C {lab_pin.sym} 920 240 0 0 {name=lab42 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1280 240 0 0 {name=R_LA L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1280 270 1280 290 {lab=OUTA}
C {lab_pin.sym} 1280 290 0 1 {name=lab43 lab=OUTA}
N 1280 210 1280 190 {lab=VSS}
C {lab_pin.sym} 1280 190 0 1 {name=lab44 lab=VSS}
N 1260 240 1240 240 {lab=VSS}
C {lab_pin.sym} 1240 240 0 0 {name=lab45 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 240 0 0 {name=R_REP1 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1600 270 1600 290 {lab=VDR}
C {lab_pin.sym} 1600 290 0 1 {name=lab46 lab=VDR}
N 1600 210 1600 190 {lab=R_chain4_1}
C {lab_pin.sym} 1600 190 0 1 {name=lab47 lab=R_chain4_1}
N 1580 240 1560 240 {lab=VSS}
C {lab_pin.sym} 1560 240 0 0 {name=lab48 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 480 0 0 {name=R_REP2 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 0 510 0 530 {lab=R_chain4_1}
C {lab_pin.sym} 0 530 0 1 {name=lab49 lab=R_chain4_1}
N 0 450 0 430 {lab=R_chain4_2}
C {lab_pin.sym} 0 430 0 1 {name=lab50 lab=R_chain4_2}
N -20 480 -40 480 {lab=VSS}
C {lab_pin.sym} -40 480 0 0 {name=lab51 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 320 480 0 0 {name=R_REP3 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 320 510 320 530 {lab=R_chain4_2}
C {lab_pin.sym} 320 530 0 1 {name=lab52 lab=R_chain4_2}
N 320 450 320 430 {lab=R_chain4_3}
C {lab_pin.sym} 320 430 0 1 {name=lab53 lab=R_chain4_3}
N 300 480 280 480 {lab=VSS}
C {lab_pin.sym} 280 480 0 0 {name=lab54 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 640 480 0 0 {name=R_REP4 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 640 510 640 530 {lab=R_chain4_3}
C {lab_pin.sym} 640 530 0 1 {name=lab55 lab=R_chain4_3}
N 640 450 640 430 {lab=R_chain4_4}
C {lab_pin.sym} 640 430 0 1 {name=lab56 lab=R_chain4_4}
N 620 480 600 480 {lab=VSS}
C {lab_pin.sym} 600 480 0 0 {name=lab57 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 960 480 0 0 {name=R_REP5 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 960 510 960 530 {lab=R_chain4_4}
C {lab_pin.sym} 960 530 0 1 {name=lab58 lab=R_chain4_4}
N 960 450 960 430 {lab=R_chain4_5}
C {lab_pin.sym} 960 430 0 1 {name=lab59 lab=R_chain4_5}
N 940 480 920 480 {lab=VSS}
C {lab_pin.sym} 920 480 0 0 {name=lab60 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1280 480 0 0 {name=R_REP6 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1280 510 1280 530 {lab=R_chain4_5}
C {lab_pin.sym} 1280 530 0 1 {name=lab61 lab=R_chain4_5}
N 1280 450 1280 430 {lab=R_chain4_6}
C {lab_pin.sym} 1280 430 0 1 {name=lab62 lab=R_chain4_6}
N 1260 480 1240 480 {lab=VSS}
C {lab_pin.sym} 1240 480 0 0 {name=lab63 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 480 0 0 {name=R_REP7 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1600 510 1600 530 {lab=R_chain4_6}
C {lab_pin.sym} 1600 530 0 1 {name=lab64 lab=R_chain4_6}
N 1600 450 1600 430 {lab=R_chain4_7}
C {lab_pin.sym} 1600 430 0 1 {name=lab65 lab=R_chain4_7}
N 1580 480 1560 480 {lab=VSS}
C {lab_pin.sym} 1560 480 0 0 {name=lab66 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 720 0 0 {name=R_REP8 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 0 750 0 770 {lab=R_chain4_7}
C {lab_pin.sym} 0 770 0 1 {name=lab67 lab=R_chain4_7}
N 0 690 0 670 {lab=VSS}
C {lab_pin.sym} 0 670 0 1 {name=lab68 lab=VSS}
N -20 720 -40 720 {lab=VSS}
C {lab_pin.sym} -40 720 0 0 {name=lab69 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 320 720 0 0 {name=R_LB L=8.225 mult=1 model=res_xhigh_po_1p41}
N 320 750 320 770 {lab=OUTB}
C {lab_pin.sym} 320 770 0 1 {name=lab70 lab=OUTB}
N 320 690 320 670 {lab=VSS}
C {lab_pin.sym} 320 670 0 1 {name=lab71 lab=VSS}
N 300 720 280 720 {lab=VSS}
C {lab_pin.sym} 280 720 0 0 {name=lab72 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 640 720 0 0 {name=R_SET1 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 640 750 640 770 {lab=VDDRX}
C {lab_pin.sym} 640 770 0 1 {name=lab73 lab=VDDRX}
N 640 690 640 670 {lab=R_chain6_1}
C {lab_pin.sym} 640 670 0 1 {name=lab74 lab=R_chain6_1}
N 620 720 600 720 {lab=VSS}
C {lab_pin.sym} 600 720 0 0 {name=lab75 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 960 720 0 0 {name=R_SET2 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 960 750 960 770 {lab=R_chain6_1}
C {lab_pin.sym} 960 770 0 1 {name=lab76 lab=R_chain6_1}
N 960 690 960 670 {lab=R_chain6_2}
C {lab_pin.sym} 960 670 0 1 {name=lab77 lab=R_chain6_2}
N 940 720 920 720 {lab=VSS}
C {lab_pin.sym} 920 720 0 0 {name=lab78 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1280 720 0 0 {name=R_SET3 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1280 750 1280 770 {lab=R_chain6_2}
C {lab_pin.sym} 1280 770 0 1 {name=lab79 lab=R_chain6_2}
N 1280 690 1280 670 {lab=R_chain6_3}
C {lab_pin.sym} 1280 670 0 1 {name=lab80 lab=R_chain6_3}
N 1260 720 1240 720 {lab=VSS}
C {lab_pin.sym} 1240 720 0 0 {name=lab81 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 720 0 0 {name=R_SET4 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1600 750 1600 770 {lab=R_chain6_3}
C {lab_pin.sym} 1600 770 0 1 {name=lab82 lab=R_chain6_3}
N 1600 690 1600 670 {lab=R_chain6_4}
C {lab_pin.sym} 1600 670 0 1 {name=lab83 lab=R_chain6_4}
N 1580 720 1560 720 {lab=VSS}
C {lab_pin.sym} 1560 720 0 0 {name=lab84 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 960 0 0 {name=R_SET5 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 0 990 0 1010 {lab=R_chain6_4}
C {lab_pin.sym} 0 1010 0 1 {name=lab85 lab=R_chain6_4}
N 0 930 0 910 {lab=R_chain6_5}
C {lab_pin.sym} 0 910 0 1 {name=lab86 lab=R_chain6_5}
N -20 960 -40 960 {lab=VSS}
C {lab_pin.sym} -40 960 0 0 {name=lab87 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 320 960 0 0 {name=R_SET6 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 320 990 320 1010 {lab=R_chain6_5}
C {lab_pin.sym} 320 1010 0 1 {name=lab88 lab=R_chain6_5}
N 320 930 320 910 {lab=R_chain6_6}
C {lab_pin.sym} 320 910 0 1 {name=lab89 lab=R_chain6_6}
N 300 960 280 960 {lab=VSS}
C {lab_pin.sym} 280 960 0 0 {name=lab90 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 640 960 0 0 {name=R_SET7 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 640 990 640 1010 {lab=R_chain6_6}
C {lab_pin.sym} 640 1010 0 1 {name=lab91 lab=R_chain6_6}
N 640 930 640 910 {lab=R_chain6_7}
C {lab_pin.sym} 640 910 0 1 {name=lab92 lab=R_chain6_7}
N 620 960 600 960 {lab=VSS}
C {lab_pin.sym} 600 960 0 0 {name=lab93 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 960 960 0 0 {name=R_SET8 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 960 990 960 1010 {lab=R_chain6_7}
C {lab_pin.sym} 960 1010 0 1 {name=lab94 lab=R_chain6_7}
N 960 930 960 910 {lab=R_chain6_8}
C {lab_pin.sym} 960 910 0 1 {name=lab95 lab=R_chain6_8}
N 940 960 920 960 {lab=VSS}
C {lab_pin.sym} 920 960 0 0 {name=lab96 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1280 960 0 0 {name=R_SET9 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1280 990 1280 1010 {lab=R_chain6_8}
C {lab_pin.sym} 1280 1010 0 1 {name=lab97 lab=R_chain6_8}
N 1280 930 1280 910 {lab=R_chain6_9}
C {lab_pin.sym} 1280 910 0 1 {name=lab98 lab=R_chain6_9}
N 1260 960 1240 960 {lab=VSS}
C {lab_pin.sym} 1240 960 0 0 {name=lab99 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 960 0 0 {name=R_SET10 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1600 990 1600 1010 {lab=R_chain6_9}
C {lab_pin.sym} 1600 1010 0 1 {name=lab100 lab=R_chain6_9}
N 1600 930 1600 910 {lab=R_chain6_10}
C {lab_pin.sym} 1600 910 0 1 {name=lab101 lab=R_chain6_10}
N 1580 960 1560 960 {lab=VSS}
C {lab_pin.sym} 1560 960 0 0 {name=lab102 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 1200 0 0 {name=R_SET11 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 0 1230 0 1250 {lab=R_chain6_10}
C {lab_pin.sym} 0 1250 0 1 {name=lab103 lab=R_chain6_10}
N 0 1170 0 1150 {lab=R_chain6_11}
C {lab_pin.sym} 0 1150 0 1 {name=lab104 lab=R_chain6_11}
N -20 1200 -40 1200 {lab=VSS}
C {lab_pin.sym} -40 1200 0 0 {name=lab105 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 320 1200 0 0 {name=R_SET12 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 320 1230 320 1250 {lab=R_chain6_11}
C {lab_pin.sym} 320 1250 0 1 {name=lab106 lab=R_chain6_11}
N 320 1170 320 1150 {lab=VSET}
C {lab_pin.sym} 320 1150 0 1 {name=lab107 lab=VSET}
N 300 1200 280 1200 {lab=VSS}
C {lab_pin.sym} 280 1200 0 0 {name=lab108 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 640 1200 0 0 {name=R_SET13 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 640 1230 640 1250 {lab=VSET}
C {lab_pin.sym} 640 1250 0 1 {name=lab109 lab=VSET}
N 640 1170 640 1150 {lab=R_chain6_13}
C {lab_pin.sym} 640 1150 0 1 {name=lab110 lab=R_chain6_13}
N 620 1200 600 1200 {lab=VSS}
C {lab_pin.sym} 600 1200 0 0 {name=lab111 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 960 1200 0 0 {name=R_SET14 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 960 1230 960 1250 {lab=R_chain6_13}
C {lab_pin.sym} 960 1250 0 1 {name=lab112 lab=R_chain6_13}
N 960 1170 960 1150 {lab=R_chain6_14}
C {lab_pin.sym} 960 1150 0 1 {name=lab113 lab=R_chain6_14}
N 940 1200 920 1200 {lab=VSS}
C {lab_pin.sym} 920 1200 0 0 {name=lab114 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1280 1200 0 0 {name=R_SET15 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1280 1230 1280 1250 {lab=R_chain6_14}
C {lab_pin.sym} 1280 1250 0 1 {name=lab115 lab=R_chain6_14}
N 1280 1170 1280 1150 {lab=R_chain6_15}
C {lab_pin.sym} 1280 1150 0 1 {name=lab116 lab=R_chain6_15}
N 1260 1200 1240 1200 {lab=VSS}
C {lab_pin.sym} 1240 1200 0 0 {name=lab117 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 1200 0 0 {name=R_SET16 L=8.225 mult=1 model=res_xhigh_po_1p41}
N 1600 1230 1600 1250 {lab=R_chain6_15}
C {lab_pin.sym} 1600 1250 0 1 {name=lab118 lab=R_chain6_15}
N 1600 1170 1600 1150 {lab=VSS}
C {lab_pin.sym} 1600 1150 0 1 {name=lab119 lab=VSS}
N 1580 1200 1560 1200 {lab=VSS}
C {lab_pin.sym} 1560 1200 0 0 {name=lab120 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=MT_MA W=4 L=1 nf=1 mult=4 model=pfet_01v8_lvt}
N 20 1470 20 1490 {lab=VSR}
C {lab_pin.sym} 20 1490 0 1 {name=lab121 lab=VSR}
N -20 1440 -40 1440 {lab=PBIAS}
C {lab_pin.sym} -40 1440 0 0 {name=lab122 lab=PBIAS}
N 20 1410 20 1390 {lab=VDDRX}
C {lab_pin.sym} 20 1390 0 1 {name=lab123 lab=VDDRX}
N 20 1440 40 1440 {lab=VDDRX}
C {lab_pin.sym} 40 1440 0 1 {name=lab124 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1440 0 0 {name=MT_MB W=4 L=1 nf=1 mult=17 model=pfet_01v8_lvt}
N 340 1470 340 1490 {lab=TD1}
C {lab_pin.sym} 340 1490 0 1 {name=lab125 lab=TD1}
N 300 1440 280 1440 {lab=PBIAS}
C {lab_pin.sym} 280 1440 0 0 {name=lab126 lab=PBIAS}
N 340 1410 340 1390 {lab=VDDRX}
C {lab_pin.sym} 340 1390 0 1 {name=lab127 lab=VDDRX}
N 340 1440 360 1440 {lab=VDDRX}
C {lab_pin.sym} 360 1440 0 1 {name=lab128 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1440 0 0 {name=MS_MA W=4 L=0.35 nf=1 mult=4 model=pfet_01v8_lvt}
N 660 1470 660 1490 {lab=S1}
C {lab_pin.sym} 660 1490 0 1 {name=lab129 lab=S1}
N 620 1440 600 1440 {lab=ENB}
C {lab_pin.sym} 600 1440 0 0 {name=lab130 lab=ENB}
N 660 1410 660 1390 {lab=TD1}
C {lab_pin.sym} 660 1390 0 1 {name=lab131 lab=TD1}
N 660 1440 680 1440 {lab=VDDRX}
C {lab_pin.sym} 680 1440 0 1 {name=lab132 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1440 0 0 {name=MS_MB W=4 L=0.35 nf=1 mult=4 model=pfet_01v8_lvt}
N 980 1470 980 1490 {lab=VSS}
C {lab_pin.sym} 980 1490 0 1 {name=lab133 lab=VSS}
N 940 1440 920 1440 {lab=EN}
C {lab_pin.sym} 920 1440 0 0 {name=lab134 lab=EN}
N 980 1410 980 1390 {lab=TD1}
C {lab_pin.sym} 980 1390 0 1 {name=lab135 lab=TD1}
N 980 1440 1000 1440 {lab=VDDRX}
C {lab_pin.sym} 1000 1440 0 1 {name=lab136 lab=VDDRX}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1280 1440 0 0 {name=MO_MA W=4 L=0.57 nf=1 mult=2 model=nfet_03v3_nvt}
N 1300 1410 1300 1390 {lab=OTAX}
C {lab_pin.sym} 1300 1390 0 1 {name=lab137 lab=OTAX}
N 1260 1440 1240 1440 {lab=VDR}
C {lab_pin.sym} 1240 1440 0 0 {name=lab138 lab=VDR}
N 1300 1470 1300 1490 {lab=OTAT}
C {lab_pin.sym} 1300 1490 0 1 {name=lab139 lab=OTAT}
N 1300 1440 1320 1440 {lab=VSS}
C {lab_pin.sym} 1320 1440 0 1 {name=lab140 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 1440 0 0 {name=MO_MB W=4 L=0.57 nf=1 mult=2 model=nfet_03v3_nvt}
N 1620 1410 1620 1390 {lab=PBIAS}
C {lab_pin.sym} 1620 1390 0 1 {name=lab141 lab=PBIAS}
N 1580 1440 1560 1440 {lab=VSET}
C {lab_pin.sym} 1560 1440 0 0 {name=lab142 lab=VSET}
N 1620 1470 1620 1490 {lab=OTAT}
C {lab_pin.sym} 1620 1490 0 1 {name=lab143 lab=OTAT}
N 1620 1440 1640 1440 {lab=VSS}
C {lab_pin.sym} 1640 1440 0 1 {name=lab144 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1680 0 0 {name=MOL_MA W=2 L=1 nf=1 mult=2 model=pfet_01v8_lvt}
N 20 1710 20 1730 {lab=OTAX}
C {lab_pin.sym} 20 1730 0 1 {name=lab145 lab=OTAX}
N -20 1680 -40 1680 {lab=OTAX}
C {lab_pin.sym} -40 1680 0 0 {name=lab146 lab=OTAX}
N 20 1650 20 1630 {lab=VDDRX}
C {lab_pin.sym} 20 1630 0 1 {name=lab147 lab=VDDRX}
N 20 1680 40 1680 {lab=VDDRX}
C {lab_pin.sym} 40 1680 0 1 {name=lab148 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1680 0 0 {name=MOL_MB W=2 L=1 nf=1 mult=2 model=pfet_01v8_lvt}
N 340 1710 340 1730 {lab=PBIAS}
C {lab_pin.sym} 340 1730 0 1 {name=lab149 lab=PBIAS}
N 300 1680 280 1680 {lab=OTAX}
C {lab_pin.sym} 280 1680 0 0 {name=lab150 lab=OTAX}
N 340 1650 340 1630 {lab=VDDRX}
C {lab_pin.sym} 340 1630 0 1 {name=lab151 lab=VDDRX}
N 340 1680 360 1680 {lab=VDDRX}
C {lab_pin.sym} 360 1680 0 1 {name=lab152 lab=VDDRX}
C {sky130_fd_pr/nfet_01v8.sym} 640 1680 0 0 {name=MOT_MA W=2 L=1 nf=1 mult=2 model=nfet_01v8}
N 660 1650 660 1630 {lab=OTAT}
C {lab_pin.sym} 660 1630 0 1 {name=lab153 lab=OTAT}
N 620 1680 600 1680 {lab=NB}
C {lab_pin.sym} 600 1680 0 0 {name=lab154 lab=NB}
N 660 1710 660 1730 {lab=VSS}
C {lab_pin.sym} 660 1730 0 1 {name=lab155 lab=VSS}
N 660 1680 680 1680 {lab=VSS}
C {lab_pin.sym} 680 1680 0 1 {name=lab156 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1680 0 0 {name=CM_C1 W=11 L=11 MF=1 model=cap_mim_m3_1}
N 960 1650 960 1630 {lab=PBIAS}
C {lab_pin.sym} 960 1630 0 1 {name=lab157 lab=PBIAS}
N 960 1710 960 1730 {lab=ZC}
C {lab_pin.sym} 960 1730 0 1 {name=lab158 lab=ZC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1680 0 0 {name=CM_C2 W=11 L=11 MF=1 model=cap_mim_m3_1}
N 1280 1650 1280 1630 {lab=PBIAS}
C {lab_pin.sym} 1280 1630 0 1 {name=lab159 lab=PBIAS}
N 1280 1710 1280 1730 {lab=ZC}
C {lab_pin.sym} 1280 1730 0 1 {name=lab160 lab=ZC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1680 0 0 {name=CM_C3 W=11 L=11 MF=1 model=cap_mim_m3_1}
N 1600 1650 1600 1630 {lab=PBIAS}
C {lab_pin.sym} 1600 1630 0 1 {name=lab161 lab=PBIAS}
N 1600 1710 1600 1730 {lab=ZC}
C {lab_pin.sym} 1600 1730 0 1 {name=lab162 lab=ZC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1920 0 0 {name=CM_C4 W=11 L=11 MF=1 model=cap_mim_m3_1}
N 0 1890 0 1870 {lab=PBIAS}
C {lab_pin.sym} 0 1870 0 1 {name=lab163 lab=PBIAS}
N 0 1950 0 1970 {lab=ZC}
C {lab_pin.sym} 0 1970 0 1 {name=lab164 lab=ZC}
