# Isaram design notes: write end, reference settling, access resolution

Each design failure met while repairing the write end, the reference settling and the access
bench, with its cause and its fix. All figures are from schematic runs (`signoff sim` of the
bench named, or a dev run of the same deck with one change, as stated).

## 1. Write drivers released before the wordline fell

WEN was wr_q & CLK & CLKw and fell with CLK, one and3 and a buf_8 later, while the far-end WWL
falls after WREN, the decoder's NAND2 and its driver. The write_end bench with that gate (dev
run of the deck with the former and3_1) gave WEN falling 146 ps before WWL at ff_hot and 231 ps
before it at sf_hot. Both write bitlines then returned to VDDP through the drivers' pull-ups
while the cell was still open, and the written 0 node rose to 315 mV (ff_hot) and 225 mV
(sf_hot). No bit flipped in these runs, but the cell closed on a disturbed node.

Fix: WEN = wr_q & (CLK & CLKw | CLKd2), one a32o_1 before the buf_8. WEN rises with CLKw as the
wordline enables do and falls only after CLKd2, one delay cell after CLKw. WEN still cannot
pulse at the next edge, because CLKd2 is low from the previous fall until after wr_q has
settled. The a32o rises about 25 ps later than the and3 did, which shortens WEN's lead over
WWL. The following table gives the write_end bench after the fix.

| corner  | WEN after WWL (ps) | WEN before WWL rises (ps) | written 0 peak (mV) | WEN at next edge (mV) |
|---------|-------------------:|--------------------------:|--------------------:|----------------------:|
| tt      | 505                | 169                       | 0.47                | 0.39                  |
| ss_cold | 870                | 304                       | 0.44                | 0.20                  |
| ff_hot  | 396                | 129                       | 0.58                | 0.71                  |
| fs_cold | 642                | 228                       | 0.53                | 0.31                  |
| sf_hot  | 626                | 200                       | 0.41                | 0.52                  |

The write_margin bench drove WEN 0.5 ns after its wordline source, the reverse of the macro's
former order. It now applies the macro's least lead and lag (129 ps and 396 ps, ff_hot) at the
WWL pin, and wwl_min_ns at fs_cold is 0.16.

## 2. Reference not settled after consecutive reads

Five reads at 25 MHz in vref_step, all 16 columns on the former tap (18 units of 0.35 x 1.75
um, a Thevenin resistance of 2.3 to 2.8 kohm over the corners), lost RBL-RREF gap at PRE_B
rising against the first read: 1.71 mV at ss_cold, 1.72 mV at sf_hot, 1.08 mV at tt, 1.11 mV at
fs_cold and 0.76 mV at ff_hot, against the 1 mV settling budget. Nearly all of it is lost by
the third read. Cause: at SAE the input pair kicks RBL and RREF down by about 300 mV, and the
sense amp's reset (W 1 L 1 devices) takes them back up only slowly. In the bench PRE_B falls
0.5 ns after SAE, so most of that kick comes back while PRE_B already joins RREF to VREF. VREF
then stands about 2 mV above its level after the precharge and decays through the tap with a
time constant of about 16 ns at ss_cold, which leaves 1.2 mV at the next PRE_B rise. In the
macro PRE_B falls 1.4 ns after SAE at ss_cold, and RREF is still 165 mV below VREF when it does
(dev run of the access bench, saving VREF and RREF).

Fix: tap units of 0.69 x 1.75 um, half the resistance (1.14 to 1.40 kohm Thevenin over the
corners, 74 uA from VDD at tt), alike in macro_frame.inc, access.sp, vref_step.sp and
write_end.sp. The row vref_settle holds reads_loss_mv at 1 mV at every corner. The following
table gives the loss over five reads against the tap's unit width (dev runs of vref_step with
the width changed).

| unit width (um) | Thevenin R at ss_cold (kohm) | loss ss_cold (mV) | loss sf_hot (mV) |
|----------------:|-----------------------------:|------------------:|-----------------:|
| 0.35            | 2.75                         | 1.71              | 1.72             |
| 0.45            | 2.17                         | 1.38              | 1.29             |
| 0.55            | 1.75                         | 1.09              | 0.96             |
| 0.69            | 1.40                         | 0.77              | 0.64             |

A VREF source must therefore stay under about 1.6 kohm at 25 MHz with the macro's own VREF
decoupling. Two other mends were tried in dev runs at ss_cold on the former tap, and neither
was taken. A further 10 pF from VREF to VDD inside the macro left 0.56 mV (40 pF, 0.22 mV), at
an area far above the macro's. SAE falling 1 ns and 2.5 ns earlier against PRE_B left 0.69 mV
and 0.32 mV, and would need the sense amp's reset to finish before PRE_B falls.

With the new WEN and the new tap, the pattern read every bit at all five corners (`signoff sim`
pattern at each corner, one at a time), with read_power_uw 211.2 and a tap current of 74.1 uA
at tt. Ripple at ss_cold also read every bit, with a least read-1 margin of 85.1 mV (82.6 mV
before). Ripple at the other corners, wake and standby were not run after these changes.

## 3. Access time set by the solver's step

The access bench at ss_cold gave t_access_ns 3.863 with a largest step of 0.5 ns and 3.633 with
0.125 ns, a move of 6 %. Smaller steps kept moving it (3.557 at 1/16 ns, 3.453 at 1/32 ns), and
rbl_swing_mv wandered between 445 and 590 mV. Cause: ngspice's default truncation error
tolerance (trtol 7) lets each gate's delay err by some 15 ps when the step is long, and the
path from CLK to Q holds a dozen gates. Fix: trtol 1 in the deck, which gives 3.437, 3.444 and
3.447 ns at 0.5, 0.125 and 1/32 ns, and a largest step of 0.125 ns. The bench takes about 70 s
at ss_cold. The following table gives the bench at every corner after the fix.

| corner  | t_access_ns | rbl_swing_mv | read1_margin_mv | read0_margin_mv | dec_en_margin_ps |
|---------|------------:|-------------:|----------------:|----------------:|-----------------:|
| tt      | 2.170       | 449          | 92.2            | 339             | 254              |
| ss_cold | 3.444       | 451          | 82.9            | 352             | 460              |
| ff_hot  | 1.708       | 549          | 98.7            | 427             | 212              |
| fs_cold | 2.625       | 372          | 83.9            | 274             | 309              |
| sf_hot  | 2.675       | 476          | 81.1            | 373             | 360              |

The write_end bench had the same fault: at trtol 7 its WEN lag came out 37 to 104 ps longer, so
it runs at trtol 1 too. The whole-macro benches still run at the default.
