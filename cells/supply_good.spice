* ==========================================================================
* supply_good.spice  supply monitor holding the analog controls
* ==========================================================================

.subckt supply_good VDDA VDDD VSS VBG HOLD SGOOD_D

* ---------------------------------------------------------------------------
* VDDA sense
* ---------------------------------------------------------------------------

* HOLD releases when VDDA exceeds the VSG of the diode plus the VGS at which
* XMS sinks the mirror copy of the diode current. Both devices run near
* their zero-temperature-coefficient density, so the threshold follows
* process more than temperature. The rppd corner moves it by about 0.1 V,
* so it is centred near 2.5 V.

* PMOS diode, 0.55 uA at the threshold
XMD1  P P VDDA VDDA sg13_hv_pmos w=1u l=50u           ; near ZTC density
XMD2  P P VDDA VDDA sg13_hv_pmos w=1u l=50u
XMD3  P P VDDA VDDA sg13_hv_pmos w=1u l=50u
XMD4  P P VDDA VDDA sg13_hv_pmos w=1u l=50u

* 2.1 Mohm, 8000 squares, 1.9 Mohm while not good
XR1  P    R1   VSS rppd w=0.5u l=200u
XR2  R1   R2   VSS rppd w=0.5u l=200u
XR3  R2   R3   VSS rppd w=0.5u l=200u
XR4  R3   R4   VSS rppd w=0.5u l=200u
XR5  R4   R5   VSS rppd w=0.5u l=200u
XR6  R5   R6   VSS rppd w=0.5u l=200u
XR7  R6   R7   VSS rppd w=0.5u l=200u
XR8  R7   R8   VSS rppd w=0.5u l=200u
XR9  R8   R9   VSS rppd w=0.5u l=200u
XR10 R9   R10  VSS rppd w=0.5u l=200u
XR11 R10  R11  VSS rppd w=0.5u l=200u
XR12 R11  R12  VSS rppd w=0.5u l=200u
XR13 R12  R13  VSS rppd w=0.5u l=200u
XR14 R13  R14  VSS rppd w=0.5u l=200u
XR15 R14  R15  VSS rppd w=0.5u l=200u
XR16 R15  R16  VSS rppd w=0.5u l=200u
XR17 R16  R17  VSS rppd w=0.5u l=200u
XR18 R17  R18  VSS rppd w=0.5u l=200u
XR19 R18  R19  VSS rppd w=0.5u l=200u
XR20 R19  VSS  VSS rppd w=0.5u l=200u

* Hysteresis: the last two segments are shorted while not good. Opening
* them lowers the diode current, which lowers both falling thresholds. The
* feedback is taken through the slow node P on purpose, because a switched
* load on X made the trips stop the simulator on a too small timestep.
XMRH  R18 HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u

* sense NMOS, VGS = P
XMS   X P VSS VSS sg13_hv_nmos w=1u l=37u             ; near ZTC at 0.3 uA

* half of the diode current
XMM1  X    P VDDA VDDA sg13_hv_pmos w=1u l=50u
XMM2  X    P VDDA VDDA sg13_hv_pmos w=1u l=50u

* ---------------------------------------------------------------------------
* Fine VDDA sense against VBG
* ---------------------------------------------------------------------------

* The coarse detector above spreads 0.46 V over the corners, so HOLD also
* waits until S = 14/30 VDDA passes VBG. GOOD needs both, so the release
* threshold is the higher of the two, near 2.70 V wherever the fine one
* leads. With VBG absent the coarse detector still holds HOLD to 2.29 V.

* 12.5 Mohm, 0.26 uA at 3.3 V
XF30  VDDA F29   VSS rppd w=0.5u l=800u
XF29  F29  F28   VSS rppd w=0.5u l=800u
XF28  F28  F27   VSS rppd w=0.5u l=800u
XF27  F27  F26   VSS rppd w=0.5u l=800u
XF26  F26  F25   VSS rppd w=0.5u l=800u
XF25  F25  F24   VSS rppd w=0.5u l=800u
XF24  F24  F23   VSS rppd w=0.5u l=800u
XF23  F23  F22   VSS rppd w=0.5u l=800u
XF22  F22  F21   VSS rppd w=0.5u l=800u
XF21  F21  F20   VSS rppd w=0.5u l=800u
XF20  F20  F19   VSS rppd w=0.5u l=800u
XF19  F19  F18   VSS rppd w=0.5u l=800u
XF18  F18  F17   VSS rppd w=0.5u l=800u
XF17  F17  F16   VSS rppd w=0.5u l=800u
XF16  F16  F15   VSS rppd w=0.5u l=800u
XF15  F15  S     VSS rppd w=0.5u l=800u
XF14  S    F13   VSS rppd w=0.5u l=800u
XF13  F13  F12   VSS rppd w=0.5u l=800u
XF12  F12  F11   VSS rppd w=0.5u l=800u
XF11  F11  F10   VSS rppd w=0.5u l=800u
XF10  F10  F9    VSS rppd w=0.5u l=800u
XF9   F9   F8    VSS rppd w=0.5u l=800u
XF8   F8   F7    VSS rppd w=0.5u l=800u
XF7   F7   F6    VSS rppd w=0.5u l=800u
XF6   F6   F5    VSS rppd w=0.5u l=800u
XF5   F5   F4    VSS rppd w=0.5u l=800u
XF4   F4   F3    VSS rppd w=0.5u l=800u
XF3   F3   F2    VSS rppd w=0.5u l=800u
XF2   F2   F1    VSS rppd w=0.5u l=800u
XF1   F1   VSS   VSS rppd w=0.5u l=800u

* Hysteresis: the bottom segment is shorted while HOLD is high, so S is
* 13/29 VDDA rising (2.68 V) and 14/30 VDDA falling (2.57 V). CS slows the
* step of S when HOLD switches. Without it, and without the loads on the
* NOR's inner nodes, more mismatch runs stopped on a too small timestep
* at the trips (design notes, section 40).
XMFH  F1   HOLD VSS  VSS  sg13_hv_nmos w=1u l=0.45u
XCS   S    VSS            cap_cmim w=8u l=8u

* comparator, XF high while S is below VBG
XMFT  T    P    VDDA VDDA sg13_hv_pmos w=1u l=50u      ; 0.14 uA tail from P
XMF1  XF   S    T    VDDA sg13_hv_pmos w=4u l=4u
XMF2  FD   VBG  T    VDDA sg13_hv_pmos w=4u l=4u
XMF3  FD   FD   VSS  VSS  sg13_hv_nmos w=2u l=8u
XMF4  XF   FD   VSS  VSS  sg13_hv_nmos w=2u l=8u

* ---------------------------------------------------------------------------
* VDDD sense
* ---------------------------------------------------------------------------

XMDL  DN P VDDA VDDA sg13_hv_pmos w=1u l=80u          ; 0.12 uA load
XMV   DN VDDD VSS VSS sg13_hv_nmos w=1u l=20u          ; trips near 0.85 V

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------

* GOOD = NOR(X, DN, XF). X and DN sit at VDDA while VDDA is low, and the
* weak PMOS keep GOOD low, so HOLD follows VDDA from 0.2 to 0.75 V. XF is
* undefined until the fine tail conducts, and X holds GOOD low meanwhile.
XMO0  NOR0 XF VDDA VDDA sg13_hv_pmos w=1u l=2u
XMO1  NOR1 X  NOR0 VDDA sg13_hv_pmos w=1u l=2u
XMO2  GOOD DN NOR1 VDDA sg13_hv_pmos w=1u l=2u
XMO3  GOOD X  VSS  VSS  sg13_hv_nmos w=2u l=0.45u
XMO4  GOOD DN VSS  VSS  sg13_hv_nmos w=2u l=0.45u
XMO13 GOOD XF VSS  VSS  sg13_hv_nmos w=2u l=0.45u

* HOLD driver for ten level shifters
XMO5  HOLD GOOD VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMO6  HOLD GOOD VSS  VSS  sg13_hv_nmos w=1u l=0.45u

* SGOOD_D = NOR(GOODB, HOLD) on VDDD, so it is low while VDDA is absent and
* whenever HOLD holds the level shifters. Taken from GOOD alone, a dip that
* left GOOD between the two buffers' thresholds raised HOLD and kept
* SGOOD_D high, and the sequencer never restarted.
XMO7  GOODB   GOOD  VDDD VDDD sg13_hv_pmos w=2u l=0.45u
XMO8  GOODB   GOOD  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u
XMO9  NOR2    GOODB VDDD VDDD sg13_hv_pmos w=2u l=0.45u
XMO10 SGOOD_D HOLD  NOR2 VDDD sg13_hv_pmos w=2u l=0.45u
XMO11 SGOOD_D GOODB VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u
XMO12 SGOOD_D HOLD  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u

* estimated wire loads
XWX    X    VSS cparasitic c=5f
XWDN   DN   VSS cparasitic c=5f
XWGOOD GOOD VSS cparasitic c=5f
XWXF   XF   VSS cparasitic c=5f
XWFD   FD   VSS cparasitic c=5f
XWT    T    VSS cparasitic c=5f
XWS    S    VSS cparasitic c=5f
XWN0   NOR0 VSS cparasitic c=5f
XWN1   NOR1 VSS cparasitic c=5f

.ends supply_good
