Isaram offset: sense column input offset, untrimmed, with mismatch
* ---------------------------------------------------------------------------
* offset.sp   Sense column trip point by bisection over the input
* ---------------------------------------------------------------------------
* offset_mv is V(RBL) - V(RREF) at SAE's 50% point at the last step of the search: positive
* when RBL must sit above RREF to read 1. alterparam keeps a sample's mismatch across steps.
.param dvx=0
.csparam vddc={vdd}
Vdd VDD 0 {vdd}
Vss VSS 0 0
* VREF from the bench through a 2.7 kohm kit poly unit (the tap's own resistance)
Vvr vr_s 0 {vdd-dvx}
Xrv vr_s VREF VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
* column load: 16 read ports on RBL, wordlines low, cells holding data; array wire 4.8 fF
xc0 VSS VSS WBL WBLB RBL VDD VSS bitcell8t
xc1 VSS VSS WBL WBLB RBL VDD VSS bitcell8t
xc2 VSS VSS WBL WBLB RBL VDD VSS bitcell8t
xc3 VSS VSS WBL WBLB RBL VDD VSS bitcell8t
xc4 VSS VSS WBL WBLB RBL VDD VSS bitcell8t
xc5 VSS VSS WBL WBLB RBL VDD VSS bitcell8t
xc6 VSS VSS WBL WBLB RBL VDD VSS bitcell8t
xc7 VSS VSS WBL WBLB RBL VDD VSS bitcell8t
xc8 VSS VSS WBL WBLB RBL VDD VSS bitcell8t
xc9 VSS VSS WBL WBLB RBL VDD VSS bitcell8t
xc10 VSS VSS WBL WBLB RBL VDD VSS bitcell8t
xc11 VSS VSS WBL WBLB RBL VDD VSS bitcell8t
xc12 VSS VSS WBL WBLB RBL VDD VSS bitcell8t
xc13 VSS VSS WBL WBLB RBL VDD VSS bitcell8t
xc14 VSS VSS WBL WBLB RBL VDD VSS bitcell8t
xc15 VSS VSS WBL WBLB RBL VDD VSS bitcell8t
Vwbl WBL 0 {vdd}
Vwblb WBLB 0 0
Cw_rbl_arr RBL VSS 4.8f
* PRE_B and SAE from kit drivers (inv_4 each, as timing_ctrl's buffers), edges from 0.2 ns sources
Vpre pre_n 0 pulse({vdd} 0 10n 0.2n 0.2n 20n 40n)
xipre pre_n VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__inv_4
Vsae sae_n 0 pulse({vdd} 0 11n 0.2n 0.2n 20n 40n)
xisae sae_n VSS VSS VDD VDD SAE sky130_fd_sc_hd__inv_4
Cw_pre PRE_B VSS 12f
Cw_sae SAE VSS 12f
Viso ISO 0 0
* a first-row cell; the neighbour line through it sits precharged at VDD
xsc PRE_B VREF RBL VDD RREF SAE ISO Q VDD VDD VSS sense_col
* Q's next stage
xld Q VSS VSS VDD VDD ql sky130_fd_sc_hd__inv_1
Cw_q Q VSS 5f
.save v(Q) v(RBL) v(rref) v(SAE)
.control
set num_threads=1
let vh = vddc/2
set lo = -0.08
set hi = 0.08
let n = 0
repeat 13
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
let offset_mv = dd*1000
let trip_mv = ($lo + $hi)/2*1000
print offset_mv trip_mv
.endc
.end
