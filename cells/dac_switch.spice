* ==========================================================================
* dac_switch.spice  DAC cascodes, current steering and DUMP follower
* ==========================================================================

.subckt dac_switch VDDA VSS VBC VBP D0 D1 D2 D3 D4 D5 D6 B0 B1 B2 B3 B4 B5 B6
+ B0_N B1_N B2_N B3_N B4_N B5_N B6_N SINK_EN SUM

* --------------------------------------------------------------------------
* Control inverters
* --------------------------------------------------------------------------
XIS1  SINK_N SINK_EN VDDA VDDA sg13_hv_pmos w=1u   l=0.5u
XIS2  SINK_N SINK_EN VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u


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
* Steering pairs, to SUM or to DUMP
* --------------------------------------------------------------------------
* SUM reaches VSOFT or VSOFT2 through dac_select. DUMP follows SUM, so a
* cascode drain sits at the same voltage whichever way its bit is steered
* and steering it back moves no charge into the output. The switches are
* small because each one's channel charge reaches the output at every edge.
* Bit 6 drops about 15 mV at 51.2 uA and 0.8 V.
XMO0  SUM    B0      S0   VSS  sg13_hv_nmos w=0.3u l=0.45u
XMA0  DUMP   B0_N    S0   VSS  sg13_hv_nmos w=0.3u l=0.45u
XMO1  SUM    B1      S1   VSS  sg13_hv_nmos w=0.3u l=0.45u
XMA1  DUMP   B1_N    S1   VSS  sg13_hv_nmos w=0.3u l=0.45u
XMO2  SUM    B2      S2   VSS  sg13_hv_nmos w=0.3u l=0.45u
XMA2  DUMP   B2_N    S2   VSS  sg13_hv_nmos w=0.3u l=0.45u
XMO3  SUM    B3      S3   VSS  sg13_hv_nmos w=0.5u l=0.45u
XMA3  DUMP   B3_N    S3   VSS  sg13_hv_nmos w=0.5u l=0.45u
XMO4  SUM    B4      S4   VSS  sg13_hv_nmos w=1u   l=0.45u
XMA4  DUMP   B4_N    S4   VSS  sg13_hv_nmos w=1u   l=0.45u
XMO5  SUM    B5      S5   VSS  sg13_hv_nmos w=2u   l=0.45u
XMA5  DUMP   B5_N    S5   VSS  sg13_hv_nmos w=2u   l=0.45u
XMO6  SUM    B6      S6   VSS  sg13_hv_nmos w=4u   l=0.45u
XMA6  DUMP   B6_N    S6   VSS  sg13_hv_nmos w=4u   l=0.45u

* --------------------------------------------------------------------------
* DUMP follower
* --------------------------------------------------------------------------
* Symmetric OTA with PMOS inputs for SUM down to 0 V, so its output G can
* rise to VDSAT below VDDA, and an NMOS follower that sources the steered
* current (21.6 to 101.6 uA) from VDDA. Tail 1.6 uA from VBP while SINK_EN
* is high, so the follower draws nothing after the ramp.
XFT1  FT     VBP     VDDA VDDA sg13_hv_pmos w=2u   l=8u
XFT2  FT     VBP     VDDA VDDA sg13_hv_pmos w=2u   l=8u
XFTC1 FTC    VBP     FT   VDDA sg13_hv_pmos w=20u  l=1u   ng=2
XFTC2 FTC    VBP     FT   VDDA sg13_hv_pmos w=20u  l=1u   ng=2
XFTS  TAIL   SINK_N  FTC  VDDA sg13_hv_pmos w=2u   l=0.5u

* input pair, DUMP on the inverting side
XF1   FA     DUMP    TAIL VDDA sg13_hv_pmos w=8u   l=2u
XF2   FB     SUM     TAIL VDDA sg13_hv_pmos w=8u   l=2u

* mirrors, unity
XF3   FA     FA      VSS  VSS  sg13_hv_nmos w=2u   l=4u
XF4   FB     FB      VSS  VSS  sg13_hv_nmos w=2u   l=4u
XF5   FC     FA      VSS  VSS  sg13_hv_nmos w=2u   l=4u
XF6   G      FB      VSS  VSS  sg13_hv_nmos w=2u   l=4u
XF7   FC     FC      VDDA VDDA sg13_hv_pmos w=4u   l=4u
XF8   G      FC      VDDA VDDA sg13_hv_pmos w=4u   l=4u

* dominant pole at G, the loop crossing over at 2 to 2.5 MHz with 72 to
* 76 degrees of margin
XFCC  G      VSS               cap_cmim w=18u  l=18u

* follower near weak inversion at 21.6 uA
XFN   VDDA   G       DUMP VSS  sg13_hv_nmos w=40u  l=0.5u ng=4

* off: G and DUMP low, so no cascode drain waits high for the next START.
* Every other node of the follower is pulled to a rail too, because left
* floating between off devices they made the operating point fail gmin and
* source stepping at ss_cold.
XFG   G      SINK_N  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u
XFD   DUMP   SINK_N  VSS  VSS  sg13_hv_nmos w=2u   l=0.5u
XFAO  FA     SINK_N  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u
XFBO  FB     SINK_N  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u
XFTO  TAIL   SINK_N  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u
XFCO  FC     SINK_EN VDDA VDDA sg13_hv_pmos w=1u   l=0.5u
XFTO1 FT     SINK_EN VDDA VDDA sg13_hv_pmos w=1u   l=0.5u
XFTO2 FTC    SINK_EN VDDA VDDA sg13_hv_pmos w=1u   l=0.5u

.ends dac_switch
