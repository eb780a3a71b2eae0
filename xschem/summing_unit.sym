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
B 5 -82.5 -42.5 -77.5 -37.5 {name=D dir=in}
L 4 -80 -40 -60 -40 {}
T {D} -55 -47 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VBP dir=in}
L 4 -80 0 -60 0 {}
T {VBP} -55 -7 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
L 4 -80 40 -60 40 {}
T {VDD} -55 33 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=OUTP dir=inout}
L 4 80 -40 60 -40 {}
T {OUTP} 55 -47 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUTN dir=inout}
L 4 80 0 60 0 {}
T {OUTN} 55 -7 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
L 4 80 40 60 40 {}
T {VSS} 55 33 0 1 0.2 0.2 {}
T {@symname} -40 55 0 0 0.25 0.25 {}
T {@name} -55 -90 0 0 0.25 0.25 {}
