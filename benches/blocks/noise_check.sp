Thermal noise of an rppd segment and of on switches against 4kTR
* ==========================================================================
* noise_check.sp  rppd and on-switch noise against 4kTR
* ==========================================================================
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=3.3 vddd=1.2

* Each device has one end on an AC ground and the other fed by a test
* current source with no DC current, so it carries no current and shows
* only thermal noise. Its small-signal resistance is |v| for 1 A of AC.
* The noise of the open end is then 4kTR when the model is right.

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------
* one segment of RS
VRB   rbase  0      0.8
IR    0      r      dc 0 ac 1
XR    r      rbase  0     rppd w=2u l=19.46u

* bit 5 steering switch, on at VSOFT = 0.8 V
VNB   nbase  0      0.8
VNG   ngate  0      {vdd}
IN    0      n      dc 0 ac 1
XMN   n      ngate  nbase 0    sg13_hv_nmos w=2u l=0.45u

* power-down PMOS of the DUMP follower, on from VDDA
VPB   pbase  0      {vdd}
IP    0      p      dc 0 ac 1
XMP   p      0      pbase pbase sg13_hv_pmos w=1u l=0.5u

* temperature of the run in kelvin
BTK   tk     0      V = temper + 273.15

.control
set num_threads=1

* Each analysis makes a plot of its own, so the figures of one are carried
* to the next as variables.
op
let four_kt = 4 * 1.380649e-23 * v(tk)
set four_kt = $&four_kt

ac lin 1 10k 10k
let r_rppd = mag(v(r))
let r_nmos = mag(v(n))
let r_pmos = mag(v(p))
set r_rppd = $&r_rppd
set r_nmos = $&r_nmos
set r_pmos = $&r_pmos

* thermal floor at 10 kHz, where no device carries current for flicker noise
noise v(r) IR lin 1 10k 10k
setplot noise1
let rppd_ratio = onoise_spectrum^2 / ($four_kt * $r_rppd)
set rppd_ratio = $&rppd_ratio
noise v(n) IN lin 1 10k 10k
setplot noise2
let nmos_ratio = onoise_spectrum^2 / ($four_kt * $r_nmos)
set nmos_ratio = $&nmos_ratio
noise v(p) IP lin 1 10k 10k
setplot noise3
let pmos_ratio = onoise_spectrum^2 / ($four_kt * $r_pmos)
set pmos_ratio = $&pmos_ratio

let rppd_kohm = $r_rppd / 1000
let nmos_on_kohm = $r_nmos / 1000
let pmos_on_kohm = $r_pmos / 1000
echo "rppd_kohm = $&rppd_kohm"
echo "rppd_ratio = $rppd_ratio"
echo "nmos_on_kohm = $&nmos_on_kohm"
echo "nmos_ratio = $nmos_ratio"
echo "pmos_on_kohm = $&pmos_on_kohm"
echo "pmos_ratio = $pmos_ratio"
.endc
.end
