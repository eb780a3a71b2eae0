* Summing output unit steps over a thermometer code

* supplies at their DC levels
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VSS vss 0 0

* start the reference from its operating point
* A plain DC operating point can converge to the reference's false solution. These nodesets place
* it on the working state, so the run needs no supply ramp.
.nodeset v(xdut.xref.a)=0.7 v(xdut.xref.b)=0.7 v(xdut.xref.oa)=1.05 v(xdut.xref.x)=1.24 v(xdut.xref.vc)=1.1
.nodeset v(xdut.xref.pg)={vddh-1.4} v(xdut.xref.cg)={vddh-2.3} v(xdut.xref.su)={vddh-0.1} v(xdut.vbp)=0.6

* step the code up by one unit every 0.5 us from 1 us
VD0 d0 0 PWL(0 0 1.0u 0 1.001u {vdd})
VD1 d1 0 PWL(0 0 1.5u 0 1.501u {vdd})
VD2 d2 0 PWL(0 0 2.0u 0 2.001u {vdd})
VD3 d3 0 PWL(0 0 2.5u 0 2.501u {vdd})
VD4 d4 0 PWL(0 0 3.0u 0 3.001u {vdd})
VD5 d5 0 PWL(0 0 3.5u 0 3.501u {vdd})
VD6 d6 0 PWL(0 0 4.0u 0 4.001u {vdd})
VD7 d7 0 PWL(0 0 4.5u 0 4.501u {vdd})

xdut d0 d1 d2 d3 d4 d5 d6 d7 outp outn vdd vddh vss summing

* load both outputs
VSENSE outp load 0
rload load 0 300
cload load 0 1p
routn outn 0 300

.save i(vsense) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vdd)

* Use Gear integration. The trapezoidal rule leaves a step-to-step ringing of about 0.6 uA on the
* settled OUTP current. Its code means still agreed with Gear's within 0.01 uA on the first tt
* sample. Steps of at most 50 ns gave the same figures as 10 ns to 5 digits on the extracted netlist
* at tt. On the schematic at tt a 5 ps run gave the same steps to 5 digits and an INL 0.06 % lower.
.option method=gear
.tran 50n 5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run

* count the units that steer to OUTP
let half = v(vdd) / 2
let code = (v(d0) gt half) + (v(d1) gt half) + (v(d2) gt half) + (v(d3) gt half)
let code = code + (v(d4) gt half) + (v(d5) gt half) + (v(d6) gt half) + (v(d7) gt half)

* write the waveforms next to run.log
* ngspice starts in the run's own folder, so a bare file name lands there.
wrdata mismatch.data code i(vsense)
.endc
.end
