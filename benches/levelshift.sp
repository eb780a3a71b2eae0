* Level shifter delay into 20 fF and its power-up state
*
* VDDH rises first with VDD and IN at 0 V, then VDD rises with IN still at 0 V.
* IN then pulses with 50 ps edges, and OUT drives 20 fF. The bench prints delay_ns,
* the worse of the rising and falling 50 % delays from IN to OUT, and the output state
* during and after power-up.

VDDH vddh 0 PWL(0 0 1n 0 3n {vddh})
VDD vdd 0 PWL(0 0 10n 0 12n {vdd})
VSS vss 0 0
VIN in 0 PULSE(0 {vdd} 20n 50p 50p 5n 20n)
xdut in out outb vdd vddh vss level_shifter
cload out 0 20f

.tran 5p 32n

.control
run
* read the supplies back, for the 50 % points
meas tran vdd_v FIND v(vdd) AT=19n
meas tran vddh_v FIND v(vddh) AT=19n
let half_in = vdd_v / 2
let half_out = vddh_v / 2

* record the output state with VDDH up and VDD at 0 V, then with both up and IN low
meas tran out_vdd0 FIND v(out) AT=9n
meas tran outb_vdd0 FIND v(outb) AT=9n
meas tran out_in0 FIND v(out) AT=19n
meas tran outb_in0 FIND v(outb) AT=19n

* measure both edges from IN to OUT
meas tran rise_s TRIG v(in) VAL=$&half_in RISE=1 TD=19n TARG v(out) VAL=$&half_out RISE=1 TD=19n
meas tran fall_s TRIG v(in) VAL=$&half_in FALL=1 TD=19n TARG v(out) VAL=$&half_out FALL=1 TD=19n
let rise_ns = rise_s * 1e9
let fall_ns = fall_s * 1e9
let delay_ns = rise_ns
if fall_ns > rise_ns
  let delay_ns = fall_ns
end
let powerup_out_v = out_vdd0
let powerup_outb_v = outb_vdd0
print rise_ns fall_ns delay_ns
print powerup_out_v powerup_outb_v out_in0 outb_in0
.endc
.end
