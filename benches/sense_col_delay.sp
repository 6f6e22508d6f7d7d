Isaram sense_col_delay: decision delay of the sense column, SAE to Q
* ---------------------------------------------------------------------------
* sense_col_delay.sp   Sense column decision delay on a column load
* ---------------------------------------------------------------------------
* Three 40 ns cycles: read 0 (sets Q low), read 1 with RBL 50 mV above RREF, read 0 with
* 250 mV or more of RBL swing at SAE. The neighbour's bitline falls 0.6 V during the read 1.
* t_sae_q_ns is the slower of the two transitions, SAE 50% to Q 50%.
.param dv1=0.05 dv0=0.1 trwl=10.72n
.csparam vddc={vdd}
Vdd VDD 0 {vdd}
Vss VSS 0 0

* reference tap held by the bench through one kit poly unit
Vvr vr_s 0 pwl(0 {vdd-dv0} 28n {vdd-dv0} 28.2n {vdd-dv1} 68n {vdd-dv1} 68.2n {vdd-dv0})
Xrv vr_s VREF VSS sky130_fd_pr__res_high_po w=0.35 l=1.75

* column load: the read ports of 16 cells (bitcell8t's MRA over MRD); cell 0 holds 0
* (QB high) and is read in cycles 0 and 2, the others hold 1
Xra0 RBL RWL0 rm0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd0 rm0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra1 RBL VSS rm1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd1 rm1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra2 RBL VSS rm2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd2 rm2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra3 RBL VSS rm3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd3 rm3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra4 RBL VSS rm4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd4 rm4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra5 RBL VSS rm5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd5 rm5 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra6 RBL VSS rm6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd6 rm6 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra7 RBL VSS rm7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd7 rm7 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra8 RBL VSS rm8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd8 rm8 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra9 RBL VSS rm9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd9 rm9 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra10 RBL VSS rm10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd10 rm10 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra11 RBL VSS rm11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd11 rm11 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra12 RBL VSS rm12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd12 rm12 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra13 RBL VSS rm13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd13 rm13 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra14 RBL VSS rm14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd14 rm14 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra15 RBL VSS rm15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd15 rm15 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_rbl_arr RBL VSS 4.8f

* PRE_B, SAE and the read wordline from kit drivers; RWL0 rises 0.3 ns before SAE, which
* leaves about 250 mV of swing at ss_cold on the extracted column
Vpre pre_n 0 pulse({vdd} 0 10n 0.2n 0.2n 20n 40n)
xipre pre_n VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__inv_4
Vsae sae_n 0 pulse({vdd} 0 11n 0.2n 0.2n 15n 40n)
xisae sae_n VSS VSS VDD VDD SAE sky130_fd_sc_hd__inv_4
Vrwl rwl_n 0 pwl(0 {vdd} {trwl} {vdd} {trwl+0.2n} 0 26n 0 26.2n {vdd} {trwl+80n} {vdd} {trwl+80.2n} 0 106n 0 106.2n {vdd})
xirwl rwl_n VSS VSS VDD VDD RWL0 sky130_fd_sc_hd__inv_2
Cw_pre PRE_B VSS 12f
Cw_sae SAE VSS 12f
Cw_rwl RWL0 VSS 3f
Riso ISO VSS 200

* the neighbour's read bitline, precharged, reading 0 while this column reads 1
Vnb nb_s 0 pwl(0 {vdd} 50.2n {vdd} 51n {vdd-0.6} 70n {vdd-0.6} 70.2n {vdd})
Rnb nb_s RBLN 5k
Cnb RBLN VSS 50f

xsc PRE_B VREF RBL RBLN RREF SAE ISO Q VDD VDD VSS sense_col

* Q's next stage
xld Q VSS VSS VDD VDD ql sky130_fd_sc_hd__inv_1
Cw_q Q VSS 5f

.save v(Q) v(RBL) v(RREF) v(SAE)
.control
set num_threads=1
tran 0.01n 120n
let vh = vddc/2

* read 1 in the second cycle
meas tran ts1 when v(sae)=vh rise=2
meas tran tq1 when v(q)=vh rise=1 td=40n
let vd = v(rbl)-v(RREF)
meas tran in1 find vd at=ts1

* read 0 in the third cycle
meas tran ts0 when v(sae)=vh rise=3
meas tran tq0 when v(q)=vh fall=1 td=80n
meas tran in0 find vd at=ts0
meas tran rbl0 find v(rbl) at=ts0

let t_read1_ns = (tq1-ts1)*1e9
let t_read0_ns = (tq0-ts0)*1e9
let t_sae_q_ns = t_read1_ns
if t_read0_ns > t_read1_ns
  let t_sae_q_ns = t_read0_ns
end
let in1_mv = in1*1000
let in0_mv = in0*1000
let swing0_mv = (vddc-rbl0)*1000
print t_sae_q_ns t_read1_ns t_read0_ns in1_mv in0_mv swing0_mv
.endc
.end
