* ==========================================================================
* level_shifter.spice  VDDD to VDDA latch with hold to zero
* ==========================================================================

.subckt level_shifter VDDA VDDD VSS IN HOLD OUT OUTB

* input complement on VDDD
XMPI INB   IN    VDDD VDDD sg13_hv_pmos w=4u   l=0.45u $ VSG only 1.08 V at ss_cold
XMNI INB   IN    VSS  VSS  sg13_hv_nmos w=1u   l=0.45u

* hold complement
XMPH HOLDB HOLD  VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u $ HOLD is static
XMNH HOLDB HOLD  VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u

* pull-down stacks, input device at the bottom for its full VGS
XMN1 SET   IN    VSS  VSS  sg13_hv_nmos w=8u   l=0.45u $ overpowers latch PMOS
XMG1 NODEA HOLDB SET  VSS  sg13_hv_nmos w=8u   l=0.45u $ opens set side in hold
XMN2 RST   INB   VSS  VSS  sg13_hv_nmos w=8u   l=0.45u $ same as set side
XMG2 NODEB HOLDB RST  VSS  sg13_hv_nmos w=8u   l=0.45u $ same as set side

* hold forces NODEB low, so OUT low and OUTB high
XMF  NODEB HOLD  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u

* cross-coupled loads, flip down to VDDD = 0.9 V at ss_cold
XMP1 NODEA NODEB VDDA VDDA sg13_hv_pmos w=0.5u l=1u
XMP2 NODEB NODEA VDDA VDDA sg13_hv_pmos w=0.5u l=1u

* output inverters for 50 fF
XMPO OUT   NODEA VDDA VDDA sg13_hv_pmos w=3u   l=0.45u
XMNO OUT   NODEA VSS  VSS  sg13_hv_nmos w=1.5u l=0.45u
XMPB OUTB  NODEB VDDA VDDA sg13_hv_pmos w=3u   l=0.45u
XMNB OUTB  NODEB VSS  VSS  sg13_hv_nmos w=1.5u l=0.45u

.ends level_shifter
