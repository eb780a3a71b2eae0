* Summing reference loops stepped from outside

* start the reference from its operating point
.nodeset v(xdut.xref.a)=0.7 v(xdut.xref.b)=0.7 v(xdut.xref.oa)=1.05 v(xdut.xref.x)=1.24 v(xdut.xref.vc)=1.1
.nodeset v(xdut.xref.pg)={vddh-1.4} v(xdut.xref.cg)={vddh-2.3} v(xdut.xref.su)={vddh-0.1} v(xdut.vbp)=0.6
VDD vdd 0 {vdd}
VSS vss 0 0

* switch D0 up at 1 us and down at 3 us, then step VDDH up by 100 mV at 5 us and back at 7 us
* Each VDDH step takes 50 ns. A 1 ns step drove a fast feed-through lobe larger than the core
* loop's own response, and 50 ns is still short against that loop's settling of about 0.5 us.
VD0 d0 0 PWL(0 0 1u 0 1.0001u {vdd} 3u {vdd} 3.0001u 0)
VDDH vddh 0 PWL(0 {vddh} 5u {vddh} 5.05u {vddh + 0.1} 7u {vddh + 0.1} 7.05u {vddh})
xdut d0 vss vss vss vss vss vss vss outp outn vdd vddh vss summing

* load both outputs
VSENSEP outp loadp 0
rloadp loadp 0 300
cloadp loadp 0 1p
VSENSEN outn loadn 0
rloadn loadn 0 300

.save v(d0) v(vddh) v(xdut.vbp) i(vsensep) i(vsensen)

* Use steps of at most 10 ns. On the schematic at ff_cold, overshoot_pct was 3.359 at 10 ns, 3.220 at
* 2 ns and 3.214 at 5 ps, and on the extracted netlist 6.80 at 10 ns and 6.63 at 2 ns.
.option method=gear
.tran 10n 9u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run

* write the waveforms next to run.log
* ngspice starts in the run's own folder, so a bare file name lands there.
wrdata loop.data v(d0) v(vddh) v(xdut.vbp) i(vsensep) i(vsensen)
.endc
.end
