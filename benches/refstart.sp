* Summing reference start-up from both supplies at 0 V

* ramp one supply over 1 us, then the other
* order 0 ramps VDD first and order 1 VDDH first. Both start 1 ns in, so that no ramp begins
* at time 0.
.param first = 1n
.param second = 1.001u
VDD vdd 0 PWL(0 0 {order < 0.5 ? first : second} 0 {(order < 0.5 ? first : second) + 1u} {vdd})
VDDH vddh 0 PWL(0 0 {order < 0.5 ? second : first} 0 {(order < 0.5 ? second : first) + 1u} {vddh})
VSS vss 0 0

* every unit steers to OUTN, whose current is eight units
xdut vss vss vss vss vss vss vss vss outp outn vdd vddh vss summing
routp outp 0 300
VSENSE outn load 0
rload load 0 300

.save v(vdd) v(vddh) i(vsense)

* Use steps of at most 10 ns. On the schematic at ss_hot with VDDH first, start_ns was 352.4 ns at
* 10 ns, 348.4 ns at 2 ns and 347.5 ns at 5 ps, and with VDD first 1347.7 ns at 10 ns and 1346.8 ns
* at 5 ps. On the extracted netlist with VDD first it was 1693 ns at 10 ns and 1700 ns at 2 ns.
.option method=gear
.tran 10n 7u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run

* write the waveforms next to run.log
* ngspice starts in the run's own folder, so a bare file name lands there.
wrdata refstart.data v(vdd) v(vddh) i(vsense)
.endc
.end
