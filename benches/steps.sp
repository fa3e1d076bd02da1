Divra steps bench, channel at every code from bench sources
* ==========================================================================
* steps.sp  static VSOFT at CODE 100 to 0, DONE and compliance
* ==========================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/divra_channel.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
VVDDA   vdda_s  0      {vdd}
RVDDA   vdda_s  vdda   0.5
VVDDD   vddd_s  0      {vddd}
RVDDD   vddd_s  vddd   0.5
VVBG    vbg_s   0      1.2
RVBG    vbg_s   vbg    100
IIREF   vdda    iref   3.2u
RIREF   iref    vss_r  10Meg
VIREFR  vss_r   0      1.0

* ----------------------------------------------------------------------------
* Code and controls at VDDD level
* ----------------------------------------------------------------------------
* VCODE sweeps the code. -1 stands for the DONE state (code 0, sink off).
VCODE   code    0      100
BC0     c0      0      V = {vddd} * (floor(max(V(code),0)/1  + 1e-6) - 2*floor(max(V(code),0)/2  + 1e-6))
BC1     c1      0      V = {vddd} * (floor(max(V(code),0)/2  + 1e-6) - 2*floor(max(V(code),0)/4  + 1e-6))
BC2     c2      0      V = {vddd} * (floor(max(V(code),0)/4  + 1e-6) - 2*floor(max(V(code),0)/8  + 1e-6))
BC3     c3      0      V = {vddd} * (floor(max(V(code),0)/8  + 1e-6) - 2*floor(max(V(code),0)/16 + 1e-6))
BC4     c4      0      V = {vddd} * (floor(max(V(code),0)/16 + 1e-6) - 2*floor(max(V(code),0)/32 + 1e-6))
BC5     c5      0      V = {vddd} * (floor(max(V(code),0)/32 + 1e-6) - 2*floor(max(V(code),0)/64 + 1e-6))
BC6     c6      0      V = {vddd} * (floor(max(V(code),0)/64 + 1e-6))
BSINK   sink_en 0      V = V(code) > -0.5 ? {vddd} : 0
VRUN    run     0      {vddd}
VREL    release 0      {vddd}

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------
XDUT    vdda vddd 0 vbg iref c0 c1 c2 c3 c4 c5 c6 sink_en run release vsoft pgood sgood_d
+       divra_channel
XLOAD   vsoft   0      cap_cmim w=36.5u l=36.5u
XPGOOD  pgood   0      cparasitic c=10f

* Forcing source for the compliance sweep, open until then
RFORCE  vsoft   force  1e12
VFORCE  force   0      0.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* code sweep
dc VCODE 100 -1 -1
let code = v(code)
wrdata steps_codes.dat code vsoft

* compliance, code 100 against code 0 with VSOFT forced
alter RFORCE resistance = 1m
alter VCODE dc = 100
dc VFORCE 0 0.8 0.005
let vforce = v(force)
let i_code100 = -vforce#branch
alter VCODE dc = 0
dc VFORCE 0 0.8 0.005
let vforce = v(force)
let i_code0 = -vforce#branch
let i_code100 = dc2.i_code100
wrdata steps_compliance.dat vforce i_code100 i_code0
.endc
.end
