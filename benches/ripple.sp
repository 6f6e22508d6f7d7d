Isaram ripple: the pattern under 50 mV peak-to-peak square supply ripple, whole macro on transistors
* ---------------------------------------------------------------------------
* ripple.sp   Pattern under square supply ripple, margins, phases
* ---------------------------------------------------------------------------
* The ripple's period and start come from ripple_stim.inc, with the pattern's own reads.
.param rip_pp=50m sup_start=0
.include ../spice/isaram.sp
.include macro_frame.inc
.include ripple_stim.inc

.save v(vdd) v(ripple) v(xdut.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.rbl0) v(xdut.xsc0.rref) v(xdut.rbl1) v(xdut.xsc1.rref) v(xdut.rbl2) v(xdut.xsc2.rref) v(xdut.rbl3) v(xdut.xsc3.rref) v(xdut.rbl4) v(xdut.xsc4.rref) v(xdut.rbl5) v(xdut.xsc5.rref) v(xdut.rbl6) v(xdut.xsc6.rref) v(xdut.rbl7) v(xdut.xsc7.rref) v(xdut.rbl8) v(xdut.xsc8.rref) v(xdut.rbl9) v(xdut.xsc9.rref) v(xdut.rbl10) v(xdut.xsc10.rref) v(xdut.rbl11) v(xdut.xsc11.rref) v(xdut.rbl12) v(xdut.xsc12.rref) v(xdut.rbl13) v(xdut.xsc13.rref) v(xdut.rbl14) v(xdut.xsc14.rref) v(xdut.rbl15) v(xdut.xsc15.rref) 

.control
set num_threads=1
* A 5 ns maximum step keeps the figures of a 1 ns step with 10 % fewer time points
* (signoff sim ripple, tt and ss_cold, schematic).
tran 0.1n $&tstop 0 5n

* waves for isaram_meas.ripple
set wr_singlescale
set wr_vecnames
wrdata ripple_waves.txt v(vdd) v(ripple) v(xdut.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.rbl0) v(xdut.xsc0.rref) v(xdut.rbl1) v(xdut.xsc1.rref) v(xdut.rbl2) v(xdut.xsc2.rref) v(xdut.rbl3) v(xdut.xsc3.rref) v(xdut.rbl4) v(xdut.xsc4.rref) v(xdut.rbl5) v(xdut.xsc5.rref) v(xdut.rbl6) v(xdut.xsc6.rref) v(xdut.rbl7) v(xdut.xsc7.rref) v(xdut.rbl8) v(xdut.xsc8.rref) v(xdut.rbl9) v(xdut.xsc9.rref) v(xdut.rbl10) v(xdut.xsc10.rref) v(xdut.rbl11) v(xdut.xsc11.rref) v(xdut.rbl12) v(xdut.xsc12.rref) v(xdut.rbl13) v(xdut.xsc13.rref) v(xdut.rbl14) v(xdut.xsc14.rref) v(xdut.rbl15) v(xdut.xsc15.rref) 
.endc
.end
