* Test case for the netlist reader, written by hand in xschem's LVS form
.subckt pair OUTP OUTN INP INN COM VDD
*.PININFO OUTP:B OUTN:B INP:I INN:I COM:B VDD:B
XM1 OUTP INP COM VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 m=1
XM2 OUTN INN COM VDD sky130_fd_pr__pfet_01v8
+ L=0.15 W=12 nf=2 m=1
XM3 COM COM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4.5 nf=1 m=1
.ends
