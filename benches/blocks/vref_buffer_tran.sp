vref_buffer_tran load steps, settling and idle current of the VREF buffer
* ==========================================================================
* vref_buffer_tran.sp  buffer load steps and idle current
* ==========================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/vref_buffer.spice

.param vdd=3.3

* --------------------------------------------------------------------------
* Supplies and bench sources
* --------------------------------------------------------------------------
VDD    vdd_src  0        {vdd}
RDD    vdd_src  vdda     0.5
VRUN   run      0        pwl(0 0 2u 0 2.005u {vdd})
IBUF   ibuf     0        pwl(0 0 2u 0 2.005u 3.2u)
VREF   vref_src 0        0.8
RREF   vref_src inp      67k
CREF   inp      0        3.7p

* --------------------------------------------------------------------------
* Buffer in unity gain, RS and VSOFT load
* --------------------------------------------------------------------------
XDUT   vdda 0 inp out out ibuf run vref_buffer
XRS    out      vsoft    0        rppd     w=2u    l=77u
XCL    vsoft    0        cap_cmim w=36.5u l=36.5u

* one DAC unit at 20 us, full scale at 25 us, back to zero at 35 us
ILOAD  vsoft    0        pwl(0 0 20u 0 20.005u 0.8u 25u 0.8u 25.005u 80u 35u 80u 35.005u 0)

.control
set num_threads=1
option reltol=1e-4 method=gear
save vdda vsoft out inp i(vdd)
tran 2n 45u 0 5n

* RUN low
meas tran off_ua avg i(vdd) from=1u to=2u
meas tran out_off find v(out) at=2u

* start-up, idle current and offset
meas tran start_peak max v(out) from=2u to=15u
meas tran idle_ua avg i(vdd) from=15u to=20u
meas tran out_idle avg v(out) from=15u to=20u
meas tran inp_idle avg v(inp) from=15u to=20u

* one-unit step
meas tran unit_1us find v(vsoft) at=21u
meas tran unit_end find v(vsoft) at=24.9u

* full-scale step and release
meas tran full_1us find v(vsoft) at=26u
meas tran full_end find v(vsoft) at=34.9u
meas tran full_dip min v(out) from=25u to=26u
meas tran full_peak max v(out) from=25.2u to=34.9u
meas tran rel_1us find v(vsoft) at=36u
meas tran rel_end find v(vsoft) at=44.9u
meas tran rel_spike max v(out) from=35u to=36u
meas tran rel_dip min v(out) from=35.2u to=44.9u
meas tran rel_out avg v(out) from=44u to=44.9u
meas tran full_out avg v(out) from=34u to=34.9u

let iq_ua = -idle_ua*1e6
let iq_off_ua = abs(off_ua)*1e6
let out_off_mv = abs(out_off)*1e3
let start_error = abs(v(out) - out_idle)
let start_late = (start_error gt 1m) * (time gt 2u) * (time lt 15u) * time
let start_settle_us = (vecmax(start_late) - 2u)*1e6
let start_overshoot_mv = max(start_peak - out_idle, 0)*1e3
let offset_mv = (out_idle - inp_idle)*1e3
let settle_unit_mv = abs(unit_1us - unit_end)*1e3
let settle_full_mv = abs(full_1us - full_end)*1e3
let settle_release_mv = abs(rel_1us - rel_end)*1e3
let settle_error_mv = max(settle_unit_mv, max(settle_full_mv, settle_release_mv))
let droop_full_mv = (out_idle - full_dip)*1e3
let spike_release_mv = (rel_spike - rel_out)*1e3
let ring_full_mv = max(full_peak - full_out, 0)*1e3
let ring_release_mv = max(rel_out - rel_dip, 0)*1e3
echo "iq_ua = $&iq_ua"
echo "iq_off_ua = $&iq_off_ua"
echo "out_off_mv = $&out_off_mv"
echo "start_overshoot_mv = $&start_overshoot_mv"
echo "start_settle_us = $&start_settle_us"
echo "offset_mv = $&offset_mv"
echo "settle_unit_mv = $&settle_unit_mv"
echo "settle_full_mv = $&settle_full_mv"
echo "settle_release_mv = $&settle_release_mv"
echo "settle_error_mv = $&settle_error_mv"
echo "droop_full_mv = $&droop_full_mv"
echo "spike_release_mv = $&spike_release_mv"
echo "ring_full_mv = $&ring_full_mv"
echo "ring_release_mv = $&ring_release_mv"
.endc
.end
