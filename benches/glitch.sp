* Summing output glitch as one cell switches

* ramp both supplies from 0 V
* A DC operating point of the reference can converge to a false solution, so every run starts
* with all supplies at 0 V and lets the start-up circuit bring the reference up, which takes
* about 4 us.
VDD vdd 0 PWL(0 0 1u {vdd})
VDDH vddh 0 PWL(0 0 1u {vddh})
VSS vss 0 0

* hold D0 to D2 high and switch D3 up at 6.3 us and down at 6.6 us
VD3 d3 0 PWL(0 0 6.3u 0 6.30005u {vdd} 6.6u {vdd} 6.60005u 0)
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
.tran 1n 6.8u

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
