* ==========================================================================
* divra_channel.spice  Divra analog channel with its level shifters
* ==========================================================================

.include divider.spice
.include vref_buffer.spice
.include bias.spice
.include dac_core.spice
.include dac_switch.spice
.include dac_select.spice
.include level_shifter.spice
.include pgood_comp.spice
.include supply_good.spice

.subckt divra_channel VDDA VDDD VSS VBG IREF C0 C1 C2 C3 C4 C5 C6 SINK_EN_D RUN_D RELEASE_D
+ VSOFT PGOOD SGOOD_D RUN2_D SELECT1_D SELECT2_D RELEASE2_D VSOFT2 PGOOD2

* ----------------------------------------------------------------------------
* Reference and buffer
* ----------------------------------------------------------------------------
XDIV   VBG VREF VPG VPGL VSS                          divider
XBUF   VDDA VSS VREF VREFB VREFB IBUF RUN             vref_buffer

* ----------------------------------------------------------------------------
* Bias and current-sink DAC
* ----------------------------------------------------------------------------
XBIAS  VDDA VSS IREF NREF VBN VBC VBP IBUF ICMP ICMP2 RUN RUN2 SINK_EN
+      bias
XCORE  VSS VBN NREF D0 D1 D2 D3 D4 D5 D6 VREFB VSOFT VREFB2 VSOFT2
+      dac_core
XSW    VDDA VSS VBC VBP D0 D1 D2 D3 D4 D5 D6 B0 B1 B2 B3 B4 B5 B6
+      B0_N B1_N B2_N B3_N B4_N B5_N B6_N SINK_EN SUM
+      dac_switch
XSEL   VDDA VSS SUM VSOFT VSOFT2 VREFB VREFB2 SELECT1 SELECT2 RELEASE RELEASE2 RUN2
+      dac_select

* ----------------------------------------------------------------------------
* Power good and supply good
* ----------------------------------------------------------------------------
XCMP   VDDA VSS VSOFT VPG VPGL ICMP RUN PGOOD         pgood_comp
XCMP2  VDDA VSS VSOFT2 VPG VPGL ICMP2 RUN2 PGOOD2     pgood_comp
XSG    VDDA VDDD VSS HOLD SGOOD_D                     supply_good

* ----------------------------------------------------------------------------
* Level shifters, VDDD to VDDA
* ----------------------------------------------------------------------------
XLS0   VDDA VDDD VSS C0        HOLD B0      B0_N      level_shifter
XLS1   VDDA VDDD VSS C1        HOLD B1      B1_N      level_shifter
XLS2   VDDA VDDD VSS C2        HOLD B2      B2_N      level_shifter
XLS3   VDDA VDDD VSS C3        HOLD B3      B3_N      level_shifter
XLS4   VDDA VDDD VSS C4        HOLD B4      B4_N      level_shifter
XLS5   VDDA VDDD VSS C5        HOLD B5      B5_N      level_shifter
XLS6   VDDA VDDD VSS C6        HOLD B6      B6_N      level_shifter
XLS7   VDDA VDDD VSS SINK_EN_D HOLD SINK_EN SINK_EN_N level_shifter
XLS8   VDDA VDDD VSS RUN_D     HOLD RUN     RUN_N     level_shifter
XLS9   VDDA VDDD VSS RELEASE_D HOLD RELEASE RELEASE_N level_shifter
XLS10  VDDA VDDD VSS RUN2_D    HOLD RUN2    RUN2_N    level_shifter
XLS11  VDDA VDDD VSS SELECT1_D HOLD SELECT1 SELECT1_N level_shifter
XLS12  VDDA VDDD VSS SELECT2_D HOLD SELECT2 SELECT2_N level_shifter
XLS13  VDDA VDDD VSS RELEASE2_D HOLD RELEASE2 RELEASE2_N level_shifter

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Lengths come from a 250 um square core with the shifters and bias at one
* edge, at about 0.2 fF/um of Metal2 or Metal3 over field. VBN and the bit
* lines D0 to D6 are drawn in dac_core and come with its extraction. VSOFT
* and VREFB keep their loads for the routing outside the core, and VSOFT2,
* VREFB2 and SUM get the same.
XWVBC    VBC    VSS cparasitic c=80f
XWVSOFT  VSOFT  VSS cparasitic c=100f
XWVREFB  VREFB  VSS cparasitic c=100f
XWVSOFT2 VSOFT2 VSS cparasitic c=100f
XWVREFB2 VREFB2 VSS cparasitic c=100f
XWSUM    SUM    VSS cparasitic c=100f

.ends divra_channel
