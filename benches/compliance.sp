* Summing output compliance with eight units on

* supplies at their DC levels
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VSS vss 0 0

* start the reference from its operating point
* A plain DC operating point can converge to the reference's false solution. These nodesets place
* it on the working state, so the run needs no supply ramp.
.nodeset v(xdut.xref.a)=0.7 v(xdut.xref.b)=0.7 v(xdut.xref.oa)=1.05 v(xdut.xref.x)=1.24 v(xdut.xref.vc)=1.1
.nodeset v(xdut.xref.pg)={vddh-1.4} v(xdut.xref.cg)={vddh-2.3} v(xdut.xref.su)={vddh-0.1} v(xdut.vbp)=0.6

xdut vdd vdd vdd vdd vdd vdd vdd vdd outp outn vdd vddh vss summing

* hold OUTP at 0 V, then sweep it to 1.2 V at 0.1 V per us
* Half this rate moved vout_v up by about 1 mV at tt and tt_hot.
VOUT outp 0 PWL(0 0 1u 0 13u 1.2)
routn outn 0 300

.save v(outp) i(vout)

* Use steps of at most 50 ns, which gave the same vout_v as 10 ns on the extracted netlist at ss_hot.
* On the schematic at ss_hot, vout_v was 1.0175 V at 50 ns and 1.0103 V at 5 ps.
.option method=gear
.tran 50n 13u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run

* write the waveforms next to run.log
* ngspice starts in the run's own folder, so a bare file name lands there.
wrdata compliance.data v(outp) i(vout)
.endc
.end
