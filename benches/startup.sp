Divra startup bench, whole IP from slow supply ramps in both orders
* ==========================================================================
* startup.sp  power-up with EN high, VDDD first then VDDA first
* ==========================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/divra.spice

.model divra_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

.param period = 2.5u
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies, two power-ups in one run
* ----------------------------------------------------------------------------
* First VDDD, then VDDA from 0 in 1 ms. Both fall at 1.3 ms, 90 us after
* DONE at ss_cold. From 1.4 ms VDDA comes first, then VDDD at 2.45 ms.
* ORDER marks the second power-up for the post-processor. One run serves
* both because the logic simulator starts once a run.
VVDDA   vdda_s  0      pwl(0 0 50u 0 1.05m {vdd} 1.3m {vdd} 1.32m 0 1.4m 0 2.4m {vdd})
RVDDA   vdda_s  vdda   0.5
VVDDD   vddd_s  0      pwl(0 0 20u {vddd} 1.3m {vddd} 1.32m 0 2.45m 0 2.47m {vddd})
RVDDD   vddd_s  vddd   0.5
VORDER  order   0      pwl(0 0 1.35m 0 1.3501m 1)

* VBG and IREF follow VDDA at power-up
BVBG    vbg_s   0      V = min(1.2, max(0, V(vdda_s) - 0.3))
RVBG    vbg_s   vbg    100
VIREF   iref_m  iref   0
BIREF   vdda    iref_m I = 3.2u * min(1, max(0, V(vdda_s) - 0.3) / 1.2)
RIREF   iref_m  vss_r  10Meg
BIREFR  vss_r   0      V = min(1.0, V(vdda_s))

* ----------------------------------------------------------------------------
* Logic inputs at VDDD level, 5 ns edges, EN high throughout
* ----------------------------------------------------------------------------
* The clock runs while VDDD is up. Each power-up has its own count of
* pulses, because the edges of a clock left running through the second
* VDDA ramp cost minutes of small time steps with nothing to clock.
VCLKA   clk_a   0      pulse(0 1 1u 5n 5n {period/2-5n} {period} 520)
VCLKB   clk_b   0      pulse(0 1 2.441m 5n 5n {period/2-5n} {period} 200)
BCLK    clk_s   0      V = (V(clk_a) + V(clk_b)) * V(vddd_s) / {vddd}
RCLK    clk_s   clk    1k
VRSTR   rst_r   0      pwl(0 0 30u 0 30.005u 1 1.3m 1 1.30005m 0 2.48m 0 2.48005m 1)
BRST    rst_n   0      V = V(rst_r) * V(vddd_s)
BEN     en      0      V = V(vddd_s)
VDIV0   div0    0      0
VDIV1   div1    0      0

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------
XDUT    vdda vddd 0 vbg iref clk rst_n en div0 div1 vsoft pgood done divra
XLOAD   vsoft   0      cap_cmim w=36.5u l=36.5u
XPGOOD  pgood   0      cparasitic c=10f
XDONE   done    0      cparasitic c=10f

.control
set num_threads=1

set wr_singlescale
set wr_vecnames
save v(vsoft) v(clk) v(xdut.xchan.release) v(done) v(order)
tran 100n 2.8m
let release = v(xdut.xchan.release)
wrdata startup.dat vsoft clk release done order
.endc
.end
