# Power-down sequencer, bench and reset test

**A reset held from time zero never reached the RTL flops.** First cut of seq_bench declared
RST_N with the value 0. In Icarus that value is in place at time zero without an event that
the flops' process sees, so no falling edge of RST_N occurred, pd_seq's state stayed unknown and the first check
("reset: not in the off state", at 1 ns) failed. Cause: the bench, not the design. Fix: the
bench starts RST_N unknown and drives it to 0 at 0.5 ns, which is also the order the reset test
uses on the netlist.

**The netlist clears its own unknowns with PD low.** Reset test on build/pd_seq/pd_seq.v with
RST_N never asserted (`+no_reset`): while PD is high the clock gate's enable is unknown and all
four outputs stay unknown, but once PD falls HDR_B, ISO and then READY become known within three
edges, because every next-state function of the wake path forces its flop with PD low. A test
that only looked after the wake would therefore pass without any reset. The reset test samples
from the assertion of RST_N onwards, through four edges with PD high before the wake, so the
run without reset counts all four outputs (reset_unknowns = 4) and the run with reset counts 0.
