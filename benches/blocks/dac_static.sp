dac_static codes, compliance and leakage of the current-sink DAC
* ==========================================================================
* dac_static.sp  DAC steps, first code, compliance and leakage
* ==========================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/bias.spice
.include ../../cells/dac_core.spice
.include ../../cells/dac_switch.spice
.include ../../cells/dac_select.spice
.param vdd=3.3 vddd=1.2
.option method=gear reltol=1e-4 abstol=1e-10

* --------------------------------------------------------------------------
* Supplies and references
* --------------------------------------------------------------------------
VVDDA   vdda_s  0      {vdd}
RVDDA   vdda_s  vdda   0.5
VREFB   vrefb   0      0.8

* IREF from a PMOS-like source, 10 Mohm output resistance
IIREF   vdda    iref   3.2u
RIREF   iref    vss_r  10Meg
VIREFR  vss_r   0      1.0

* buffer and comparator inputs, PMOS diodes to VDDA
XQBUF   ibuf    ibuf   vdda vdda sg13_hv_pmos w=4u l=4u
XQCMP   icmp    icmp   vdda vdda sg13_hv_pmos w=2u l=4u

* --------------------------------------------------------------------------
* Code and controls at VDDA level
* --------------------------------------------------------------------------
* The code counts 100 down to 0, one code every tc, then DONE from 101 tc.
* Bit i of a down-counter is a square wave of period 2^(i+1) codes, started
* in the phase that code 100 sets, and WIN gates the bits off at code 0.
* A transient is used because every operating point after a code change
* needs several hundred Newton iterations, far more than a settled step.
* The control section reads VSOFT on a 100 ns grid and assumes tc = 1.5 us.
.param tc=1.5u te=5n
VP0     p0      0      pulse(0     {vdd} {1*tc}  {te} {te} {1*tc}  {2*tc})
VP1     p1      0      pulse(0     {vdd} {1*tc}  {te} {te} {2*tc}  {4*tc})
VP2     p2      0      pulse({vdd} 0     {1*tc}  {te} {te} {4*tc}  {8*tc})
VP3     p3      0      pulse(0     {vdd} {5*tc}  {te} {te} {8*tc}  {16*tc})
VP4     p4      0      pulse(0     {vdd} {5*tc}  {te} {te} {16*tc} {32*tc})
VP5     p5      0      pulse({vdd} 0     {5*tc}  {te} {te} {32*tc} {64*tc})
VP6     p6      0      pulse({vdd} 0     {37*tc} {te} {te} {64*tc} {128*tc})
VWIN    win     0      pwl(0 1 {100.5*tc} 1 {100.5*tc+te} 0)
BB0     b0      0      V = V(p0)*V(win)
BB1     b1      0      V = V(p1)*V(win)
BB2     b2      0      V = V(p2)*V(win)
BB3     b3      0      V = V(p3)*V(win)
BB4     b4      0      V = V(p4)*V(win)
BB5     b5      0      V = V(p5)*V(win)
BB6     b6      0      V = V(p6)*V(win)

* complements, as the level shifters' second outputs
BB0N    b0n     0      V = {vdd} - V(b0)
BB1N    b1n     0      V = {vdd} - V(b1)
BB2N    b2n     0      V = {vdd} - V(b2)
BB3N    b3n     0      V = {vdd} - V(b3)
BB4N    b4n     0      V = {vdd} - V(b4)
BB5N    b5n     0      V = {vdd} - V(b5)
BB6N    b6n     0      V = {vdd} - V(b6)
VSINK   sink_en 0      pwl(0 {vdd} {101*tc} {vdd} {101*tc+te} 0)
VRUN    run     0      {vdd}
VREL    release 0      {vdd}

* --------------------------------------------------------------------------
* Bias, core and switches as wired in the channel
* --------------------------------------------------------------------------
XBIAS   vdda 0 iref nref vbn vbc vbp ibuf icmp icmp2 run 0 sink_en             bias
XCORE   0 vbn nref d0 d1 d2 d3 d4 d5 d6 vrefb vsoft vrefb2 vsoft2                 dac_core
XSW     vdda 0 vbc vbp d0 d1 d2 d3 d4 d5 d6 b0 b1 b2 b3 b4 b5 b6
+       b0n b1n b2n b3n b4n b5n b6n sink_en sum dac_switch
XSEL    vdda 0 sum vsoft vsoft2 vrefb vrefb2 run 0 release 0 0
+       dac_select
XLOAD   vsoft   0      cap_cmim w=36.5u l=36.5u

* forcing source for the compliance sweep, open until then
RFORCE  vsoft   force  1e12
VFORCE  force   0      0.8

.control
set num_threads=1

* ---- codes 100 to 0 and DONE, VSOFT read 0.1 us before each change
save v(vsoft) v(force) vrefb#branch vforce#branch
tran 100n 161.5u
if time[length(time) - 1] < 161.4e-6
  echo "dac_static: the transient stopped early"
  quit 1
end
linearize v(vsoft) vrefb#branch
let vdone = mean(v(vsoft)[1595,1615])
let idone = mean(vrefb#branch[1595,1615])
let vs = vector(101)
let k = 0
while k < 101
  let vs[k] = v(vsoft)[15*(k + 1) - 1]
  let k = k + 1
end
let first = vs[0]*1000
let final = vdone*1000
let leak = abs(idone)*1e9
let lsb = (vs[100] - vs[50])*1000/50
let smin = 1e3
let smax = -1e3
let counted = 0
let k = 0
while k < 100
  if vs[k] > 0.4
    let counted = counted + 1
    let st = (vs[k+1] - vs[k])*1000
    if st < smin
      let smin = st
    end
    if st > smax
      let smax = st
    end
  end
  let k = k + 1
end
if counted < 1
  echo "dac_static: VSOFT never rose above 0.4 V"
  quit 1
end
echo "first_mv = $&first"
echo "step_min_mv = $&smin"
echo "step_max_mv = $&smax"
echo "step_avg_mv = $&lsb"
echo "final_mv = $&final"
echo "leak_na = $&leak"

* ---- compliance at code 100, VSOFT forced, sink current from both sources
alter RFORCE resistance = 1m
dc VFORCE 0.8 0.1 -0.005
let isink = -(vforce#branch + vrefb#branch)
let ratio = isink/isink[0]
* a current that holds down to the end of the sweep reads as 100 mV
let vf = v(force)
let comp = 100
let k = 1
while k < length(ratio)
  if ratio[k] < 0.99
    let comp = 1000*(vf[k] + (vf[k-1] - vf[k])*(0.99 - ratio[k])/(ratio[k-1] - ratio[k]))
    break
  end
  let k = k + 1
end
echo "compliance_mv = $&comp"
.endc
.end
