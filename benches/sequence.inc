* ==========================================================================
* sequence.inc  whole-IP ramp body shared by the ramp and DIV decks
* ==========================================================================
* The deck that includes this sets div (0 to 3) and seq (0 or 1).

.include ../cells/divra.spice

.model divra_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

.param period  = 2.5u
.param t_reset = 14.7u
.option method=trap reltol=1e-4 xtrtol=3 klu

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* The supplies rise in 10 us from zero and the run starts from that state,
* because no operating point of the whole channel with its latches was
* found at ss_cold.
VVDDA   vdda_s  0      pwl(0 0 10u {vdd})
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

* static pins: DIV0 is bit 0 of div, DIV1 bit 1
VDIV0   div0    0      {vddd * (div - 2 * floor(div / 2))}
VDIV1   div1    0      {vddd * (div >= 2)}
VSEQ    seq     0      {seq * vddd}

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------
XDUT    vdda vddd 0 vbg iref clk rst_n en div0 div1 vsoft pgood done seq vsoft2 pgood2
+       done2 divra
XLOAD   vsoft   0      cap_cmim w=36.5u l=36.5u
XLOAD2  vsoft2  0      cap_cmim w=36.5u l=36.5u
XPGOOD  pgood   0      cparasitic c=10f
XPGOOD2 pgood2  0      cparasitic c=10f
XDONE   done    0      cparasitic c=10f
XDONE2  done2   0      cparasitic c=10f

* ----------------------------------------------------------------------------
* Run length
* ----------------------------------------------------------------------------
* START comes on the third clock edge after t_reset (21 us). DONE follows
* 100 x 2^div + 2 clocks later, and DONE2 another 100 x 2^div + 5 with SEQ
* high. The run ends 30 us after the last DONE edge, which leaves 10 us for
* a late SGOOD_D before the 20 us that the post-processor needs.
.csparam tstop = {21u + (100 * 2**div + 2 + seq * (100 * 2**div + 5)) * period + 30u}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vsoft) v(vsoft2) v(clk) v(xdut.xchan.run) v(xdut.xchan.release)
save v(xdut.xchan.release2) v(xdut.xchan.sink_en) v(done) v(done2) v(pgood) v(pgood2)
save v(vdda) vvdda#branch vvddd#branch viref#branch vvbg#branch
tran 100n $&tstop uic
let run = v(xdut.xchan.run)
let release = v(xdut.xchan.release)
let release2 = v(xdut.xchan.release2)
let sink_en = v(xdut.xchan.sink_en)
let i_vdda = -vvdda#branch
let i_vddd = -vvddd#branch
let i_iref = viref#branch
let i_vbg = vvbg#branch
wrdata ramp.dat vsoft vsoft2 clk run release release2 sink_en done done2 pgood pgood2 vdda
+ i_vdda i_vddd i_iref i_vbg
.endc
