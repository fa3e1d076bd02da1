Divra pgood bench, divider, bias and comparator on a slow ramp
* ==========================================================================
* pgood.sp  PGOOD trip points on a 1 mV/us sense ramp
* ==========================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/divider.spice
.include ../cells/bias.spice
.include ../cells/pgood_comp.spice

* The default solver, because with KLU seed 1 at ss_cold stopped on a too
* small step at the rising trip (design notes, section 47). The operating
* point goes straight to ngspice's transient start, because gmin stepping
* fails in most seeds at ss_cold and took 4 s of each run before it.
.option method=gear reltol=1e-4 noopiter gminsteps=0 srcsteps=0

* ----------------------------------------------------------------------------
* Supplies, references and controls
* ----------------------------------------------------------------------------
VVDDA   vdda_s  0      {vdd}
RVDDA   vdda_s  vdda   0.5
VVBG    vbg_s   0      1.2
RVBG    vbg_s   vbg    100
IIREF   vdda    iref   3.2u
RIREF   iref    vss_r  10Meg
VIREFR  vss_r   0      1.0
VSINK   sink_en 0      0

* RUN rises at 4 us, before the sense ramp, so that a PGOOD pulse at enable
* is taken as the rising trip
VRUN    run     0      pwl(0 0 4u 0 4.005u {vdd})

* Sense input up and down at 1 mV/us, behind RS and loaded as VSOFT is
VSENSE  sense   0      pwl(0 0.55 10u 0.55 160u 0.70 170u 0.70 320u 0.55)
RSENSE  sense   inp    10k
XLOAD   inp     0      cap_cmim w=36.5u l=36.5u

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
XDIV    vbg vref vpg vpgl 0                           divider
XBIAS   vdda 0 iref nref vbn vbc vbp vdda icmp icmp2 run 0 sink_en bias
XCMP    vdda 0 inp vpg vpgl icmp run pgood            pgood_comp
XPGOOD  pgood   0      cparasitic c=10f

* VREF would go to the buffer, and NREF, VBN, VBC to the DAC, all idle here
XVREF   vref    0      cparasitic c=100f
RNREF   nref    0      1G
RVBN    vbn     0      1G
RVBC    vbc     0      1G

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(pgood) v(vdda)
* 500 ns steps are 0.5 mV of the sense ramp, and a run takes 40% of the
* time of 50 ns steps with the trips within 0.03 mV
tran 500n 330u
let half = 0.5 * v(vdda)[0]
meas tran t_rise when v(pgood)=$&half rise=1
meas tran t_fall when v(pgood)=$&half fall=1
meas tran rise_v find v(inp) at=$&t_rise
meas tran fall_v find v(inp) at=$&t_fall
let rise_mv = rise_v * 1000
let fall_mv = fall_v * 1000
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
let inp = v(inp)
let pgood = v(pgood)
let vdda = v(vdda)
wrdata pgood.dat inp pgood vdda
.endc
.end
