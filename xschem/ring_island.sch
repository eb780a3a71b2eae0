v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Thick devices in guard rings} 0 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
L=0.5
W=2
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lM10 lab=ND}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM11 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM12 lab=NG}
C {devices/lab_pin.sym} 20 0 0 1 {name=lM13 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=M2
L=0.5
W=4
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=lM20 lab=VDDH}
C {devices/lab_pin.sym} 320 30 0 1 {name=lM21 lab=PD}
C {devices/lab_pin.sym} 280 0 0 0 {name=lM22 lab=PG}
C {devices/lab_pin.sym} 320 0 0 1 {name=lM23 lab=VDDH}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=ND}
C {devices/ipin.sym} -200 -170 0 0 {name=p2 lab=NG}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} -200 -110 0 0 {name=p4 lab=PG}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=VDDH}
C {devices/iopin.sym} -200 -50 0 0 {name=p6 lab=VSS}
