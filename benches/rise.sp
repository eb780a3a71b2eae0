* Summing output rise with all eight units switched together

* start the reference from its operating point
.nodeset v(xdut.xref.a)=0.7 v(xdut.xref.b)=0.7 v(xdut.xref.oa)=1.05 v(xdut.xref.x)=1.24 v(xdut.xref.vc)=1.1
.nodeset v(xdut.xref.pg)={vddh-1.4} v(xdut.xref.cg)={vddh-2.3} v(xdut.xref.su)={vddh-0.1} v(xdut.vbp)=0.6
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VSS vss 0 0

* switch D0 to D7 up together at 20 ns with a 100 ps edge
VD d 0 PWL(0 0 20n 0 20.1n {vdd})
xdut d d d d d d d d outp outn vdd vddh vss summing

* load OUTP with 300 ohm and 1 pF, OUTN with 300 ohm
rloadp outp 0 300
cloadp outp 0 1p
rloadn outn 0 300

.save v(outp) v(d)

* Use steps of at most 50 ps. On the schematic at ff_cold, rise_ns was 0.6526 at 50 ps, 0.6602 at
* 20 ps and 0.6631 at 5 ps, and on the extracted netlist 0.3890 at 50 ps and 0.3934 at 20 ps.
.option method=gear
.tran 50p 100n

.control
set num_threads=1
run

* read the settled levels before and after the edge, then the 10 % and 90 % crossings
meas tran v_low avg v(outp) from=10n to=19n
meas tran v_high avg v(outp) from=80n to=100n
let v_10 = v_low + 0.1 * (v_high - v_low)
let v_90 = v_low + 0.9 * (v_high - v_low)
meas tran t_10 when v(outp)=v_10 rise=1 td=19n
meas tran t_90 when v(outp)=v_90 rise=1 td=19n
let rise_ns = (t_90 - t_10) * 1e9
let step_ua = (v_high - v_low) / 300 * 1e6
print rise_ns step_ua
.endc
.end
