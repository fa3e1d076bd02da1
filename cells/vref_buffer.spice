* ==========================================================================
* vref_buffer.spice  two-stage folded-cascode VREF buffer
* ==========================================================================

.subckt vref_buffer VDDA VSS INP FB OUT IBUF RUN

* --------------------------------------------------------------------------
* Bias from IBUF
* --------------------------------------------------------------------------
XMPB   IBUF     IBUF     VDDA     VDDA     sg13_hv_pmos w=4u  l=4u           $ IBUF diode, 3.2 uA
XMPT   tail     IBUF     VDDA     VDDA     sg13_hv_pmos w=8u  l=4u  ng=2     $ tail, 2x IBUF
XMPN   vbnc     IBUF     VDDA     VDDA     sg13_hv_pmos w=2u  l=4u           $ NMOS bias feed, 1.6 uA

* stacked diodes set VBN and the cascode gate VBNC
XMNC   vbnc     vbnc     vbn      VSS      sg13_hv_nmos w=2u  l=1u           $ XMC1-2 density
XMNB   vbn      vbn      VSS      VSS      sg13_hv_nmos w=2u  l=8u           $ sink density

* --------------------------------------------------------------------------
* Input pair and folded cascode
* --------------------------------------------------------------------------
* The pair's wells go to its source, to keep the tail headroom at ss_cold.
XMP1   fold_out INP      tail     tail     sg13_hv_pmos w=80u l=1u  ng=8     $ pair, area and gm for offset
XMP2   fold_ref FB       tail     tail     sg13_hv_pmos w=80u l=1u  ng=8     $ pair, area and gm for offset

XMN1   fold_out vbn      VSS      VSS      sg13_hv_nmos w=8u  l=8u  ng=2     $ sink 4x XMNB, low gm/ID
XMN2   fold_ref vbn      VSS      VSS      sg13_hv_nmos w=8u  l=8u  ng=2     $ sink 4x XMNB, low gm/ID
XMC1   gate_out vbnc     fold_out VSS      sg13_hv_nmos w=4u  l=1u           $ cascode, Cc return
XMC2   casc_ref vbnc     fold_ref VSS      sg13_hv_nmos w=4u  l=1u           $ cascode

* The load is referenced to VDDA. XRM drops about 0.4 V, which holds
* XMP3-4 in saturation without a separate cascode bias branch.
XMP3   top_out  mirror   VDDA     VDDA     sg13_hv_pmos w=8u  l=4u  ng=2     $ mirror, low gm/ID
XMP4   top_ref  mirror   VDDA     VDDA     sg13_hv_pmos w=8u  l=4u  ng=2     $ mirror, low gm/ID
XMP5   gate_out casc_ref top_out  VDDA     sg13_hv_pmos w=8u  l=1u  ng=2     $ cascode, low VSG
XMP6   mirror   casc_ref top_ref  VDDA     sg13_hv_pmos w=8u  l=1u  ng=2     $ cascode, low VSG
XRM    mirror   casc_ref VSS      rppd     w=0.5u l=225u                     $ 117 kohm self bias

* --------------------------------------------------------------------------
* Output stage and compensation
* --------------------------------------------------------------------------
* With SEQ high XMPO also feeds RS2 into the second clamp, up to 170 uA in
* all. gate_out then still sits 1.1 V above VSS at ss and 125 C, so the
* folded cascode keeps its gain and the stage was not widened.
XMPO   OUT      gate_out VDDA     VDDA     sg13_hv_pmos w=8u  l=1u  ng=2     $ output, 8 to 170 uA
XMNO   OUT      vbn      VSS      VSS      sg13_hv_nmos w=10u l=8u  ng=2     $ sink 5x XMNB, 8 uA

* Cc returns to the cascode source, never to gate_out, which must follow
* VDDA for supply rejection.
XCC    OUT      fold_out cap_cmim w=25u l=25u                                $ Cc 0.94 pF, GBW

* --------------------------------------------------------------------------
* Power-down
* --------------------------------------------------------------------------
XMPI   runb     RUN      VDDA     VDDA     sg13_hv_pmos w=1u  l=0.5u         $ RUN inverter
XMNI   runb     RUN      VSS      VSS      sg13_hv_nmos w=1u  l=0.5u         $ RUN inverter

XMPS1  IBUF     RUN      VDDA     VDDA     sg13_hv_pmos w=1u  l=0.5u         $ bias off
XMPS2  mirror   RUN      VDDA     VDDA     sg13_hv_pmos w=1u  l=0.5u         $ load off
XMPS3  gate_out RUN      VDDA     VDDA     sg13_hv_pmos w=1u  l=0.5u         $ output off
XMNS1  vbn      runb     VSS      VSS      sg13_hv_nmos w=1u  l=0.5u         $ sinks off
XMNS2  vbnc     runb     VSS      VSS      sg13_hv_nmos w=1u  l=0.5u         $ cascodes off
XMNS3  OUT      runb     VSS      VSS      sg13_hv_nmos w=2u  l=0.5u         $ OUT to VSS

.ends vref_buffer
