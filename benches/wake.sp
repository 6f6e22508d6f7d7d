Isaram wake: data through 2 us of power-down, then wake-up to the first correct read
* ---------------------------------------------------------------------------
* wake.sp   Power-down on an access edge, retention, wake time
* ---------------------------------------------------------------------------
* The supply is up from time 0 so that the checkerboard set by .ic in wake_stim.inc holds.
* RST_N still starts the sequencer OFF, so the first wake is from a collapsed VDDP too.
.param rip_pp=0 rip_t0=0 rip_period=1 sup_start=1
.include ../spice/isaram.sp
.include macro_frame.inc
.include wake_stim.inc

* reference tap on throughout
Vtap_off tap_off 0 0

* The operating point's first Newton attempt fails on the stored array after 100 iterations,
* each slowed by every .ic node, before gmin stepping finds the state. noopiter starts at gmin
* stepping: the same operating point at every printed node and corner, in about half the time
* (op runs of this deck at the five corners).
.option noopiter

.save v(vdd) v(pd) v(ready) v(clk) v(xdut.vddp) v(xdut.iso) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
set num_threads=1
* Keep the 1 ns maximum step: with 2 ns or 5 ns, stored cells flipped while VDDP came up
* (signoff sim wake, tt, schematic).
tran 0.1n $&tstop 0 1n
rusage all

* VDDP while off
meas tran vddp_off min v(xdut.vddp) from=$&t_pdedge to=$&t_release
print vddp_off

* waves for isaram_meas.wake
set wr_singlescale
set wr_vecnames
wrdata wake_waves.txt v(vdd) v(pd) v(ready) v(clk) v(xdut.vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
