v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.8 V to 3.3 V level shifter} 0 -400 0 0 0.4 0.4 {}
T {thin inverter on VDD makes INB; thick pull-downs flip the cross-coupled thick pMOS pair} 0 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lM1t lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM1b lab=INB}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g lab=IN}
C {devices/lab_pin.sym} 20 0 0 1 {name=lM1w lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lM2t lab=INB}
C {devices/lab_pin.sym} 220 30 0 1 {name=lM2b lab=VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=lM2g lab=IN}
C {devices/lab_pin.sym} 220 0 0 1 {name=lM2w lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M3
L=0.5
W=8
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lM3t lab=OUTB}
C {devices/lab_pin.sym} 420 30 0 1 {name=lM3b lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=lM3g lab=IN}
C {devices/lab_pin.sym} 420 0 0 1 {name=lM3w lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M4
L=0.5
W=8
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=lM4t lab=OUT}
C {devices/lab_pin.sym} 620 30 0 1 {name=lM4b lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=lM4g lab=INB}
C {devices/lab_pin.sym} 620 0 0 1 {name=lM4w lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=M5
L=0.5
W=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=lM5t lab=VDDH}
C {devices/lab_pin.sym} 820 30 0 1 {name=lM5b lab=OUTB}
C {devices/lab_pin.sym} 780 0 0 0 {name=lM5g lab=OUT}
C {devices/lab_pin.sym} 820 0 0 1 {name=lM5w lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=M6
L=0.5
W=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=lM6t lab=VDDH}
C {devices/lab_pin.sym} 1020 30 0 1 {name=lM6b lab=OUT}
C {devices/lab_pin.sym} 980 0 0 0 {name=lM6g lab=OUTB}
C {devices/lab_pin.sym} 1020 0 0 1 {name=lM6w lab=VDDH}
C {devices/ipin.sym} -200 -250 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -200 -220 0 0 {name=p2 lab=OUT}
C {devices/opin.sym} -200 -190 0 0 {name=p3 lab=OUTB}
C {devices/iopin.sym} -200 -160 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -130 0 0 {name=p5 lab=VDDH}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
