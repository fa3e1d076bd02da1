# Divra soft-start reference, datasheet

Divra ramps a regulator reference, VSOFT, from near 0 V to 0.8 V in 100 steps of 8 mV and then holds it on the reference. It is built on IHP SG13G2 with 3.3 V MOS, rppd resistors and MIM capacitors, and needs no pin or capacitor outside the IP. A buffer drives VREFB at VREF = 0.8 V, and VSOFT hangs from VREFB through RS (10.2 kohm). A 7-bit current-sink DAC draws CODE x I0 (I0 = 0.8 uA) from VSOFT, so VSOFT = VREFB - RS x CODE x I0. The sequencer loads CODE = 100, counts down one code a step and, one clock after CODE reaches 0, turns the sink off. No current then flows in RS, and VSOFT equals VREFB with no handover spur.

## 1. Function and pins

The IP runs from a 3.0 to 3.6 V analog supply and a 1.08 to 1.32 V logic supply over -40 to 125 C. It takes its reference from a 1.2 V bandgap voltage and a 3.2 uA bias current, and its timing from a 400 kHz clock. A supply-good cell holds every analog control in its safe state until both supplies are up. PGOOD rises once VSOFT passes 0.64 V, and DONE rises once the ramp has ended.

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

## 2. Operating sequence

EN and the supply-good signal SGOOD_D each pass two synchronising flops, and the sequencer leaves OFF on the clock edge after both are through. EN low returns every state to OFF in the same way, while RST_N low or SGOOD_D low does so at once. The states and the controls that they drive are listed below.

| State | Entered | Length | RUN | RELEASE | SINK_EN | CODE | DONE |
|---|---|---|---|---|---|---|---|
| OFF | reset, EN low or SGOOD_D low | | 0 | 0 | 0 | 0 | 0 |
| START | EN and SGOOD_D high | one clock | 1 | 0 | 1 | 100 | 0 |
| RAMP | end of START | 100 steps of 2^DIV clocks, then one clock | 1 | 1 | 1 | 100 to 0 | 0 |
| DONE | one clock after CODE = 0 | until EN falls | 1 | 1 | 0 | 0 | 1 |

RUN powers the bias copies, the buffer and the comparator. While RELEASE is low an NMOS clamps VSOFT to VSS. The DAC already sinks the current of CODE = 100 during START, so when RELEASE rises and the clamp opens over about 0.3 us, VSOFT goes to the level of CODE = 100, about 0.11 V at tt. With DIV = 0 the ramp lasts 100 clocks (250 us), and DIV = 1, 2 and 3 give 500 us, 1 ms and 2 ms.

Each bit that is off is steered to a node DUMP, which a follower holds at VSOFT, so every unit keeps its current through the ramp and a bit that is steered back moves no charge into VSOFT. A 12 pF filter capacitor at VSOFT forms a 0.15 us pole with RS. A loss of either supply raises HOLD, which forces every level shifter output to 0 and clamps VSOFT, and resets the sequencer, so a full ramp follows once the supplies are good again.

PGOOD compares VSOFT with VPG (32/60 of VBG, 0.64 V). Once PGOOD is high the reference moves to VPGL (31/60 of VBG), which gives about 20 mV of hysteresis.

## 3. Electrical characteristics

### 3.1 Conditions

Every row is judged by `signoff run signoff/divra.toml` at the three corners below, with the load of section 1.

| Corner | MOS | VDDA | VDDD | Temperature | rppd and cap_cmim |
|---|---|---|---|---|---|
| tt | typical | 3.3 V | 1.2 V | 27 C | typical |
| ss_cold | slow | 3.0 V | 1.08 V | -40 C | wcs |
| ff_hot | fast | 3.6 V | 1.32 V | 125 C | bcs |

### 3.2 Characteristics

The table holds every row of the locked specification and the project's own rows of signoff/divra.toml. Unless the run column says otherwise, a figure comes from the CI run of commit 5428dee (`.ci/run`, which runs `make test`), whose README table gives each row's worst figure and the corner where it fell. That figure stands under its corner, and the other corners of such a row are left blank, to be filled from the final CI run. Rows marked with 20 seeds are the worst of 20 fixed-seed mismatch runs at each corner. "Extracted core" means the DAC core's extracted layout (capacitance only) with every other block as its schematic. The noise figures come from `signoff sim signoff/divra.toml noise --corner CORNER --samples 0`, one run for each corner, on the same circuit.

| Parameter (row) | Limit | tt | ss_cold | ff_hot | Simulated | Run |
|---|---|---|---|---|---|---|
| Final VSOFT, 20 seeds (final_vsoft) | 790 to 810 mV | | | 797.5 mV | extracted core | CI 5428dee |
| Smallest step above 0.4 V, 20 seeds (step_min) | at least 4 mV | | | 6.705 mV | extracted core | CI 5428dee |
| Largest step above 0.4 V, 20 seeds (step_max) | at most 12 mV | | 9.793 mV | | extracted core | CI 5428dee |
| VSOFT at the first code, 20 seeds (first_code) | at most 300 mV | | | 145.2 mV | extracted core | CI 5428dee |
| Rising PGOOD trip, 20 seeds (pgood_rise) | 628 to 652 mV | 642.7 mV | | | schematic | CI 5428dee |
| Step error 1 us after each clock edge (settling) | at most 1 mV | | | 0.1543 mV | extracted core | CI 5428dee |
| Overshoot at the end of the ramp (overshoot) | at most 2 mV | | | 0.3514 mV | extracted core | CI 5428dee |
| Rejection of 400 kHz VDDA ripple after the ramp (psrr) | at least 20 dB | | | 63.21 dB | extracted core | CI 5428dee |
| Quiescent current after the ramp (iq) | at most 80 uA | 42.18 uA | not judged | not judged | extracted core | CI 5428dee |
| Whole ramp, 100 steps of one clock (ramp_typical) | 247.5 to 252.5 us | 250.1 us | not judged | not judged | extracted core | CI 5428dee |
| VSOFT at the end of the whole ramp (ramp_landing) | 790 to 810 mV | | | 799.7 mV | extracted core | CI 5428dee |
| Buffer phase margin, CODE = 0 and 100 (phase_margin) | at least 50 deg | | | 73.25 deg | extracted core | CI 5428dee |
| VSOFT at the first code after power-up (startup_sink) | at most 300 mV | | | 147.6 mV | extracted core | CI 5428dee |
| VSOFT after the ramp, after power-up (startup_final) | 790 to 810 mV | | | 799.7 mV | extracted core | CI 5428dee |
| Model against transistors (model_agreement) | at most 2 mV | to be filled | to be filled | to be filled | model | to be filled |
| Sequencer testbench failures (logic_failures) | 0 | to be filled | not judged | not judged | logic | to be filled |
| Unknown outputs after reset (logic_unknown) | 0 | to be filled | not judged | not judged | logic | to be filled |
| Routing and antenna violations (flow_violations) | 0 | to be filled | not judged | not judged | flow | to be filled |
| Worst slack, slow corner, 5% derate (flow_slack_slow) | at least 0 ns | to be filled | not judged | not judged | flow | to be filled |
| Worst slack, fast corner, 5% derate (flow_slack_fast) | at least 0 ns | to be filled | not judged | not judged | flow | to be filled |
| Monotonic ramps of the model, stretch (monotonic_yield) | at least 99% | to be filled | to be filled | to be filled | model | to be filled |
| Integrated VSOFT noise, 1 Hz to 1 MHz, stretch (noise) | at most 100 uV | 157.0 uV | 152.7 uV | 159.1 uV | extracted core | noise runs |
| VBN helper phase margin (helper_phase_margin) | at least 50 deg | | 66.82 deg | | extracted core | CI 5428dee |
| DAC compliance (dac_compliance) | at most 400 mV | | | 261.3 mV | extracted core | CI 5428dee |
| Buffer unity-gain frequency (buffer_bandwidth) | at least 5 MHz | | | 8.625 MHz | extracted core | CI 5428dee |
| Glitch within 1 us of each edge, START to DONE (glitch) | at most 8 mV | | | 5.882 mV | extracted core | CI 5428dee |
| Undershoot after the last step (undershoot) | at most 2 mV | | | 0.519 mV | extracted core | CI 5428dee |
| Rising edges of PGOOD in one ramp (pgood_rises) | exactly 1 | 1 | | | extracted core | CI 5428dee |
| VSOFT at PGOOD's rise in the ramp (pgood_in_ramp) | 628 to 652 mV | 646.2 mV | | | extracted core | CI 5428dee |
| Rise of VSOFT within a clock of a VDDA dip (dip_rise) | at most 12 mV | 0 mV | | | extracted core | CI 5428dee |
| Clocks from RELEASE to DONE after a dip (dip_restart) | exactly 101 | 101 | | | extracted core | CI 5428dee |
| VSOFT after the ramp that follows a dip (dip_final) | 790 to 810 mV | | | 799.7 mV | extracted core | CI 5428dee |

Every row with a figure is met, except the noise stretch row, which gates nothing (section 6). The drawn core's own configuration, signoff/dac_core.toml, passed DRC with zero errors and LVS in the same CI run, and its largest step was 8.636 mV at ss_cold against at most 12 mV.

The noise rows are the worse of two states, the DONE state and CODE = 50. Each is integrated from the output noise density of .noise, because ngspice has no periodic noise analysis. Its two parts are listed below.

| State | tt | ss_cold | ff_hot |
|---|---|---|---|
| DONE | 40.1 uV | 32.9 uV | 51.1 uV |
| CODE = 50 | 157.0 uV | 152.7 uV | 159.1 uV |

## 4. Typical curves

Every curve is written by `make plots` (measure/curves.py) from the bench runs that it keeps in build/plots, and each title names the bench and corner. The runs were made on this revision, whose cells differ from those of commit 5428dee in one comment only.

VSOFT from power-up at the three corners is shown below, from the ramp bench with the extracted core (`signoff sim signoff/divra.toml ramp --corner tt,ss_cold,ff_hot --samples 0`). The right panel shows the last steps and the landing.

![VSOFT against time, ramp bench at tt, ss_cold and ff_hot](ramp_corners.png)

The steps below are VSOFT(CODE - 1) - VSOFT(CODE) for every code, the band being the lowest and highest of 9 mismatch samples at tt (steps bench, extracted core, `--corner tt --samples 9`). The limits of 4 and 12 mV apply where VSOFT is above 0.4 V (shaded). Near CODE = 100 the unit sinks are in triode, so the first steps are smaller.

![Step size against code, steps bench at tt](steps_tt.png)

PGOOD against its input on a 1 mV/us ramp up and down is shown below (pgood bench at tt, schematic). It rises at 641.0 mV and falls at 618.3 mV.

![PGOOD hysteresis, pgood bench at tt](pgood_tt.png)

The buffer's loop gain with RS, the DAC and the load, broken by Tian's probe, is shown below at CODE = 0 and CODE = 100 (stability bench at tt, extracted core).

![Buffer loop gain and phase, stability bench at tt](stability_tt.png)

The output noise density of VSOFT in the DONE state and at CODE = 50 is shown below (noise bench at tt, extracted core).

![VSOFT noise density, noise bench at tt](noise_tt.png)

The drawn DAC core is shown below, as `make layout-png` draws it from build/layout/dac_core.gds.

![The drawn DAC core](dac_core_layout.png)

## 5. Current consumption

The supply current is the sum of the currents into VDDA, VDDD, IREF and VBG. In OFF it is that of the divider, the IREF input and supply_good, about 9 uA at tt. During the ramp the DAC's 127 units carry their full current, steered either to VSOFT or to DUMP, and the DUMP follower and the VBN helper are on. After the ramp the sink, the follower and the helper are off. The means below come from the ramp bench runs of section 4, over the RAMP state and over the last 10 us of each run.

| Corner | In the ramp | After the ramp |
|---|---|---|
| tt | 173 uA | 42.2 uA |
| ss_cold | 171 uA | 41.6 uA |
| ff_hot | 176 uA | 42.8 uA |

The quiescent current row (iq) is judged at tt only, against 80 uA. The current averaged over each clock period is shown below. The sequencer's switching current at each clock edge lasts a few ns and is averaged out.

![Supply current, ramp bench at tt, ss_cold and ff_hot](current_corners.png)

## 6. What was not verified

The following was not verified. Each item that leaves a binding row open stands in signoff/pending with its reason.

- The Python channel model is not built, so the model's agreement with the transistors and the monotonic yield of its Monte Carlo ramps have no figure, and the planted fault that must move a figure of the model does not exist yet.
- The sequencer has no self-checking testbench, no reset test in Icarus and no OpenROAD flow run, so its logic rows and slack rows are open, and the planted logic fault does not exist yet. Every whole-IP bench runs with DIV = 0, so the ramps of 500 us to 2 ms have not been simulated.
- The noise stretch row is missed at CODE = 50 (152.7 to 159.1 uV against 100 uV), while the DONE state stays at 51.1 uV or less. Most of it is the thermal and flicker noise of the bias path that feeds the four reference units (the IREF copy, the PMOS mirror and the 50 kohm lead-lag resistor at NREF), which the DAC copies to the code's units at CODE/4, so about 180 nV/sqrt(Hz) reaches VSOFT up to the 1.1 MHz pole of RS with the VSOFT capacitance. It has not been reduced.
- Noise is estimated from .noise at two static states, because ngspice has no periodic noise analysis and its devices are silent in transient. Noise folded by the clocked steering and by the sequencer's edges is not included. The testbench's VBG and IREF are noiseless apart from their 100 ohm and 10 Mohm source resistances, so the noise of the bandgap and of the current reference adds to these figures. The thermal noise of the kit's rppd and of NMOS and PMOS on switches was checked against 4kTR by benches/blocks/noise_check.sp at tt (`make noise-check`), at ss_cold and ff_hot, and at the four crossings of design notes section 33, with ratios of 1.000 to 1.013.
- At ss_cold the noise bench's DONE state finds its operating point only through ngspice's transient fallback. The same state wired as in the psrr bench converges and gives the same integrated noise.
- The whole IP was run only at tt, ss_cold and ff_hot. The block benches were run once at four crossings (design notes, section 33), but ff at -40 C and 3.0 V and typical MOS with each passive extreme were not run, nor was any whole-IP bench at a crossing.
- supply_good releases HOLD at 2.32 V (ff_hot_low) and 2.29 V (ff_cold_wcs), below the architecture's 2.4 V. A detector that stacks two MOS thresholds spreads 0.51 V over the kit's corners, more than the 0.5 V window.
- Divra Architecture, section 5.2, budgets the buffer offset with A_VT for the pair, but the kit draws A_VT for each device, so its 5.0 mV row is optimistic. The buffer measured 3.5 to 3.9 mV at three sigma over 20 seeds.
- The DAC core is extracted with capacitance only, by signoff's extractor alone. Wire resistance inside the core is not simulated, and the 2.0 pF that the extraction gives VBN to VSS has not been confirmed by a second extractor.
- Rows without seeds (settling, overshoot, glitch, psrr, stability) were judged without mismatch. The glitch at ff_hot was also run over four mismatch seeds outside CI (5.5 to 6.2 mV).
- In 11 of the 20 steps seeds at ss_cold and 2 at tt, the steps bench's operating point converges only through the transient fallback. The bench reads nothing before every block is enabled, but the node that fails was not found.
- The pgood bench holds the divider, bias and comparator without the DAC core, and the steps bench leaves the comparator out, so PGOOD's trip under mismatch is judged without the rest of the channel.
