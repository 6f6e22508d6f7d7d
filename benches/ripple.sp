Isaram ripple: the pattern, power-down and wake under 50 mV peak-to-peak square supply ripple, whole macro on transistors
* ---------------------------------------------------------------------------
* ripple.sp   Pattern, power-down and wake under square ripple
* ---------------------------------------------------------------------------
* The ripple's period and start come from ripple_stim.inc, with the pattern's own reads.
.param rip_pp=50m sup_start=0
.include ../spice/isaram.sp
.include macro_frame.inc
.include ripple_stim.inc

* ---- reference tap in power-down ------------------------------------------------------------
* The tap is off from the edge after the one that samples PD high (k+1), from PD taken through
* two kit flops on the bench's clock, and on again as PD falls at the release. A tap that
* followed PD itself would open 1 ns after the last read's edge, while that read may still
* sample VREF. Node pd_s is the PD stimulus, so no pin or phase moves.
xtf1 clk_s pd_s VSS VSS VDDS VDDS pd_k sky130_fd_sc_hd__dfxtp_1
xtf2 clk_s pd_k VSS VSS VDDS VDDS pd_k1 sky130_fd_sc_hd__dfxtp_1
xtfa pd_s pd_k1 VSS VSS VDDS VDDS tap_off sky130_fd_sc_hd__and2_4

.save v(vdd) v(vref) i(vitap) v(ripple) v(pd) v(ready) v(clk) v(xdut.vddp) v(xdut.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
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

* the tap while off, over 80 whole ripple periods from 500 ns after the PD edge, and VREF at
* the release
let t_off0 = t_pdedge + 500e-9
let t_off1 = t_off0 + 80*rip_period
meas tran i_tap_off avg i(vitap) from=$&t_off0 to=$&t_off1
meas tran vref_pd find v(vref) at=$&t_release
let tap_off_na = i_tap_off*1e9
let vref_pd_mv = vref_pd*1e3
print tap_off_na vref_pd_mv

* waves for isaram_meas.ripple
set wr_singlescale
set wr_vecnames
wrdata ripple_waves.txt v(vdd) v(vref) v(ripple) v(pd) v(ready) v(clk) v(xdut.vddp) v(xdut.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.rbl0) v(xdut.rref0) v(xdut.rbl1) v(xdut.rref1) v(xdut.rbl2) v(xdut.rref2) v(xdut.rbl3) v(xdut.rref3) v(xdut.rbl4) v(xdut.rref4) v(xdut.rbl5) v(xdut.rref5) v(xdut.rbl6) v(xdut.rref6) v(xdut.rbl7) v(xdut.rref7) v(xdut.rbl8) v(xdut.rref8) v(xdut.rbl9) v(xdut.rref9) v(xdut.rbl10) v(xdut.rref10) v(xdut.rbl11) v(xdut.rref11) v(xdut.rbl12) v(xdut.rref12) v(xdut.rbl13) v(xdut.rref13) v(xdut.rbl14) v(xdut.rref14) v(xdut.rbl15) v(xdut.rref15) 
.endc
.end
