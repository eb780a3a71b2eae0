* Summing output unit steps over a thermometer code

* ramp both supplies from 0 V
* A DC operating point of the reference can converge to a false solution, so every run starts
* with all supplies at 0 V and lets the start-up circuit bring the reference up, which takes
* about 4 us.
VDD vdd 0 PWL(0 0 1u {vdd})
VDDH vddh 0 PWL(0 0 1u {vddh})
VSS vss 0 0

* step the code up by one unit every 0.5 us from 6 us
VD0 d0 0 PWL(0 0 6.5u 0 6.501u {vdd})
VD1 d1 0 PWL(0 0 7.0u 0 7.001u {vdd})
VD2 d2 0 PWL(0 0 7.5u 0 7.501u {vdd})
VD3 d3 0 PWL(0 0 8.0u 0 8.001u {vdd})
VD4 d4 0 PWL(0 0 8.5u 0 8.501u {vdd})
VD5 d5 0 PWL(0 0 9.0u 0 9.001u {vdd})
VD6 d6 0 PWL(0 0 9.5u 0 9.501u {vdd})
VD7 d7 0 PWL(0 0 10.0u 0 10.001u {vdd})

xdut d0 d1 d2 d3 d4 d5 d6 d7 outp outn vdd vddh vss summing

* load both outputs
VSENSE outp load 0
rload load 0 300
cload load 0 1p
routn outn 0 300

.save i(vsense) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vdd)

* Use Gear integration. The trapezoidal rule leaves a step-to-step ringing of about 0.6 uA on the
* settled OUTP current. Its code means still agreed with Gear's within 0.01 uA on the first tt
* sample, and a 2 ns step gave the same figures as 10 ns.
.option method=gear
.tran 10n 10.5u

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
