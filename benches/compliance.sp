* Summing output compliance with eight units on

* ramp both supplies from 0 V
* A DC operating point of the reference can converge to a false solution, so every run starts
* with all supplies at 0 V and lets the start-up circuit bring the reference up, which takes
* about 4 us.
VDD vdd 0 PWL(0 0 1u {vdd})
VDDH vddh 0 PWL(0 0 1u {vddh})
VSS vss 0 0

xdut vdd vdd vdd vdd vdd vdd vdd vdd outp outn vdd vddh vss summing

* hold OUTP at 0 V, then sweep it to 1.2 V at 0.1 V per us
* Half this rate moved vout_v up by about 1 mV at tt and tt_hot.
VOUT outp 0 PWL(0 0 6.5u 0 18.5u 1.2)
routn outn 0 300

.save v(outp) i(vout)

.option method=gear
.tran 10n 18.5u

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
