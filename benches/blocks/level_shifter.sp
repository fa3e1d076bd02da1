level_shifter delay, static current and hold
* ==========================================================================
* level_shifter.sp  delay, static current and hold checks
* ==========================================================================
.lib cornerMOShv.lib mos_tt
.include ../../cells/level_shifter.spice
.param vdd=3.3 vddd=1.2
.option method=gear reltol=1e-4

* supplies, VDDD removed at 2.0 us
VA   vdda 0 {vdd}
VD   vdddsrc 0 pwl(0 {vddd} 2.0u {vddd} 2.01u 0)
RD   vdddsrc vddd 0.5

* half-supply references for the crossings
VHA  halfa 0 {vdd/2}
VHD  halfd 0 {vddd/2}

* sequencer output with 1 ns edges, low once VDDD is gone
VIN  in 0 pwl(0 0  0.4u 0 0.401u {vddd} 0.8u {vddd} 0.801u 0
+              1.2u 0 1.201u {vddd} 2.0u {vddd} 2.01u 0)

* hold until 0.2 us, again from 1.6 us with IN high
VH   hold 0 pwl(0 {vdd} 0.2u {vdd} 0.205u 0 1.6u 0 1.605u {vdd})

XDUT vdda vddd 0 in hold out outb level_shifter
CO   out  0 50f
COB  outb 0 50f

.control
set num_threads=1
save v(in) v(out) v(outb) v(halfa) v(halfd) i(VA) i(VD)
tran 0.1n 2.4u

* delays from IN to OUT at half supply
meas tran tin_r  when v(in)=v(halfd) rise=1
meas tran tout_r when v(out)=v(halfa) rise=1
meas tran tin_f  when v(in)=v(halfd) fall=1
meas tran tout_f when v(out)=v(halfa) fall=1
let rise_ns = (tout_r - tin_r)*1e9
let fall_ns = (tout_f - tin_f)*1e9
let skew_ns = abs(rise_ns - fall_ns)

* static current in both states, VDDA and VDDD
meas tran ia_hi avg i(VA) from=0.6u to=0.78u
meas tran ia_lo avg i(VA) from=1.0u to=1.18u
meas tran id_hi avg i(VD) from=0.6u to=0.78u
meas tran id_lo avg i(VD) from=1.0u to=1.18u
let i_hi = abs(ia_hi) + abs(id_hi)
let i_lo = abs(ia_lo) + abs(id_lo)
let static_na = 1e9*(i_hi + i_lo + abs(i_hi - i_lo))/2

* hold with IN high, then with VDDD at 0
meas tran out_a  find v(out)  at=1.95u
meas tran outb_a find v(outb) at=1.95u
meas tran out_b  find v(out)  at=2.35u
meas tran outb_b find v(outb) at=2.35u
meas tran vdda_v find v(halfa) at=2.35u
let hold_out_v  = (out_a + out_b + abs(out_a - out_b))/2
let hold_outb_v = (outb_a + outb_b - abs(outb_a - outb_b))/2
let hold_ok = (hold_out_v lt 0.1) * (hold_outb_v gt 2*vdda_v - 0.1)

echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "skew_ns = $&skew_ns"
echo "static_na = $&static_na"
echo "hold_out_v = $&hold_out_v"
echo "hold_outb_v = $&hold_outb_v"
echo "hold_ok = $&hold_ok"
.endc
.end
