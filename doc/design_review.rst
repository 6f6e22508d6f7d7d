Isaram design review: cases held against the plan
==================================================

Cases from a second reading of the plan and the specification that held, each in short: what
fails, and what the design does about it. The first review's findings (R1 to R11) and the
test or run that answers each are in the review table (docs/review.md).

1. Supply step before precharge ends
------------------------------------

*Where:* budgets "Read-1 margin at SAE" and "Reference settling"; bench ``ripple``.

A fast VDD step that ends as PRE_B rises is sampled by RBL at once (its precharge device ties
it to VDD) but by RREF only as far as VREF has followed. With the VREF decoupling returned to
VSS, VREF hardly moves within a nanosecond, so a 50 mV fall at 1.62 V leaves a 45 mV gap
instead of 90, and a run without mismatch still reads every bit.

*Design:* VREF's decoupling returns to VDD (CVR, a kit MIM slice in each column's precharge
block), and the two line capacitors of each column (CRA on RBL, CRB on RREF) return to VDD as
well, so the samples' own load on VREF is mostly to VDD. Bench ``vref_step`` holds the loss of
gap to at most 5 mV at the 1.62 V corners; the ripple bench's least read-1 margin is held to
70 mV (50 mV after the plan's 20 mV of offset) in the project's configuration.

2. Power-down request shorter than the entry
--------------------------------------------

*Where:* "Power-down order" (R9); benches ``wake`` and ``seq_bench``.

If PD falls during the entry (high at edge k only, or at k and k+1), a sequencer that
completes its entry switches the header off at k+2 and can turn it on only at k+3; wake-up
then exceeds 200 ns, and the wake bench, with its 2 us of power-down, never shows it.

*Design:* pd_seq steps back from HOLD or ISOL when PD is low at k+1 or k+2, so HDR_B never
rises and READY returns within three edges. seq_bench (not built yet) carries one-cycle and
two-cycle PD pulses.

3. Neighbour's read bitline beside the column
---------------------------------------------

*Where:* block ``sense_col`` (R10); budget "Read-1 margin"; bench ``access``.

With the sense amps in two staggered rows, every second RBL passes a first-row sense amp on
its way to its own. When that neighbour reads 0 beside a column reading 1, its falling line
couples into the floating RBL, which the budget does not carry and a column extracted alone
cannot show.

*Design:* the ``access`` bench carries the coupling as an estimated 1.5 fF between RBL14 and
RBL15 while column 14 reads 0 beside column 15's 1; sense_col is to be drawn with the
neighbour's RBL as a shielded feed-through (not drawn yet).
