dac_dynamic settling, sink start-up and VBN helper loop of the DAC
* ==========================================================================
* dac_dynamic.sp  DAC code settling, start-up time and helper margin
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

* ts delays every code after 100, trel is the RELEASE edge and rforce
* closes the VSOFT forcing source. The second run changes all three.
.param te=5n ts=0 trel=4.5u rforce=1e12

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
* Controls and code at VDDA level, 400 kHz clock edges from 2 us
* --------------------------------------------------------------------------
* 2.0 START, code 100    4.5 RELEASE       7.0 99     9.5 98    12.0 97
* 14.5 64               17.0 63 (carry)   19.5 62   22.0 32    24.5 31 (carry)
* 27.0 30               29.5 1            32.0 0    34.5 DONE, SINK_EN low
* The DC values hold the AC run at code 100, released.
VRUN    run     0      dc {vdd} pwl(0 0 2u 0 {2u+te} {vdd})
VSINK   sink_en 0      dc {vdd} pwl(0 0 2u 0 {2u+te} {vdd} 34.5u {vdd} {34.5u+te} 0)
VREL    release 0      dc {vdd} pwl(0 0 {trel} 0 {trel+te} {vdd})
VB0     b0      0      dc 0 pwl(0 0
+ {7u+ts} 0 {7u+ts+te} {vdd}  {9.5u+ts} {vdd} {9.5u+ts+te} 0
+ {12u+ts} 0 {12u+ts+te} {vdd}  {14.5u+ts} {vdd} {14.5u+ts+te} 0
+ {17u+ts} 0 {17u+ts+te} {vdd}  {19.5u+ts} {vdd} {19.5u+ts+te} 0
+ {24.5u+ts} 0 {24.5u+ts+te} {vdd}  {27u+ts} {vdd} {27u+ts+te} 0
+ {29.5u+ts} 0 {29.5u+ts+te} {vdd}  {32u+ts} {vdd} {32u+ts+te} 0)
VB1     b1      0      dc 0 pwl(0 0
+ {7u+ts} 0 {7u+ts+te} {vdd}  {12u+ts} {vdd} {12u+ts+te} 0
+ {17u+ts} 0 {17u+ts+te} {vdd}  {22u+ts} {vdd} {22u+ts+te} 0
+ {24.5u+ts} 0 {24.5u+ts+te} {vdd}  {29.5u+ts} {vdd} {29.5u+ts+te} 0)
VB2     b2      0      dc {vdd} pwl(0 0 2u 0 {2u+te} {vdd}
+ {7u+ts} {vdd} {7u+ts+te} 0
+ {17u+ts} 0 {17u+ts+te} {vdd}  {22u+ts} {vdd} {22u+ts+te} 0
+ {24.5u+ts} 0 {24.5u+ts+te} {vdd}  {29.5u+ts} {vdd} {29.5u+ts+te} 0)
VB3     b3      0      dc 0 pwl(0 0
+ {17u+ts} 0 {17u+ts+te} {vdd}  {22u+ts} {vdd} {22u+ts+te} 0
+ {24.5u+ts} 0 {24.5u+ts+te} {vdd}  {29.5u+ts} {vdd} {29.5u+ts+te} 0)
VB4     b4      0      dc 0 pwl(0 0
+ {17u+ts} 0 {17u+ts+te} {vdd}  {22u+ts} {vdd} {22u+ts+te} 0
+ {24.5u+ts} 0 {24.5u+ts+te} {vdd}  {29.5u+ts} {vdd} {29.5u+ts+te} 0)
VB5     b5      0      dc {vdd} pwl(0 0 2u 0 {2u+te} {vdd}
+ {14.5u+ts} {vdd} {14.5u+ts+te} 0
+ {17u+ts} 0 {17u+ts+te} {vdd}  {24.5u+ts} {vdd} {24.5u+ts+te} 0)
VB6     b6      0      dc {vdd} pwl(0 0 2u 0 {2u+te} {vdd}
+ {17u+ts} {vdd} {17u+ts+te} 0)

* complements, as the level shifters' second outputs
BB0N    b0n     0      V = {vdd} - V(b0)
BB1N    b1n     0      V = {vdd} - V(b1)
BB2N    b2n     0      V = {vdd} - V(b2)
BB3N    b3n     0      V = {vdd} - V(b3)
BB4N    b4n     0      V = {vdd} - V(b4)
BB5N    b5n     0      V = {vdd} - V(b5)
BB6N    b6n     0      V = {vdd} - V(b6)

* --------------------------------------------------------------------------
* Bias, core and switches as wired in the channel, with wire loads
* --------------------------------------------------------------------------
XBIAS   vdda 0 iref nref vbn_bias vbc vbp ibuf icmp icmp2 run 0 sink_en       bias
XCORE   0 vbn nref d0 d1 d2 d3 d4 d5 d6 vrefb vsoft vrefb2 vsoft2             dac_core
XSW     vdda 0 vbc vbp d0 d1 d2 d3 d4 d5 d6 b0 b1 b2 b3 b4 b5 b6
+       b0n b1n b2n b3n b4n b5n b6n sink_en sum dac_switch
XSEL    vdda 0 sum vsoft vsoft2 vrefb vrefb2 run 0 release 0 0
+       dac_select
XLOAD   vsoft   0      cap_cmim w=36.5u l=36.5u

XWVBN   vbn     0      cparasitic c=150f
XWVBC   vbc     0      cparasitic c=80f
XWVSOFT vsoft   0      cparasitic c=100f
XWSUM   sum     0      cparasitic c=100f
XWD0    d0      0      cparasitic c=20f
XWD1    d1      0      cparasitic c=25f
XWD2    d2      0      cparasitic c=30f
XWD3    d3      0      cparasitic c=40f
XWD4    d4      0      cparasitic c=60f
XWD5    d5      0      cparasitic c=100f
XWD6    d6      0      cparasitic c=180f

* Tian's probe in VBN: Vt from the helper (x) to the units (y), It into x
VTHLP   vbn     vbn_bias dc 0 ac 0
ITHLP   0       vbn_bias dc 0 ac 0

* VSOFT forcing source for the start-up run
RFORCE  vsoft   force  {rforce}
VFORCE  force   0      0.8

.control
set num_threads=1

* ---- helper loop gain at code 100 and code 0
let pmin = 1e3
foreach code 100 0
  if $code = 0
    alter VB2 dc = 0
    alter VB5 dc = 0
    alter VB6 dc = 0
  end
  alter @vthlp[acmag] = 1
  alter @ithlp[acmag] = 0
  ac dec 40 10k 1g
  let tv = -v(vbn_bias)/v(vbn)
  set vplot = $curplot
  alter @vthlp[acmag] = 0
  alter @ithlp[acmag] = 1
  ac dec 40 10k 1g
  let iy = -i(vthlp)
  let ti = 1/iy - 1
  let tv = {$vplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let mag = abs(loop)
  let phase = cph(loop)*180/pi
  let pm = 0
  let k = 1
  while k < length(mag)
    if mag[k] < 1
      let pm = 180 + phase[k-1] + (phase[k] - phase[k-1])*(mag[k-1] - 1)/(mag[k-1] - mag[k])
      break
    end
    let k = k + 1
  end
  if pm < pmin
    let pmin = pm
  end
end
echo "helper_pm_deg = $&pmin"

* ---- sequence: START, RELEASE, code steps and DONE
save v(vsoft)
tran 10n 37u
if time[length(time) - 1] < 36.9e-6
  echo "dac_dynamic: the sequence stopped early"
  quit 1
end
linearize v(vsoft)
* edges in us, the three setup jumps (14.5, 22.0, 29.5) are not judged
compose edge values 4.5 7.0 9.5 12.0 17.0 19.5 24.5 27.0 32.0 34.5
compose next values 7.0 9.5 12.0 14.5 19.5 22.0 27.0 29.5 34.5 37.0
let err = 0
let k = 0
while k < length(edge)
  let ia = floor((edge[k] + 1)*100 + 0.5)
  let ib = floor(next[k]*100 + 0.5) - 1
  let e = abs(v(vsoft)[ia] - v(vsoft)[ib])*1000
  if e > err
    let err = e
  end
  let k = k + 1
end
echo "settle_error_mv = $&err"

* ---- start-up: VSOFT forced to 0.8 V, released early, code 100 held
alterparam ts = 10u
alterparam trel = 0.5u
alterparam rforce = 1m
reset
save vforce#branch vrefb#branch
tran 10n 12u
if time[length(time) - 1] < 11.9e-6
  echo "dac_dynamic: the start-up run stopped early"
  quit 1
end
let isink = -(vforce#branch + vrefb#branch)
linearize isink
let ifinal = mean(isink[1100,1200])
let tsettle = 0
let k = length(isink) - 1
while k > 200
  if abs(isink[k] - ifinal) > 0.01*ifinal
    let tsettle = (k - 200)*0.01
    break
  end
  let k = k - 1
end
let clocks = ceil(tsettle/2.5 + 1e-9)
echo "sink_settle_us = $&tsettle"
echo "start_clocks = $&clocks"
.endc
.end
