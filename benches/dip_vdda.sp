Divra dip bench, whole IP with VDDA dips mid-ramp and in DONE
* ==========================================================================
* dip_vdda.sp  two VDDA dips to 2.0 V, each with its restarted ramp
* ==========================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/divra.spice

.model divra_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

.param period     = 2.5u
.param t_reset    = 14.7u
.param t_ramp_dip = 151u
.param t_done_dip = 441u

* XSPICE's truncation tolerance at 1, because at 3 the run stopped on a too
* small step at ss_cold as HOLD forced the level shifters during the first
* dip (design notes, section 52)
.option method=gear reltol=1e-4 xtrtol=1 klu

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* The supplies rise in 10 us from zero and the run starts from that state,
* because no operating point of the whole channel with its latches was
* found at ss_cold. VDDA then dips to 2.0 V twice for 1.5 us, from 0.45 us
* after a clock edge, so that each dip ends 0.5 us before the next edge.
* The edge at t_ramp_dip steps CODE from 50 to 49. The ramp that follows
* reaches DONE at 413.5 us, and the edge at t_done_dip comes 11 clocks
* later, so that VSOFT is read 20 us after that DONE with 8 us to spare
* even if the restart is delayed by a few clocks. The second restarted
* ramp reaches DONE at 703.5 us and is read at 723.5 us.
VVDDA   vdda_s  0      pwl(0 0 10u {vdd}
+                          {t_ramp_dip+0.45u} {vdd} {t_ramp_dip+0.5u} 2.0
+                          {t_ramp_dip+1.95u} 2.0 {t_ramp_dip+2u} {vdd}
+                          {t_done_dip+0.45u} {vdd} {t_done_dip+0.5u} 2.0
+                          {t_done_dip+1.95u} 2.0 {t_done_dip+2u} {vdd})
RVDDA   vdda_s  vdda   0.5
VVDDD   vddd_s  0      pwl(0 0 10u {vddd})
RVDDD   vddd_s  vddd   0.5

* VBG and IREF follow VDDA at power-up
BVBG    vbg_b   0      V = min(1.2, max(0, V(vdda_s) - 0.3))
VVBG    vbg_b   vbg_s  0
RVBG    vbg_s   vbg    100

* IREF from a PMOS-like source, 10 Mohm output resistance. It returns to
* ground rather than VDDA, so that the VDDA current holds the IP's alone.
VIREF   iref_m  iref   0
BIREF   0       iref_m I = 3.2u * min(1, max(0, V(vdda_s) - 0.3) / 1.2)
RIREF   iref_m  vss_r  10Meg
BIREFR  vss_r   0      V = min(1.0, V(vdda_s))

* ----------------------------------------------------------------------------
* Logic inputs, 5 ns edges
* ----------------------------------------------------------------------------
VCLK    clk_s   0      pulse(0 {vddd} 1u 5n 5n {period/2-5n} {period})
RCLK    clk_s   clk    1k
VRST    rst_n   0      pwl(0 0 {t_reset} 0 {t_reset+5n} {vddd})
VEN     en      0      pwl(0 0 {t_reset} 0 {t_reset+5n} {vddd})
VDIV0   div0    0      0
VDIV1   div1    0      0

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------
XDUT    vdda vddd 0 vbg iref clk rst_n en div0 div1 vsoft pgood done 0 vsoft2 pgood2
+       done2 divra
XLOAD   vsoft   0      cap_cmim w=36.5u l=36.5u
XLOAD2  vsoft2  0      cap_cmim w=36.5u l=36.5u
XPGOOD  pgood   0      cparasitic c=10f
XPGOOD2 pgood2  0      cparasitic c=10f
XDONE   done    0      cparasitic c=10f
XDONE2  done2   0      cparasitic c=10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vsoft) v(clk) v(xdut.xchan.release) v(done) v(vdda) v(vddd)
tran 100n 730u uic
let release = v(xdut.xchan.release)
wrdata dip.dat vsoft clk release done vdda vddd
.endc
.end
