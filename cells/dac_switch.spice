* ==========================================================================
* dac_switch.spice  DAC cascodes, current steering and VSOFT clamp
* ==========================================================================

.subckt dac_switch VDDA VSS VBC D0 D1 D2 D3 D4 D5 D6 B0 B1 B2 B3 B4 B5 B6
+ SINK_EN RELEASE VSOFT

* --------------------------------------------------------------------------
* Control inverters
* --------------------------------------------------------------------------
XIS1  SINK_N SINK_EN VDDA VDDA sg13_hv_pmos w=1u   l=0.5u
XIS2  SINK_N SINK_EN VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u
XIR1  HOLD   RELEASE VDDA VDDA sg13_hv_pmos w=1u   l=0.5u
XIR2  HOLD   RELEASE VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u

* bit complements, sized for their switch gates
XIB0P B0_N   B0      VDDA VDDA sg13_hv_pmos w=1u   l=0.5u
XIB0N B0_N   B0      VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u
XIB1P B1_N   B1      VDDA VDDA sg13_hv_pmos w=1u   l=0.5u
XIB1N B1_N   B1      VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u
XIB2P B2_N   B2      VDDA VDDA sg13_hv_pmos w=1u   l=0.5u
XIB2N B2_N   B2      VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u
XIB3P B3_N   B3      VDDA VDDA sg13_hv_pmos w=1u   l=0.5u
XIB3N B3_N   B3      VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u
XIB4P B4_N   B4      VDDA VDDA sg13_hv_pmos w=2u   l=0.5u
XIB4N B4_N   B4      VSS  VSS  sg13_hv_nmos w=1u   l=0.5u
XIB5P B5_N   B5      VDDA VDDA sg13_hv_pmos w=2u   l=0.5u
XIB5N B5_N   B5      VSS  VSS  sg13_hv_nmos w=1u   l=0.5u
XIB6P B6_N   B6      VDDA VDDA sg13_hv_pmos w=4u   l=0.5u
XIB6N B6_N   B6      VSS  VSS  sg13_hv_nmos w=2u   l=0.5u

* --------------------------------------------------------------------------
* VBC pull-down
* --------------------------------------------------------------------------
XMVBC VBC    SINK_N  VSS  VSS  sg13_hv_nmos w=1u   l=0.5u

* --------------------------------------------------------------------------
* Cascodes, 2u/0.5u for every 0.8 uA
* --------------------------------------------------------------------------
* The same density in every bit, 0.4 uA/um, sets VDSAT near 0.15 V at
* 125 C and lets the replica in the bias hold every unit drain at one VDS.
XMC0  S0     VBC     D0   VSS  sg13_hv_nmos w=2u   l=0.5u
XMC1  S1     VBC     D1   VSS  sg13_hv_nmos w=4u   l=0.5u
XMC2  S2     VBC     D2   VSS  sg13_hv_nmos w=8u   l=0.5u
XMC3  S3     VBC     D3   VSS  sg13_hv_nmos w=16u  l=0.5u ng=2
XMC4  S4     VBC     D4   VSS  sg13_hv_nmos w=32u  l=0.5u ng=4
XMC5  S5     VBC     D5   VSS  sg13_hv_nmos w=64u  l=0.5u ng=8
XMC6  S6     VBC     D6   VSS  sg13_hv_nmos w=128u l=0.5u ng=16

* --------------------------------------------------------------------------
* Steering pairs
* --------------------------------------------------------------------------
* Width scales with the bit current, so every switch drops under 8 mV
* (bit 6, 51.2 uA at VSOFT = 0.8 V). The VDDA side matches it.
XMO0  VSOFT  B0      S0   VSS  sg13_hv_nmos w=0.5u l=0.5u
XMA0  VDDA   B0_N    S0   VSS  sg13_hv_nmos w=0.5u l=0.5u
XMO1  VSOFT  B1      S1   VSS  sg13_hv_nmos w=0.5u l=0.5u
XMA1  VDDA   B1_N    S1   VSS  sg13_hv_nmos w=0.5u l=0.5u
XMO2  VSOFT  B2      S2   VSS  sg13_hv_nmos w=1u   l=0.5u
XMA2  VDDA   B2_N    S2   VSS  sg13_hv_nmos w=1u   l=0.5u
XMO3  VSOFT  B3      S3   VSS  sg13_hv_nmos w=2u   l=0.5u
XMA3  VDDA   B3_N    S3   VSS  sg13_hv_nmos w=2u   l=0.5u
XMO4  VSOFT  B4      S4   VSS  sg13_hv_nmos w=4u   l=0.5u
XMA4  VDDA   B4_N    S4   VSS  sg13_hv_nmos w=4u   l=0.5u
XMO5  VSOFT  B5      S5   VSS  sg13_hv_nmos w=8u   l=0.5u
XMA5  VDDA   B5_N    S5   VSS  sg13_hv_nmos w=8u   l=0.5u
XMO6  VSOFT  B6      S6   VSS  sg13_hv_nmos w=16u  l=0.5u ng=2
XMA6  VDDA   B6_N    S6   VSS  sg13_hv_nmos w=16u  l=0.5u ng=2

* --------------------------------------------------------------------------
* VSOFT clamp
* --------------------------------------------------------------------------
* on while RELEASE is low, 80 uA from RS at about 30 mV
XMCL  VSOFT  HOLD    VSS  VSS  sg13_hv_nmos w=4u   l=0.5u

.ends dac_switch
