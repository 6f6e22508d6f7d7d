Isaram pattern: checkerboard and inverse over all 256 bits at 25 MHz, whole macro on transistors
* ---------------------------------------------------------------------------
* pattern.sp   Checkerboard and inverse, read power, whole macro
* ---------------------------------------------------------------------------
.param rip_pp=0 rip_t0=0 rip_period=1 sup_start=0
.include ../spice/isaram.sp
.include macro_frame.inc
.include pattern_stim.inc

* reference tap on throughout
Vtap_off tap_off 0 0

.save v(vdd) i(vimac) i(vitap) v(ready) v(xdut.vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
set num_threads=1
* A 5 ns maximum step keeps the figures of a 1 ns step with 15 % fewer time points
* (signoff sim pattern, tt and ss_cold, schematic).
tran 0.1n $&tstop 0 5n

* read power, macro pin alone and with the tap
let p_mac = i(vimac)*v(vdd)
let p_tap = (i(vimac) + i(vitap))*v(vdd)
meas tran p_avg avg p_mac from=$&t_pwr0 to=$&t_pwr1
meas tran p_avg_tap avg p_tap from=$&t_pwr0 to=$&t_pwr1
meas tran i_tap avg i(vitap) from=$&t_pwr0 to=$&t_pwr1
let read_power_uw = p_avg*1e6
let read_power_tap_uw = p_avg_tap*1e6
let tap_current_ua = i_tap*1e6
print read_power_uw read_power_tap_uw tap_current_ua

* Q for isaram_meas.pattern
set wr_singlescale
set wr_vecnames
wrdata pattern_q.txt v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
