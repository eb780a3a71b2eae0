v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascoded current mirror, thick pMOS} 0 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
L=1
W=20
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lM10 lab=VDDH}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM11 lab=N1}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM12 lab=N1}
C {devices/lab_pin.sym} 20 0 0 1 {name=lM13 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M3
L=1
W=20
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lM30 lab=N1}
C {devices/lab_pin.sym} 220 30 0 1 {name=lM31 lab=IREF}
C {devices/lab_pin.sym} 180 0 0 0 {name=lM32 lab=IREF}
C {devices/lab_pin.sym} 220 0 0 1 {name=lM33 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M2
L=1
W=20
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lM20 lab=VDDH}
C {devices/lab_pin.sym} 420 30 0 1 {name=lM21 lab=N2}
C {devices/lab_pin.sym} 380 0 0 0 {name=lM22 lab=N1}
C {devices/lab_pin.sym} 420 0 0 1 {name=lM23 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M4
L=1
W=20
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=lM40 lab=N2}
C {devices/lab_pin.sym} 620 30 0 1 {name=lM41 lab=IOUT}
C {devices/lab_pin.sym} 580 0 0 0 {name=lM42 lab=IREF}
C {devices/lab_pin.sym} 620 0 0 1 {name=lM43 lab=VDDH}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=IOUT}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=VDDH}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=VSS}
