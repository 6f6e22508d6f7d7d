Isaram offset: sense column trip point, untrimmed, with or without mismatch
* ---------------------------------------------------------------------------
* offset.sp   Sense column trip point on a column load
* ---------------------------------------------------------------------------
* offset_mv is V(RBL) - V(RREF) at SAE's 50% point at the end of a bisection over the
* reference; it is positive when RBL must sit above RREF for the latch to read 1. A run is
* one mismatch sample, kept across alterparam and reset.
.param dvx=0
.csparam vddc={vdd}
Vdd VDD 0 {vdd}
Vss VSS 0 0

* reference tap held by the bench through one kit poly unit
Vvr vr_s 0 {vdd-dvx}
Xrv vr_s VREF VSS sky130_fd_pr__res_high_po w=0.35 l=1.75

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

* PRE_B and SAE from kit drivers
Vpre pre_n 0 pulse({vdd} 0 10n 0.2n 0.2n 20n 40n)
xipre pre_n VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__inv_4
Vsae sae_n 0 pulse({vdd} 0 11n 0.2n 0.2n 20n 40n)
xisae sae_n VSS VSS VDD VDD SAE sky130_fd_sc_hd__inv_4
Cw_pre PRE_B VSS 12f
Cw_sae SAE VSS 12f
Viso ISO 0 0

* the neighbour's bitline, precharged
Rnb VDD RBLN 5k
Cnb RBLN VSS 50f

xsc PRE_B VREF RBL RBLN RREF SAE ISO Q VDD VDD VSS sense_col

* Q's next stage
xld Q VSS VSS VDD VDD ql sky130_fd_sc_hd__inv_1
Cw_q Q VSS 5f

.save v(Q) v(RBL) v(RREF) v(SAE)
.control
set num_threads=1
let vh = vddc/2

* bisection over the reference, 12 steps of an 80 mV window (every trip point found lies
* within 20 mV of zero)
set lo = -0.04
set hi = 0.04
repeat 12
  let mid = ($lo + $hi)/2
  alterparam dvx = $&mid
  reset
  tran 0.01n 15n
  meas tran qv find v(q) at=14.5n
  meas tran ts when v(sae)=$&vh rise=1
  let vd = v(rbl)-v(rref)
  meas tran dd find vd at=$&ts
  if qv > vh
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
end

* A bound still at its edge means that every step read the same way, so the trip point may lie
* outside the window: the run then exits with status 1 and prints no figure.
if $lo <= -0.04 or $hi >= 0.04
  echo "offset bisection ended at the window's edge: lo $lo V, hi $hi V"
  quit 1
end
let offset_mv = dd*1000
let trip_mv = ($lo + $hi)/2*1000
print offset_mv trip_mv
.endc
.end
