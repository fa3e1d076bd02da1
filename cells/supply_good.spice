* ==========================================================================
* supply_good.spice  supply monitor holding the analog controls
* ==========================================================================

.subckt supply_good VDDA VDDD VSS HOLD SGOOD_D

* ---------------------------------------------------------------------------
* VDDA sense
* ---------------------------------------------------------------------------

* HOLD releases when VDDA exceeds the VSG of the diode plus the VGS at which
* XMS sinks the mirror copy of the diode current. Both devices run near
* their zero-temperature-coefficient density, so the threshold follows
* process more than temperature. The MOS and rppd corners spread it by
* 0.49 V, so it is centred at 2.67 V in the 2.4 to 2.9 V window, which
* leaves 2.5 mV at ff_cold_wcs and 2.8 mV at ss_cold_bcs (design notes,
* section 41).

* PMOS diode, 0.61 uA at the threshold at tt
XMD1  P P VDDA VDDA sg13_hv_pmos w=1u l=73u           $ near ZTC density, length sets the centre
XMD2  P P VDDA VDDA sg13_hv_pmos w=1u l=73u
XMD3  P P VDDA VDDA sg13_hv_pmos w=1u l=73u
XMD4  P P VDDA VDDA sg13_hv_pmos w=1u l=73u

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
XMS   X P VSS VSS sg13_hv_nmos w=2u l=78u             $ near ZTC at 0.3 uA, 2u wide for 0.6 mV of VT mismatch

* half of the diode current
XMM1  X    P VDDA VDDA sg13_hv_pmos w=1u l=73u
XMM2  X    P VDDA VDDA sg13_hv_pmos w=1u l=73u

* ---------------------------------------------------------------------------
* VDDD sense
* ---------------------------------------------------------------------------

XMDL  DN P VDDA VDDA sg13_hv_pmos w=1u l=80u          $ 0.14 uA load
XMV   DN VDDD VSS VSS sg13_hv_nmos w=1u l=20u          $ trips near 0.9 V at tt

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------

* GOOD = NOR(X, DN). X and DN sit at VDDA while VDDA is low, and the
* weak PMOS keep GOOD low, so HOLD follows VDDA from 0.2 to 0.75 V.
XMO1  NOR1 X  VDDA VDDA sg13_hv_pmos w=1u l=2u
XMO2  GOOD DN NOR1 VDDA sg13_hv_pmos w=1u l=2u
XMO3  GOOD X  VSS  VSS  sg13_hv_nmos w=2u l=0.45u
XMO4  GOOD DN VSS  VSS  sg13_hv_nmos w=2u l=0.45u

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

.ends supply_good
