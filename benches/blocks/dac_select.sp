dac_select opening edge, VSOFT2 clamp and switch drops
* ==========================================================================
* dac_select.sp  select edge, clamp and switch drop checks
* ==========================================================================
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/level_shifter.spice
.include ../../cells/dac_select.spice
.param vdd=3.3 vddd=1.2
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Edge: VSOFT at 0.8 V through RS, SELECT1 falls at 1 us, SELECT2 rises at 6 us
* ----------------------------------------------------------------------------
VA    vdda_s  0      {vdd}
RA    vdda_s  vdda   0.5
VD    vddd_s  0      {vddd}
RD    vddd_s  vddd   0.5
VREFB vrefb   0      0.8

VS1   s1      0      pwl(0 0 0.2u 0 0.201u {vddd} 1u {vddd} 1.001u 0)
VS2   s2      0      pwl(0 0 6u 0 6.001u {vddd})
VRUN2 run2d   0      {vddd}
XLS1  vdda vddd 0 s1    0 select1 select1_n level_shifter
XLS2  vdda vddd 0 s2    0 select2 select2_n level_shifter
XLS3  vdda vddd 0 run2d 0 run2    run2_n    level_shifter

XDUT  vdda 0 sum vsoft vsoft2 vrefb vrefb2 select1 select2 vdda 0 run2 dac_select

* RS, RS2 and the 2 pF loads
XRS1  vrefb   rs1    0 rppd w=2u l=19.46u
XRS2  rs1     rs2    0 rppd w=2u l=19.46u
XRS3  rs2     rs3    0 rppd w=2u l=19.46u
XRS4  rs3     vsoft  0 rppd w=2u l=19.46u
XRT1  vrefb2  rt1    0 rppd w=2u l=19.46u
XRT2  rt1     rt2    0 rppd w=2u l=19.46u
XRT3  rt2     rt3    0 rppd w=2u l=19.46u
XRT4  rt3     vsoft2 0 rppd w=2u l=19.46u
XL1   vsoft   0      cap_cmim w=36.5u l=36.5u
XL2   vsoft2  0      cap_cmim w=36.5u l=36.5u

* SUM as dac_switch loads it: off steering switches and the follower input
VS    drains  0      0.4
XO0   sum 0 drains 0 sg13_hv_nmos w=0.3u l=0.45u
XO1   sum 0 drains 0 sg13_hv_nmos w=0.3u l=0.45u
XO2   sum 0 drains 0 sg13_hv_nmos w=0.3u l=0.45u
XO3   sum 0 drains 0 sg13_hv_nmos w=0.5u l=0.45u
XO4   sum 0 drains 0 sg13_hv_nmos w=1u   l=0.45u
XO5   sum 0 drains 0 sg13_hv_nmos w=2u   l=0.45u
XO6   sum 0 drains 0 sg13_hv_nmos w=4u   l=0.45u
XF2   follower sum 0 vdda sg13_hv_pmos w=8u l=2u
RF    follower 0     1Meg
CW    sum     0      100f

* ----------------------------------------------------------------------------
* Drops: 80 uA through the RS2 switch from 0.8 V, and through the VSOFT2
* select switch into SUM with VSOFT2 at the first code's 0.15 V
* ----------------------------------------------------------------------------
VRB   vrefb_d 0      0.8
VV2   vsoft2_d 0     0.15
XDROP vdda 0 sum_d vsoft_d vsoft2_d vrefb_d vrefb2_d 0 vdda 0 vdda vdda dac_select
ISUM  sum_d   0      80u
IRS2  vrefb2_d 0     80u
RV1   vsoft_d 0      10k

.control
set num_threads=1
op
let drop_rs2_mv = (0.8 - v(vrefb2_d)) * 1000
let drop_select_mv = (0.15 - v(sum_d)) * 1000
let drop_total_mv = drop_rs2_mv + drop_select_mv
echo "drop_select_mv = $&drop_select_mv"
echo "drop_rs2_mv = $&drop_rs2_mv"
echo "drop_total_mv = $&drop_total_mv"
tran 1n 8u 0 10n
meas tran held find v(vsoft) at=0.99u
meas tran high max v(vsoft) from=1u to=8u
meas tran low min v(vsoft) from=1u to=8u
meas tran off when v(xdut.gate1)=0.3 fall=1
meas tran clamped find v(vsoft2) at=5.99u
let peak_uv = max(high - held, held - low) * 1e6
let gate_off_us = (off - 1u) * 1e6
let vsoft2_clamped_mv = clamped * 1000
echo "peak_uv = $&peak_uv"
echo "gate_off_us = $&gate_off_us"
echo "vsoft2_clamped_mv = $&vsoft2_clamped_mv"
.endc
.end
