* ==========================================================================
* divra.spice  Divra soft-start reference, channel and sequencer
* ==========================================================================

.include divra_channel.spice

* The sequencer runs in d_cosim, so the bench supplies the model
* divra_sequencer (d_cosim, simulation "ivlng", the compiled sequencer).
* Bridge delays are set here because XSPICE defaults them to 1 ns. The
* input bridge has no unknown band, because Icarus counts 0 to x and x to 1
* as two rising edges. Its delay is the least that XSPICE takes, because
* with 1 ns an input edge ran Icarus ahead of an analog step that ngspice
* then rejected, and d_cosim reported a time reversal (design notes,
* section 43).
.model divra_to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
+ rise_delay=1p fall_delay=1p
.model divra_to_analog dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ t_rise=1n t_fall=1n input_load=1f

.subckt divra VDDA VDDD VSS VBG IREF CLK RST_N EN DIV0 DIV1 VSOFT PGOOD DONE
+ SEQ VSOFT2 PGOOD2 DONE2

XCHAN  VDDA VDDD VSS VBG IREF C0 C1 C2 C3 C4 C5 C6 SINK_EN_D RUN_D RELEASE_D
+      VSOFT PGOOD SGOOD_D RUN2_D SELECT1_D SELECT2_D RELEASE2_D VSOFT2 PGOOD2
+      divra_channel

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
AIN   [CLK RST_N EN SGOOD_D DIV1 DIV0 SEQ]
+     [CLK_L RST_N_L EN_L SGOOD_L DIV1_L DIV0_L SEQ_L] divra_to_logic
ASEQ  [CLK_L RST_N_L EN_L SGOOD_L DIV1_L DIV0_L SEQ_L]
+     [C6_L C5_L C4_L C3_L C2_L C1_L C0_L SINK_EN_L RUN_L RELEASE_L DONE_L
+      RUN2_L SELECT1_L SELECT2_L RELEASE2_L DONE2_L] divra_sequencer
AOUT  [C6_L C5_L C4_L C3_L C2_L C1_L C0_L SINK_EN_L RUN_L RELEASE_L DONE_L
+      RUN2_L SELECT1_L SELECT2_L RELEASE2_L DONE2_L]
+     [C6 C5 C4 C3 C2 C1 C0 SINK_EN_D RUN_D RELEASE_D DONE
+      RUN2_D SELECT1_D SELECT2_D RELEASE2_D DONE2] divra_to_analog

.ends divra
