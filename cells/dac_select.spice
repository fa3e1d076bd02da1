* ==========================================================================
* dac_select.spice  output select, RS2 switch, clamps and filters
* ==========================================================================

.subckt dac_select VDDA VSS SUM VSOFT VSOFT2 VREFB VREFB2 SELECT1 SELECT2
+ RELEASE RELEASE2 RUN2

* --------------------------------------------------------------------------
* Select pair
* --------------------------------------------------------------------------
* 12u/0.45u is about 120 ohm at 80 uA, so the select switch and the RS2
* switch drop less than 20 mV together at every corner.
XMS1  SUM    GATE1     VSOFT  VSS  sg13_hv_nmos w=12u  l=0.45u ng=2
XMS2  SUM    GATE2     VSOFT2 VSS  sg13_hv_nmos w=12u  l=0.45u ng=2

* Each gate closes in about 0.2 us but opens over about 2 us. XMS1 opens in
* DONE while VSOFT regulates, and its 50 to 70 fC of channel charge, let out
* that slowly, flows back through RS rather than landing on CF. A dummy on
* the level shifter's other output did not cancel it, because that output
* leads by about 2 ns. Once the gate is below about 1 V the switch is off,
* and XGS snaps the rest of the way down, so that it is fully off before
* SELECT even where the slow fall is slowest (ss at 125 C).
XGI1  GATE1_N SELECT1  VDDA   VDDA sg13_hv_pmos w=1u   l=0.5u
XGI2  GATE1_N SELECT1  VSS    VSS  sg13_hv_nmos w=0.5u l=0.5u
XGU1  GATE1  GATE1_N   VDDA   VDDA sg13_hv_pmos w=2u   l=0.5u
XGD1  GATE1  GATE1_N   VSS    VSS  sg13_hv_nmos w=0.3u l=40u    $ slow fall
XGC1  GATE1  VSS                   cap_cmim w=36u  l=36u        $ 1.9 pF
XGL1  LOW1   GATE1     VDDA   VDDA sg13_hv_pmos w=0.3u l=2u     $ trips near 1 V
XGL2  LOW1   GATE1     VSS    VSS  sg13_hv_nmos w=2u   l=0.5u
XGS1  GATE1  LOW1      SNAP1  VSS  sg13_hv_nmos w=1u   l=0.5u
XGS2  SNAP1  GATE1_N   VSS    VSS  sg13_hv_nmos w=1u   l=0.5u

XGI3  GATE2_N SELECT2  VDDA   VDDA sg13_hv_pmos w=1u   l=0.5u
XGI4  GATE2_N SELECT2  VSS    VSS  sg13_hv_nmos w=0.5u l=0.5u
XGU2  GATE2  GATE2_N   VDDA   VDDA sg13_hv_pmos w=2u   l=0.5u
XGD2  GATE2  GATE2_N   VSS    VSS  sg13_hv_nmos w=0.3u l=40u
XGC2  GATE2  VSS                   cap_cmim w=36u  l=36u
XGL3  LOW2   GATE2     VDDA   VDDA sg13_hv_pmos w=0.3u l=2u
XGL4  LOW2   GATE2     VSS    VSS  sg13_hv_nmos w=2u   l=0.5u
XGS3  GATE2  LOW2      SNAP2  VSS  sg13_hv_nmos w=1u   l=0.5u
XGS4  SNAP2  GATE2_N   VSS    VSS  sg13_hv_nmos w=1u   l=0.5u

* --------------------------------------------------------------------------
* RS2 switch
* --------------------------------------------------------------------------
* At VREFB its source stays at 0.8 V, so its resistance is a fixed part of
* RS2 rather than one that moves with VSOFT2. It is sized at ss and 125 C,
* where it drops most.
XRSW  VREFB2 RUN2      VREFB  VSS  sg13_hv_nmos w=80u  l=0.5u ng=8

* --------------------------------------------------------------------------
* VSOFT clamp and filter
* --------------------------------------------------------------------------
* The clamp closes at once but opens over about 0.3 us. Released in a few
* ns, VSOFT outran the VBN helper and the buffer and overshot by 7 mV at
* ff_hot.
XIR1  HOLD   RELEASE   VDDA   VDDA sg13_hv_pmos w=1u   l=0.5u
XIR2  HOLD   RELEASE   VSS    VSS  sg13_hv_nmos w=0.3u l=8u
XHC   VSS    HOLD      VSS    VSS  sg13_hv_nmos w=14u  l=14u

* on while RELEASE is low, 80 uA from RS at about 8 mV, so the race between
* the buffer and the DAC at START barely moves VSOFT
XMCL  VSOFT  HOLD      VSS    VSS  sg13_hv_nmos w=16u  l=0.5u ng=2

* CF, 12 pF, makes a 0.15 us pole with RS. It spreads what charge the
* switches still move over six times the 2 pF load, and a step still
* settles to 0.1 mV in 1 us at ss_cold.
XCF   VSOFT  VSS                   cap_cmim w=90u  l=90u

* --------------------------------------------------------------------------
* VSOFT2 clamp and filter
* --------------------------------------------------------------------------
* 1.5 times the first clamp, because RS2 feeds it 78 uA from the first
* START to RELEASE2
XIR3  HOLD2  RELEASE2  VDDA   VDDA sg13_hv_pmos w=1u   l=0.5u
XIR4  HOLD2  RELEASE2  VSS    VSS  sg13_hv_nmos w=0.3u l=8u
XHC2  VSS    HOLD2     VSS    VSS  sg13_hv_nmos w=14u  l=14u
XMCL2 VSOFT2 HOLD2     VSS    VSS  sg13_hv_nmos w=24u  l=0.5u ng=3
XCF2  VSOFT2 VSS                   cap_cmim w=90u  l=90u

.ends dac_select
