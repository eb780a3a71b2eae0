* test netlist for tests/test_wiring.py, Magic style with R and C
* expect VSS 3.9e-15 from Cw5 + Cw6 + Cw9
* expect CATH 3.85e-15 from Cw0 + Cw1 + Cw2 + Cw3, Cw3 joins two pieces of CATH
* expect VDD 3.0e-15 from Cw2 + Cw9
* expect hc 2.25e-15 from Cw4 + Cw5 + Cw7
* expect mroff 1.95e-15 from Cw4 + Cw6 + Cw8
* total of the capacitors 9.8e-15, each counted once
.subckt hand CATH VDD VSS
X0 mroff hc VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 CATH mroff VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
Rw0 CATH__label0xn1 CATH__a_10_20t1 12.5
Rw1 hc__a_1_2t1 hc__label0xn2 40.1
Rw2 mroff__a_3144_422t1 mroff__label3xn1 8.0
Cw0 CATH__label0xn1 0 2.0e-15
Cw1 CATH__a_10_20t1 0 1.25e-15
Cw2 CATH__a_10_20t1 VDD__label1xt3 0.5e-15
Cw3 CATH__label0xn1 CATH__a_10_20t1 1e-16
Cw4 hc__a_1_2t1 mroff__a_3144_422t1 0.75e-15
Cw5 hc__a_1_2t1 VSS__label2xt73 1.1f
Cw6 mroff__a_3144_422t1 VSS__label2xt73 3e-16
Cw7 hc__label0xn2 0 0.4f
Cw8 mroff__label3xn1 0 0.9e-15
Cw9 VDD__label1xt3 VSS__label2xt73 2.5e-15
.ends
