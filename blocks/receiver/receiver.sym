v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 80 {}
L 4 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDDRX dir=inout}
T {VDDRX} -55 -6 0 0 0.2 0.2 {}
L 4 -60 20 -80 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {VSS} -55 14 0 0 0.2 0.2 {}
L 4 -60 40 -80 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=DQ dir=inout}
T {DQ} -55 34 0 0 0.2 0.2 {}
L 4 -60 60 -80 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VREF dir=inout}
T {VREF} -55 54 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=EN dir=inout}
T {EN} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=IBIAS dir=inout}
T {IBIAS} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=OUT dir=inout}
T {OUT} 55 34 0 1 0.2 0.2 {}
T {@symname} 0 85 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
