bias_startup bias copies after a slow supply ramp
* ==========================================================================
* bias_startup.sp  bias start-up from a 1 ms VDDA ramp
* ==========================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/bias.spice
.include ../../cells/dac_core.spice
.include ../../cells/dac_switch.spice
.include ../../cells/dac_select.spice
.param vdd=3.3 vddd=1.2
.option method=gear reltol=1e-4 abstol=1e-10

* ton is when the controls follow VDDA: after the ramp in the first run,
* from the start in the second
.param ton=1.1m te=5n

* --------------------------------------------------------------------------
* Supplies and references, ramped from 0 in 1 ms
* --------------------------------------------------------------------------
VVDDA   vdda_s  0      pwl(0 0 1m {vdd})
RVDDA   vdda_s  vdda   0.5
VREFB   vrefb   0      0.8

* IREF from a PMOS-like source that follows VDDA, 10 Mohm output resistance
BIREF   vdda    iref_m I = 3.2u*min(1, max(0, (V(vdda) - V(iref))/0.3))
VIREF   iref_m  iref   0
RIREF   iref    vss_r  10Meg
BIREFR  vss_r   0      V = min(1.0, V(vdda))

* buffer and comparator inputs, PMOS diodes to VDDA
VIBUF   ibuf_d  ibuf   0
XQBUF   ibuf_d  ibuf_d vdda vdda sg13_hv_pmos w=4u l=4u
VICMP   icmp_d  icmp   0
XQCMP   icmp_d  icmp_d vdda vdda sg13_hv_pmos w=2u l=4u

* --------------------------------------------------------------------------
* Controls at VDDA level
* --------------------------------------------------------------------------
* ton START, ton+2.5u RELEASE, ton+40u DONE (SINK_EN low)
* The code is 127 during the ramp so that no unit current reaches VDDA.
VON     on      0      pwl(0 0 {ton} 0 {ton+te} 1)
VSEN    sen     0      pwl(0 0 {ton} 0 {ton+te} 1 {ton+40u} 1 {ton+40u+te} 0)
VREN    ren     0      pwl(0 0 {ton+2.5u} 0 {ton+2.5u+te} 1)
BRUN    run     0      V = V(vdda)*V(on)
BSINK   sink_en 0      V = V(vdda)*V(sen)
BREL    release 0      V = V(vdda)*V(ren)
BB0     b0      0      V = V(sink_en)
BB1     b1      0      V = V(sink_en)
BB2     b2      0      V = V(sink_en)
BB3     b3      0      V = V(sink_en)
BB4     b4      0      V = V(sink_en)
BB5     b5      0      V = V(sink_en)
BB6     b6      0      V = V(sink_en)

* complements, as the level shifters' second outputs
BB0N    b0n     0      V = {vdd} - V(b0)
BB1N    b1n     0      V = {vdd} - V(b1)
BB2N    b2n     0      V = {vdd} - V(b2)
BB3N    b3n     0      V = {vdd} - V(b3)
BB4N    b4n     0      V = {vdd} - V(b4)
BB5N    b5n     0      V = {vdd} - V(b5)
BB6N    b6n     0      V = {vdd} - V(b6)

* --------------------------------------------------------------------------
* Bias, core and switches as wired in the channel
* --------------------------------------------------------------------------
XBIAS   vdda 0 iref nref vbn vbc vbp ibuf icmp icmp2 run 0 sink_en             bias
XCORE   0 vbn nref d0 d1 d2 d3 d4 d5 d6 vrefb vsoft vrefb2 vsoft2                 dac_core
XSW     vdda 0 vbc vbp d0 d1 d2 d3 d4 d5 d6 b0 b1 b2 b3 b4 b5 b6
+       b0n b1n b2n b3n b4n b5n b6n sink_en sum dac_switch
XSEL    vdda 0 sum vsoft vsoft2 vrefb vrefb2 run 0 release 0 0
+       dac_select
XLOAD   vsoft   0      cap_cmim w=36.5u l=36.5u

.control
set num_threads=1

* ---- controls held low until the supply is up
save vvdda#branch vibuf#branch vicmp#branch v(vbn) v(vsoft)
tran 1u 1.2m
if time[length(time) - 1] < 1.199e-3
  echo "bias_startup: the ramp run stopped early"
  quit 1
end
* IREF is drawn from VDDA here, so VDDA carries the whole supply current
linearize vvdda#branch vibuf#branch vicmp#branch v(vbn)
let isupply = -vvdda#branch
let iq_off  = mean(isupply[1050,1095])
let iq_ramp = mean(isupply[1130,1138])
let iq_done = mean(isupply[1180,1200])
let ibuf    = mean(vibuf#branch[1180,1200])
let icmp    = mean(vicmp#branch[1180,1200])
let vbn_off = vecmax(v(vbn)[0,1095])
let iq_off_ua    = iq_off*1e6
let bias_ramp_ua = (iq_ramp - iq_done)*1e6
let iq_done_ua   = iq_done*1e6
let ibuf_ua      = ibuf*1e6
let icmp_ua      = icmp*1e6
let vbn_off_mv   = vbn_off*1000
echo "iq_off_ua = $&iq_off_ua"
echo "bias_ramp_ua = $&bias_ramp_ua"
echo "iq_done_ua = $&iq_done_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "icmp_ua = $&icmp_ua"
echo "vbn_off_mv = $&vbn_off_mv"

* ---- controls high while VDDA ramps
alterparam ton = 10u
reset
save vibuf#branch vicmp#branch
tran 1u 1.2m
if time[length(time) - 1] < 1.199e-3
  echo "bias_startup: the early-control run stopped early"
  quit 1
end
linearize vibuf#branch vicmp#branch
let ibuf2 = mean(vibuf#branch[1100,1200])
let icmp2 = mean(vicmp#branch[1100,1200])
let early_ibuf_ua = ibuf2*1e6
let early_icmp_ua = icmp2*1e6
echo "early_ibuf_ua = $&early_ibuf_ua"
echo "early_icmp_ua = $&early_icmp_ua"
.endc
.end
