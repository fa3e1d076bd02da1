* ==========================================================================
* bias.spice  DAC bias mirror, VBN helper and VBC replica
* ==========================================================================

.subckt bias VDDA VSS IREF NREF VBN VBC VBP IBUF ICMP ICMP2 RUN RUN2 SINK_EN

* SINK_EN complement
XIS1  SINK_N SINK_EN VDDA VDDA sg13_hv_pmos w=1u   l=0.5u
XIS2  SINK_N SINK_EN VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u

* --------------------------------------------------------------------------
* NMOS reference, 3.2 uA from IREF
* --------------------------------------------------------------------------
* Self-cascode: both gates sit on IREF and the wide cascode holds the
* 2u/8u units at their VDSAT (0.3 to 0.37 V), so IREF stays near 1 V and
* every copy sees the same VDS. Units of 16 um2 at gm/ID near 5 match to
* about 1% each.
XMR1  NR     IREF    VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMR2  NR     IREF    VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMRC1 IREF   IREF    NR   VSS  sg13_hv_nmos w=32u  l=1u   ng=4
XMRC2 IREF   IREF    NR   VSS  sg13_hv_nmos w=32u  l=1u   ng=4

* IBUF, 3.2 uA while RUN is high
XMB1  NB     IREF    VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMB2  NB     IREF    VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMBC1 NBC    IREF    NB   VSS  sg13_hv_nmos w=32u  l=1u   ng=4
XMBC2 NBC    IREF    NB   VSS  sg13_hv_nmos w=32u  l=1u   ng=4
XMBS  IBUF   RUN     NBC  VSS  sg13_hv_nmos w=2u   l=0.5u

* ICMP, 1.6 uA while RUN is high
XMP1  NP     IREF    VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMPC1 NPC    IREF    NP   VSS  sg13_hv_nmos w=32u  l=1u   ng=4
XMPS  ICMP   RUN     NPC  VSS  sg13_hv_nmos w=2u   l=0.5u

* ICMP2, 1.6 uA while RUN2 is high. RUN2 rises with RUN at START and falls
* only in OFF, so this switch never moves IREF while VSOFT regulates.
XMQ1  NQ     IREF    VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMQC1 NQC    IREF    NQ   VSS  sg13_hv_nmos w=32u  l=1u   ng=4
XMQS  ICMP2  RUN2    NQC  VSS  sg13_hv_nmos w=2u   l=0.5u

* PMOS mirror feed, 1.6 uA while RUN is high. Nothing on the IREF line
* switches with SINK_EN: a copy switched off at the end of the ramp kicked
* IREF by 60 mV through its cascode and upset IBUF and the buffer.
XMF1  NF     IREF    VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMFC1 NFC    IREF    NF   VSS  sg13_hv_nmos w=32u  l=1u   ng=4
XMFS  VBP    RUN     NFC  VSS  sg13_hv_nmos w=2u   l=0.5u

* --------------------------------------------------------------------------
* PMOS mirror, 0.8 uA units
* --------------------------------------------------------------------------
* self-cascode diode, its gate VBP also sets the DUMP follower in dac_switch
XQD1  PQ     VBP     VDDA VDDA sg13_hv_pmos w=2u   l=8u
XQD2  PQ     VBP     VDDA VDDA sg13_hv_pmos w=2u   l=8u
XQDC1 VBP    VBP     PQ   VDDA sg13_hv_pmos w=20u  l=1u   ng=2
XQDC2 VBP    VBP     PQ   VDDA sg13_hv_pmos w=20u  l=1u   ng=2

* mirror off
XQPU  VBP    RUN     VDDA VDDA sg13_hv_pmos w=1u   l=0.5u

* IDAC, 3.2 uA into the reference units
XQI1  PI     VBP     VDDA VDDA sg13_hv_pmos w=2u   l=8u
XQI2  PI     VBP     VDDA VDDA sg13_hv_pmos w=2u   l=8u
XQI3  PI     VBP     VDDA VDDA sg13_hv_pmos w=2u   l=8u
XQI4  PI     VBP     VDDA VDDA sg13_hv_pmos w=2u   l=8u
XQIC1 PIS    VBP     PI   VDDA sg13_hv_pmos w=20u  l=1u   ng=2
XQIC2 PIS    VBP     PI   VDDA sg13_hv_pmos w=20u  l=1u   ng=2
XQIC3 PIS    VBP     PI   VDDA sg13_hv_pmos w=20u  l=1u   ng=2
XQIC4 PIS    VBP     PI   VDDA sg13_hv_pmos w=20u  l=1u   ng=2
XQIS  NREF   SINK_N  PIS  VDDA sg13_hv_pmos w=4u   l=0.5u

* replica feeds, 0.8 uA into G and 2.4 uA into VBC
XQS1  PS     VBP     VDDA VDDA sg13_hv_pmos w=2u   l=8u
XQSC1 GS     VBP     PS   VDDA sg13_hv_pmos w=20u  l=1u   ng=2
XQSS  G      SINK_N  GS   VDDA sg13_hv_pmos w=2u   l=0.5u
XQV1  PV     VBP     VDDA VDDA sg13_hv_pmos w=2u   l=8u
XQV2  PV     VBP     VDDA VDDA sg13_hv_pmos w=2u   l=8u
XQV3  PV     VBP     VDDA VDDA sg13_hv_pmos w=2u   l=8u
XQVC1 VS     VBP     PV   VDDA sg13_hv_pmos w=20u  l=1u   ng=2
XQVC2 VS     VBP     PV   VDDA sg13_hv_pmos w=20u  l=1u   ng=2
XQVC3 VS     VBP     PV   VDDA sg13_hv_pmos w=20u  l=1u   ng=2
XQVS  VBC    SINK_N  VS   VDDA sg13_hv_pmos w=4u   l=0.5u

* helper bias line, 1.6 uA while RUN is high
XQH1  PH     VBP     VDDA VDDA sg13_hv_pmos w=2u   l=8u
XQH2  PH     VBP     VDDA VDDA sg13_hv_pmos w=2u   l=8u
XQHC1 HB     VBP     PH   VDDA sg13_hv_pmos w=20u  l=1u   ng=2
XMHB  HB     HB      VSS  VSS  sg13_hv_nmos w=2u   l=8u

* --------------------------------------------------------------------------
* VBN helper
* --------------------------------------------------------------------------
* The follower is wide enough to stay near weak inversion, where its source
* conductance approaches ID/UT: 0.6 mS from 23 uA even at 125 C.
XMHF  VDDA   NREF    VBN  VSS  sg13_hv_nmos w=300u l=0.5u ng=30

* follower bias, 14 x 1.6 uA from its own line, so that switching it off
* leaves IREF alone
XMH1  NH     HB      VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMH2  NH     HB      VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMH3  NH     HB      VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMH4  NH     HB      VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMH5  NH     HB      VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMH6  NH     HB      VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMH7  NH     HB      VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMH8  NH     HB      VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMH9  NH     HB      VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMH10 NH     HB      VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMH11 NH     HB      VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMH12 NH     HB      VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMH13 NH     HB      VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMH14 NH     HB      VSS  VSS  sg13_hv_nmos w=2u   l=8u
XMHS  VBN    SINK_EN NH   VSS  sg13_hv_nmos w=8u   l=0.5u

* Loop compensation. The loop runs from NREF through the follower and the
* 35 pF of VBN back through the reference units, with its second pole at
* VBN near 3 MHz, and has no margin without RZ and CC. RZ (50 kohm) puts a
* zero on that pole and CC (1.5 pF) keeps the DC gain that sets IDAC in the
* reference units. A plain 4 pF capacitor gives the same margin but takes
* twice as long to charge from IDAC, so START would need two clocks.
XRZ   NZ     NREF    VSS       rppd     w=1u    l=190u
XCC   NZ     VSS               cap_cmim w=31.6u l=31.6u

* off
XMVP  VBN    SINK_N  VSS  VSS  sg13_hv_nmos w=2u   l=0.5u
XMNP  NREF   SINK_N  VSS  VSS  sg13_hv_nmos w=1u   l=0.5u

* --------------------------------------------------------------------------
* VBC from a replica of the unit and its cascode
* --------------------------------------------------------------------------
* Two replica units under a wide self-cascode (MCS) carry 1.6 uA each,
* twice I0, so their drain X sits at the VDSAT of a unit at 2 I0, which
* is above that of a DAC unit. MCR is a DAC cascode at twice the DAC's
* density, so VBC puts every unit drain 10 to 25 mV above X (0.17 V at
* ss_cold, 0.26 V at ff_hot).
XMCS  G      G       X    VSS  sg13_hv_nmos w=80u  l=0.5u ng=8
XUR1  X      G       VSS  VSS  sg13_hv_nmos w=10u  l=10u
XUR2  X      G       VSS  VSS  sg13_hv_nmos w=10u  l=10u
XMCR  VBC    VBC     X    VSS  sg13_hv_nmos w=3u   l=0.5u
XMVC  VBC    SINK_N  VSS  VSS  sg13_hv_nmos w=1u   l=0.5u

.ends bias
