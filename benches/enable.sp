* Pixel ENABLE cases and the overlap of the quench and reset switches
*
* ENABLE rises at 20 ns and an arrival at 50 ns runs a normal cycle. ENABLE is low from 100 ns to
* 200 ns while two arrivals come. An arrival at 250 ns is followed by ENABLE falling for 10 ns
* inside its reset phase. VQ then drops to 0 V, and ENABLE is low for 10 ns inside the long hold
* of an arrival at 350 ns. rearm_ns is the worse of the two re-arms after ENABLE rises.

.param vbrk=1.5
.include $ROOT/benches/spad.sp

VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}
VSS vss 0 0
VVQ vq 0 PWL(0 {vdd} 300n {vdd} 300.1n 0)
VBRK vbrk_ref 0 {vbrk}
xdut cath pulse vq enable vdd vddh vss pixel
xspad cath arr on spad vbrk={vbrk}
cpulse pulse 0 50f
VARR arr 0 PWL(0 0 50n 0 50.05n 1 50.2n 1 50.25n 0 120n 0 120.05n 1 120.2n 1 120.25n 0
+ 160n 0 160.05n 1 160.2n 1 160.25n 0 250n 0 250.05n 1 250.2n 1 250.25n 0
+ 350n 0 350.05n 1 350.2n 1 350.25n 0)

* drop ENABLE for 10 ns once the reset phase after 250 ns recharges through vbrk + 0.4 V
bdrop_set 0 dropped I = (time > 252n && v(cath) > {vbrk + 0.4} && v(dropped) < 1) ? 100u : 0
cdrop_set dropped 0 10f
rdrop_set dropped 0 1g
bdrop_timer 0 timer I = (v(dropped) > 0.5 && v(timer) < 2) ? 100n : 0
cdrop_timer timer 0 1f
rdrop_timer timer 0 1g

* shape ENABLE from its plan and the drop
VENPLAN plan 0 PWL(0 0 20n 0 20.1n 1 100n 1 100.1n 0 200n 0 200.1n 1 360n 1 360.1n 0 370n 0 370.1n 1)
benable enable_drive 0 V = {vdd} * v(plan) * ((v(dropped) > 0.5 && v(timer) < 1) ? 0 : 1)
renable enable_drive enable 100
cenable enable 0 100f

* Steps of at most 50 ps agreed within 1 % on every figure with a 5 ps run of the extracted pixel of
* commit 29fc285 at ss_hot.
.tran 50p 420n

.control
set num_threads=1
run
meas tran vb find v(vbrk_ref) at=1n
meas tran vh find v(vddh) at=1n
meas tran vd find v(vdd) at=1n
let rearm_v = vb + 0.9 * (vh - vb)

* count PULSE rising edges while ENABLE is low
let high = v(pulse) gt (vd / 2)
let last = length(high) - 1
let now = high[1,last]
let before = high[0,last - 1]
let disabled = v(enable)[1,last] lt (vd / 2)
let rising = (now gt before) * disabled
let disabled_pulses = mean(rising) * length(rising)

* re-arm after ENABLE rises inside the reset phase and inside the hold
meas tran t_enable_reset when v(enable)=$&vd/2 rise=1 td=253n
meas tran t_armed_reset when v(cath)=$&rearm_v rise=1 td=t_enable_reset
meas tran t_enable_hold when v(enable)=$&vd/2 rise=1 td=365n
meas tran t_armed_hold when v(cath)=$&rearm_v rise=1 td=t_enable_hold
let rearm_reset_ns = (t_armed_reset - t_enable_reset) * 1e9
let rearm_hold_ns = (t_armed_hold - t_enable_hold) * 1e9
let rearm_ns = rearm_reset_ns
if rearm_hold_ns > rearm_ns
  let rearm_ns = rearm_hold_ns
end

* time MG's gate above 0.5 V while MR's source-gate voltage is above 0.5 V
let both_on = (v(xdut.mg_gate) gt 0.5) * ((v(vddh) - v(xdut.mr_gate)) gt 0.5)
let overlap = integ(both_on)
meas tran overlap_s find overlap at=419n
let overlap_ns = overlap_s * 1e9

print disabled_pulses
print overlap_ns
print rearm_reset_ns
print rearm_hold_ns
print rearm_ns
.endc
.end
