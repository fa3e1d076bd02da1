# Divra design notes

Each design failure met while the channel was built is kept here with its cause and fix, in the order met.

## 1. Sequencer missed its reset in co-simulation

The sequencer came out of the first co-simulation with every output unknown. RST_N was low at time zero and high before the first clock edge, and Icarus saw no falling edge of RST_N, so the asynchronous reset never ran. The benches now hold RST_N low across at least one clock edge, as a power-on reset does.

## 2. Ramp bench too slow with a 10 ns print step

The first ramp run had not finished 100 us of its 300 us after 10 minutes. ngspice limits its step to the print step when no maximum is given, so 10 ns forced 30,000 steps or more. The print step is now 100 ns, and the clock and code edges are still resolved because the sources' corners are breakpoints and the step control shortens steps there.

## 3. Sequencer stepped twice a clock

In the first whole-IP ramp the code fell by two each clock and START lasted two clocks instead of four. The input bridge had an unknown band between 30% and 70% of VDDD, and Icarus takes both 0 to x and x to 1 as rising edges, so every clock edge counted twice. The bridge now switches at VDDD/2 with no unknown band, and the code falls by one each clock.
