* ==========================================================================
* dac_core.spice  binary-weighted unit sinks, reference units, RS and RS2
* ==========================================================================

.subckt dac_core VSS VBN NREF D0 D1 D2 D3 D4 D5 D6 VREFB VSOFT VREFB2 VSOFT2

* --------------------------------------------------------------------------
* Unit sinks
* --------------------------------------------------------------------------
* Units are 10u x 10u. At W/L = 1 and 0.8 uA a unit runs at gm/ID 12.7 at
* ss_cold, so 100 um2 of gate gives sigma(I)/I of 0.9%. It runs at gm/ID
* 10 at 125 C, where its current is within 2% of saturation above 0.19 V.

* bit 0, 1 unit
XU0_1    D0    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u

* bit 1, 2 units
XU1_1    D1    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU1_2    D1    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u

* bit 2, 4 units
XU2_1    D2    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU2_2    D2    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU2_3    D2    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU2_4    D2    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u

* bit 3, 8 units
XU3_1    D3    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU3_2    D3    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU3_3    D3    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU3_4    D3    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU3_5    D3    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU3_6    D3    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU3_7    D3    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU3_8    D3    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u

* bit 4, 16 units
XU4_1    D4    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU4_2    D4    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU4_3    D4    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU4_4    D4    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU4_5    D4    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU4_6    D4    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU4_7    D4    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU4_8    D4    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU4_9    D4    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU4_10   D4    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU4_11   D4    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU4_12   D4    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU4_13   D4    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU4_14   D4    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU4_15   D4    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU4_16   D4    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u

* bit 5, 32 units
XU5_1    D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_2    D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_3    D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_4    D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_5    D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_6    D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_7    D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_8    D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_9    D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_10   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_11   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_12   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_13   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_14   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_15   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_16   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_17   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_18   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_19   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_20   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_21   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_22   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_23   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_24   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_25   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_26   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_27   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_28   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_29   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_30   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_31   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU5_32   D5    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u

* bit 6, 64 units
XU6_1    D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_2    D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_3    D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_4    D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_5    D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_6    D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_7    D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_8    D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_9    D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_10   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_11   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_12   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_13   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_14   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_15   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_16   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_17   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_18   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_19   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_20   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_21   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_22   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_23   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_24   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_25   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_26   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_27   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_28   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_29   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_30   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_31   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_32   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_33   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_34   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_35   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_36   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_37   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_38   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_39   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_40   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_41   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_42   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_43   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_44   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_45   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_46   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_47   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_48   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_49   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_50   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_51   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_52   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_53   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_54   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_55   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_56   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_57   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_58   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_59   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_60   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_61   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_62   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_63   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XU6_64   D6    VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u

* --------------------------------------------------------------------------
* Reference units
* --------------------------------------------------------------------------
* IDAC (3.2 uA) is forced into these four and VBN follows from them
XUR1     NREF  VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUR2     NREF  VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUR3     NREF  VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUR4     NREF  VBN  VSS  VSS  sg13_hv_nmos w=10u l=10u

* --------------------------------------------------------------------------
* Dummies
* --------------------------------------------------------------------------
* spare sites of the 13 x 11 array (three at each corner) and its ring of 52
XUD1     VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD2     VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD3     VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD4     VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD5     VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD6     VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD7     VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD8     VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD9     VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD10    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD11    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD12    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD13    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD14    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD15    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD16    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD17    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD18    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD19    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD20    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD21    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD22    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD23    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD24    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD25    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD26    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD27    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD28    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD29    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD30    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD31    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD32    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD33    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD34    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD35    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD36    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD37    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD38    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD39    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD40    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD41    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD42    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD43    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD44    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD45    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD46    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD47    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD48    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD49    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD50    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD51    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD52    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD53    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD54    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD55    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD56    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD57    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD58    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD59    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD60    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD61    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD62    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD63    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u
XUD64    VSS   VSS  VSS  VSS  sg13_hv_nmos w=10u l=10u

* --------------------------------------------------------------------------
* RS and RS2
* --------------------------------------------------------------------------
* Four segments of 2.55 kohm each, with an end dummy on each side of the
* row. RS is 2% over 10 kohm because I0 settles 2% under 0.8 uA at tt (the
* units work at a lower VDS than the reference units), which centres the
* step on 8 mV. RS2 is drawn the same and interleaved with RS, so the second
* channel steps as the first.
XRS1     VREFB  rs1    VSS  rppd w=2u l=19.46u
XRS2     rs1    rs2    VSS  rppd w=2u l=19.46u
XRS3     rs2    rs3    VSS  rppd w=2u l=19.46u
XRS4     rs3    VSOFT  VSS  rppd w=2u l=19.46u
XRS2_1   VREFB2 rs2_1  VSS  rppd w=2u l=19.46u
XRS2_2   rs2_1  rs2_2  VSS  rppd w=2u l=19.46u
XRS2_3   rs2_2  rs2_3  VSS  rppd w=2u l=19.46u
XRS2_4   rs2_3  VSOFT2 VSS  rppd w=2u l=19.46u
XRSD1    VSS    VSS    VSS  rppd w=2u l=19.46u
XRSD2    VSS    VSS    VSS  rppd w=2u l=19.46u

.ends dac_core
