v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Four pfet_01v8 units for the dummy-padded tiler} 0 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.5
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lS0 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=lD0 lab=D0}
C {devices/lab_pin.sym} -20 0 0 0 {name=lG0 lab=G}
C {devices/lab_pin.sym} 20 0 0 1 {name=lB0 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2
L=0.5
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lS1 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 1 {name=lD1 lab=D1}
C {devices/lab_pin.sym} 180 0 0 0 {name=lG1 lab=G}
C {devices/lab_pin.sym} 220 0 0 1 {name=lB1 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3
L=0.5
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lS2 lab=VDD}
C {devices/lab_pin.sym} 420 30 0 1 {name=lD2 lab=D2}
C {devices/lab_pin.sym} 380 0 0 0 {name=lG2 lab=G}
C {devices/lab_pin.sym} 420 0 0 1 {name=lB2 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M4
L=0.5
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=lS3 lab=VDD}
C {devices/lab_pin.sym} 620 30 0 1 {name=lD3 lab=D3}
C {devices/lab_pin.sym} 580 0 0 0 {name=lG3 lab=G}
C {devices/lab_pin.sym} 620 0 0 1 {name=lB3 lab=VDD}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=D0}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=D1}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=D2}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=D3}
C {devices/ipin.sym} -200 -80 0 0 {name=p5 lab=G}
C {devices/iopin.sym} -200 -50 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 -20 0 0 {name=p7 lab=VSS}
