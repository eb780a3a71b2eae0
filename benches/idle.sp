* idle: droop of the armed pixel cathode with no arrival
*
* ENABLE rises at 20 ns and the pixel arms. The window starts at 2 us, once the step that MR
* leaves on the cathode has settled through the keeper, and droop_pct is the fall of the cathode
* over the next 5 us in percent of V_EX.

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

.tran 1n 7u

.control
set num_threads=1
run
meas tran vb find v(vbrk_ref) at=1n
meas tran vh find v(vddh) at=1n
meas tran v_start find v(cath) at=2u
meas tran v_low min v(cath) from=2u to=7u
let droop_pct = (v_start - v_low) / (vh - vb) * 100
print droop_pct
.endc
.end
