Isaram wake: data through 2 us of power-down, then wake-up to the first correct read
* Reset and wake, the checkerboard written, a read on edge k-1 and a write with PD high on
* edge k (the access on the PD edge completes, R9), 2 us of power-down with the clock running,
* PD released, reads asked for on every edge. isaram_meas.wake prints t_wake_ns (release to the
* first correct read), the errors of every checked read, and VDD - VDDP when READY rose (R4).
.param rip_pp=0 rip_t0=0 rip_period=41n sup_start=0
.include ../spice/isaram.sp
.include macro_frame.inc
.include wake_stim.inc
.save v(vdd) v(pd) v(ready) v(clk) v(xdut.vddp) v(xdut.iso) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) 
.control
set num_threads=1
tran 0.1n $&tstop 0 1n
meas tran vddp_off min v(xdut.vddp) from=$&t_pdedge to=$&t_release
print vddp_off
set wr_singlescale
set wr_vecnames
wrdata wake_waves.txt v(vdd) v(pd) v(ready) v(clk) v(xdut.vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) 
.endc
.end
