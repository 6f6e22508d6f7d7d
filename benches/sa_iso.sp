Isaram sa_iso: one sense amp with ISO high while its VDDP collapses and returns (finding R7)
* The sense_amp leaf on the always-on VDD with ISO high, its VDDP ramped from 0 to VDD and
* back (10 us each way, slow enough that the charging of its own capacitance is under 1 nA).
* RBL and RREF sit where power-down holds them (PRE_B low: VDD and VREF); SAE comes from a
* kit inverter on the same VDDP, as timing_ctrl's buffer would. Q drives its next stage on
* the bench's supply. Prints the largest current of the sense amp's VDD pin and the highest Q.
.csparam vddc={vdd}
Vdd VDD 0 {vdd}
Vss VSS 0 0
* the sense amp's own VDD pin through an ammeter
Vsa VDD vdd_sa 0
Vp VDDP 0 pwl(0 0 10u {vdd} 20u 0)
Vrbl RBL 0 {vdd}
Vref vref_s 0 {vdd*17/18}
Xrr vref_s RREF VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Viso iso_s 0 {vdd}
Riso iso_s ISO 200
xis VDDP VSS VSS VDDP VDDP SAE sky130_fd_sc_hd__inv_1
xsa SAE RBL RREF ISO Q VDDP vdd_sa VSS sense_amp
xld Q VSS VSS VDD VDD ql sky130_fd_sc_hd__inv_1
Cw_q Q VSS 5f
.save i(vsa) v(q) v(vddp)
.control
set num_threads=1
tran 10n 20u 0 20n
let isa = abs(i(vsa))
meas tran imax max isa from=0.2u to=20u
meas tran qmax max v(q) from=0.2u to=20u
let i_vdd_max_na = imax*1e9
let q_max_mv = qmax*1000
print i_vdd_max_na q_max_mv
.endc
.end
