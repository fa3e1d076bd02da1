Divra psrr bench, channel in the DONE state
* ==========================================================================
* psrr.sp  VDDA ripple rejection at VSOFT after the ramp
* ==========================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/divra_channel.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
VVDDA   vdda_s  0      dc {vdd} ac 1
RVDDA   vdda_s  vdda   0.5
VVDDD   vddd_s  0      {vddd}
RVDDD   vddd_s  vddd   0.5
VVBG    vbg_s   0      1.2
RVBG    vbg_s   vbg    100
IIREF   vdda    iref   3.2u
RIREF   iref    vss_r  10Meg
VIREFR  vss_r   0      1.0

* DONE state: RUN and RELEASE high, sink off, code 0
VRUN    run     0      {vddd}
VREL    release 0      {vddd}
VSINK   sink_en 0      0
VCODE   code    0      0

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------
XDUT    vdda vddd 0 vbg iref code code code code code code code sink_en run release
+       vsoft pgood sgood_d divra_channel
XLOAD   vsoft   0      cap_cmim w=36.5u l=36.5u
XPGOOD  pgood   0      cparasitic c=10f

.control
set num_threads=1
ac dec 20 1k 100Meg
meas ac gain_db find vdb(vsoft) at=400k
let psrr_db = -gain_db
echo "psrr_db = $&psrr_db"
.endc
.end
