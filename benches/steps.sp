Divra steps bench, channel stepped through every code from bench sources
* ==========================================================================
* steps.sp  VSOFT and VSOFT2 at each code and DONE, DAC compliance
* ==========================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/divider.spice
.include ../cells/vref_buffer.spice
.include ../cells/bias.spice
.include ../cells/dac_core.spice
.include ../cells/dac_switch.spice
.include ../cells/dac_select.spice

.option method=gear reltol=1e-4 abstol=1e-10 klu

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
VVDDA   vdda_s  0      {vdd}
RVDDA   vdda_s  vdda   0.5
VVBG    vbg_s   0      1.2
RVBG    vbg_s   vbg    100
IIREF   vdda    iref   3.2u
RIREF   iref    vss_r  10Meg
VIREFR  vss_r   0      1.0

* ----------------------------------------------------------------------------
* Code and controls at VDDA level
* ----------------------------------------------------------------------------
* Codes are stepped in a transient, one every tc from t1, because an
* operating point after each code change needs hundreds of Newton
* iterations. They drive the DAC switches directly: the level shifters,
* which are static here, made each run four times longer, and the ramp and
* startup benches switch them at every corner. Bit i of the down-count is
* a square wave of period 2^(i+1) tc in the phase that code 100 sets, every
* edge starting on a multiple of tc, bit i later by i skew. Without the
* skew the edges of different sources fell a rounding error apart, and
* runs stopped on a too-small time step there. Each source stops after the
* count it serves, because every edge of a running source is a breakpoint.
* After code 0 comes DONE, then code 100 and code 0 again with VSOFT forced
* for compliance, and last the VSOFT2 case. Code 100 is held th after
* RELEASE and every other code tc, five time constants of RS with the VSOFT
* filter at ss_cold, so that each value is read within 0.7% of its step.
* The controls follow a sequence with SEQ high, so RS2 feeds its clamp from
* 2 us on.
.param tc = 0.9u
.param th = 1.2u
.param t1 = 4u
.param te = 5n
.param skew = 0.2n
.param tdone = {t1 + th + 100*tc}
.param tsweep = {tdone + 3*tc}
.param tb     = {tsweep + 19.5u}
.param tstart = {tb + 7.5u}
.param tjump  = {tstart + 2u + th}
.param tcount = {tjump + 3*tc}
.param tdone2 = {tcount + 63*tc}
VP0     p0      0      pulse(0     {vdd} {t1+th}              {te} {te} {1*tc-te}  {2*tc} 51)
VP1     p1      0      pulse(0     {vdd} {t1+th+1*skew}       {te} {te} {2*tc-te}  {4*tc} 26)
VP2     p2      0      pulse({vdd} 0     {t1+th+2*skew}       {te} {te} {4*tc-te}  {8*tc} 14)
VP3     p3      0      pulse(0     {vdd} {t1+th+4*tc+3*skew}  {te} {te} {8*tc-te}  {16*tc} 7)
VP4     p4      0      pulse(0     {vdd} {t1+th+4*tc+4*skew}  {te} {te} {16*tc-te} {32*tc} 4)
VP5     p5      0      pulse({vdd} 0     {t1+th+4*tc+5*skew}  {te} {te} {32*tc-te} {64*tc} 2)
VP6     p6      0      pulse({vdd} 0     {t1+th+36*tc+6*skew} {te} {te} {64*tc-te} {128*tc} 1)

* WIN lets the count run from 2 us to code 0, HUNDRED sets code 100 for the
* first compliance sweep
VWIN    win     0      pwl(0 0 2u 0 {2u+te} 1 {tdone-tc/2} 1 {tdone-tc/2+te} 0)
VHUND   hundred 0      pwl(0 0 {tsweep+8*skew} 0 {tsweep+8*skew+te} 1 {tsweep+9u+8*skew} 1
+                          {tsweep+9u+8*skew+te} 0)

* VSOFT2 case: code 100 from START2, then a jump to 63 and the count to 0,
* because steps are only counted above 0.4 V, which code 63 stays under at
* every corner. Bit i of the count from 63 starts high and first falls on
* count edge 2^i.
VQ0     q0      0      pulse({vdd} 0 {tcount+11*skew}        {te} {te} {1*tc-te}  {2*tc} 32)
VQ1     q1      0      pulse({vdd} 0 {tcount+1*tc+12*skew}   {te} {te} {2*tc-te}  {4*tc} 16)
VQ2     q2      0      pulse({vdd} 0 {tcount+3*tc+13*skew}   {te} {te} {4*tc-te}  {8*tc} 8)
VQ3     q3      0      pulse({vdd} 0 {tcount+7*tc+14*skew}   {te} {te} {8*tc-te}  {16*tc} 4)
VQ4     q4      0      pulse({vdd} 0 {tcount+15*tc+15*skew}  {te} {te} {16*tc-te} {32*tc} 2)
VQ5     q5      0      pulse({vdd} 0 {tcount+31*tc+16*skew}  {te} {te} {32*tc-te} {64*tc} 1)
VWIN2   win2    0      pwl(0 0 {tjump+12*skew} 0 {tjump+12*skew+te} 1 {tdone2-tc/2} 1
+                          {tdone2-tc/2+te} 0)
VHUND2  hundred2 0     pwl(0 0 {tstart} 0 {tstart+te} 1 {tjump+10*skew} 1
+                          {tjump+10*skew+te} 0)

BC0     c0      0      V = V(p0) * V(win) + V(q0) * V(win2)
BC1     c1      0      V = V(p1) * V(win) + V(q1) * V(win2)
BC2     c2      0      V = V(p2) * V(win) + {vdd} * V(hundred) + V(q2) * V(win2)
+                          + {vdd} * V(hundred2)
BC3     c3      0      V = V(p3) * V(win) + V(q3) * V(win2)
BC4     c4      0      V = V(p4) * V(win) + V(q4) * V(win2)
BC5     c5      0      V = V(p5) * V(win) + {vdd} * V(hundred) + V(q5) * V(win2)
+                          + {vdd} * V(hundred2)
BC6     c6      0      V = V(p6) * V(win) + {vdd} * V(hundred) + {vdd} * V(hundred2)

* complements, as the level shifters' second outputs
BC0N    c0n     0      V = {vdd} - V(c0)
BC1N    c1n     0      V = {vdd} - V(c1)
BC2N    c2n     0      V = {vdd} - V(c2)
BC3N    c3n     0      V = {vdd} - V(c3)
BC4N    c4n     0      V = {vdd} - V(c4)
BC5N    c5n     0      V = {vdd} - V(c5)
BC6N    c6n     0      V = {vdd} - V(c6)
VSINK   sink_en 0      pwl(0 0 2u 0 {2u+te} {vdd} {tdone+7*skew} {vdd} {tdone+7*skew+te} 0
+                          {tsweep+7*skew} 0 {tsweep+7*skew+te} {vdd} {tb+7*skew} {vdd}
+                          {tb+7*skew+te} 0
+                          {tstart} 0 {tstart+te} {vdd} {tdone2+7*skew} {vdd}
+                          {tdone2+7*skew+te} 0)
VRUN    run     0      pwl(0 0 2u 0 {2u+te} {vdd})
VREL    release 0      pwl(0 0 {t1} 0 {t1+te} {vdd})

* second channel: RS2 switch from START, VSOFT side open at tb, VSOFT2
* side closed 5 us later. The forcing switch opens 2 us before tb, so that
* VSOFT rests on VREFB when SINK_EN and SELECT1 fall, as in the sequence,
* and no two sources switch at one instant.
VRUN2   run2    0      pwl(0 0 2u 0 {2u+te} {vdd})
VSEL1   select1 0      pwl(0 0 2u 0 {2u+te} {vdd} {tb+8*skew} {vdd} {tb+8*skew+te} 0)
VSEL2   select2 0      pwl(0 0 {tb+5u} 0 {tb+5u+te} {vdd})
VREL2   release2 0     pwl(0 0 {tstart+2u} 0 {tstart+2u+te} {vdd})

* MARK holds the code for the post-processor, -1 in DONE, -2 afterwards
* and -3 before the count. In the VSOFT2 case it is 300 for code 100,
* 200 + code for the count from 63, -5 before START2 and -4 in DONE2.
* tsweep is 97.9 us, tb 117.4 us, and the run ends at 190.2 us.
BCODE   code    0      V = V(sink_en) > {vdd/2} ? (V(c0) + 2*V(c1) + 4*V(c2) + 8*V(c3)
+                          + 16*V(c4) + 32*V(c5) + 64*V(c6)) / {vdd} : -1
VPHASE  phase   0      pwl(0 -1 {t1-tc/2} -1 {t1-tc/2+te} 0 {tsweep-tc/2} 0 {tsweep-tc/2+te} 1
+                          {tb+10*skew} 1 {tb+10*skew+te} 2 {tdone2+6*skew} 2
+                          {tdone2+6*skew+te} 3)
BMARK   mark    0      V = V(phase) < -0.5 ? -3 : (V(phase) < 0.5 ? V(code) :
+                          (V(phase) < 1.5 ? -2 : (V(phase) > 2.5 ? -4 :
+                          (V(code) < -0.5 ? -5 : (V(code) > 99.5 ? 300 : 200 + V(code))))))

* ----------------------------------------------------------------------------
* Compliance: VSOFT forced from 0.85 V to 0 in 5 us, at code 100 then code 0
* ----------------------------------------------------------------------------
* SWEEP is 1 during the first falling ramp and 2 during the second. Every
* corner here is kept off the code edges by a few skews, for the reason
* given above. The ramps start above 0.8 V, so that at 0.8 V both already
* carry the same charging current of the VSOFT filter, which the difference
* of the two sweeps then takes out.
.param tf = {10*skew}
.model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
VCLOSE  close   0      pwl(0 0 {tsweep+2u+9*skew} 0 {tsweep+2u+9*skew+te} 1 {tsweep+17.5u+9*skew} 1
+                          {tsweep+17.5u+9*skew+te} 0)
SFORCE  vsoft   force  close 0 force_switch
VFORCE  force   0      pwl(0 0.85 {tsweep+3u+tf} 0.85 {tsweep+8u+tf} 0 {tsweep+9.5u+tf} 0
+                          {tsweep+10u+tf} 0.85 {tsweep+12u+tf} 0.85 {tsweep+17u+tf} 0)
VSWEEP  sweep   0      pwl(0 0 {tsweep+3u+tf-2*te} 0 {tsweep+3u+tf-te} 1 {tsweep+8u+tf+te} 1
+                          {tsweep+8u+tf+2*te} 0 {tsweep+12u+tf-2*te} 0 {tsweep+12u+tf-te} 2
+                          {tsweep+17u+tf+te} 2 {tsweep+17u+tf+2*te} 0)

* ----------------------------------------------------------------------------
* Channel, wired as divra_channel from the level-shifter outputs on. The
* comparator is left out, because its trips kick VSOFT during the compliance
* sweep, and a PMOS diode stands for its ICMP input.
* ----------------------------------------------------------------------------
XDIV    vbg vref vpg vpgl 0                             divider
XBUF    vdda 0 vref vrefb vrefb ibuf run                vref_buffer
XBIAS   vdda 0 iref nref vbn vbc vbp ibuf icmp icmp2 run run2 sink_en
+       bias
XCORE   0 vbn nref d0 d1 d2 d3 d4 d5 d6 vrefb vsoft vrefb2 vsoft2     dac_core
XSW     vdda 0 vbc vbp d0 d1 d2 d3 d4 d5 d6 c0 c1 c2 c3 c4 c5 c6
+       c0n c1n c2n c3n c4n c5n c6n sink_en sum dac_switch
XSEL    vdda 0 sum vsoft vsoft2 vrefb vrefb2 select1 select2 release release2 run2
+       dac_select
XQCMP   icmp    icmp   vdda vdda sg13_hv_pmos w=2u l=4u
XQCMP2  icmp2   icmp2  vdda vdda sg13_hv_pmos w=2u l=4u
XLOAD   vsoft   0      cap_cmim w=36.5u l=36.5u
XLOAD2  vsoft2  0      cap_cmim w=36.5u l=36.5u

* estimated wire loads of the nets outside the core, as in divra_channel
XWVBC   vbc     0      cparasitic c=80f
XWVSOFT vsoft   0      cparasitic c=100f
XWSUM   sum     0      cparasitic c=100f
XWVREFB vrefb   0      cparasitic c=100f
XWVSOFT2 vsoft2 0      cparasitic c=100f
XWVREFB2 vrefb2 0      cparasitic c=100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vsoft) v(vsoft2) v(mark) v(sweep) vforce#branch
* The step is held to 80 ns, because with the 100 ns that the print step
* gives, seed 11 at ss_cold ran for minutes near the release of the forcing
* switch (design notes, section 52)
tran 100n 190.2u 0 80n
let i_force = -vforce#branch
wrdata steps.dat mark vsoft vsoft2 sweep i_force
.endc
.end
