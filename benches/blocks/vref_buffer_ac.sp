vref_buffer_ac loop gain and supply rejection of the VREF buffer
* ==========================================================================
* vref_buffer_ac.sp  buffer loop gain, phase margin and PSRR
* ==========================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/vref_buffer.spice

.param vdd=3.3

* --------------------------------------------------------------------------
* Supplies and bench sources
* --------------------------------------------------------------------------
VDD    vdd_src  0        dc {vdd} ac 0
RDD    vdd_src  vdda     0.5
IBUF   ibuf     0        3.2u
VREF   vref_src 0        0.8
RREF   vref_src inp      67k
CREF   inp      0        3.7p

* --------------------------------------------------------------------------
* Buffer with Tian's probe between OUT and FB, RS and VSOFT load
* --------------------------------------------------------------------------
XDUT   vdda 0 inp fb out ibuf vdda vref_buffer
VTIAN  fb       out      dc 0 ac 0
ITIAN  0        out      dc 0 ac 0

XRS    out      vsoft    0        rppd     w=2u    l=77u
XCL    vsoft    0        cap_cmim w=36.5u l=36.5u
ILOAD  vsoft    0        dc 0

.control
set num_threads=1
option reltol=1e-4 method=gear

* Each load needs a voltage-injection run and a current-injection run.
* The plots are named ac1 to ac4 in the expressions, because ngspice
* does not expand a variable inside a plot-qualified vector name.

* --------------------------------------------------------------------------
* Loop gain, no load
* --------------------------------------------------------------------------
alter @iload[dc] = 0
alter @vtian[acmag] = 1
alter @itian[acmag] = 0
ac dec 40 1 1g
let tv = -v(out)/v(fb)
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 40 1 1g
let ib = -i(vtian)
let ti = (1 - ib)/ib
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = abs(loop)
let pdeg = cph(loop)*180/pi
meas ac ugf when mag=1 fall=1
meas ac pugf find pdeg at=ugf
meas ac gdc find mag at=1
let pm0 = 180 + pugf
let gbw0 = ugf/1e6
let gain0 = db(gdc)

* --------------------------------------------------------------------------
* Loop gain, 80 uA load
* --------------------------------------------------------------------------
alter @iload[dc] = 80u
alter @vtian[acmag] = 1
alter @itian[acmag] = 0
ac dec 40 1 1g
let tv = -v(out)/v(fb)
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 40 1 1g
let ib = -i(vtian)
let ti = (1 - ib)/ib
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let mag = abs(loop)
let pdeg = cph(loop)*180/pi
meas ac ugf when mag=1 fall=1
meas ac pugf find pdeg at=ugf
meas ac gdc find mag at=1
let pm80 = 180 + pugf
let gbw80 = ugf/1e6
let gain80 = db(gdc)

* --------------------------------------------------------------------------
* VDDA ripple to VSOFT, unity gain, no load
* --------------------------------------------------------------------------
alter @iload[dc] = 0
alter @itian[acmag] = 0
alter @vdd[acmag] = 1
ac dec 40 1k 10meg
let rejection = -db(v(vsoft)/v(vdda))
meas ac psrr find rejection at=400k

let gbw = min(ac2.gbw0, ac4.gbw80)
let gain = min(ac2.gain0, ac4.gain80)
echo "pm0_deg = $&ac2.pm0"
echo "pm80_deg = $&ac4.pm80"
echo "gbw0_mhz = $&ac2.gbw0"
echo "gbw80_mhz = $&ac4.gbw80"
echo "gbw_mhz = $&gbw"
echo "dc_gain_db = $&gain"
echo "psrr_db = $&psrr"
.endc
.end
