Divra ramp bench, whole IP with the sequencer in d_cosim
* ==========================================================================
* ramp.sp  sequenced ramps of VSOFT and VSOFT2 at 400 kHz, DIV = 0
* ==========================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param div = 0
.param seq = 1
.include sequence.inc
.end
