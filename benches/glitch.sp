* Summing output glitch as one cell switches

* supplies at their DC levels
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VSS vss 0 0

* start the reference from its operating point
* A plain DC operating point can converge to the reference's false solution. These nodesets place
* it on the working state, so the run needs no supply ramp.
.nodeset v(xdut.xref.a)=0.7 v(xdut.xref.b)=0.7 v(xdut.xref.oa)=1.05 v(xdut.xref.x)=1.24 v(xdut.xref.vc)=1.1
.nodeset v(xdut.xref.pg)={vddh-1.4} v(xdut.xref.cg)={vddh-2.3} v(xdut.xref.su)={vddh-0.1} v(xdut.vbp)=0.6

* hold D0 to D2 high and switch D3 up at 0.8 us and down at 1.1 us
VD3 d3 0 PWL(0 0 0.8u 0 0.80005u {vdd} 1.1u {vdd} 1.10005u 0)
xdut vdd vdd vdd d3 vss vss vss vss outp outn vdd vddh vss summing

* load both outputs
VSENSE outp load 0
rload load 0 300
cload load 0 1p
routn outn 0 300

.save i(vsense) v(d3)

* Tighten reltol to 1e-6. The charge is the small remainder of larger lobes of both signs, and at
* the default reltol it came out about 1 fC off at tt. With 1e-6 it agreed within 0.01 fC with a
* run forced to steps of at most 4 ps for 25 ns from each edge, and with the trapezoidal rule.
.option method=gear reltol=1e-6
.tran 1n 1.3u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run

* write the waveforms next to run.log
* ngspice starts in the run's own folder, so a bare file name lands there.
wrdata glitch.data v(d3) i(vsense)
.endc
.end
