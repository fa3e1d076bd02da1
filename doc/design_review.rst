==============================
Divra design review findings
==============================

1. Findings
===========

The plan of the channel was reviewed before design work started, by working
concrete cases through it at the worst corner. The table below lists each
finding with its failing case, its severity, the fix taken and the test or run
that covers it. Findings 1 to 7 came from the first review of the plan, and
finding 8 from a second reading of it. Findings 9 to 13 came from the review
of the first circuit, findings 14 to 16 from the review of the DUMP
steering and the supply-good reset before they were built (section 3),
findings 17 to 22 from the review of supply_good's fine detector (section
4), and findings 28 to 33 from the review of the second channel before it
was built (section 5). Findings 23, 24, 26 and 27 came from the review of
the second channel's plan, and finding 25 concerns the noise work that is
still to come.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The DAC stack was closed at ss_cold, but saturation voltage grows when
       hot. At ff_hot codes 46 to 55 fell into triode, steps shrank to about
       5 mV and code 100 sat near 0.26 V.
     - high
     - The stack is closed at 125 C. VBC comes from a replica of the unit.
     - compliance_mv of the steps bench at every corner (own row
       dac_compliance, at most 400 mV), and the step rows.
   * - DR-2
     - Units of 40 um2 gave sigma(I)/I of 1.4 to 1.5% at ss_cold, so the 32
       to 31 carry reached 12 mV at three sigma.
     - high
     - Units of 100 um2 (10 um by 10 um), about 0.9% at ss_cold.
     - step_min and step_max with 20 seeds at the three corners.
   * - DR-3
     - VBN, loaded by all unit gates and driven by the reference units alone,
       settled in 0.4 to 1.5 us and was kicked by the clamp release. At DONE
       its collapse also took the buffer and comparator bias with it.
     - high
     - A follower drives VBN during the ramp. IBUF and ICMP are separate
       copies of IREF.
     - settle_error_mv of the ramp bench, which includes the RELEASE edge,
       and overshoot_mv, at the three corners.
   * - DR-4
     - With the output gate held to OUT by Miller compensation, VDDA ripple
       appeared across the output device, and rejection was about 20 dB.
     - medium
     - The first-stage load is referenced to VDDA and the compensation
       returns through the NMOS cascode.
     - The psrr bench at the three corners.
   * - DR-5
     - With VDDD up and VDDA ramping, the ramp finished before the analog
       side could follow. With VDDA up and VDDD absent, the level shifters
       settled at random and released the clamp.
     - high
     - supply_good holds every level shifter at its safe output and keeps
       the sequencer off until both supplies are up. Every control is active
       high with 0 safe.
     - The startup bench, whole IP with EN high, in both supply orders at the
       three corners.
   * - DR-6
     - The buffer closed its feedback inside the cell, so Tian's probe could
       not be placed.
     - medium
     - vref_buffer has an FB port, tied to OUT by the channel.
     - The stability bench, probe between OUT and FB, at CODE 0 and 100.
   * - DR-7
     - The drawn core had no configuration that runs DRC and LVS, so a
       layout fault had nothing to trip.
     - medium
     - dac_core gets its own configuration of kind analog.
     - signoff/dac_core.toml, run by ``make test`` in CI: DRC and LVS of the
       drawn core, the core_step_max row on its extraction, and the layout
       fault unit_drain_to_neighbour, which its LVS catches.
   * - DR-8
     - The VBN helper closes a loop through the reference units. With a fast
       NREF node and the slow VBN pole, the estimate was 14 degrees of margin,
       and compensating NREF would make it too slow for a START of one clock.
     - medium
     - See section 2.
     - helper_pm_deg of the stability bench (own row helper_phase_margin, at
       least 50 degrees) and settle_error_mv of the ramp bench.
   * - DR-9
     - At tt VSOFT spiked by 104 mV at the 64 to 63 carry, 44 mV at 96 to 95,
       39 mV at 32 to 31 and about 150 mV at START, each gone within 1 us.
       A bit steered to VDDA left its cascode drain near 2.2 V.
     - high
     - The steered current goes to DUMP, which a follower holds at VSOFT.
       Small steering switches driven by both level-shifter outputs, a
       12 pF filter at VSOFT and a wider clamp (section 3).
     - glitch_mv of the ramp bench, own row glitch (at most 8 mV), at the
       three corners.
   * - DR-10
     - A 1.5 us dip of VDDA to 2.0 V between two clock edges clamped VSOFT,
       but SGOOD_D was low for less than a clock, so the sequencer stayed in
       DONE and VSOFT jumped from 0 to 0.8 V when HOLD fell.
     - high
     - SGOOD_D low resets the sequencer at once, its release synchronised.
       SGOOD_D is low whenever HOLD is high (finding 14).
     - The dip bench, in DONE and mid-ramp at the three corners: rise_mv
       (own row dip_rise, at most 12 mV), restart_clocks (own row
       dip_restart, exactly 101) and final_mv (own row dip_final).
   * - DR-11
     - Settling stopped before the DONE edge and overshoot looked upward
       only, so a dip of VSOFT at the handover passed every row.
     - medium
     - The DONE edge joins the settling and glitch figures, and the ramp
       bench prints undershoot_mv.
     - settle_error_mv and glitch_mv up to the DONE edge, and own row
       undershoot (at most 2 mV), at the three corners.
   * - DR-12
     - PGOOD was not watched in the whole IP, and the pgood bench held RUN
       high, so a PGOOD pulse at every START passed CI.
     - medium
     - The ramp bench saves PGOOD, and the pgood bench raises RUN at 4 us.
     - pgood_rises (own row, exactly one) and pgood_vsoft_mv (own row, 628
       to 652 mV) of the ramp bench, and rise_mv of the pgood bench with its
       RUN edge.
   * - DR-13
     - CI took 49 minutes on 8 cores and failed at the startup bench's
       40-minute limit, and make ramp on a fresh clone stopped because
       matplotlib was missing.
     - medium
     - The two supply orders and the two dips run side by side in command
       benches, the whole-IP decks use the XSPICE truncation tolerance 3,
       and the Makefile makes its own Python environment.
     - CI's own time in each closing note, and make ramp and make test in
       a fresh clone with an empty HOME.
   * - DR-14
     - At tt a dip to 2.407 V for 1.5 us raised HOLD to 2.55 V but left
       GOOD at 0.61 V, inside the band between the VDDA and VDDD buffers'
       thresholds, so SGOOD_D stayed high. The sequencer stayed in DONE and
       VSOFT rose by 804 mV in one clock.
     - high
     - SGOOD_D is NOR(GOODB, HOLD) on VDDD, so it falls whenever HOLD holds
       the level shifters.
     - The dip from 2.400 to 2.425 V in 1 mV steps on the supply_good block
       with ten level shifters, run once (section 3). The dip bench's 2.0 V
       dip does not reach this band.
   * - DR-15
     - With the clamp released in a few ns, the RELEASE edge overshot by
       7.2 mV at ff_hot, and by 8.27 mV in one of four mismatch seeds.
     - medium
     - The clamp opens over about 0.3 us through a weak pull-down into a
       MOS capacitor, so VSOFT no longer outruns the VBN helper.
     - glitch_mv of the ramp bench at the three corners, and four mismatch
       seeds at ff_hot run once on the extracted core, 5.5 to 6.2 mV.
   * - DR-16
     - With 14 pF at VSOFT the steps bench read compliance at 799.9 mV,
       because its reference at 0.8 V mixed samples before and on the
       forcing ramp, and 0.5 us per code left 0.69 mV unsettled at ss_cold.
     - medium
     - The forcing ramps start at 0.85 V, and each code is held 1.2 us.
     - compliance_mv (own row dac_compliance) and the step rows of the
       steps bench at the three corners.
   * - DR-17
     - Whole-IP startup with VDDA first at ff_hot stopped on a too small
       timestep at 1.0628 ms, as HOLD was released with VDDD at 0.845 V, so
       both startup rows had no value. The cell without the fine detector
       ran through.
     - high
     - Estimated wire loads of 5 fF on XF, S, FD and T and on the NOR's
       inner nodes, and a cap_cmim of 96 fF on S, which slows the tap's
       step when HOLD switches the hysteresis.
     - startup and dip benches at the three corners. The startup bench at
       ff_hot met both rows with the loads on XF, S, FD and T (145.9 mV,
       799.7 mV) before CI.
   * - DR-18
     - With VBG absent the release falls back to the coarse detector, 2.29 V
       at ff_cold_wcs. With VBG arriving between VDDA of 2.50 and 2.56 V,
       HOLD released at 2.29 V, SGOOD_D stayed high for 76 us, and HOLD was
       raised again at 2.565 V, so the sequencer started and was reset.
     - medium
     - No change to the cell. HOLD clamps VSOFT and resets the sequencer,
       and a full ramp follows, so the false start is safe. The datasheet
       requires VBG to be valid before VDDA reaches 2.3 V.
     - The datasheet's pin table. The whole-IP benches drive VBG as
       min(1.2, VDDA - 0.3) and do not run a late VBG.
   * - DR-19
     - The cell drew 2.19 uA at tt, over the 2 uA of Divra Architecture,
       section 5.4.
     - low
     - Divider segments of 0.5u/800u (12.5 Mohm), 1.92 uA at tt.
     - iq_ua of benches/blocks/supply_good.sp, design notes section 40.
   * - DR-20
     - The new high-impedance nodes had no estimated wire loads, and the
       output comment still read NOR(X, DN).
     - low
     - Loads added and the comments mended.
     - The cell.
   * - DR-21
     - The block bench with mismatch at ff_cold_wcs stopped on a too small
       timestep at the fine falling trip in seed 13. The old cell also
       stopped, in one tt seed of 360.
     - low
     - The loads and the capacitor of DR-17. The stops did not go to zero
       (design notes, section 40).
     - 320 mismatch runs of the block bench, run once outside CI (design
       notes, section 40). No CI bench holds supply_good with mismatch.
   * - DR-22
     - Divra Architecture, sections 2 and 4, lists supply_good without VBG
       and VBG as the divider's input alone. At ss with bcs passives and
       125 C the coarse detector releases at 2.812 V, above the fine one.
     - low
     - The architecture is listed in signoff/pending as a find. 2.812 V is
       inside the 2.9 V window.
     - make crossings.
   * - DR-23
     - The clamped VSOFT2 loads VREFB all the time. With SEQ low at tt, RS2
       into its clamp carries 78 uA, so the quiescent current would be
       about 120 uA against 80 uA. Connecting RS2 only at START2 would make
       a 78 uA load step while VSOFT regulates.
     - high
     - A switch in series with RS2 at VREFB, on RUN2 = RUN and SEQ, so it
       is open with SEQ low and closes at the first START while VSOFT is
       clamped. The buffer carries RS, RS2 and the DAC together (design
       notes, section 50), and the second clamp is 1.5 times the first.
     - iq_seq_low (startup bench) and iq_seq_high (ramp bench) at the three
       corners, vsoft2_before, and phase_margin_rs2 (stability bench at
       CODE = 100 with RS2 into its clamp).
   * - DR-24
     - A select pair driven from one level shifter's two outputs overlaps
       for their skew and shorts the regulating VSOFT to the clamped
       VSOFT2, a 46 mV dip.
     - high
     - Two controls, break before make. SELECT1 falls in DONE (SEQ high),
       a whole PARK clock passes, and SELECT2 rises in SELECT. The
       disturbance window starts at the first fall of SINK_EN.
     - vsoft_disturbance at the three corners, and the undershoot row, which
       with SEQ high looks at VSOFT through the second ramp.
   * - DR-26
     - A sequenced run is about 550 us, and beside the other whole-IP runs
       CI would grow to about 35 minutes on 8 cores.
     - medium
     - The sequenced run replaces the ramp bench and keeps its figures, the
       startup and dip benches keep SEQ low, and CI time was taken out of
       the steps, ramp and dip benches (design notes, section 51). This was
       not enough: CI took 3122 s on 8 cores in the CI run of commit
       4cd07d3 (design notes, section 52).
     - CI's own time on 8 cores, given in the README. Not met.
   * - DR-27
     - A control switching a copy on the IREF line while VSOFT regulates,
       such as RUN2 at START2, kicks IREF and the buffer.
     - medium
     - RUN2 = RUN and SEQ, from a flop set on leaving OFF, so ICMP2 switches
       with RUN at START while VSOFT is clamped and never again until OFF.
     - vsoft_disturbance, which covers START2 and the whole second ramp.
   * - DR-28
     - The 12u/0.45u VSOFT select switch, opened at DONE with a half-size
       dummy on the level shifter's complement, moved VSOFT by 2.24 mV at
       tt and 2.98 mV at ff_hot (review's channel deck). The complement
       leads by about 2 ns, and with SEQ low the same edge broke the locked
       2 mV overshoot row.
     - high
     - SELECT1 stays closed in DONE with SEQ low. With SEQ high its gate
       falls over about 2 us and then snaps low below 1 V. No dummy (design
       notes, section 48).
     - vsoft_disturbance and overshoot at the three corners.
       benches/blocks/dac_select.sp at the corners and crossings, outside
       CI.
   * - DR-29
     - Opening SELECT2 at DONE2 would put the same charge on the regulating
       VSOFT2, about 3 mV at ff_hot (inferred from DR-28).
     - high
     - SELECT2 stays closed in DONE2 until OFF.
     - overshoot2 and undershoot2 at the three corners.
   * - DR-30
     - The select and RS2 switch drops at 80 uA reached 26.2 mV at ss and
       125 C with a 26u RS2 switch, over the 20 mV budget.
     - medium
     - The RS2 switch is 80u/0.5u. The drops are 8.2 to 18.9 mV together at
       the corners and crossings.
     - drop_total_mv of benches/blocks/dac_select.sp (make crossings), and
       first2_code at the three corners.
   * - DR-31
     - The park device drew 5 to 7 uA, not 1 uA, and with a slowed select
       edge the local NOR turned it on while SELECT1 still conducted, a
       47 mV dip at ff_hot.
     - low
     - The park device was left out. SUM floats at VSOFT's level from DONE
       to SELECT, so the opening switch carries no current.
     - vsoft_disturbance.
   * - DR-32
     - VSOFT2 peaks at 11.8 mV at ff_hot for about 3 ns as SELECT2 closes
       onto the clamp, over 10 mV if the figure is read as a peak.
     - low
     - vsoft2_before_mv is read at the end of each clock from START to
       START2, where the clamp holds VSOFT2 near 5 mV. The spike is given in
       the datasheet.
     - vsoft2_before at the three corners.
   * - DR-33
     - Items missing from the reviewed design: the NOR's sizes, CF2's area,
       the current of the second comparator with SEQ high, a dip or
       start-up case with SEQ high, a model row for the second channel, and
       sequencer tests of the new states. The logic's testbench also found
       that the stock flow re-encoded the wider state register one-hot, so
       an unused code no longer went to OFF.
     - low
     - The NOR is gone (DR-31). The state register keeps its binary code
       (fsm_encoding none), and every unused code goes to OFF. The current
       is in iq_seq_high. No dip or start-up case with SEQ high and no
       model row for the second channel are in CI, because of DR-26.
     - The logic bench (EN, SGOOD_D and RST_N in every new state, SEQ moved
       in every state) and the flow. The SEQ-high dip and start-up cases
       and a second-channel model row are not covered.

2. VBN helper loop
==================

Finding DR-8 held when simulated, and the loop was worse than estimated: its
margin was -13 to -3 degrees at CODE 0 and 4 to 12 degrees at CODE 100, and
the first static transient oscillated. The fix was made at the loop rather
than by a large capacitor at NREF. A series network of 50 kohm of rppd and
1.5 pF at NREF puts a zero on the VBN pole, the follower is wide enough to
keep 0.6 mS at 125 C from 23 uA, and the 10u/10u units keep VBN at 35 pF.
The margin is then 65 to 79 degrees over the corners and crossings of the
block bench (benches/blocks/dac_dynamic.sp), and the code-100 sink current
settles to 1% within 1.3 to 1.9 us of SINK_EN rising at the three corners,
against the 2.5 us of START. START therefore stays one clock long, and the
ramp bench's settling error, which includes the RELEASE edge, checks it. The
stability bench probes this loop at CODE 0 and 100 and prints the worse
margin as helper_pm_deg, held to 50 degrees by the project's own row. With
the DUMP steering of section 3 the block bench gives 71.5 degrees and a
sink settled in 1.7 us at tt, and 61.8 to 75.5 degrees and 1.63 to 1.8 us at
the four crossings of the design notes.

3. DUMP steering and supply-good reset
======================================

The fixes of findings DR-9 and DR-10 change the DAC's steering, add a
follower and a bias line, and add a reset path to the sequencer, so they
were reviewed before they were built. The reviewer was given the
specification, the architecture and the proposed cells, and simulated the
whole IP and single blocks at the worst corners. Findings DR-14 to DR-16
came from that review, and each fix was built before the cells landed.

Parts that the review tried to break and could not are listed below.

- The whole-IP ramp at ff_hot and ss_cold: settling 0.14 and 0.10 mV,
  carry glitches at most 1.0 mV, the START edge 1.5 to 1.7 mV and the DONE
  edge 0.3 mV. DUMP tracked VSOFT within 0.4 to 4.4 mV.
- Loop gain by Tian's probe at tt, ss_cold, ff_hot and ss at 125 C: buffer
  73 to 82 degrees, VBN helper 65.6 to 78.6 degrees, DUMP follower 72 to 76
  degrees.
- The level shifters under a slow HOLD sweep: both outputs are high for
  HOLD between 1.2 and 1.5 V at tt, which would turn on both switches of a
  pair, but dynamic dips showed only 3 to 5 ns of it.

The review did not run the startup, psrr, pgood, noise and model benches,
the Icarus reset test, the stock flow, whole-IP dips at ss_cold and ff_hot,
or any extracted layout. Those that exist now are run by CI.

4. Supply-good threshold referred to VBG
========================================

The block benches at the corner crossings put supply_good's release at
2.29 to 2.35 V at ff, under the 2.4 to 2.9 V of Divra Architecture, section
4, because its two stacked MOS thresholds spread 0.46 V over the corners.
The cell now also compares a 14/30 tap of VDDA with VBG, and releases HOLD
only when both detectors say good. The change adds an input to the cell, so
it was reviewed before it was built. The reviewer was given the
specification, the architecture and a copy of the project with the proposed
cell, and simulated the whole IP and the block. Findings DR-17 to DR-22
came from that review.

Parts that the review tried to break and could not are listed below.

- Thresholds and hysteresis at 15 corners and crossings, and over 20 to 60
  mismatch seeds at tt, ss_cold, ff_hot and three crossings: rise 2.678 to
  2.755 V, hysteresis at least 100 mV.
- The dip bench at tt and ss_cold, and a 10 us dip to 2.45 V at tt, which
  only the fine detector sees: HOLD and SGOOD_D fell together, and a full
  ramp followed.
- Dips of 1.5 us from 2.30 to 2.60 V at 1 to 10 ns resolution across the
  trip: SGOOD_D was low before any level shifter output was forced.

The review did not run startup at tt or with VDDD first at ff_hot to the
end, the dip bench at ff_hot, whole-IP runs with mismatch or at the
crossings, or a slow or overshooting bandgap.

The fixes of DR-17, DR-20 and DR-21 did not hold in CI: the whole-IP startup
with VDDA first stopped at tt and ss_cold as VDDD came up. The fine detector
was taken out again, and supply_good is the cell reviewed in section 3
(design notes, section 40). Its devices were then resized to centre the
coarse threshold in the 2.4 to 2.9 V window (design notes, section 41). That
is a change of sizes, not of topology, and was not reviewed again.

5. Sequenced second channel
===========================

The second channel adds a select pair, an RS2 switch, a second clamp and
comparator, and five sequencer states, so its detailed design was reviewed
before it was built. The reviewer was given the specification, the
architecture, the design and a copy of the project with the first channel,
and simulated the select edge, the switch drops, the buffer and the start of
the second ramp on schematic block decks at the corners and at two
crossings. Findings DR-28 to DR-33 came from that review, and each fix was
built before the cells landed.

Parts that the review tried to break and could not are listed below.

- The buffer loop with RS2 into its clamp at CODE = 100: 77.7 to 82.8
  degrees, and gate_out 1.24 V above VSS at ss_cold and 1.11 V at ss and
  125 C with the output stage as built.
- VREFB at the first RELEASE with RS and RS2 both in their clamps: within
  0.06 mV of its final value.
- VSOFT2 before START2, settled: 4.0 to 6.6 mV at the corners and 7.0 mV at
  ss and 125 C.
- The bias edges at START2: IREF kicked by up to 5.3 mV, VSOFT moved by at
  most 0.14 mV. RELEASE2, a load step of 10 to 15 uA on VREFB, moved VSOFT
  by 0.09 to 0.35 mV.
- The new states worked by hand: break before make at every edge,
  including EN low and a restart, and reset and SGOOD_D clamping both
  outputs.

The review did not run mismatch seeds, extracted layout, a whole-IP or
d_cosim run, the sequencer RTL, PGOOD2, or the noise or supply rejection of
the second channel. Those that are in CI now run there.
