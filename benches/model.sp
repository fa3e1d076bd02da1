Divra model bench, block analyses and channel codes in one run
* ==========================================================================
* model.sp  channel codes, bit sweeps, replica and noise in one run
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

.option method=gear reltol=1e-4 abstol=1e-10

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
VVDDA   vdda_s  0      {vdd}
RVDDA   vdda_s  vdda   0.5
VVBG    vbg_s   0      dc 1.2 ac 1
RVBG    vbg_s   vbg    100
IIREF   vdda    iref   3.2u
RIREF   iref    vss_r  10Meg
VIREFR  vss_r   0      1.0

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Every analysis shares this run and so its mismatch sample. The noise
* analyses take the sources' dc values (the DONE state), the transient
* their waveforms. Codes 63 to 0 are stepped in the transient, one every tc
* from t1 + tc, because an operating point after each code change needs
* hundreds of Newton iterations, and one that fails silently becomes a
* transient point (design notes, section 8). The bit sweeps follow, with
* VSOFT forced down from 0.85 V at code 0 and then at each bit alone.
.param tc = 1.2u
.param t1 = 4u
.param te = 5n
.param skew = 0.2n
.param tcount = {t1 + 65*tc}
.param tsweep = {tcount + 0.5u}
.param period = 6.5u
.param tramp = 4u

* ----------------------------------------------------------------------------
* Channel codes at VDDA level
* ----------------------------------------------------------------------------
* Bit i of the down-count from 63 is high for its first 2^i codes, then
* low as long. Bit 6 stays low, so every code with VSOFT above 0.4 V at
* every corner is run.
VP0     p0      0      dc 0 pulse({vdd} 0 {t1+2*tc}          {te} {te} {1*tc-te}  {2*tc})
VP1     p1      0      dc 0 pulse({vdd} 0 {t1+3*tc+1*skew}   {te} {te} {2*tc-te}  {4*tc})
VP2     p2      0      dc 0 pulse({vdd} 0 {t1+5*tc+2*skew}   {te} {te} {4*tc-te}  {8*tc})
VP3     p3      0      dc 0 pulse({vdd} 0 {t1+9*tc+3*skew}   {te} {te} {8*tc-te}  {16*tc})
VP4     p4      0      dc 0 pulse({vdd} 0 {t1+17*tc+4*skew}  {te} {te} {16*tc-te} {32*tc})
VP5     p5      0      dc 0 pulse({vdd} 0 {t1+33*tc+5*skew}  {te} {te} {32*tc-te} {64*tc})

* WIN starts the count at code 63 and ends it at code 0
VWIN    win     0      dc 0 pwl(0 0 1u 0 {1u+te} 1 {tcount-tc/2} 1 {tcount-tc/2+te} 0)

* Bit i alone during sweep i + 2, the first sweep being code 0
VR0     r0      0      dc 0 pulse(0 {vdd} {tsweep+1*period+0*skew} {te} {te} {period-2*te} 1)
VR1     r1      0      dc 0 pulse(0 {vdd} {tsweep+2*period+1*skew} {te} {te} {period-2*te} 1)
VR2     r2      0      dc 0 pulse(0 {vdd} {tsweep+3*period+2*skew} {te} {te} {period-2*te} 1)
VR3     r3      0      dc 0 pulse(0 {vdd} {tsweep+4*period+3*skew} {te} {te} {period-2*te} 1)
VR4     r4      0      dc 0 pulse(0 {vdd} {tsweep+5*period+4*skew} {te} {te} {period-2*te} 1)
VR5     r5      0      dc 0 pulse(0 {vdd} {tsweep+6*period+5*skew} {te} {te} {period-2*te} 1)
VR6     r6      0      dc 0 pulse(0 {vdd} {tsweep+7*period+6*skew} {te} {te} {period-2*te} 1)

BC0     c0      0      V = V(p0) * V(win) + V(r0)
BC1     c1      0      V = V(p1) * V(win) + V(r1)
BC2     c2      0      V = V(p2) * V(win) + V(r2)
BC3     c3      0      V = V(p3) * V(win) + V(r3)
BC4     c4      0      V = V(p4) * V(win) + V(r4)
BC5     c5      0      V = V(p5) * V(win) + V(r5)
BC6     c6      0      V = V(r6)

* complements, as the level shifters' second outputs
BC0N    c0n     0      V = {vdd} - V(c0)
BC1N    c1n     0      V = {vdd} - V(c1)
BC2N    c2n     0      V = {vdd} - V(c2)
BC3N    c3n     0      V = {vdd} - V(c3)
BC4N    c4n     0      V = {vdd} - V(c4)
BC5N    c5n     0      V = {vdd} - V(c5)
BC6N    c6n     0      V = {vdd} - V(c6)

* The transient starts in the DONE state of the noise analyses, and the
* sink is enabled at 2 us. Started with RUN and RELEASE low, two seeds of
* three at ss_cold found their operating point only through ngspice's
* transient fallback.
VSINK   sink_en 0      dc 0      pwl(0 0 2u 0 {2u+te} {vdd})
VRUN    run     0      {vdd}
VREL    release 0      {vdd}

* MARK holds the code, and -3 until the count starts. PHASE is 0 while
* the codes count and 1 during the sweeps.
BCODE   code    0      V = (V(c0) + 2*V(c1) + 4*V(c2) + 8*V(c3) + 16*V(c4) + 32*V(c5)
+                          + 64*V(c6)) / {vdd}
VPHASE  phase   0      dc 0 pwl(0 -1 {t1+tc/2} -1 {t1+tc/2+te} 0 {tcount} 0 {tcount+te} 1)
BMARK   mark    0      V = V(phase) < -0.5 ? -3 : V(code)

* Time points every 5 ns for 0.5 us after the step into code 24, which the
* settling fit reads. At ff_hot the step settles within two print steps of
* 100 ns, too few to fit, and a smaller print step would slow the whole run.
VDENSE  dense   0      dc 0 pulse(0 1 {t1+40*tc+12n} 5n 5n 0 10n 50)

* ----------------------------------------------------------------------------
* Bit sweeps: VSOFT forced from 0.85 V to 0 in tramp, once for each code
* ----------------------------------------------------------------------------
* The switch closes before the first sweep and stays closed. Each code is
* set 1 us ahead of its ramp while VSOFT is held at 0.85 V, and every
* ramp has the same slope, so the current of the VSOFT capacitors is the
* same in each and the difference to the code-0 sweep takes it out. VSOFT
* is held for 0.5 us at 0 V after each ramp, because the buffer's offset
* and output resistance are read from the two holds of the code-0 sweep.
* On the ramp VREFB lags its changing load by about 0.15 mV at tt.
.model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
VCLOSE  close   0      dc 0 pwl(0 0 {tsweep-0.3u} 0 {tsweep-0.3u+te} 1)
SFORCE  vsoft   force  close 0 force_switch
VFORCE  force   0      dc 0.85 pulse(0.85 0 {tsweep+1u+10*skew} {tramp} 0.5u 0.5u {period})

* ----------------------------------------------------------------------------
* Unit replica for gm/ID
* ----------------------------------------------------------------------------
* A bench unit of the core's size takes 0.8 uA and then 0.88 uA, and its
* gate voltage gives gm/ID at the unit's current for the mismatch spread.
VREPS   reps    0      dc 0.8 pwl(0 0.8 20u 0.8 {20u+te} 0.88)
GREP    vdda    rep    reps 0 1u
XREP    rep     rep    0 0 sg13_hv_nmos w=10u l=10u

* ----------------------------------------------------------------------------
* Channel, wired as divra_channel from the level-shifter outputs on. The
* comparator is left out, as in the steps bench, and a PMOS diode stands
* for its ICMP input.
* ----------------------------------------------------------------------------
XDIV    vbg vref vpg vpgl 0                             divider
XBUF    vdda 0 vref vrefb vrefb ibuf run                vref_buffer
XBIAS   vdda 0 iref nref vbn vbc vbp ibuf icmp icmp2 run 0 sink_en
+       bias
XCORE   0 vbn nref d0 d1 d2 d3 d4 d5 d6 vrefb vsoft vrefb2 vsoft2     dac_core
XSW     vdda 0 vbc vbp d0 d1 d2 d3 d4 d5 d6 c0 c1 c2 c3 c4 c5 c6
+       c0n c1n c2n c3n c4n c5n c6n sink_en sum dac_switch
XSEL    vdda 0 sum vsoft vsoft2 vrefb vrefb2 run 0 release 0 0
+       dac_select
XQCMP   icmp    icmp   vdda vdda sg13_hv_pmos w=2u l=4u
XLOAD   vsoft   0      cap_cmim w=36.5u l=36.5u

* estimated wire loads of the nets outside the core, as in divra_channel
XWVBC   vbc     0      cparasitic c=80f
XWVSOFT vsoft   0      cparasitic c=100f
XWSUM   sum     0      cparasitic c=100f
XWVREFB vrefb   0      cparasitic c=100f

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* tsweep is 82.5 us, and the run ends 0.1 us into the last hold at 0 V.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

noise v(vref) vvbg dec 10 1 1meg
setplot noise1
wrdata noise_vref.dat onoise_spectrum
noise v(vrefb) vvbg dec 10 1 1meg
setplot noise3
wrdata noise_vrefb.dat onoise_spectrum
noise v(vsoft) vvbg dec 10 1 1meg
setplot noise5
wrdata noise_vsoft.dat onoise_spectrum

* The transient takes KLU, which the extracted divider needs for speed.
* The noise analyses above keep the default solver, because KLU breaks them.
option klu
save v(vsoft) v(vref) v(vrefb) v(mark) v(phase) v(force) v(rep) v(reps) vforce#branch
tran 100n 133.6u
let i_force = -vforce#branch
wrdata model.dat mark phase vsoft vref vrefb force i_force rep reps
.endc
.end
