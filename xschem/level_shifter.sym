v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IN dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=OUTB dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=VDDH dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 -80 0 -60 0 {}
L 4 60 40 80 40 {}
L 4 -80 40 -60 40 {}
T {IN} -55 -47 0 0 0.2 0.2 {}
T {OUT} 55 -47 0 1 0.2 0.2 {}
T {OUTB} 55 -7 0 1 0.2 0.2 {}
T {VDD} -55 -7 0 0 0.2 0.2 {}
T {VDDH} 55 33 0 1 0.2 0.2 {}
T {VSS} -55 33 0 0 0.2 0.2 {}
T {@symname} -40 55 0 0 0.25 0.25 {}
T {@name} -55 -90 0 0 0.25 0.25 {}
