* Pixel idle droop with no arrival
*
* ENABLE rises at 20 ns and the pixel arms. droop_pct is the lowest cathode level from 1 us to
* 6 us below VDDH, in percent of V_EX. It is taken against VDDH and not against the level at
* 1 us, so a leak that settles early is still seen, and a cathode left above VDDH by MR's kick
* reads 0.

.param vbrk=1.5
.include $ROOT/benches/spad.sp

VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}
VSS vss 0 0
VEN enable 0 PWL(0 0 20n 0 20.1n {vdd})
VVQ vq 0 {vdd}
VBRK vbrk_ref 0 {vbrk}
VARR arr 0 0
xdut cath pulse vq enable vdd vddh vss pixel
xspad cath arr on spad vbrk={vbrk}
cpulse pulse 0 50f

.tran 1n 6u

.control
set num_threads=1
run
meas tran vb find v(vbrk_ref) at=1n
meas tran vh find v(vddh) at=1n
meas tran v_low min v(cath) from=1u to=6u
let droop_pct = (vh - v_low) / (vh - vb) * 100
if droop_pct < 0
  let droop_pct = 0
end
print droop_pct
.endc
.end
