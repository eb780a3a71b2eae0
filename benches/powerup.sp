* Pixel power-up in both supply orders

.param vbrk=1.5
.param order=0
.include $ROOT/benches/spad.sp

* ramp VDD first (order 0), or VDDH first with VDD held at 0 V (order 1)
* In order 1 VDD's ramp starts after the 6 us run has ended.
.param vdd_start = {order == 0 ? 0.2u : 100u}
.param vddh_start = {order == 0 ? 3u : 0.2u}
VDD vdd 0 PWL(0 0 {vdd_start} 0 {vdd_start + 1u} {vdd})
VDDH vddh 0 PWL(0 0 {vddh_start} 0 {vddh_start + 1u} {vddh})
VSS vss 0 0

* tie ENABLE and VQ to VDD
VEN enable vdd 0
VVQ vq vdd 0

xdut cath pulse vq enable vdd vddh vss pixel
xspad cath arr on spad vbrk={vbrk}
cpulse pulse 0 50f

* fire one arrival at 3 us in order 1
VARR arr 0 PWL(0 0 3u 0 3.00005u {order} 3.0002u {order} 3.00025u 0)

* Use Gear integration. While VDDH is held at 0 V the trapezoidal rule leaves an undamped
* step-to-step ringing on the shifter nodes, seen as 1.4 mA of reverse current in i(vddh).
.option method=gear
.tran 1n 6u

.control
set num_threads=1

* ramp VDD first
run

* Take the current pushed back into the VDDH source, i(vddh) > 0, as a 10 ns running mean over
* the whole run, on the 1 ns grid of linearize. A back-feed from VDD lasts as long as VDD leads
* VDDH and counts in full. The level shifter's edge when the pixel arms pushes about 1.5 fC back in
* 50 ps, which is a switching current and not a back-feed. During the VDDH ramp the rail's own
* draw is netted, as the source sees it.
let charge = integ(i(vddh))
linearize charge
let count = length(charge)
let reverse = (charge[10,count - 1] - charge[0,count - 11]) / 10n
let vdd_first_ua = vecmax(reverse) * 1e6
if vdd_first_ua < 0
  let vdd_first_ua = 0
end
print vdd_first_ua

* ramp VDDH first
alterparam order=1
reset
run

* read the VDDH draw 1 us after the arrival
* The keeper takes the cathode back through the sense's trip region in about 0.7 us, where the
* sense draws its own crossing current, so the draw is read once the cathode is re-armed.
meas tran vddh_draw find i(vddh) at=4u
let vddh_first_ua = -vddh_draw * 1e6
print vddh_first_ua
.endc
.end
