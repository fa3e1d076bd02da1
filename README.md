# Divra

Divra is an embedded soft-start reference for a power-management chip on IHP SG13G2. It ramps a regulator reference, VSOFT, from near 0 V to VREF = 0.8 V in 100 steps of 8 mV, one step for each cycle of a 400 kHz clock, and then rests exactly on VREF. It needs no soft-start pin or capacitor, runs from 3.0 to 3.6 V over -40 to 125 C, and has no handover spur at the end of the ramp.

It uses the clocked current-sink technique of *A novel embedded soft-start circuit for SOC power supply* (Journal of Semiconductors, 2009), section 4. A buffer drives VREFB = VREF, and VSOFT hangs from VREFB through the rppd resistor RS (10.2 kohm). A 7-bit binary-weighted DAC sinks CODE x I0 (I0 = 0.8 uA) from VSOFT, so VSOFT = VREFB - RS x CODE x I0. The sequencer loads CODE = 100 and counts down to 0, and one clock later it switches the sink off, so no current flows in RS and VSOFT equals VREFB by construction.

With the static pin SEQ high, the same DAC then ramps a second output, VSOFT2, for a second regulator that starts after the first. VSOFT2 hangs from VREFB through RS2, drawn beside RS, and has its own clamp, filter and PGOOD2 comparator. With SEQ low the IP behaves as a single channel and VSOFT2 stays clamped to VSS.

## 1. Block diagram

The channel is hand-written SPICE on sg13_hv MOS, rppd and cap_cmim. The sequencer is SystemVerilog on the 1.2 V supply, and fourteen level shifters bring its outputs to VDDA.

```
 VBG --[divider]--VREF--[vref_buffer]--VREFB--+--[RS]--------------------+-- VSOFT  --> 2 pF load, CF
            |               ^ FB = VREFB      |                          |
            |                                 +--[RUN2 switch]--[RS2]----|----+-- VSOFT2 --> 2 pF, CF2
            |                                                            |    |
            |                                               SELECT1 [dac_select] SELECT2
            |                                                           SUM
            +--VPG, VPGL--[pgood_comp x2]--> PGOOD, PGOOD2               |
                                                   [dac_switch] <-- B0..B6, B0_N..B6_N
                                                         |  D0..D6    DUMP follows SUM
 IREF --[bias]-- IDAC/NREF, VBN helper, VBC, VBP --> [dac_core units]
            +--- IBUF, ICMP, ICMP2 --> vref_buffer, pgood_comp x2
 CLK, RST_N, EN, DIV, SEQ --[sequencer]-- CODE, SINK_EN, RUN, RELEASE,
                                          RUN2, SELECT1, SELECT2, RELEASE2 --[level_shifter x14]--> VDDA
        ^ SGOOD_D                         +--> DONE, DONE2                          ^ HOLD
 [supply_good] -- HOLD (VDDA), SGOOD_D (VDDD) ----------------------------------------+
```

A bit that is off is steered to a node DUMP rather than switched off, so every unit keeps its current through the ramp. The bits that are on feed one summing node, SUM, which a select pair connects to VSOFT or to VSOFT2. A follower holds DUMP at SUM, so a cascode drain sits at the same voltage whichever way its bit is steered, and each steering pair is driven by both outputs of its level shifter, so the bits of a carry change over at the same instants. A 12 pF cap_cmim (CF) at VSOFT makes a 0.15 us pole with RS. The sequencer is reset while SGOOD_D is low, and SGOOD_D is low whenever HOLD holds the level shifters, so any loss of supply-good clamps VSOFT and restarts a full ramp.

The cells are listed below, one file each in cells/.

| Cell | Contents |
|---|---|
| divider | 60 equal rppd units from VBG, VREF at 40/60, VPG at 32/60, VPGL at 31/60, cap_cmim filter, drawn by layout/divider.py |
| vref_buffer | PMOS-input folded cascode, PMOS output stage, compensation returned through the NMOS cascode, drawn by layout/vref_buffer.py |
| bias | cascoded NMOS reference from IREF, IBUF, ICMP and ICMP2 copies, IDAC, VBN helper follower, VBC replica, PMOS mirror line VBP |
| dac_core | 127 unit sinks and 4 reference units of 10u/10u, each its own instance, 64 dummies, RS and RS2, drawn by layout/dac_core.py |
| dac_switch | one cascode per bit, steering pairs to SUM or DUMP, DUMP follower |
| dac_select | select pair from SUM to VSOFT or VSOFT2 with slowly opening gates, RS2 switch, both clamps and filters |
| level_shifter | cross-coupled latch from VDDD to VDDA, forced to 0 by HOLD |
| pgood_comp | PMOS-input comparator whose reference moves from VPG to VPGL once PGOOD is high, drawn by layout/pgood_comp.py, one for each channel |
| supply_good | holds every level shifter at 0 until VDDA and VDDD are both up, SGOOD_D low while HOLD is high |
| divra_channel | the channel with its level shifters and the estimated wire loads of the nets between blocks |
| divra | the channel and the sequencer (rtl/sequencer.sv) in ngspice's d_cosim |

## 2. Results

Every figure below was made by the CI run of commit 4cd07d3: `.ci/run`, which calls `make test`, on a clean clone with an empty HOME, on 8 cores, in 3122 s (19,783 s of user CPU time). `signoff run signoff/divra.toml` judges the channel at the three corners of the specification: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, wcs passives) and ff_hot (3.6 V, 125 C, bcs passives). Rows marked with 20 seeds are the worst over 20 fixed-seed mismatch runs at each corner, and the others are the worst over the three corners. The worst value and the corner where it fell are given; the datasheet, doc/datasheet.md, gives each row at every corner. The Simulated column names the drawn blocks that each bench holds, each simulated as its extracted layout (capacitance only), with every other block as its schematic. The model rows come from the channel model fitted to a run of the same circuit at each corner, and the logic and flow rows are judged once.

All five configurations ended in SIGNOFF PASS, and each caught its planted faults. signoff/divra.toml caught three: the prescaler restarting at one (logic bench), the corner dummies of the drawn core dealt to bits 5 and 6, and a cascode of dac_switch drawn at a tenth of its width (both model bench). signoff/dac_core.toml caught a unit's drain moved to the next bit line (LVS) and bit 3's steering gates swapped (its row). The divider's configuration caught VPG taken one unit high, the buffer's the mirror's diode drain wired to the cascode reference, and the comparator's a half of the input pair placed in the other device's site, all three by LVS. Each drawn block passed the kit's DRC with zero errors and LVS, and its own row is one of the last four below. The rows of the second channel are the project's own, with the budgets of Divra Architecture, section 10, and the first channel's limits. VSOFT and VSOFT2 of the typical sequenced run are shown below, plotted by measure/plot.py from the ramp bench at tt of `make ramp`, run on a fresh clone of commit 4cd07d3 with an empty HOME (exit 0, 657 s).

![VSOFT and VSOFT2 against time, ramp bench at tt](doc/ramp_tt.png)

| Row | Bench | Limit | Worst | At | Simulated | Status |
|---|---|---|---|---|---|---|
| Final VSOFT, 20 seeds | steps | 790 to 810 mV | 796 mV | ff_hot | extracted core, divider, buffer | met |
| Smallest step above 0.4 V, 20 seeds | steps | at least 4 mV | 6.36 mV | ff_hot | extracted core, divider, buffer | met |
| Largest step above 0.4 V, 20 seeds | steps | at most 12 mV | 9.788 mV | ss_cold | extracted core, divider, buffer | met |
| VSOFT at the first code, 20 seeds | steps | at most 300 mV | 152.1 mV | ff_hot | extracted core, divider, buffer | met |
| Rising PGOOD trip, 20 seeds | pgood | 628 to 652 mV | 645.1 mV | tt | extracted divider, comparator | met |
| Step error 1 us after each edge, RELEASE to DONE | ramp | at most 1 mV | 0.3043 mV | tt | extracted core, divider, buffer, comparator | met |
| Overshoot at the end of the ramp | ramp | at most 2 mV | 0.7471 mV | ff_hot | extracted core, divider, buffer, comparator | met |
| Rejection of 400 kHz VDDA ripple | psrr | at least 20 dB | 57.86 dB | ss_cold | extracted core, divider, buffer, comparator | met |
| Quiescent current after the ramp | ramp | at most 80 uA | 45.33 uA | tt | extracted core, divider, buffer, comparator | met |
| Whole ramp, 100 steps of one clock | ramp | 247.5 to 252.5 us | 250.1 us | tt | extracted core, divider, buffer, comparator | met |
| VSOFT at the end of the whole ramp | ramp | 790 to 810 mV | 799.7 mV | ff_hot | extracted core, divider, buffer, comparator | met |
| Buffer phase margin, CODE 0 and 100 | stability | at least 50 deg | 69.8 deg | ff_hot | extracted core, divider, buffer | met |
| VSOFT at the first code after power-up | startup | at most 300 mV | 154.8 mV | ff_hot | extracted core, divider, buffer, comparator | met |
| VSOFT after the ramp, after power-up | startup | 790 to 810 mV | 799.7 mV | ff_hot | extracted core, divider, buffer, comparator | met |
| Model against transistors, every code above 0.4 V | model | at most 2 mV | 0.0662 mV | ff_hot | model of extracted core, divider, buffer | met |
| Sequencer testbench failures | logic | 0 | 0 | once | RTL in Icarus | met |
| Unknown outputs after reset | logic | 0 | 0 | once | RTL in Icarus | met |
| DRC, antenna and unrouted nets of the sequencer | flow | 0 | 0 | once | stock OpenROAD flow | met |
| Worst slack, slow corner, 5% derate | flow | at least 0 ns | 0.2905 ns | once | stock OpenROAD flow | met |
| Worst slack, fast corner, 5% derate | flow | at least 0 ns | 0.1227 ns | once | stock OpenROAD flow | met |
| Monotonic model ramps, 3 seeded runs of 1000, stretch | model | at least 99 % | 100 % | tt | model of extracted core, divider, buffer | met |
| Integrated VSOFT noise, 1 Hz to 1 MHz, stretch | noise | at most 100 uV | 158.8 uV | ff_hot | extracted core, divider, buffer, comparator | missed |
| VBN helper phase margin (own row) | stability | at least 50 deg | 66.82 deg | ss_cold | extracted core, divider, buffer | met |
| DAC compliance, 20 seeds (own row) | steps | at most 400 mV | 273.8 mV | ff_hot | extracted core, divider, buffer | met |
| Buffer unity-gain frequency (own row) | stability | at least 5 MHz | 8.087 MHz | ff_hot | extracted core, divider, buffer | met |
| Glitch within 1 us of each edge, START to DONE (own row) | ramp | at most 8 mV | 5.106 mV | ff_hot | extracted core, divider, buffer, comparator | met |
| Undershoot after the last step (own row) | ramp | at most 2 mV | 0.4968 mV | ff_hot | extracted core, divider, buffer, comparator | met |
| Rising edges of PGOOD in one ramp (own row) | ramp | exactly 1 | 1 | every corner | extracted core, divider, buffer, comparator | met |
| VSOFT at PGOOD's rise in the ramp (own row) | ramp | 628 to 652 mV | 647.5 mV | tt | extracted core, divider, buffer, comparator | met |
| Rise of VSOFT in the clock after a 1.5 us dip of VDDA to 2.0 V or VDDD to 0.5 V ends, from its clamped level (own row) | dip | at most 12 mV | 0.0054 mV | ff_hot | extracted core, divider, buffer, comparator | met |
| Clocks of the ramp after a dip, RELEASE to DONE (own row) | dip | exactly 101 | 101 | every corner | extracted core, divider, buffer, comparator | met |
| VSOFT after the ramp that follows a dip (own row) | dip | 790 to 810 mV | 799.7 mV | ff_hot | extracted core, divider, buffer, comparator | met |
| VDDA at which HOLD falls, 20 seeds (own row) | supply_good | at most 2.95 V | 2.735 V | ss_cold | schematic | met |
| VDDA at which HOLD rises, 20 seeds (own row) | supply_good | at least 2.1 V | 2.466 V | ff_hot | schematic | met |
| Second ramp, RELEASE2 to its end (own row) | ramp | 247.5 to 252.5 us | 250.1 us | ss_cold | extracted core, divider, buffer, comparator | met |
| VSOFT2 at the end of the sequenced run (own row) | ramp | 790 to 810 mV | 799.7 mV | ff_hot | extracted core, divider, buffer, comparator | met |
| VSOFT disturbance from the first DONE to the end (own row) | ramp | at most 1 mV | 0.7471 mV | ff_hot | extracted core, divider, buffer, comparator | met |
| VSOFT2 before START2 (own row) | ramp | at most 10 mV | 6.657 mV | ff_hot | extracted core, divider, buffer, comparator | met |
| VSOFT2 step error 1 us after each edge (own row) | ramp | at most 1 mV | 0.2421 mV | ff_hot | extracted core, divider, buffer, comparator | met |
| VSOFT2 glitch, START2 to DONE2 (own row) | ramp | at most 8 mV | 5.81 mV | ff_hot | extracted core, divider, buffer, comparator | met |
| VSOFT2 overshoot (own row) | ramp | at most 2 mV | 0.3288 mV | ff_hot | extracted core, divider, buffer, comparator | met |
| VSOFT2 undershoot (own row) | ramp | at most 2 mV | 0.5129 mV | ff_hot | extracted core, divider, buffer, comparator | met |
| Rising edges of PGOOD2 (own row) | ramp | exactly 1 | 1 | every corner | extracted core, divider, buffer, comparator | met |
| VSOFT2 at PGOOD2's rise (own row) | ramp | 628 to 652 mV | 647.2 mV | tt | extracted core, divider, buffer, comparator | met |
| Smallest step of the whole-IP ramp (own row) | ramp | at least 4 mV | 7.306 mV | ff_hot | extracted core, divider, buffer, comparator | met |
| Largest step of the whole-IP ramp (own row) | ramp | at most 12 mV | 8.692 mV | ss_cold | extracted core, divider, buffer, comparator | met |
| Smallest VSOFT2 step above 0.4 V, 20 seeds (own row) | steps | at least 4 mV | 6.376 mV | ff_hot | extracted core, divider, buffer | met |
| Largest VSOFT2 step above 0.4 V, 20 seeds (own row) | steps | at most 12 mV | 9.828 mV | ss_cold | extracted core, divider, buffer | met |
| VSOFT2 at its first code, 20 seeds (own row) | steps | at most 300 mV | 151.4 mV | ff_hot | extracted core, divider, buffer | met |
| VSOFT2 in DONE2, 20 seeds (own row) | steps | 790 to 810 mV | 796 mV | ff_hot | extracted core, divider, buffer | met |
| Quiescent current after both ramps, SEQ high (own row) | ramp | at most 80 uA | 45.92 uA | ff_hot | extracted core, divider, buffer, comparator | met |
| Quiescent current after the ramp, SEQ low (own row) | startup | at most 80 uA | 42.7 uA | ff_hot | extracted core, divider, buffer, comparator | met |
| Buffer phase margin with RS2 loaded (own row) | stability | at least 50 deg | 76.26 deg | ff_hot | extracted core, divider, buffer | met |
| Largest step, drawn core's own configuration | steps | at most 12 mV | 8.636 mV | ss_cold | extracted core | met |
| Rising PGOOD trip, 20 seeds, divider's own configuration | pgood | 628 to 652 mV | 642.5 mV | tt | extracted divider | met |
| Buffer phase margin, buffer's own configuration | stability | at least 50 deg | 69.81 deg | ff_hot | extracted buffer | met |
| Rising PGOOD trip, 20 seeds, comparator's own configuration | pgood | 628 to 652 mV | 645.4 mV | ff_hot | extracted comparator | met |

The two stretch rows gate nothing. The noise row is missed at CODE = 50, where the four reference units and the bias path that feeds them set the noise; three attempts on the bias cell reached 111.4 uV at best (design notes, section 39). It stands, with that reason, in signoff/pending, which CI prints together with the find in documents that this project does not edit. The longest runs of that CI were the VDDA dip deck (1919 s at ss_cold, two dips and their restarted ramps), the startup bench (1272 s) and the sequenced ramp bench (1256 s). The run took 3122 s on 8 cores, over the 30 minutes that CI is allowed, and used 19,783 s of user CPU time, so on 2 cores it would take about 165 minutes, over CI's own limit of 120 minutes. CI's time is therefore an open item, with its analysis in design notes, section 52. After that run, the minutes of eight benches were raised to at least twice their longest runs in it, and nothing else that CI runs was changed; that commit was not run through CI again.

## 3. Layout

Four blocks are drawn, each by one KLayout script in layout/ that places the kit's PCells and joins them with straight Metal1 to Metal3 wires, and `make layout` writes their GDS files into build/layout/. Each block has its own configuration in signoff/, which holds it to the kit's DRC deck and to LVS against its cell in cells/ and judges its locked row on its extraction (capacitance only), and every bench of signoff/divra.toml that holds a drawn block simulates that extraction too. The matching of each block and its size are listed below, with the area that LVS reported in the CI run of commit 4cd07d3.

| Block | Script | Matching | Size | Area |
|---|---|---|---|---|
| dac_core | layout/dac_core.py | 13 by 11 common-centroid array, bit 0 at the centre and every other bit in pairs of sites mirrored through it, the four reference units around bit 0, 64 dummies, a tap row under every row, RS and RS2 in four rppd segments each, interleaved A B B A A B B A between two end dummies | 195.5 um by 193.8 um | 37,884 um2 |
| divider | layout/divider.py | the 60 string units and 3 inner dummies in a 3 by 21 array with an end dummy on each row, folded so that the VREF, VPG and VPGL sections share a centroid with the unit between VPGL and VPG at the centre, the filter capacitor beside it | 105.4 um by 72.6 um | 7,648 um2 |
| vref_buffer | layout/vref_buffer.py | input pair in two halves each, cross-coupled in a quad inside a ring of dummies in its own tail well, NMOS sinks and PMOS mirror interdigitated with end dummies, Cc, the Miller resistor and the output stage beside them | 84.7 um by 116.9 um | 9,905 um2 |
| pgood_comp | layout/pgood_comp.py | input pair in two halves each, cross-coupled in a quad inside a ring of dummies in its own tail well, NMOS load interdigitated with end dummies, the ten ICMP mirror units in one row with a dummy at each end | 142.4 um by 48.7 um | 6,932 um2 |

The pictures below are made from the GDS files by `make layout-png` (layout/picture.py, which takes the block's name).

![The drawn DAC core](doc/dac_core_layout.png)

![The drawn divider](doc/divider_layout.png)

![The drawn reference buffer](doc/vref_buffer_layout.png)

![The drawn PGOOD comparator](doc/pgood_comp_layout.png)

## 4. Running it

Divra needs ngspice 45 with d_cosim and Icarus Verilog's libvvp, Icarus Verilog, KLayout, Magic and Netgen, Yosys and OpenROAD with the OpenROAD flow scripts at $FLOW_HOME, Python 3 (the Makefile makes build/venv with the packages in requirements.txt), the IHP SG13G2 kit under $PDK_ROOT, and the `signoff` command, which judges every figure against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

The main job runs the typical sequenced run of the whole IP and writes a plot of VSOFT and VSOFT2 against time to build/ramp_tt.png:

```
make ramp
```

The tests are the unit tests of the post-processors, then `signoff run` on every configuration in signoff/, side by side, which is what CI runs (.ci/run):

```
make test
```

The sequencer's two command benches run alone with `signoff sim signoff/divra.toml logic` and `signoff sim signoff/divra.toml flow`. The logic bench (tb/run.sh) compiles tb/sequencer_tb.sv with rtl/sequencer.sv in Icarus. The testbench holds its own model of the state table of both channels and of the two-flop synchronisers, and compares every output with it in the middle of each clock and 1 ns after each fall of RST_N or SGOOD_D. Once RST_N has been asserted, each output that is unknown (x or z) at a check is counted for the reset test. It runs whole sequences at each DIV with SEQ low and high, pulses EN, SGOOD_D and RST_N at sixteen points of the sequence, among them every state of the second ramp, for 200 ns to ten clocks, moves DIV within both ramps and SEQ in every state, and ends with 3000 random events from a fixed seed. The flow bench (flow/run.sh) runs the stock OpenROAD flow on the sequencer at 400 kHz with the slow and fast Liberty corners and a 5% derate, in about a minute, and reads the DRC, antenna and unrouted-net counts and each corner's worst slack from the flow's reports.

The channel model (model/) reads like the channel's equations: VSOFT(CODE) = VREFB - (RS + ROUT) x sum of b_i x I_i(VSOFT), with VREFB = VREF + VOS and I_i = 2^i x I0 x g(VSOFT) x (1 + e_i), where g is the DAC's compliance, 1 at 0.8 V. Its bench, `signoff sim signoff/divra.toml model`, runs benches/model.sp once at each corner and sample, so that every analysis shares one mismatch draw. It steps the channel through CODE = 63 to 0, forces VSOFT down from 0.85 V at CODE = 0 and at each bit alone, and runs .noise of the divider, buffer and VSOFT. From that run it fits RS, VOS, ROUT, I0 and g over all bits together, the step's time constant and the noise densities, predicts VSOFT for every code above 0.4 V, and prints the worst distance from the transistors' VSOFT as agreement_mv. The bit errors e_i are zero in a run without mismatch, so the model is a binary DAC and a circuit that is not one fails the row. It then draws 1000 seeded mismatch ramps, with the unit spread from the kit's mismatch data or from the seeded run's bit errors, and prints the share whose every step is positive as monotonic_pct. The noise bench (benches/noise.sp) runs .noise of the channel in the DONE state and at CODE = 50, because ngspice has no periodic noise analysis, and prints the worse integral from 1 Hz to 1 MHz as vsoft_noise_uv.

`make crossings` runs each block bench once at the corner crossings of design notes section 33, outside the sign-off.

`make plots` writes the typical curves of the datasheet, doc/datasheet.md, into doc/ from bench runs that it keeps in build/plots, and reuses those runs while their tables are there. `make noise-check` compares the thermal noise of an rppd segment and of two on switches with 4kTR at tt.

`make div-sweep` runs the sequenced ramp bench's deck with SEQ low at tt for DIV = 1, 2 and 3, three runs side by side, and writes each run's ramp time, final value, smallest and largest step and glitch to build/div_sweep/div_sweep.md. It is not part of CI, and its configuration is benches/div_sweep.toml.

`make model-sweep` runs the model bench at the three corners and then draws 10,000 seeded mismatch ramps of each corner's fitted model for every DIV setting, and writes the table to build/model_sweep.md.

## 5. Layout of the repository

The sources are arranged as follows.

| Path | Contents |
|---|---|
| cells/ | SPICE cells and the two top levels |
| rtl/ | sequencer |
| tb/ | self-checking testbench of the sequencer and its runner (run.sh) |
| flow/ | stock OpenROAD flow of the sequencer: run.sh, config.mk, SDC and the flow's Tcl hooks |
| layout/ | KLayout script of each drawn block and the script of their pictures (picture.py) |
| benches/ | ngspice benches of the sign-off, the side-by-side runner of the startup and dip benches (parallel.py), and block benches in benches/blocks/ |
| measure/ | post-processors of the benches, with their tests in tests/ |
| model/ | channel model, its fit to one run of benches/model.sp, its Monte Carlo and the model bench |
| sizing/ | gm/ID table deck and script (`make gmid` writes build/gmid/) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review findings, design notes, the datasheet and the pictures of both |
