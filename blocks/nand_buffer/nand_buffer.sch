v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by blocks/nand_buffer/layout.py --schematic from its sizes file. Edit the script, not this schematic.} -400 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 2 0 {name=port1 lab=VDDRX sim_pinnumber=1}
N -400 0 -360 0 {lab=VDDRX}
C {lab_pin.sym} -360 0 0 1 {name=lab1 lab=VDDRX}
C {iopin.sym} -400 40 2 0 {name=port2 lab=VSS sim_pinnumber=2}
N -400 40 -360 40 {lab=VSS}
C {lab_pin.sym} -360 40 0 1 {name=lab2 lab=VSS}
C {iopin.sym} -400 80 2 0 {name=port3 lab=IN sim_pinnumber=3}
N -400 80 -360 80 {lab=IN}
C {lab_pin.sym} -360 80 0 1 {name=lab3 lab=IN}
C {iopin.sym} -400 120 2 0 {name=port4 lab=EN sim_pinnumber=4}
N -400 120 -360 120 {lab=EN}
C {lab_pin.sym} -360 120 0 1 {name=lab4 lab=EN}
C {iopin.sym} -400 160 2 0 {name=port5 lab=ENB sim_pinnumber=5}
N -400 160 -360 160 {lab=ENB}
C {lab_pin.sym} -360 160 0 1 {name=lab5 lab=ENB}
C {iopin.sym} -400 200 2 0 {name=port6 lab=OUT sim_pinnumber=6}
N -400 200 -360 200 {lab=OUT}
C {lab_pin.sym} -360 200 0 1 {name=lab6 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=PULLUP_MA W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt}
N 20 30 20 50 {lab=Y}
C {lab_pin.sym} 20 50 0 1 {name=lab7 lab=Y}
N -20 0 -40 0 {lab=IN}
C {lab_pin.sym} -40 0 0 0 {name=lab8 lab=IN}
N 20 -30 20 -50 {lab=VDDRX}
C {lab_pin.sym} 20 -50 0 1 {name=lab9 lab=VDDRX}
N 20 0 40 0 {lab=VDDRX}
C {lab_pin.sym} 40 0 0 1 {name=lab10 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=PULLUP_MB W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt}
N 340 30 340 50 {lab=Y}
C {lab_pin.sym} 340 50 0 1 {name=lab11 lab=Y}
N 300 0 280 0 {lab=EN}
C {lab_pin.sym} 280 0 0 0 {name=lab12 lab=EN}
N 340 -30 340 -50 {lab=VDDRX}
C {lab_pin.sym} 340 -50 0 1 {name=lab13 lab=VDDRX}
N 340 0 360 0 {lab=VDDRX}
C {lab_pin.sym} 360 0 0 1 {name=lab14 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=PULLUP_ME W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt}
N 660 30 660 50 {lab=ENB}
C {lab_pin.sym} 660 50 0 1 {name=lab15 lab=ENB}
N 620 0 600 0 {lab=EN}
C {lab_pin.sym} 600 0 0 0 {name=lab16 lab=EN}
N 660 -30 660 -50 {lab=VDDRX}
C {lab_pin.sym} 660 -50 0 1 {name=lab17 lab=VDDRX}
N 660 0 680 0 {lab=VDDRX}
C {lab_pin.sym} 680 0 0 1 {name=lab18 lab=VDDRX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=INVERTER_MA W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt}
N 980 30 980 50 {lab=OUT}
C {lab_pin.sym} 980 50 0 1 {name=lab19 lab=OUT}
N 940 0 920 0 {lab=Y}
C {lab_pin.sym} 920 0 0 0 {name=lab20 lab=Y}
N 980 -30 980 -50 {lab=VDDRX}
C {lab_pin.sym} 980 -50 0 1 {name=lab21 lab=VDDRX}
N 980 0 1000 0 {lab=VDDRX}
C {lab_pin.sym} 1000 0 0 1 {name=lab22 lab=VDDRX}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 0 0 0 {name=SERIES_MC W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt}
N 1300 -30 1300 -50 {lab=Y}
C {lab_pin.sym} 1300 -50 0 1 {name=lab23 lab=Y}
N 1260 0 1240 0 {lab=IN}
C {lab_pin.sym} 1240 0 0 0 {name=lab24 lab=IN}
N 1300 30 1300 50 {lab=NX}
C {lab_pin.sym} 1300 50 0 1 {name=lab25 lab=NX}
N 1300 0 1320 0 {lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=lab26 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=SERIES_MD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt}
N 1620 -30 1620 -50 {lab=VSS}
C {lab_pin.sym} 1620 -50 0 1 {name=lab27 lab=VSS}
N 1580 0 1560 0 {lab=EN}
C {lab_pin.sym} 1560 0 0 0 {name=lab28 lab=EN}
N 1620 30 1620 50 {lab=NX}
C {lab_pin.sym} 1620 50 0 1 {name=lab29 lab=NX}
N 1620 0 1640 0 {lab=VSS}
C {lab_pin.sym} 1640 0 0 1 {name=lab30 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=PULLDOWN_ME W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt}
N 20 210 20 190 {lab=ENB}
C {lab_pin.sym} 20 190 0 1 {name=lab31 lab=ENB}
N -20 240 -40 240 {lab=EN}
C {lab_pin.sym} -40 240 0 0 {name=lab32 lab=EN}
N 20 270 20 290 {lab=VSS}
C {lab_pin.sym} 20 290 0 1 {name=lab33 lab=VSS}
N 20 240 40 240 {lab=VSS}
C {lab_pin.sym} 40 240 0 1 {name=lab34 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 240 0 0 {name=PULLDOWN_MI W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt}
N 340 210 340 190 {lab=OUT}
C {lab_pin.sym} 340 190 0 1 {name=lab35 lab=OUT}
N 300 240 280 240 {lab=Y}
C {lab_pin.sym} 280 240 0 0 {name=lab36 lab=Y}
N 340 270 340 290 {lab=VSS}
C {lab_pin.sym} 340 290 0 1 {name=lab37 lab=VSS}
N 340 240 360 240 {lab=VSS}
C {lab_pin.sym} 360 240 0 1 {name=lab38 lab=VSS}
