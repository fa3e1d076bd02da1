* ==========================================================================
* pgood_comp.spice  PGOOD comparator with switched reference
* ==========================================================================

.subckt pgood_comp VDDA VSS INP VPG VPGL ICMP RUN PGOOD

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* ICMP diode, four units of 0.4 uA
XMB1 ICMP ICMP VDDA VDDA sg13_hv_pmos w=2u l=8u      $ mirror unit, gm/ID near 6
XMB2 ICMP ICMP VDDA VDDA sg13_hv_pmos w=2u l=8u
XMB3 ICMP ICMP VDDA VDDA sg13_hv_pmos w=2u l=8u
XMB4 ICMP ICMP VDDA VDDA sg13_hv_pmos w=2u l=8u

* tail, four units for 1.6 uA
XMT1 TAIL ICMP VDDA VDDA sg13_hv_pmos w=2u l=8u
XMT2 TAIL ICMP VDDA VDDA sg13_hv_pmos w=2u l=8u
XMT3 TAIL ICMP VDDA VDDA sg13_hv_pmos w=2u l=8u
XMT4 TAIL ICMP VDDA VDDA sg13_hv_pmos w=2u l=8u

* second-stage load, two units for 0.8 uA
XMS1 STAGE2 ICMP VDDA VDDA sg13_hv_pmos w=2u l=8u
XMS2 STAGE2 ICMP VDDA VDDA sg13_hv_pmos w=2u l=8u

* ---------------------------------------------------------------------------
* Input stage
* ---------------------------------------------------------------------------

* PMOS pair in weak inversion, 64 um2 each for 0.8 mV sigma
XM1 STAGE1 INP  TAIL TAIL sg13_hv_pmos w=16u l=4u ng=2
XM2 MIRROR REF  TAIL TAIL sg13_hv_pmos w=16u l=4u ng=2

* NMOS mirror load, long for low gm and matching
XM3 STAGE1 MIRROR VSS VSS sg13_hv_nmos w=4u l=16u
XM4 MIRROR MIRROR VSS VSS sg13_hv_nmos w=4u l=16u

* ---------------------------------------------------------------------------
* Gain stage and output
* ---------------------------------------------------------------------------

* common source, same density as the load, small gate
XM5 STAGE2 STAGE1 VSS VSS sg13_hv_nmos w=1u l=4u

* inverters to PGOOD, PGB drives the reference switches
XM6 PGB STAGE2 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XM7 PGB STAGE2 VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u
XM8 PGOOD PGB  VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XM9 PGOOD PGB  VSS  VSS  sg13_hv_nmos w=1u l=0.45u

* ---------------------------------------------------------------------------
* Reference selection, VPGL while PGOOD is high
* ---------------------------------------------------------------------------

XSW1 REF PGB   VPG  VSS sg13_hv_nmos w=0.5u l=0.45u  $ small, charge kick
XSW2 REF PGOOD VPGL VSS sg13_hv_nmos w=0.5u l=0.45u

* ---------------------------------------------------------------------------
* Power-down and enable blanking
* ---------------------------------------------------------------------------

* mirrors off while RUN is low
XMR1 ICMP   RUN  VDDA VDDA sg13_hv_pmos w=1u l=0.45u

* BLANK holds STAGE2 low, so PGOOD low, while RUN is low and after enable
* until the first-stage mirror has discharged it. The first stage settles
* after the second and would otherwise pulse PGOOD at enable.
XMR2 STAGE2 BLANK  VSS  VSS  sg13_hv_nmos w=1u l=0.45u
XMR3 BLANK  RUN    VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMR4 BLANK  MIRROR VSS  VSS  sg13_hv_nmos w=1u l=16u   $ quarter of load, 0.2 uA
XMR5 VSS    BLANK  VSS  VSS  sg13_hv_nmos w=5u l=5u    $ blanking capacitor

.ends pgood_comp
