pgood_comp trip points, chatter and current
* ==========================================================================
* pgood_comp.sp  trip points on a 1 mV/us ramp, up and down
* ==========================================================================
.lib cornerMOShv.lib mos_tt
.include ../../cells/pgood_comp.spice
.param vdd=3.3 vddd=1.2
.option method=gear reltol=1e-4

* supply and divider taps behind their source resistance
VA    vdda 0 {vdd}
VHA   halfa 0 {vdd/2}
VTAP1 tap1 0 0.64
RTAP1 tap1 vpg 75k
VTAP2 tap2 0 0.62
RTAP2 tap2 vpgl 75k

* enable at 5 us, bias sink follows it
VRUN  run 0 pwl(0 0 5u 0 5.01u {vdd})
IB    icmp 0 pwl(0 0 5u 0 5.01u 1.6u)

* sense input, 0.55 to 0.70 V and back at 1 mV/us, then a step to
* 10 mV above VPG at 350 us
VINP  inp 0 pwl(0 0.55 20u 0.55 170u 0.70 180u 0.70 330u 0.55 350u 0.55
+               350.01u 0.65 360u 0.65)

XDUT vdda 0 inp vpg vpgl icmp run pgood pgood_comp
CL    pgood 0 10f

.control
set num_threads=1
save v(inp) v(pgood) v(halfa) i(VA)
tran 20n 360u 0 50n

* trip points at half supply
meas tran t_rise when v(pgood)=v(halfa) rise=1 td=10u
meas tran t_fall when v(pgood)=v(halfa) fall=1 td=10u
meas tran inp_rise find v(inp) at=t_rise
meas tran inp_fall find v(inp) at=t_fall
let rise_mv = 1000*inp_rise
let fall_mv = 1000*inp_fall
let hyst_mv = rise_mv - fall_mv

* full output swings from enable to the end of the ramp, two when clean
let slope = abs(deriv(v(pgood)))
meas tran swing integ slope from=0 to=345u
meas tran vhalf find v(halfa) at=10u
let transitions = swing/(2*vhalf)

* response to 10 mV of overdrive
meas tran t_step when v(pgood)=v(halfa) rise=1 td=350u
let step_ns = 1e9*(t_step - 350.005e-6)

* current with RUN high before the ramp, and with RUN low
meas tran ia_on  avg i(VA) from=10u to=19u
meas tran ia_off avg i(VA) from=2u to=4.9u
let iq_ua = -1e6*ia_on
let ioff_na = abs(1e9*ia_off)

echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "hyst_mv = $&hyst_mv"
echo "transitions = $&transitions"
echo "step_ns = $&step_ns"
echo "iq_ua = $&iq_ua"
echo "ioff_na = $&ioff_na"
.endc
.end
