# Divra soft-start reference, datasheet

Divra ramps a regulator reference, VSOFT, from near 0 V to 0.8 V in 100 steps of 8 mV and then holds it on the reference. It is built on IHP SG13G2 with 3.3 V MOS, rppd resistors and MIM capacitors, and needs no pin or capacitor outside the IP. A buffer drives VREFB at VREF = 0.8 V, and VSOFT hangs from VREFB through RS (10.2 kohm). A 7-bit current-sink DAC draws CODE x I0 (I0 = 0.8 uA) from VSOFT, so VSOFT = VREFB - RS x CODE x I0. The sequencer loads CODE = 100, counts down one code a step and, one clock after CODE reaches 0, turns the sink off. No current then flows in RS, and VSOFT equals VREFB with no handover spur. With the pin SEQ high the same DAC then ramps a second output, VSOFT2, through RS2 for a regulator that starts after the first.

## 1. Function and pins

The IP runs from a 3.0 to 3.6 V analog supply and a 1.08 to 1.32 V logic supply over -40 to 125 C. It takes its reference from a 1.2 V bandgap voltage and a 3.2 uA bias current, and its timing from a 400 kHz clock. A supply-good cell holds every analog control in its safe state until both supplies are up: it releases once VDDA is above a threshold of 2.40 to 2.90 V and VDDD above 0.77 to 0.98 V. These trips, and a hysteresis of 101 to 155 mV, are read on a 3.3 V/ms ramp of VDDA (block bench at seven corner crossings, design notes, sections 33 and 41). On a slower ramp the sense lags less, so the hysteresis is below 100 mV and the lowest release is slightly below 2.40 V. With mismatch, CI holds its release at most 2.95 V and its hold at least 2.1 V over 20 seeds at each of the three corners of section 3. PGOOD rises once VSOFT passes 0.64 V, and DONE rises once the ramp has ended. PGOOD2 and DONE2 do the same for VSOFT2.

The pins are listed below, with the source and load that every testbench uses.

| Pin | Direction | Level | Function | Testbench source or load |
|---|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply | {vdd} behind 0.5 ohm |
| VDDD | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs | {vddd} behind 0.5 ohm |
| VSS | ground | 0 V | common ground | |
| VBG | input | 1.2 V | bandgap voltage, divided to VREF, VPG and VPGL | 1.2 V behind 100 ohm, following VDDA at power-up |
| IREF | input | 3.2 uA into the pin | bias reference | 10 Mohm output resistance |
| CLK | input | VDDD | 400 kHz clock | 5 ns edges behind 1 kohm |
| RST_N | input | VDDD | asynchronous reset, active low | 5 ns edges |
| EN | input | VDDD | high starts the ramp, low returns to OFF | 5 ns edges |
| DIV0, DIV1 | input | VDDD | static, one step every 2^DIV clocks | DC |
| VSOFT | output | 0 to 0.8 V | soft-start reference | 2 pF cap_cmim |
| PGOOD | output | VDDA | high once VSOFT has passed 0.64 V | 10 fF |
| DONE | output | VDDD | high once the ramp has ended | 10 fF |
| SEQ | input | VDDD | static, high runs the second ramp after the first | DC |
| VSOFT2 | output | 0 to 0.8 V | second soft-start reference | 2 pF cap_cmim |
| PGOOD2 | output | VDDA | high once VSOFT2 has passed 0.64 V | 10 fF |
| DONE2 | output | VDDD | high once the second ramp has ended | 10 fF |

## 2. Operating sequence

EN and the supply-good signal SGOOD_D each pass two synchronising flops, and the sequencer leaves OFF on the clock edge after both are through. DIV and SEQ are sampled on that edge. EN low returns every state to OFF in the same way, while RST_N low or SGOOD_D low does so at once, and OFF clamps both outputs. The states and the controls that they drive are listed below, where seq is the sampled SEQ.

| State | Entered | Length | RUN | RUN2 | RELEASE | RELEASE2 | SELECT1 | SELECT2 | SINK_EN | CODE | DONE | DONE2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| OFF | reset, EN low or SGOOD_D low | | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| START | EN and SGOOD_D high | one clock | 1 | seq | 0 | 0 | 1 | 0 | 1 | 100 | 0 | 0 |
| RAMP | end of START | 100 steps of 2^DIV clocks, then one clock | 1 | seq | 1 | 0 | 1 | 0 | 1 | 100 to 0 | 0 | 0 |
| DONE | one clock after CODE = 0 | until EN falls, one clock with SEQ high | 1 | seq | 1 | 0 | not seq | 0 | 0 | 0 | 1 | 0 |
| PARK | end of DONE, SEQ high | one clock | 1 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 1 | 0 |
| SELECT | end of PARK | one clock | 1 | 1 | 1 | 0 | 0 | 1 | 0 | 0 | 1 | 0 |
| START2 | end of SELECT | one clock | 1 | 1 | 1 | 0 | 0 | 1 | 1 | 100 | 1 | 0 |
| RAMP2 | end of START2 | as RAMP | 1 | 1 | 1 | 1 | 0 | 1 | 1 | 100 to 0 | 1 | 0 |
| DONE2 | one clock after CODE = 0 | until EN falls | 1 | 1 | 1 | 1 | 0 | 1 | 0 | 0 | 1 | 1 |

RUN powers the bias copies, the buffer and the comparator. While RELEASE is low an NMOS clamps VSOFT to VSS. The DAC already sinks the current of CODE = 100 during START, so when RELEASE rises and the clamp opens over about 0.3 us, VSOFT goes to the level of CODE = 100, about 0.11 V at tt. With DIV = 0 the ramp lasts 100 clocks (250 us), and DIV = 1, 2 and 3 give 500 us, 1 ms and 2 ms.

Each bit that is off is steered to a node DUMP, which a follower holds at VSOFT, so every unit keeps its current through the ramp and a bit that is steered back moves no charge into VSOFT. A 12 pF filter capacitor at VSOFT forms a 0.15 us pole with RS. A loss of either supply raises HOLD, which forces every level shifter output to 0 and clamps VSOFT, and resets the sequencer, so a full ramp follows once the supplies are good again.

PGOOD compares VSOFT with VPG (32/60 of VBG, 0.64 V). Once PGOOD is high the reference moves to VPGL (31/60 of VBG), which gives about 20 mV of hysteresis.

The units, cascodes and steering are shared by both channels. The bits that are on feed a summing node, which a select pair connects to VSOFT (SELECT1) or to VSOFT2 (SELECT2), and the DUMP follower holds DUMP at that node. The select gates close in about 0.2 us and open over about 2 us (benches/blocks/dac_select.sp, design notes, section 48), so that the channel charge of the VSOFT switch leaves through RS rather than onto the regulating VSOFT, and the PARK clock lets that edge end before SELECT2 closes. RS2 hangs from VREFB through a switch on RUN2, which closes at the first START while VSOFT is still clamped, so RS2 feeds the second clamp (VSOFT2 at 4.0 to 6.7 mV in the CI run of 4cd07d3) through the first ramp, and START2 adds no load step to VREFB. With SEQ low that switch stays open, no current flows in the second channel, and SELECT1 stays closed in DONE as in a single channel. RUN2 also powers the second comparator's bias copy ICMP2, and it changes only at START and in OFF.

## 3. Electrical characteristics

### 3.1 Conditions

Every row is judged by `signoff run signoff/divra.toml` at the three corners below, with the load of section 1.

| Corner | MOS | VDDA | VDDD | Temperature | rppd and cap_cmim |
|---|---|---|---|---|---|
| tt | typical | 3.3 V | 1.2 V | 27 C | typical |
| ss_cold | slow | 3.0 V | 1.08 V | -40 C | wcs |
| ff_hot | fast | 3.6 V | 1.32 V | 125 C | bcs |

### 3.2 Characteristics

The table holds every row of the locked specification, the project's own rows of signoff/divra.toml and the locked row of each drawn block's own configuration, with the worst figure of each row at each corner. Every figure comes from the CI run of commit 4cd07d3 (`.ci/run`, which runs `make test`, on a clean clone with an empty HOME, on 8 cores, in 3122 s), read from the spec/values.csv of each configuration under build/signoff. Rows marked with 20 seeds are the worst of 20 fixed-seed mismatch runs at each corner. The Simulated column names the drawn blocks that each bench holds, each simulated as its extracted layout (capacitance only), with every other block as its schematic. The model rows come from the channel model fitted to a run of the same circuit at each corner. The logic and flow rows are judged once ("not judged" at the other corners), as are the iq and ramp_typical rows, which the specification sets at tt, and the monotonic row, which judges three seeded model runs at tt.

| Parameter (row) | Limit | tt | ss_cold | ff_hot | Simulated | Run |
|---|---|---|---|---|---|---|
| Final VSOFT, 20 seeds (final_vsoft) | 790 to 810 mV | 796.2 mV | 796.4 mV | 796 mV | extracted core, divider, buffer | CI 4cd07d3 |
| Smallest step above 0.4 V, 20 seeds (step_min) | at least 4 mV | 6.619 mV | 6.953 mV | 6.36 mV | extracted core, divider, buffer | CI 4cd07d3 |
| Largest step above 0.4 V, 20 seeds (step_max) | at most 12 mV | 8.993 mV | 9.788 mV | 8.22 mV | extracted core, divider, buffer | CI 4cd07d3 |
| VSOFT at the first code, 20 seeds (first_code) | at most 300 mV | 121.4 mV | 100.6 mV | 152.1 mV | extracted core, divider, buffer | CI 4cd07d3 |
| Rising PGOOD trip, 20 seeds (pgood_rise) | 628 to 652 mV | 645.1 mV | 644.9 mV | 645.1 mV | extracted divider, comparator | CI 4cd07d3 |
| Step error 1 us after each clock edge (settling) | at most 1 mV | 0.3043 mV | 0.2543 mV | 0.1835 mV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| Overshoot at the end of the ramp (overshoot) | at most 2 mV | 0.4379 mV | 0.272 mV | 0.7471 mV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| Rejection of 400 kHz VDDA ripple after the ramp (psrr) | at least 20 dB | 58.47 dB | 57.86 dB | 58.14 dB | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| Quiescent current after the ramp (iq) | at most 80 uA | 45.33 uA | not judged | not judged | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| Whole ramp, 100 steps of one clock (ramp_typical) | 247.5 to 252.5 us | 250.1 us | not judged | not judged | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| VSOFT at the end of the whole ramp (ramp_landing) | 790 to 810 mV | 799.7 mV | 799.8 mV | 799.7 mV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| Buffer phase margin, CODE = 0 and 100 (phase_margin) | at least 50 deg | 71.58 deg | 72.71 deg | 69.8 deg | extracted core, divider, buffer | CI 4cd07d3 |
| VSOFT at the first code after power-up (startup_sink) | at most 300 mV | 121.4 mV | 99.12 mV | 154.8 mV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| VSOFT after the ramp, after power-up (startup_final) | 790 to 810 mV | 799.7 mV | 799.8 mV | 799.7 mV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| Model against transistors, every code above 0.4 V (model_agreement) | at most 2 mV | 0.0546 mV | 0.0494 mV | 0.0662 mV | model of extracted core, divider, buffer | CI 4cd07d3 |
| Sequencer testbench failures (logic_failures) | 0 | 0 | not judged | not judged | RTL in Icarus | CI 4cd07d3 |
| Unknown outputs after reset (logic_unknown) | 0 | 0 | not judged | not judged | RTL in Icarus | CI 4cd07d3 |
| DRC, antenna and unrouted nets of the sequencer (flow_violations) | 0 | 0 | not judged | not judged | stock OpenROAD flow | CI 4cd07d3 |
| Worst slack, slow corner, 5% derate (flow_slack_slow) | at least 0 ns | 0.2905 ns | not judged | not judged | stock OpenROAD flow | CI 4cd07d3 |
| Worst slack, fast corner, 5% derate (flow_slack_fast) | at least 0 ns | 0.1227 ns | not judged | not judged | stock OpenROAD flow | CI 4cd07d3 |
| Monotonic ramps of the model, 3 seeded runs of 1000 ramps, stretch (monotonic_yield) | at least 99 % | 100 % | not judged | not judged | model of extracted core, divider, buffer | CI 4cd07d3 |
| Integrated VSOFT noise, 1 Hz to 1 MHz, stretch (noise) | at most 100 uV | 156.7 uV | 152.5 uV | 158.8 uV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| VBN helper phase margin (helper_phase_margin) | at least 50 deg | 71.21 deg | 66.82 deg | 68.36 deg | extracted core, divider, buffer | CI 4cd07d3 |
| DAC compliance, 20 seeds (dac_compliance) | at most 400 mV | 230.9 mV | 208.6 mV | 273.8 mV | extracted core, divider, buffer | CI 4cd07d3 |
| Buffer unity-gain frequency (buffer_bandwidth) | at least 5 MHz | 9.865 MHz | 11.32 MHz | 8.087 MHz | extracted core, divider, buffer | CI 4cd07d3 |
| Glitch within 1 us of each edge, START to DONE (glitch) | at most 8 mV | 2.312 mV | 1.014 mV | 5.106 mV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| Undershoot after the last step (undershoot) | at most 2 mV | 0.4255 mV | 0.3785 mV | 0.4968 mV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| Rising edges of PGOOD in one ramp (pgood_rises) | exactly 1 | 1 | 1 | 1 | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| VSOFT at PGOOD's rise in the ramp (pgood_in_ramp) | 628 to 652 mV | 647.5 mV | 644.7 mV | 643.3 mV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| Rise of VSOFT in the clock after a 1.5 us dip of VDDA to 2.0 V or VDDD to 0.5 V ends, from its clamped level (dip_rise) | at most 12 mV | 0.004 mV | 0.0029 mV | 0.0054 mV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| Clocks from RELEASE to DONE after a dip (dip_restart) | exactly 101 | 101 | 101 | 101 | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| VSOFT after the ramp that follows a dip (dip_final) | 790 to 810 mV | 799.7 mV | 799.8 mV | 799.7 mV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| VDDA at which HOLD falls, 20 seeds (supply_release) | at most 2.95 V | 2.672 V | 2.735 V | 2.624 V | schematic | CI 4cd07d3 |
| VDDA at which HOLD rises, 20 seeds (supply_hold) | at least 2.1 V | 2.543 V | 2.622 V | 2.466 V | schematic | CI 4cd07d3 |
| Second ramp, RELEASE2 to VSOFT2 within 4 mV of its end (ramp2_time) | 247.5 to 252.5 us | 250.1 us | 250.1 us | 250.1 us | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| VSOFT2 at the end of the sequenced run (ramp2_landing) | 790 to 810 mV | 799.7 mV | 799.8 mV | 799.7 mV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| VSOFT disturbance, first fall of SINK_EN to the end of the run (vsoft_disturbance) | at most 1 mV | 0.4379 mV | 0.3785 mV | 0.7471 mV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| VSOFT2 before START2, read at each clock (vsoft2_before) | at most 10 mV | 5.047 mV | 4.03 mV | 6.657 mV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| VSOFT2 step error 1 us after each code edge (settling2) | at most 1 mV | 0.2002 mV | 0.1124 mV | 0.2421 mV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| VSOFT2 glitch within 1 us of each edge, START2 to DONE2 (glitch2) | at most 8 mV | 4.468 mV | 3.425 mV | 5.81 mV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| VSOFT2 overshoot after its last step (overshoot2) | at most 2 mV | 0.2071 mV | 0.1468 mV | 0.3288 mV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| VSOFT2 undershoot after its last step (undershoot2) | at most 2 mV | 0.4464 mV | 0.3891 mV | 0.5129 mV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| Rising edges of PGOOD2 in the sequenced run (pgood2_rises) | exactly 1 | 1 | 1 | 1 | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| VSOFT2 at PGOOD2's rise (pgood2_in_ramp) | 628 to 652 mV | 647.2 mV | 644.4 mV | 642.8 mV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| Smallest step of the whole-IP ramp above 0.4 V (ramp_step_min) | at least 4 mV | 7.963 mV | 8.533 mV | 7.306 mV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| Largest step of the whole-IP ramp above 0.4 V (ramp_step_max) | at most 12 mV | 8.017 mV | 8.692 mV | 7.58 mV | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| Smallest VSOFT2 step above 0.4 V, 20 seeds (step2_min) | at least 4 mV | 6.631 mV | 6.964 mV | 6.376 mV | extracted core, divider, buffer | CI 4cd07d3 |
| Largest VSOFT2 step above 0.4 V, 20 seeds (step2_max) | at most 12 mV | 9.032 mV | 9.828 mV | 8.261 mV | extracted core, divider, buffer | CI 4cd07d3 |
| VSOFT2 at its first code, 20 seeds (first2_code) | at most 300 mV | 121.1 mV | 100.3 mV | 151.4 mV | extracted core, divider, buffer | CI 4cd07d3 |
| VSOFT2 in DONE2, 20 seeds (final2_vsoft) | 790 to 810 mV | 796.2 mV | 796.4 mV | 796 mV | extracted core, divider, buffer | CI 4cd07d3 |
| Quiescent current after both ramps, SEQ high (iq_seq_high) | at most 80 uA | 45.33 uA | 44.79 uA | 45.92 uA | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| Quiescent current after the ramp, SEQ low, worse supply order (iq_seq_low) | at most 80 uA | 42.12 uA | 41.59 uA | 42.7 uA | extracted core, divider, buffer, comparator | CI 4cd07d3 |
| Buffer phase margin, CODE = 100 with RS2 into its clamp (phase_margin_rs2) | at least 50 deg | 77.11 deg | 77.63 deg | 76.26 deg | extracted core, divider, buffer | CI 4cd07d3 |
| Largest step, drawn core's own configuration (core_step_max) | at most 12 mV | 8.016 mV | 8.636 mV | 7.449 mV | extracted core | CI 4cd07d3 |
| Rising PGOOD trip, 20 seeds, divider's own configuration (divider_pgood_rise) | 628 to 652 mV | 642.5 mV | 642 mV | 642.2 mV | extracted divider | CI 4cd07d3 |
| Buffer phase margin, buffer's own configuration (buffer_phase_margin) | at least 50 deg | 71.59 deg | 72.72 deg | 69.81 deg | extracted buffer | CI 4cd07d3 |
| Rising PGOOD trip, 20 seeds, comparator's own configuration (comparator_pgood_rise) | 628 to 652 mV | 645.3 mV | 645.3 mV | 645.4 mV | extracted comparator | CI 4cd07d3 |

Every row is met, except the noise stretch row, which gates nothing (section 7). All five configurations ended in SIGNOFF PASS in that run and caught their planted faults, as the README lists them.

The noise rows are the worse of two states, the DONE state and CODE = 50. Each is integrated from the output noise density of .noise, because ngspice has no periodic noise analysis. Its two parts, as the noise bench printed them in the same CI run, are listed below.

| State | tt | ss_cold | ff_hot |
|---|---|---|---|
| DONE | 40.1 uV | 32.8 uV | 51.0 uV |
| CODE = 50 | 156.7 uV | 152.5 uV | 158.8 uV |

With SEQ high, VSOFT2 is held by its clamp from START to START2, and the vsoft2_before row reads it at the end of each of those clocks. As SELECT2 closes onto the clamped output, VSOFT2 shows a spike of a few nanoseconds, whose peak was 9.3 mV at tt, 7.7 mV at ss_cold and 11.1 mV at ff_hot in the same CI run (read from the ramp bench's tables, not a row). The VSOFT disturbance row covers the slow opening of the VSOFT select switch in DONE, START2, the whole second ramp and DONE2. In that run its worst value fell just after RELEASE2 at tt and ff_hot (10.3 and 10.4 us after DONE), where the second clamp opens and the load of RS2 on VREFB falls, and at the DONE edge at ss_cold.

### 3.3 Model Monte Carlo

`make model-sweep` runs the model bench once at each corner without seeds, fits the model to each run, and draws 10,000 ramps of fixed seed 20260 for each corner and DIV setting, with the unit spread taken from the kit's mismatch data. The table below is its output (build/model_sweep.md) from the run on commit 430527e, outside CI. A step is VSOFT(CODE - 1) - VSOFT(CODE); the smallest step of all falls below 0.4 V, where the step limits do not apply.

| Corner | DIV | Hold (us) | Monotonic ramps (%) | Smallest step (mV) | Smallest step above 0.4 V (mV) | Largest step above 0.4 V (mV) | Unit sigma (%) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 2.5 | 100.00 | 1.626 | 6.032 | 9.899 | 0.801 |
| tt | 1 | 5.0 | 100.00 | 1.626 | 6.032 | 9.899 | 0.801 |
| tt | 2 | 10.0 | 100.00 | 1.626 | 6.032 | 9.899 | 0.801 |
| tt | 3 | 20.0 | 100.00 | 1.626 | 6.032 | 9.899 | 0.801 |
| ss_cold | 0 | 2.5 | 100.00 | 1.231 | 6.294 | 10.821 | 0.874 |
| ss_cold | 1 | 5.0 | 100.00 | 1.231 | 6.294 | 10.821 | 0.874 |
| ss_cold | 2 | 10.0 | 100.00 | 1.231 | 6.294 | 10.821 | 0.874 |
| ss_cold | 3 | 20.0 | 100.00 | 1.231 | 6.294 | 10.821 | 0.874 |
| ff_hot | 0 | 2.5 | 100.00 | 2.032 | 5.886 | 8.946 | 0.680 |
| ff_hot | 1 | 5.0 | 100.00 | 2.032 | 5.886 | 8.946 | 0.680 |
| ff_hot | 2 | 10.0 | 100.00 | 2.032 | 5.886 | 8.946 | 0.680 |
| ff_hot | 3 | 20.0 | 100.00 | 2.032 | 5.886 | 8.946 | 0.680 |

Every ramp was monotonic at every corner and DIV setting. DIV sets only how long each code is held, and the model's step settles within the 2.5 us of DIV = 0 (time constant 0.09 to 0.15 us), so the four DIV settings give the same steps.

### 3.4 DIV settings on transistors

`make div-sweep` runs the whole IP at tt with SEQ low for DIV = 1, 2 and 3, three runs side by side with the four drawn blocks extracted (benches/div_sweep.sp, which shares the ramp bench's body). The table below is its output (build/div_sweep/div_sweep.md) from the run on commit 66f883a, outside CI. Each step is read settled before the next code edge, counted while VSOFT is above 0.4 V.

| DIV | Expected ramp | Ramp time | Final VSOFT | Smallest step | Largest step | Glitch |
|---|---|---|---|---|---|---|
| 1 | 500 us | 500.107 us | 799.744 mV | 7.963 mV | 8.017 mV | 2.431 mV |
| 2 | 1000 us | 1000.115 us | 799.744 mV | 7.963 mV | 8.017 mV | 2.431 mV |
| 3 | 2000 us | 2000.115 us | 799.744 mV | 7.963 mV | 8.017 mV | 2.431 mV |

Every DIV setting met the limits of the first channel. The steps, the glitch and the final value are the same at every setting, because each code settles within one clock and a longer hold only waits longer at the same value.

## 4. Typical curves

Every curve is drawn by measure/curves.py, the script of `make plots`, from the run folders of the CI run of commit 4cd07d3, and each title names the bench and corner.

VSOFT and VSOFT2 from power-up at the three corners are shown below, from the sequenced ramp bench with the four drawn blocks extracted. VSOFT ramps first, VSOFT2 (dashed) follows after DONE, PARK and SELECT, and the right panel shows the end of the second ramp with VSOFT at rest beside it.

![VSOFT and VSOFT2 against time, ramp bench at tt, ss_cold and ff_hot](ramp_corners.png)

The steps below are VSOFT(CODE - 1) - VSOFT(CODE) for every code, the band being the lowest and highest of the 20 mismatch samples at tt (steps bench, extracted core, divider and buffer). The limits of 4 and 12 mV apply where VSOFT is above 0.4 V (shaded). Near CODE = 100 the unit sinks are in triode, so the first steps are smaller.

![Step size against code, steps bench at tt](steps_tt.png)

PGOOD against its input on a 1 mV/us ramp up and down is shown below (mismatch seed 1 of the pgood bench at tt, extracted divider and comparator). The bench printed a rise at 641.6 mV and a fall at 615.3 mV.

![PGOOD hysteresis, pgood bench at tt](pgood_tt.png)

The buffer's loop gain with RS, the DAC and the load, broken by Tian's probe, is shown below at CODE = 0, at CODE = 100 and at CODE = 100 with RS2 feeding the second clamp (stability bench at tt, extracted core, divider and buffer).

![Buffer loop gain and phase, stability bench at tt](stability_tt.png)

The output noise density of VSOFT in the DONE state and at CODE = 50 is shown below (noise bench at tt, four drawn blocks extracted).

![VSOFT noise density, noise bench at tt](noise_tt.png)

## 5. Layout

Four blocks are drawn from the kit's PCells, each by one KLayout script in layout/, and every bench that holds one of them simulates its extraction (capacitance only). The others (bias, dac_switch, dac_select, level_shifter and supply_good) are schematics. The second channel's RS2 is drawn in the core beside RS, and its comparator is a second instance of the drawn pgood_comp. Each drawn block passed the kit's DRC with zero errors and LVS against its cell in the CI run of commit 4cd07d3, which also gives the areas below.

| Block | Matching | Size | Area |
|---|---|---|---|
| dac_core | 13 by 11 common-centroid array of 10u/10u units, bit 0 at the centre, the other bits in mirrored pairs, 64 dummies, RS and RS2 in four segments each, interleaved A B B A A B B A between two end dummies | 195.5 um by 193.8 um | 37,884 um2 |
| divider | 60 rppd units and 3 inner dummies in a 3 by 21 array with end dummies, folded so that the VREF, VPG and VPGL sections share a centroid, filter capacitor beside it | 105.4 um by 72.6 um | 7,648 um2 |
| vref_buffer | input pair as a common-centroid quad with a ring of dummies, NMOS sinks and PMOS mirror interdigitated, Cc, Miller resistor and output stage beside them | 84.7 um by 116.9 um | 9,905 um2 |
| pgood_comp | input pair as a common-centroid quad with a ring of dummies, NMOS load interdigitated, the ten ICMP mirror units in one row | 142.4 um by 48.7 um | 6,932 um2 |

The four blocks are shown below, as `make layout-png` draws them from build/layout.

![The drawn DAC core](dac_core_layout.png)

![The drawn divider](divider_layout.png)

![The drawn reference buffer](vref_buffer_layout.png)

![The drawn PGOOD comparator](pgood_comp_layout.png)

## 6. Current consumption

The supply current is the sum of the currents into VDDA, VDDD, IREF and VBG. In OFF it is that of the divider, the IREF input and supply_good. During a ramp the DAC's 127 units carry their full current, steered either to the selected output or to DUMP, and the DUMP follower and the VBN helper are on. After the ramp the sink, the follower and the helper are off. With SEQ high the second comparator and its ICMP2 copy stay on as well. With SEQ high the first ramp draws about 80 uA more than the single channel did (173.4 uA at tt in the CI run of 668928a), which is RS2's current into the second clamp. The table gives the mean over the first ramp (RELEASE to DONE) and over the last 10 us of the sequenced ramp bench runs of section 4, after both ramps, and the quiescent current with SEQ low from the startup bench (the worse of its two supply orders), all from the CI run of commit 4cd07d3.

| Corner | In the first ramp | After both ramps, SEQ high | After the ramp, SEQ low |
|---|---|---|---|
| tt | 255.0 uA | 45.33 uA | 42.12 uA |
| ss_cold | 245.8 uA | 44.79 uA | 41.59 uA |
| ff_hot | 264.4 uA | 45.92 uA | 42.70 uA |

The specification's quiescent current row (iq) is judged at tt only, against 80 uA, on the sequenced run, and the project's own rows iq_seq_high and iq_seq_low hold both cases to 80 uA at the three corners. The current averaged over each clock period is shown below. The sequencer's switching current at each clock edge lasts a few ns and is averaged out.

![Supply current, ramp bench at tt, ss_cold and ff_hot](current_corners.png)

## 7. What was not verified

The following was not verified, or was verified only in part. Rows that are still missed stand in signoff/pending with their reasons.

- The noise stretch row is missed at CODE = 50 (152.5 to 158.8 uV against 100 uV), while the DONE state stays at 51.0 uV or less. The four reference units and the bias path that feeds them set it, and the DAC copies their noise to the code's units at CODE/4. Three attempts on the bias cell reached 111.4 uV at best (design notes, section 39), and only more reference units or a filter switched in after START, both changes of the architecture, would reach 100 uV.
- CI takes longer than it may. The CI run of commit 4cd07d3 took 3122 s on 8 cores, against 30 minutes, and 19,783 s of user CPU time, which on a 2-core machine is about 165 minutes against CI's own 120. The whole-IP runs start only after the 60 steps runs and take about 60% of the CPU time (design notes, section 52).
- Noise is estimated from .noise at two static states, because ngspice has no periodic noise analysis and its devices are silent in transient. Noise folded by the clocked steering and by the sequencer's edges is not included. The testbench's VBG and IREF are noiseless apart from their 100 ohm and 10 Mohm source resistances, so the noise of the bandgap and of the current reference adds to these figures. The thermal noise of the kit's rppd and of NMOS and PMOS on switches was checked against 4kTR by `make noise-check` at tt and by the `make crossings` run of design notes, section 33, at the seven crossings, with ratios of 1.000 to 1.013.
- The whole IP was run only at tt, ss_cold and ff_hot. Each block's shortest bench was run once at seven crossings of MOS corner, supply, temperature and passives (design notes, section 33), and no whole-IP bench was run at a crossing.
- supply_good releases HOLD at 2.402 to 2.897 V over the crossings on a 3.3 V/ms ramp of VDDA, inside the architecture's 2.4 to 2.9 V by 2.5 and 2.8 mV (block bench outside CI, design notes, section 41). Two stacked MOS thresholds spread 0.49 V over the kit's corners, so the cell is centred in the window, and 20 mismatch seeds at each end crossing spread it by 1.3 and 1.5 mV (standard deviation). A part at the worst crossing and two standard deviations of mismatch may release a few millivolts outside the window. CI holds supply_good with 20 seeds at the three corners only, against the project's own rows of at most 2.95 V for the release and at least 2.1 V for the hold. The near-threshold dip of design review finding DR-14 was not run again on the present sizes.
- Every whole-IP bench of CI runs with DIV = 0. The ramps of 500 us to 2 ms were run on transistors once, at tt with SEQ low, by `make div-sweep` (section 3.4), and at every DIV in the sequencer's testbench and the model. The second ramp was not run at DIV > 0 on transistors.
- The sequencer is simulated as its RTL, in Icarus and through ngspice's d_cosim in the whole-IP benches. The stock flow places and routes it and reports its slack, but its netlist after the flow is not simulated, its layout is not merged with the analog cells, and the flow's own LVS fails as installed and was not run.
- Four blocks are drawn (dac_core, divider, vref_buffer and pgood_comp). bias, dac_switch, dac_select, level_shifter and supply_good are simulated as their schematics, with estimated wire loads on the nets between blocks. dac_select's two 12 pF filters and its gate capacitors are not drawn.
- The drawn blocks are extracted with capacitance only, by signoff's extractor alone. Wire resistance inside them is not simulated, and the 2.0 pF that the extraction gives the core's VBN to VSS has not been confirmed by a second extractor. The extractor gives each rppd body a net of its own, tied to nothing but about 2.8 fF to VSS and small couplings, so that capacitance does not load the resistors' ends as it would in silicon (design notes, section 47).
- During a VDDA dip, before HOLD rises and clamps it, VSOFT rises by far more than 12 mV, and no row bounds that rise.
- Rows without seeds (settling, overshoot, glitch, psrr, stability, startup and dip) were judged without mismatch. The glitch at ff_hot was also run over four mismatch seeds outside CI (5.5 to 6.2 mV, design review, finding DR-15).
- The steps bench's operating point converges only through ngspice's transient fallback in most seeds at tt and ss_cold (18 of 20 and 20 of 20 in the CI run of 668928a), and the pgood bench starts every run from ngspice's transient operating point (design notes, section 51). The steps bench reads nothing before every block is enabled, and the pgood trip is read about 100 us after RUN rises. In the pgood bench the failing stepping was traced to the comparator's pair dummies on TAIL, which floats while RUN is low (design notes, section 46); in the steps bench the node that fails was not found.
- The second channel is judged with SEQ high by the ramp bench at the three corners without mismatch, and by the steps bench's VSOFT2 case with 20 seeds. The startup and dip benches run with SEQ low, so no supply dip or power-up was run with SEQ high. The sequencer's testbench covers EN, SGOOD_D and RST_N in every state of the second ramp. On the analog side a loss of supply with SEQ high takes the same path as with SEQ low, HOLD forcing every level shifter to 0, but that was not simulated. The channel model, the noise bench and the psrr bench hold the first channel only.
- The select edge of dac_select was run at seven crossings only in its block bench (benches/blocks/dac_select.sp), with at most 0.62 mV of VSOFT deviation (ff_cold_wcs), against 0.17 to 0.37 mV at the three corners (design notes, section 48).
- The pgood bench holds the divider, bias and comparator without the DAC core, and the steps bench leaves the comparator out, so PGOOD's trip under mismatch is judged without the rest of the channel.
- The model's unit spread comes from the kit's mismatch data in a run without seeds and from the seeded run's seven bit errors, not from the 131 units one by one, because the extracted core's units cannot be probed singly.
