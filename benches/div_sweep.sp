Divra DIV sweep bench, whole IP ramp with SEQ low
* ==========================================================================
* div_sweep.sp  whole-IP ramp at the DIV setting given by signoff
* ==========================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* div is left to the caller (signoff sim --at div=N), so that a run
* without it stops on an undefined parameter instead of ramping at DIV = 0.
.param seq = 0
.include sequence.inc
.end
