* sense_col: one bit's read path below the array: precharge with the sampled reference RREF,
* the read bitline's route to the latch, and the StrongARM sense amp with its output stage.
* Hand-written level above the leaf cells precharge and sense_amp (xschem schematics).
*
* Drawn later at a pitch of two bitcell columns, the sense amps in two staggered rows (R10).
* Until then the route is an estimated wire load: about 20 um of metal2 from the array's last
* row to the latch's input at 0.15 fF/um. RREF runs beside it on an equal track, so the two
* inputs see the same wire (the reference capacitor CREF stands in for the array's side).
.subckt sense_col PRE_B VREF RBL SAE ISO Q VDDP VDD VSS
xpc PRE_B VREF RBL rref VDD VSS precharge
Cw_rbl RBL VSS 3f
Cw_rref rref VSS 3f
xsa SAE RBL rref ISO Q VDDP VDD VSS sense_amp
.ends sense_col
