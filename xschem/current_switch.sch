v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential current switch} 0 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=10
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 1 {name=M2
L=0.15
W=10
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=COM}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=OUTP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=INP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l5 lab=COM}
C {devices/lab_pin.sym} 180 30 0 0 {name=l6 lab=OUTN}
C {devices/lab_pin.sym} 220 0 0 1 {name=l7 lab=INN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 lab=VDD}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=COM}
C {devices/ipin.sym} -200 -170 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} -200 -140 0 0 {name=p3 lab=INN}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=OUTP}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -200 -50 0 0 {name=p6 lab=VDD}
