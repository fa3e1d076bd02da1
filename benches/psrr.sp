Divra psrr bench, channel in the DONE state
* ==========================================================================
* psrr.sp  VDDA ripple rejection at VSOFT after the ramp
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

.option klu

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
VVDDA   vdda_s  0      dc {vdd} ac 1
RVDDA   vdda_s  vdda   0.5
VVBG    vbg_s   0      1.2
RVBG    vbg_s   vbg    100
IIREF   vdda    iref   3.2u
RIREF   iref    vss_r  10Meg
VIREFR  vss_r   0      1.0

* ----------------------------------------------------------------------------
* DONE state at the level-shifter outputs
* ----------------------------------------------------------------------------
* The shifters pull RUN and RELEASE to VDDA through their PMOS, so these
* follow VDDA and carry its ripple. The shifters and supply_good are left
* out, because the whole channel with their latches has no operating point
* that ngspice finds at ss_cold.
BRUN    run     0      V = V(vdda)
BREL    release 0      V = V(vdda)
VSINK   sink_en 0      0
VCODE   code    0      0
BCODEN  coden   0      V = V(vdda)

* ----------------------------------------------------------------------------
* Channel, wired as divra_channel from the level-shifter outputs on
* ----------------------------------------------------------------------------
XDIV    vbg vref vpg vpgl 0                             divider
XBUF    vdda 0 vref vrefb vrefb ibuf run                vref_buffer
XBIAS   vdda 0 iref nref vbn vbc vbp ibuf icmp icmp2 run 0 sink_en
+       bias
XCORE   0 vbn nref d0 d1 d2 d3 d4 d5 d6 vrefb vsoft vrefb2 vsoft2     dac_core
XSW     vdda 0 vbc vbp d0 d1 d2 d3 d4 d5 d6 code code code code code code code
+       coden coden coden coden coden coden coden sink_en sum dac_switch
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
ac dec 20 1k 100Meg
meas ac gain_db find vdb(vsoft) at=400k
let psrr_db = -gain_db
echo "psrr_db = $&psrr_db"
.endc
.end
