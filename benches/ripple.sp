Isaram ripple: the pattern, power-down and wake under 50 mV peak-to-peak square supply ripple, whole macro on transistors
* ---------------------------------------------------------------------------
* ripple.sp   Pattern, power-down and wake under square ripple
* ---------------------------------------------------------------------------
* The ripple's period and start come from ripple_stim.inc, with the pattern's own reads.
.param rip_pp=50m sup_start=0
.include ../spice/isaram.sp
.include macro_frame.inc
.include ripple_stim.inc

.save v(vdd) v(ripple) v(pd) v(ready) v(clk) v(xdut.vddp) v(xdut.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.rbl0) v(xdut.rref0) v(xdut.rbl1) v(xdut.rref1) v(xdut.rbl2) v(xdut.rref2) v(xdut.rbl3) v(xdut.rref3) v(xdut.rbl4) v(xdut.rref4) v(xdut.rbl5) v(xdut.rref5) v(xdut.rbl6) v(xdut.rref6) v(xdut.rbl7) v(xdut.rref7) v(xdut.rbl8) v(xdut.rref8) v(xdut.rbl9) v(xdut.rref9) v(xdut.rbl10) v(xdut.rref10) v(xdut.rbl11) v(xdut.rref11) v(xdut.rbl12) v(xdut.rref12) v(xdut.rbl13) v(xdut.rref13) v(xdut.rbl14) v(xdut.rref14) v(xdut.rbl15) v(xdut.rref15) 

.control
set num_threads=1
* A 1 ns largest step: with 2 or 5 ns the stored cells flipped while VDDP came up after the
* power-down (design notes, section 9.1).
tran 0.1n $&tstop 0 1n
rusage all

* VDDP while off
meas tran vddp_off min v(xdut.vddp) from=$&t_pdedge to=$&t_release
print vddp_off

* waves for isaram_meas.ripple
set wr_singlescale
set wr_vecnames
wrdata ripple_waves.txt v(vdd) v(ripple) v(pd) v(ready) v(clk) v(xdut.vddp) v(xdut.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.rbl0) v(xdut.rref0) v(xdut.rbl1) v(xdut.rref1) v(xdut.rbl2) v(xdut.rref2) v(xdut.rbl3) v(xdut.rref3) v(xdut.rbl4) v(xdut.rref4) v(xdut.rbl5) v(xdut.rref5) v(xdut.rbl6) v(xdut.rref6) v(xdut.rbl7) v(xdut.rref7) v(xdut.rbl8) v(xdut.rref8) v(xdut.rbl9) v(xdut.rref9) v(xdut.rbl10) v(xdut.rref10) v(xdut.rbl11) v(xdut.rref11) v(xdut.rbl12) v(xdut.rref12) v(xdut.rbl13) v(xdut.rref13) v(xdut.rbl14) v(xdut.rref14) v(xdut.rbl15) v(xdut.rref15) 
.endc
.end
