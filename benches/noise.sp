Divra noise bench, VSOFT noise in the DONE state and at CODE = 50
* ==========================================================================
* noise.sp  output noise density of VSOFT, 1 Hz to 1 MHz
* ==========================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/divider.spice
.include ../cells/vref_buffer.spice
.include ../cells/bias.spice
.include ../cells/dac_core.spice
.include ../cells/dac_switch.spice
.include ../cells/dac_select.spice
.include ../cells/pgood_comp.spice

* The channel is clocked, and ngspice has no periodic noise analysis, so
* its noise is estimated from .noise at two static states of the ramp.
* The default solver is kept, because KLU breaks .noise. The AC value of
* VBG only names an input for .noise, and the figures are output noise.

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
VVDDA   vdda_s  0      {vdd}
RVDDA   vdda_s  vdda   0.5
VVBG    vbg_s   0      dc 1.2 ac 1
RVBG    vbg_s   vbg    100
IIREF   vdda    iref   3.2u
RIREF   iref    vss_r  10Meg
VIREFR  vss_r   0      1.0

* ----------------------------------------------------------------------------
* Controls at the level-shifter outputs
* ----------------------------------------------------------------------------
* STATE is 0 for DONE and 1 for CODE = 50 (bits 1, 4 and 5). RUN, RELEASE
* and every high control follow VDDA, as the shifters' outputs do, and
* the shifters and supply_good are left out as in the psrr bench. At
* ss_cold the DONE state's operating point comes from ngspice's transient
* fallback. Wired with one code node, as in the psrr bench, it converges
* and gives the same integrated noise to six digits.
VSTATE  state   0      0
BRUN    run     0      V = V(vdda)
BREL    release 0      V = V(vdda)
BSINK   sink_en 0      V = V(vdda) * V(state)
BHIGH   high    0      V = V(vdda) * V(state)
BHIGHN  highn   0      V = V(vdda) - V(high)
VLOW    low     0      0
BLOWN   lown    0      V = V(vdda)

* ----------------------------------------------------------------------------
* Channel, wired as divra_channel from the level-shifter outputs on
* ----------------------------------------------------------------------------
XDIV    vbg vref vpg vpgl 0                             divider
XBUF    vdda 0 vref vrefb vrefb ibuf run                vref_buffer
XBIAS   vdda 0 iref nref vbn vbc vbp ibuf icmp icmp2 run 0 sink_en
+       bias
XCORE   0 vbn nref d0 d1 d2 d3 d4 d5 d6 vrefb vsoft vrefb2 vsoft2     dac_core
XSW     vdda 0 vbc vbp d0 d1 d2 d3 d4 d5 d6 low high low low high high low
+       lown highn lown lown highn highn lown sink_en sum dac_switch
XSEL    vdda 0 sum vsoft vsoft2 vrefb vrefb2 run 0 release 0 0
+       dac_select
XCMP    vdda 0 vsoft vpg vpgl icmp run pgood            pgood_comp
XLOAD   vsoft   0      cap_cmim w=36.5u l=36.5u
XPGOOD  pgood   0      cparasitic c=10f

* estimated wire loads of the nets outside the core, as in divra_channel
XWVBC   vbc     0      cparasitic c=80f
XWVSOFT vsoft   0      cparasitic c=100f
XWSUM   sum     0      cparasitic c=100f
XWVREFB vrefb   0      cparasitic c=100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DONE state
op
let done_vsoft_mv = v(vsoft) * 1000
echo "done_vsoft_mv = $&done_vsoft_mv"
noise v(vsoft) VVBG dec 20 1 1Meg
setplot noise1
wrdata noise_done.dat onoise_spectrum

* CODE = 50
alter VSTATE dc = 1
op
let code50_vsoft_mv = v(vsoft) * 1000
echo "code50_vsoft_mv = $&code50_vsoft_mv"
noise v(vsoft) VVBG dec 20 1 1Meg
setplot noise3
wrdata noise_code50.dat onoise_spectrum
.endc
.end
