Divra startup bench, whole IP powered up with VDDA first
* ==========================================================================
* startup_vdda_first.sp  power-up with EN high, VDDA before VDDD
* ==========================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/divra.spice

.model divra_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

.param period = 2.5u
.option method=gear reltol=1e-4 xtrtol=3 klu

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* VDDA rises from 0 in 1 ms, VDDD between 1.05 and 1.07 ms
VVDDA   vdda_s  0      pwl(0 0 1m {vdd})
RVDDA   vdda_s  vdda   0.5
VVDDD   vddd_s  0      pwl(0 0 1.05m 0 1.07m {vddd})
RVDDD   vddd_s  vddd   0.5

* VBG and IREF follow VDDA at power-up. IREF returns to ground rather than
* VDDA, so that the VDDA current holds the IP's alone.
BVBG    vbg_b   0      V = min(1.2, max(0, V(vdda_s) - 0.3))
VVBG    vbg_b   vbg_s  0
RVBG    vbg_s   vbg    100
VIREF   iref_m  iref   0
BIREF   0       iref_m I = 3.2u * min(1, max(0, V(vdda_s) - 0.3) / 1.2)
RIREF   iref_m  vss_r  10Meg
BIREFR  vss_r   0      V = min(1.0, V(vdda_s))

* ----------------------------------------------------------------------------
* Logic inputs at VDDD level, 5 ns edges, EN high throughout
* ----------------------------------------------------------------------------
* The clock stands still until VDDD rises, as its source does.
VCLKA   clk_a   0      pulse(0 1 1.041m 5n 5n {period/2-5n} {period})
BCLK    clk_s   0      V = V(clk_a) * V(vddd_s)
RCLK    clk_s   clk    1k
VRSTR   rst_r   0      pwl(0 0 1.08m 0 1.08005m 1)
BRST    rst_n   0      V = V(rst_r) * V(vddd_s)
BEN     en      0      V = V(vddd_s)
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
save v(vsoft) v(clk) v(xdut.xchan.release) v(done)
save vvdda#branch vvddd#branch viref#branch vvbg#branch
tran 100n 1.4m 0 1u
let release = v(xdut.xchan.release)
let i_vdda = -vvdda#branch
let i_vddd = -vvddd#branch
let i_iref = viref#branch
let i_vbg = vvbg#branch
wrdata startup.dat vsoft clk release done i_vdda i_vddd i_iref i_vbg
.endc
.end
