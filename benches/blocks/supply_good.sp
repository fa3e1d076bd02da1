supply_good thresholds, hysteresis and current
* ==========================================================================
* supply_good.sp  slow VDDA and VDDD ramps
* ==========================================================================
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/supply_good.spice
.param vdd=3.3 vddd=1.2

* At reltol = 1e-4 two of 60 seeds stopped on a 2.5e-18 s step as DN fell
* through the NOR at the VDDD trip. The tighter tolerance runs them through,
* with the same thresholds to 0.1 mV (design notes, section 42).
.option method=gear reltol=1e-5

* VDDA up in 1 ms, down to 1.5 V and up again at the same rate
VA   vddasrc 0 pwl(0 0 1m {vdd} 1.2m {vdd} '1.2m+(vdd-1.5)/3.3k' 1.5
+              '1.2m+2*(vdd-1.5)/3.3k' {vdd})
RA   vddasrc vdda 0.5

* VDDD present, then down to 0 and up again in 0.5 ms each from 2.5 ms
VD   vdddsrc 0 pwl(0 {vddd} 2.5m {vddd} 3.0m 0 3.5m {vddd})
RD   vdddsrc vddd 0.5

* bench references that follow VDDA
EH   half  0 vdda 0 0.5
ET   track 0 vdda 0 0.9

XDUT vdda vddd 0 hold sgood_d supply_good
CH   hold 0 200f
CS   sgood_d 0 10f

.control
set num_threads=1
save v(vdda) v(vddd) v(hold) v(sgood_d) v(half) v(track) i(VA) i(VD)
tran 1u 3.6m 0 2u

* VDDA thresholds at the HOLD crossings of VDDA/2
meas tran t_rel  when v(hold)=v(half) fall=1 td=0.4m
meas tran t_set  when v(hold)=v(half) rise=1 td=1.1m
meas tran vth_rise_v find v(vdda) at=t_rel
meas tran vth_fall_v find v(vdda) at=t_set
let hyst_mv = 1000*(vth_rise_v - vth_fall_v)

* lowest VDDA from which HOLD is within 10 % of VDDA
meas tran t_track when v(hold)=v(track) rise=1
meas tran hold_track_v find v(vdda) at=t_track

* quiescent current with both supplies good
meas tran ia avg i(VA) from=1.05m to=1.15m
let iq_ua = -1e6*ia

* VDDD thresholds at the HOLD crossings of VDDA/2
meas tran t_dfall when v(hold)=v(half) rise=1 td=2.5m
meas tran t_drise when v(hold)=v(half) fall=1 td=3.0m
meas tran vddd_fall_v find v(vddd) at=t_dfall
meas tran vddd_rise_v find v(vddd) at=t_drise

* HOLD with VDDA up and VDDD at 0
meas tran hold_vddd0_v find v(hold) at=3.0m

* SGOOD_D levels, good and while VDDA is low
meas tran sgood_good_v find v(sgood_d) at=1.15m
meas tran sgood_low_v  find v(sgood_d) at=0.3m

echo "vth_rise_v = $&vth_rise_v"
echo "vth_fall_v = $&vth_fall_v"
echo "hyst_mv = $&hyst_mv"
echo "hold_track_v = $&hold_track_v"
echo "iq_ua = $&iq_ua"
echo "vddd_rise_v = $&vddd_rise_v"
echo "vddd_fall_v = $&vddd_fall_v"
echo "hold_vddd0_v = $&hold_vddd0_v"
echo "sgood_good_v = $&sgood_good_v"
echo "sgood_low_v = $&sgood_low_v"
.endc
.end
