* Pixel count loss at 50 Mcps with VQ = VDD

.param vbrk=1.5
.include $ROOT/benches/spad.sp
.include $ROOT/tests/cases/arrivals_50mcps_seed1.sp

VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}
VSS vss 0 0
VEN enable 0 PWL(0 0 20n 0 20.1n {vdd})
VVQ vq 0 {vdd}
VBRK vbrk_ref 0 {vbrk}
xdut cath pulse vq enable vdd vddh vss pixel
xspad cath arr on spad vbrk={vbrk}
xarrivals arr arrivals
cpulse pulse 0 50f

* save only what the post script reads
* ngspice holds every saved vector of the 4.3 us run in memory.
.save v(pulse) v(cath) v(on) v(vbrk_ref) v(vdd) v(xdut.mr_gate) v(vddh)

* stop 12 ns after the last arrival at 4297.724 ns, so that its cycle ends inside the run
* Use Gear integration, because the trapezoidal rule stopped at tt with a time step too small
* near 1.8 us once the step could grow past 5 ps. At tt on the schematic, steps of at most 20 ps
* and 100 ps gave the same counts and a dead time 18 ps apart (2.716 and 2.698 ns).
.option method=gear
.tran 100p 4.31u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run

* write the waveforms next to run.log
* ngspice starts in the run's own folder, so a bare file name lands there.
wrdata countloss.data v(pulse) v(cath) v(on) v(vbrk_ref) v(vdd) v(xdut.mr_gate) v(vddh)
.endc
.end
