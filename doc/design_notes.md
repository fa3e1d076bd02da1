# Divra design notes

Each design failure met while the channel was built is kept here with its cause and fix, in the order met.

## 1. Sequencer missed its reset in co-simulation

The sequencer came out of the first co-simulation with every output unknown. RST_N was low at time zero and high before the first clock edge, and Icarus saw no falling edge of RST_N, so the asynchronous reset never ran. The benches now hold RST_N low across at least one clock edge, as a power-on reset does.

## 2. Ramp bench too slow with a 10 ns print step

The first ramp run had not finished 100 us of its 300 us after 10 minutes. ngspice limits its step to the print step when no maximum is given, so 10 ns forced 30,000 steps or more. The print step is now 100 ns, and the clock and code edges are still resolved because the sources' corners are breakpoints and the step control shortens steps there.

## 3. Sequencer stepped twice a clock

In the first whole-IP ramp the code fell by two each clock and START lasted two clocks instead of four. The input bridge had an unknown band between 30% and 70% of VDDD, and Icarus takes both 0 to x and x to 1 as rising edges, so every clock edge counted twice. The bridge now switches at VDDD/2 with no unknown band, and the code falls by one each clock.

## 4. VBN helper loop unstable

The first static transient of the DAC oscillated by hundreds of millivolts from about code 80. The helper follower, the unit gates on VBN and the reference units form a loop whose margin came out between -13 and 12 degrees over corners, worse than the review's estimate. A lead-lag network at NREF (50 kohm of rppd in series with 1.5 pF) places a zero on the VBN pole, the follower was widened to 300u/0.5u so that it holds 0.6 mS at 125 C from 23 uA, and the units were set to 10u/10u so that VBN carries 35 pF. A plain 4 pF at NREF also gave enough margin, but the sink then needed up to 3.2 us to settle, longer than START.

## 5. DAC units in triode from a follower-made VBC

VBC taken from VBN less the VGS of a wide follower left the unit drains at 0.10 to 0.125 V, in triode, and I0 came out 10% low. No practical follower width lowers its VGS enough. VBC now comes from a self-cascode replica, in which two unit replicas set their own drain at VDSAT.

## 6. Replica at I0 left the units on the knee

With the replica at I0 the unit drains sat at 0.15 V at ss_cold and I0 was 3% low. The replicas now run at 2 I0 and the replica cascode at twice the DAC cascode density, which puts the unit drains at 0.17 to 0.26 V.

## 7. Step 2% small at tt

The reference units work at 1.2 to 1.7 V of VDS and the DAC units at about 0.2 V, so I0 settled 2% under 0.8 uA. RS was raised to 10.2 kohm (four segments of 2.55 kohm), which centres the step on 8.00 mV.

## 8. Code sweep by operating points gave false points

A dc sweep over the codes needed 600 to 1300 Newton iterations at each code change, and with the default limits one point (code 27) settled 100 mV off without an error. Raising the limits cured it but took minutes. The steps bench now steps the codes in a transient, and a run that stops early gives no figures.

## 9. Steps bench four times too slow through the level shifters

With the codes fed through the ten level shifters, each code edge cost about 140 time points of latch regeneration, and a run took over four minutes. Relaxing reltol to 1e-3 stopped the run on a too-small time step at a code edge. The steps bench now drives the DAC switches at VDDA level, which takes under a minute, and the level shifters are switched in the ramp and startup benches.

## 10. Code glitch between adjacent codes in the steps bench

Bench pulses whose width left out their rise time put every falling edge 5 ns after the rising edges, so 98 to 97 passed through 99 for 5 ns. Each bit's pulse width is now its half period less one edge.

## 11. Buffer load mirror barely saturated

With an 80 kohm self-bias resistor the top PMOS of the buffer's load had 0.28 V across it and the stage gain was 25. The resistor is 117 kohm, which gives 0.43 V. The load cascodes were then widened to 8u/1u and the output PMOS narrowed to 8u/1u, because the top mirror had only 0.05 V of margin at ff_hot. It now has at least 0.12 V.

## 12. Buffer offset too large

The first buffer (pair 40u/1u, sinks 12u/4u) showed 2.2 mV of offset sigma over 20 seeds. The kit draws the 4.5 mV um of A_VT for each device, so a pair differs by the square root of two more, and the NMOS sinks added as much as the pair. A pair of 80u/1u and sinks of 8u/8u at low gm/ID give 1.2 mV.

## 13. False operating point of the buffer at ss_cold

Plain .op of the buffer failed gmin and source stepping at ss_cold, and the fallback transient point had OUT at 0.91 V with unequal branch currents. The benches carry method=gear and reltol=1e-4, with which it converges.

## 14. PGOOD pulse when RUN rises

The comparator's first stage settles after its second, so PGOOD went high for a moment when RUN rose. Pre-charging the first stage drew 85 uA with RUN low through the reversed input pair, and a weak RUN-driven blanking device lasted only 0.15 us. A BLANK node now holds the second stage low until a quarter-size copy of the first-stage mirror has discharged a small MOS capacitor.

## 15. Level shifter did not flip at ss_cold

At ss_cold with VDDD at 0.85 V the latch drew 27 uA of contention and stayed put. The input stacks are 8 um wide against 0.5/1 um latch PMOS. A 2 um latch PMOS slowed the falling edge to 5.4 ns and was dropped.

## 16. supply_good thresholds too low, then corner-sensitive

The first VDDA thresholds were 2.0 to 2.3 V, because the sense PMOS diode ran far below its zero-temperature-coefficient density. Raising the densities (L of 50 and 37 um) fixed that. The rppd corner still moves the threshold by about 0.1 V, so it was centred near 2.5 V, and ss at 125 C with bcs resistors now trips at 2.81 V.

## 17. supply_good trips stopped the simulator

About one seed in ten stopped on a too-small time step at a trip, because the hysteresis switched a mirror unit into the high-impedance sense node. Solver settings only moved the failures. The hysteresis now shorts two of the 20 rppd segments while HOLD is high, through the slow diode node, and 120 seeds and nine corner runs pass.

## 18. HOLD late during power-up

With the wire loads added, HOLD followed VDDA only from about 0.6 V, and a level shifter output reached 0.57 V during power-up. The NOR's PMOS are now weak (L of 2 um) and its NMOS 2 um wide, so HOLD follows VDDA from 0.2 to 0.75 V over corners.

## 19. VSOFT dipped 5 mV when the sink switched off

The first whole-IP ramp at tt missed overshoot (2.9 mV) and ramp time (252.6 us). When SINK_EN fell at DONE, VREFB dipped by 13 mV and rang back, and VSOFT crossed 4 mV under its final value once more. The IREF gate line in the bias also fed the helper's bias sinks and the PMOS mirror's feed, both switched by SINK_EN, and switching them off kicked IREF by 60 mV through their cascodes, so IBUF and the buffer moved. Every copy on the IREF line now switches with RUN only. The PMOS mirror stays biased while RUN is high and its outputs are cut by series switches, and the helper's sinks hang from a line of their own. The kick at VSOFT is now under 0.1 mV, at the cost of 3.2 uA after the ramp.

## 20. Steps runs stopped at carries

Half of the seeded steps runs stopped with a too-small time step at a carry (codes 68, 52, 44, 28), always exactly at the edge and always at VDDA. The edges of the bit sources were computed in different ways and fell a rounding error apart, and ngspice tried to step between them. Each bit now switches a 0.2 ns skew after the one below it, so the edges are distinct, and the post-processor reads each code at the end of its longest run, past the instant codes of the skew.

## 21. Compliance read at 0.59 V in some seeds

In some runs the compliance came out near 0.59 V instead of 0.23 V. The PGOOD comparator trips on the forced VSOFT sweep near that voltage and its kickback upset the current difference. The steps bench leaves the comparator out (a PMOS diode takes ICMP), since it only gates the DAC's static transfer.

## 22. No operating point of the whole channel at ss_cold

The ramp and psrr benches found no operating point at ss_cold: gmin stepping, source stepping and the transient operating point all failed, while each run without one of supply_good, the level shifters or the comparator converged. The ramp bench now starts from zero with the supplies rising in 10 us, like a power-up, and the psrr bench wires the channel from the level-shifter outputs on, with RUN and RELEASE following VDDA as the shifters' outputs do.

## 23. Startup run stopped with the XSPICE truncation tolerance raised

With xtrtol raised to 7 the startup run at tt stopped with a too-small time step while VDDD rose in the second power-up. The startup bench keeps the tolerance that XSPICE sets. The ramp bench keeps the raised one, which gives the same figures as the default within 0.1 mV and runs in a third of the time.

## 24. VSOFT spikes at the major carries (open)

The whole-IP ramps show VSOFT spikes of 104 mV at 64 to 63, 44 mV at 96 to 95 and 39 mV at 32 to 31 (ramp bench at tt), gone well within 1 us, so the settling row passes. While a bit is steered to VDDA its cascode drain sits near VDDA less a VGS, about 2.2 V, and when the bit is steered back to VSOFT that node's charge is dumped into VSOFT. At 64 to 63 the six lower bits do this at once. Drivers that make before they break were tried and were worse (930 mV), because both switches on connect VSOFT to VDDA through the pair. The fix to come is to hold the VDDA-side switch gates at a bias near VSOFT plus a VGS, so that the cascode drains swing little, and the spike stays on the pending list until then.

## 25. Startup bench too slow for CI

The startup bench at ss_cold did not finish in 20 minutes in CI, while every other run of the CI was done after 16. Its two power-ups share one run, because the logic simulator starts once a run, and most of its time goes to the 400 kHz clock running through the slow VDDA ramp, about 48 time points a clock period at every source corner, and to the two ramps with the truncation tolerance that XSPICE sets. Three attempts were made: raising that tolerance to 7 (three times faster, but runs stopped on a too-small time step at the SGOOD_D event during power-up), relaxing reltol to 1e-3 (17% faster at tt, dropped), and giving each power-up its own count of clock pulses with the power-down brought forward from 1.45 to 1.3 ms (kept). The bench is allowed 40 minutes. Running the two supply orders as two parallel runs of one command bench would halve its time.
