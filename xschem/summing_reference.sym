v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VDDH dir=inout}
L 4 -80 -20 -60 -20 {}
T {VDDH} -55 -27 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VBP dir=inout}
L 4 80 -20 60 -20 {}
T {VBP} 55 -27 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
L 4 80 20 60 20 {}
T {VSS} 55 13 0 1 0.2 0.2 {}
T {@symname} -40 35 0 0 0.25 0.25 {}
T {@name} -55 -70 0 0 0.25 0.25 {}
