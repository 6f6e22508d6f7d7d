Isaram offset: sense column trip points in both row wirings, untrimmed, with or without mismatch
* ---------------------------------------------------------------------------
* offset.sp   Sense column trip points, first-row and second-row wiring
* ---------------------------------------------------------------------------
* offset_mv is V(RBL) - V(RREF) at SAE's 50% point at the end of a bisection over the
* reference; it is positive when RBL must sit above RREF for the latch to read 1. offset2_mv
* is the same figure for the second-row cell. A run is one mismatch sample, kept across
* alterparam and reset.
.param dvx=0 dvx2=0
.csparam vddc={vdd}
Vdd VDD 0 {vdd}
Vss VSS 0 0

* reference taps held by the bench through one kit poly unit each
Vvr vr_s 0 {vdd-dvx}
Xrv vr_s VREF VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Vvr2 vr2_s 0 {vdd-dvx2}
Xrv2 vr2_s VREF2 VSS sky130_fd_pr__res_high_po w=0.35 l=1.75

* PRE_B and SAE from kit drivers. Each cell has its own pair, so that the first cell's edges
* stay those of a bench holding it alone.
Vpre pre_n 0 pulse({vdd} 0 10n 0.2n 0.2n 20n 40n)
Vsae sae_n 0 pulse({vdd} 0 11n 0.2n 0.2n 20n 40n)
xipre pre_n VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__inv_4
xisae sae_n VSS VSS VDD VDD SAE sky130_fd_sc_hd__inv_4
Cw_pre PRE_B VSS 12f
Cw_sae SAE VSS 12f
xipre2 pre_n VSS VSS VDD VDD PRE_B2 sky130_fd_sc_hd__inv_4
xisae2 sae_n VSS VSS VDD VDD SAE2 sky130_fd_sc_hd__inv_4
Cw_pre2 PRE_B2 VSS 12f
Cw_sae2 SAE2 VSS 12f
Viso ISO 0 0

* ---- first-row cell -----------------------------------------------------------------------
* column load: 16 read ports (bitcell8t's MRA over MRD), wordlines low, half the cells
* holding 0, and the array's wire
Xra0 RBL VSS rm0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd0 rm0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra1 RBL VSS rm1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd1 rm1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra2 RBL VSS rm2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd2 rm2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra3 RBL VSS rm3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd3 rm3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra4 RBL VSS rm4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd4 rm4 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra5 RBL VSS rm5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd5 rm5 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra6 RBL VSS rm6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd6 rm6 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra7 RBL VSS rm7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd7 rm7 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra8 RBL VSS rm8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd8 rm8 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra9 RBL VSS rm9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd9 rm9 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra10 RBL VSS rm10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd10 rm10 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra11 RBL VSS rm11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd11 rm11 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra12 RBL VSS rm12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd12 rm12 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra13 RBL VSS rm13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd13 rm13 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra14 RBL VSS rm14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd14 rm14 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra15 RBL VSS rm15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd15 rm15 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_rbl_arr RBL VSS 4.8f

* Its RBLN track carries the second-row cell's bitline, precharged and loaded as in the macro.
xsc PRE_B VREF RBL RBL2 RREF SAE ISO Q VDD VDD VSS sense_col
xld Q VSS VSS VDD VDD ql sky130_fd_sc_hd__inv_1
Cw_q Q VSS 5f

* ---- second-row cell ----------------------------------------------------------------------
* the same column load on its own bitline
Xra0_2 RBL2 VSS rm0_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd0_2 rm0_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra1_2 RBL2 VSS rm1_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd1_2 rm1_2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra2_2 RBL2 VSS rm2_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd2_2 rm2_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra3_2 RBL2 VSS rm3_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd3_2 rm3_2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra4_2 RBL2 VSS rm4_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd4_2 rm4_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra5_2 RBL2 VSS rm5_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd5_2 rm5_2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra6_2 RBL2 VSS rm6_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd6_2 rm6_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra7_2 RBL2 VSS rm7_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd7_2 rm7_2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra8_2 RBL2 VSS rm8_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd8_2 rm8_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra9_2 RBL2 VSS rm9_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd9_2 rm9_2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra10_2 RBL2 VSS rm10_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd10_2 rm10_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra11_2 RBL2 VSS rm11_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd11_2 rm11_2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra12_2 RBL2 VSS rm12_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd12_2 rm12_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra13_2 RBL2 VSS rm13_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd13_2 rm13_2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra14_2 RBL2 VSS rm14_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd14_2 rm14_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra15_2 RBL2 VSS rm15_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd15_2 rm15_2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_rbl2_arr RBL2 VSS 4.8f

* own RBLN track tied to own RREF
xsc2 PRE_B2 VREF2 RBL2 RREF2 RREF2 SAE2 ISO Q2 VDD VDD VSS sense_col
xld2 Q2 VSS VSS VDD VDD ql2 sky130_fd_sc_hd__inv_1
Cw_q2 Q2 VSS 5f

.save v(Q) v(RBL) v(RREF) v(SAE) v(Q2) v(RBL2) v(RREF2) v(SAE2)
.control
set num_threads=1
let vh = vddc/2

* two bisections in the same runs, 12 steps of an 80 mV window each
set lo = -0.04
set hi = 0.04
set lo2 = -0.04
set hi2 = 0.04
repeat 12
  let mid = ($lo + $hi)/2
  let mid2 = ($lo2 + $hi2)/2
  alterparam dvx = $&mid
  alterparam dvx2 = $&mid2
  reset
  tran 0.01n 15n

  * first-row cell
  meas tran qv find v(q) at=14.5n
  meas tran ts when v(sae)=$&vh rise=1
  let vd = v(rbl)-v(rref)
  meas tran dd find vd at=$&ts
  if qv > vh
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end

  * second-row cell
  meas tran qv2 find v(q2) at=14.5n
  meas tran ts2 when v(sae2)=$&vh rise=1
  let vd2 = v(rbl2)-v(rref2)
  meas tran dd2 find vd2 at=$&ts2
  if qv2 > vh
    set hi2 = "$&mid2"
  else
    set lo2 = "$&mid2"
  end
end

* A bound still at its edge means that every step read the same way, so the trip point may lie
* outside the window: the run then exits with status 1 and prints no figure.
let edge = 0
if $lo <= -0.04 or $hi >= 0.04
  echo "offset bisection ended at the window's edge: lo $lo V, hi $hi V"
  let edge = 1
end
if $lo2 <= -0.04 or $hi2 >= 0.04
  echo "second-row offset bisection ended at the window's edge: lo $lo2 V, hi $hi2 V"
  let edge = 1
end
if edge > 0
  quit 1
end
let offset_mv = dd*1000
let trip_mv = ($lo + $hi)/2*1000
let offset2_mv = dd2*1000
let trip2_mv = ($lo2 + $hi2)/2*1000
print offset_mv trip_mv offset2_mv trip2_mv
.endc
.end
