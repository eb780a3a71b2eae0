* Pixel dead time with VQ at 0 V
*
* ENABLE rises at 20 ns and the pixel arms. One arrival at 60 ns starts a hold timed by the
* fixed current alone, and deadtime_ns runs from onset to the cathode re-armed to 90 % of V_EX.

.param vbrk=1.5
.include $ROOT/benches/spad.sp

VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}
VSS vss 0 0
VEN enable 0 PWL(0 0 20n 0 20.1n {vdd})
VVQ vq 0 0
VBRK vbrk_ref 0 {vbrk}
xdut cath pulse vq enable vdd vddh vss pixel
xspad cath arr on spad vbrk={vbrk}
cpulse pulse 0 50f
VARR arr 0 PWL(0 0 60n 0 60.05n 1 60.2n 1 60.25n 0)

* Steps of at most 200 ps agreed within 1 % with a 5 ps run of the extracted pixel of commit 29fc285 at ss_hot.
.tran 200p 1.2u

.control
set num_threads=1
run
meas tran vb find v(vbrk_ref) at=1n
meas tran vh find v(vddh) at=1n
let rearm_v = vb + 0.9 * (vh - vb)

* time the arrival
meas tran t_on when v(on)=0.5 rise=1
meas tran t_below when v(cath)=$&vb fall=1 td=t_on
meas tran t_armed when v(cath)=$&rearm_v rise=1 td=t_below
let deadtime_ns = (t_armed - t_on) * 1e9
print deadtime_ns
.endc
.end
