Isaram sa_iso: one sense column with ISO high while its VDDP collapses and returns (R7)
* ---------------------------------------------------------------------------
* sa_iso.sp   Sense column VDD current with ISO high, VDDP swept
* ---------------------------------------------------------------------------
* VDDP ramps 0 to VDD and back over 100 us each way. Near VDDP = 0.9 V the reset devices lift
* the input pair's drains and tail, and the pair's gate charge is drawn from VDD through the
* precharge device: over 10 us ramps that displacement current alone reached 90 nA at ss_cold.
* PRE_B is low, as ISO holds it in the macro.
.csparam vddc={vdd}
Vdd VDD 0 {vdd}
Vss VSS 0 0

* ---- supplies and the column's VDD pin ----------------------------------------------------
Vsa VDD vdd_sc 0
Vp  VDDP 0 pwl(0 0 100u {vdd} 200u 0)

* ---- inputs as power-down holds them --------------------------------------------------------
Vref vref_s 0 {vdd*17/18}
Xrr  vref_s VREF VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Viso iso_s 0 {vdd}
Riso iso_s ISO 200
xpre VDD VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__inv_1
xsae VDDP VSS VSS VDDP VDDP SAE sky130_fd_sc_hd__inv_1

* ---- column and its next stage --------------------------------------------------------------
xsc  PRE_B VREF RBL VSS RREF SAE ISO Q VDDP vdd_sc VSS sense_col
xld  Q VSS VSS VDD VDD ql sky130_fd_sc_hd__inv_1
Cw_q Q VSS 5f

.save i(vsa) v(q) v(vddp)
.control
set num_threads=1
tran 100n 200u 0 200n
let isa = abs(i(vsa))
meas tran imax max isa from=2u to=200u
meas tran qmax max v(q) from=2u to=200u
let i_vdd_max_na = imax*1e9
let q_max_mv = qmax*1000
print i_vdd_max_na q_max_mv
.endc
.end
