Divra stability bench, Tian's probe in the buffer and VBN helper loops
* ==========================================================================
* stability.sp  loop gain of the buffer and the VBN helper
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

.option klu

* ----------------------------------------------------------------------------
* Supplies, references and controls at VDDA level
* ----------------------------------------------------------------------------
VVDDA   vdda_s  0      {vdd}
RVDDA   vdda_s  vdda   0.5
VVBG    vbg_s   0      1.2
RVBG    vbg_s   vbg    100
IIREF   vdda    iref   3.2u
RIREF   iref    vss_r  10Meg
VIREFR  vss_r   0      1.0
VRUN    run     0      {vdd}
VSINK   sink_en 0      {vdd}
VREL    release 0      {vdd}

* RUN2 closes the RS2 switch for the case with SEQ high, where RS2 feeds
* the second clamp through the first ramp
VRUN2   run2    0      0
.csparam vdd_level = {vdd}

* Code 100 is bits 6, 5 and 2
VB0     b0      0      0
VB1     b1      0      0
VB2     b2      0      {vdd}
VB3     b3      0      0
VB4     b4      0      0
VB5     b5      0      {vdd}
VB6     b6      0      {vdd}

* complements, as the level shifters' second outputs
BB0N    b0n     0      V = {vdd} - V(b0)
BB1N    b1n     0      V = {vdd} - V(b1)
BB2N    b2n     0      V = {vdd} - V(b2)
BB3N    b3n     0      V = {vdd} - V(b3)
BB4N    b4n     0      V = {vdd} - V(b4)
BB5N    b5n     0      V = {vdd} - V(b5)
BB6N    b6n     0      V = {vdd} - V(b6)

* ----------------------------------------------------------------------------
* Channel, wired as divra_channel but with the probes
* ----------------------------------------------------------------------------
XDIV    vbg vref vpg vpgl 0                             divider
XBUF    vdda 0 vref fb vrefb ibuf run                   vref_buffer
XBIAS   vdda 0 iref nref vbn_bias vbc vbp ibuf icmp icmp2 run run2 sink_en
+       bias
XCORE   0 vbn nref d0 d1 d2 d3 d4 d5 d6 vrefb vsoft vrefb2 vsoft2     dac_core
XSW     vdda 0 vbc vbp d0 d1 d2 d3 d4 d5 d6 b0 b1 b2 b3 b4 b5 b6
+       b0n b1n b2n b3n b4n b5n b6n sink_en sum dac_switch
XSEL    vdda 0 sum vsoft vsoft2 vrefb vrefb2 run 0 release 0 run2
+       dac_select
XLOAD   vsoft   0      cap_cmim w=36.5u l=36.5u

* ICMP and ICMP2 go to the comparators, idle here
RICMP   vdda    icmp   100k
RICMP2  vdda    icmp2  100k

* estimated wire loads of the nets outside the core, as in divra_channel
XWVBC   vbc     0      cparasitic c=80f
XWVSOFT vsoft   0      cparasitic c=100f
XWSUM   sum     0      cparasitic c=100f
XWVREFB vrefb   0      cparasitic c=100f
XWVSOFT2 vsoft2 0      cparasitic c=100f
XWVREFB2 vrefb2 0      cparasitic c=100f

* ----------------------------------------------------------------------------
* Tian's probes: Vt from the driving node x to the loaded node y, It into x
* ----------------------------------------------------------------------------
VTBUF   fb      vrefb  dc 0 ac 0
ITBUF   0       vrefb  dc 0 ac 0
VTHLP   vbn     vbn_bias dc 0 ac 0
ITHLP   0       vbn_bias dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* buffer loop at code 100
alter VTBUF acmag = 1
ac dec 40 100 1G
alter VTBUF acmag = 0
alter ITBUF acmag = 1
ac dec 40 100 1G
let vx_re = real({ac1}.vrefb)
let vx_im = imag({ac1}.vrefb)
let vy_re = real({ac1}.fb)
let vy_im = imag({ac1}.fb)
let it_re = real(vtbuf#branch)
let it_im = imag(vtbuf#branch)
wrdata stability_code100.dat vx_re vx_im vy_re vy_im it_re it_im

* helper loop at code 100
alter ITBUF acmag = 0
alter VTHLP acmag = 1
ac dec 40 100 1G
alter VTHLP acmag = 0
alter ITHLP acmag = 1
ac dec 40 100 1G
let vx_re = real({ac3}.vbn_bias)
let vx_im = imag({ac3}.vbn_bias)
let vy_re = real({ac3}.vbn)
let vy_im = imag({ac3}.vbn)
let it_re = real(vthlp#branch)
let it_im = imag(vthlp#branch)
wrdata stability_helper100.dat vx_re vx_im vy_re vy_im it_re it_im

* buffer loop at code 100 with RS2 into its clamp
alter ITHLP acmag = 0
alter VRUN2 dc = $&vdd_level
alter VTBUF acmag = 1
ac dec 40 100 1G
alter VTBUF acmag = 0
alter ITBUF acmag = 1
ac dec 40 100 1G
let vx_re = real({ac5}.vrefb)
let vx_im = imag({ac5}.vrefb)
let vy_re = real({ac5}.fb)
let vy_im = imag({ac5}.fb)
let it_re = real(vtbuf#branch)
let it_im = imag(vtbuf#branch)
wrdata stability_code100rs2.dat vx_re vx_im vy_re vy_im it_re it_im
alter ITBUF acmag = 0
alter VRUN2 dc = 0

* buffer loop at code 0
alter VB2 dc = 0
alter VB5 dc = 0
alter VB6 dc = 0
alter VTBUF acmag = 1
ac dec 40 100 1G
alter VTBUF acmag = 0
alter ITBUF acmag = 1
ac dec 40 100 1G
let vx_re = real({ac7}.vrefb)
let vx_im = imag({ac7}.vrefb)
let vy_re = real({ac7}.fb)
let vy_im = imag({ac7}.fb)
let it_re = real(vtbuf#branch)
let it_im = imag(vtbuf#branch)
wrdata stability_code0.dat vx_re vx_im vy_re vy_im it_re it_im

* helper loop at code 0
alter ITBUF acmag = 0
alter VTHLP acmag = 1
ac dec 40 100 1G
alter VTHLP acmag = 0
alter ITHLP acmag = 1
ac dec 40 100 1G
let vx_re = real({ac9}.vbn_bias)
let vx_im = imag({ac9}.vbn_bias)
let vy_re = real({ac9}.vbn)
let vy_im = imag({ac9}.vbn)
let it_re = real(vthlp#branch)
let it_im = imag(vthlp#branch)
wrdata stability_helper0.dat vx_re vx_im vy_re vy_im it_re it_im
.endc
.end
