==============================
Divra design review findings
==============================

1. Findings
===========

The plan of the channel was reviewed before design work started, by working
concrete cases through it at the worst corner. The table below lists each
finding with its failing case, its severity, the fix taken and the test or run
that covers it. Findings 1 to 7 came from the first review of the plan, and
finding 8 from a second reading of it.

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
     - Not built yet. The run comes with the drawn core, and stands in the
       pending list until then.
   * - DR-8
     - The VBN helper closes a loop through the reference units. With a fast
       NREF node and the slow VBN pole, the estimate was 14 degrees of margin,
       and compensating NREF would make it too slow for a START of one clock.
     - medium
     - See section 2.
     - helper_pm_deg of the stability bench (own row helper_phase_margin, at
       least 50 degrees) and settle_error_mv of the ramp bench.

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
ramp bench's settling error, which includes the RELEASE edge, checks it. The stability bench probes this loop at CODE 0 and 100 and prints the
worse margin as helper_pm_deg, held to 50 degrees by the project's own row.
