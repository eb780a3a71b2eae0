* Pixel quench delay, dead time, pulse count, recovery and kickback at VQ = VDD
*
* ENABLE rises at 20 ns and the pixel arms. Arrival A at 60 ns gives delay_ns, deadtime_ns and
* pulses, and the idle cathode after A gives kickback_mv. Arrival B at 140 ns is followed by
* arrival C, fired once while the reset phase of B recharges the cathode, for recovery_ns.
* Each figure is printed on its own line, so a failed measure hides no other figure.

.param vbrk=1.5
.include $ROOT/benches/spad.sp

VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}
VSS vss 0 0
VEN enable 0 PWL(0 0 20n 0 20.1n {vdd})
VVQ vq 0 {vdd}
VBRK vbrk_ref 0 {vbrk}
xdut cath pulse vq enable vdd vddh vss pixel
xspad cath arr on spad vbrk={vbrk}
cpulse pulse 0 50f

* arrivals A and B
VARR arr_list 0 PWL(0 0 60n 0 60.05n 1 60.2n 1 60.25n 0 140n 0 140.05n 1 140.2n 1 140.25n 0)

* fire C once, when the cathode of B is recharging through vbrk + 0.4 V
bfire fire 0 V = (time > 142n && v(cath) > {vbrk + 0.4} && v(done) < 0.5) ? 1 : 0
bdone 0 done I = (time > 142n && v(on) > 0.5 && v(done) < 1) ? 100u : 0
cdone done 0 10f
rdone done 0 1g
barr arr 0 V = max(v(arr_list), v(fire))

* Use Gear integration with steps of at most 50 ps. Against a 5 ps run of the extracted pixel of commit
* 29fc285 at ss_hot every figure agreed within 1 %, and on the schematic the trapezoidal rule with 50 ps steps gave a
* quench delay 1.2 % long.
.option method=gear
.tran 50p 200n

.control
set num_threads=1
run
meas tran vb find v(vbrk_ref) at=1n
meas tran vh find v(vddh) at=1n
meas tran vd find v(vdd) at=1n
let rearm_v = vb + 0.9 * (vh - vb)

* time arrival A
meas tran t_on1 when v(on)=0.5 rise=1
meas tran t_below1 when v(cath)=$&vb fall=1 td=t_on1
meas tran t_armed1 when v(cath)=$&rearm_v rise=1 td=t_below1
let delay_ns = (t_below1 - t_on1) * 1e9
let deadtime_ns = (t_armed1 - t_on1) * 1e9

* count PULSE rising edges from A until 50 ns after re-arming
let high = v(pulse) gt (vd / 2)
let last = length(high) - 1
let now = high[1,last]
let before = high[0,last - 1]
let stamp = time[1,last]
let inside = (stamp gt (t_on1 - 1n)) * (stamp lt (t_armed1 + 50n))
let rising = (now gt before) * inside
let pulses = mean(rising) * length(rising)

* step on the idle cathode: the overshoot above VDDH after re-arming, or the step left 40 ns later
meas tran v_peak max v(cath) from=t_armed1 to=t_armed1+40n
meas tran v_idle find v(cath) at=t_armed1+40n
let kickback_mv = abs(v_idle - vh) * 1000
if (v_peak - vh) * 1000 > kickback_mv
  let kickback_mv = (v_peak - vh) * 1000
end

* time C, fired inside the reset phase of B
meas tran t_on3 when v(on)=0.5 rise=3
meas tran t_armed3 when v(cath)=$&rearm_v rise=1 td=t_on3
let recovery_ns = (t_armed3 - t_on3) * 1e9

print delay_ns
print deadtime_ns
print pulses
print recovery_ns
print kickback_mv
.endc
.end
