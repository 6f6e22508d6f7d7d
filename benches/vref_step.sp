Isaram vref_step: a supply step before PRE_B rises, and consecutive reads, against the sampled reference
* ---------------------------------------------------------------------------
* vref_step.sp   Reference gap under a supply step and consecutive reads
* ---------------------------------------------------------------------------
.param step=0 c_col=9.3f
.csparam vddc={vdd}

* ---- supply ----------------------------------------------------------------------------------
* with step = 1, VDD falls 50 mV in 1 ns and ends as PRE_B rises
Vsup vs 0 pwl(0 {vdd} 49n {vdd} 50n {vdd-0.05*step})
Rsrc vs VDD 0.5
Vss VSS 0 0

* ---- reference tap ---------------------------------------------------------------------------
* the tap of the whole-macro benches: 18 identical kit poly units, 17/18 of VDD
Xrt VDD VREF VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Xrb1 VREF t1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Xrb2 t1 t2 VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Xrb3 t2 t3 VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Xrb4 t3 t4 VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Xrb5 t4 t5 VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Xrb6 t5 t6 VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Xrb7 t6 t7 VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Xrb8 t7 t8 VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Xrb9 t8 t9 VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Xrb10 t9 t10 VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Xrb11 t10 t11 VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Xrb12 t11 t12 VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Xrb13 t12 t13 VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Xrb14 t13 t14 VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Xrb15 t14 t15 VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Xrb16 t15 t16 VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Xrb17 t16 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Cw_vref VREF VSS 12f

* ---- precharge and sense enable --------------------------------------------------------------
* PRE_B rises at 50 ns and every 40 ns after it. SAE falls 2.0 ns before PRE_B does, no more
* than in the macro at any corner (row sae_to_precharge, access bench), so the settling
* figure is a bound on the macro's.
Vpre pre_s 0 pulse(0 {vdd} 50n 0.2n 0.2n 20n 40n)
xbpre pre_s VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__buf_8
Cw_pre PRE_B VSS 12f
Vsae sae_s 0 pulse(0 {vdd} 51.5n 0.2n 0.2n 16.5n 40n)
xbsae sae_s VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_8
Cw_sae SAE VSS 12f
Viso ISO 0 0

* ---- sense columns, reading 1 ----------------------------------------------------------------
* No wordline, so RBL and RREF both float once PRE_B rises. The array side of each RBL
* (16 read ports and 4.8 fF of wire) is the estimated load c_col.
xsc0 PRE_B VREF RBL0 RREF0 RREF0 SAE ISO Q0 VDD VDD VSS sense_col
Cw_col0 RBL0 VSS {c_col}
xsc1 PRE_B VREF RBL1 RBL0 RREF1 SAE ISO Q1 VDD VDD VSS sense_col
Cw_col1 RBL1 VSS {c_col}
xsc2 PRE_B VREF RBL2 RREF2 RREF2 SAE ISO Q2 VDD VDD VSS sense_col
Cw_col2 RBL2 VSS {c_col}
xsc3 PRE_B VREF RBL3 RBL2 RREF3 SAE ISO Q3 VDD VDD VSS sense_col
Cw_col3 RBL3 VSS {c_col}
xsc4 PRE_B VREF RBL4 RREF4 RREF4 SAE ISO Q4 VDD VDD VSS sense_col
Cw_col4 RBL4 VSS {c_col}
xsc5 PRE_B VREF RBL5 RBL4 RREF5 SAE ISO Q5 VDD VDD VSS sense_col
Cw_col5 RBL5 VSS {c_col}
xsc6 PRE_B VREF RBL6 RREF6 RREF6 SAE ISO Q6 VDD VDD VSS sense_col
Cw_col6 RBL6 VSS {c_col}
xsc7 PRE_B VREF RBL7 RBL6 RREF7 SAE ISO Q7 VDD VDD VSS sense_col
Cw_col7 RBL7 VSS {c_col}
xsc8 PRE_B VREF RBL8 RREF8 RREF8 SAE ISO Q8 VDD VDD VSS sense_col
Cw_col8 RBL8 VSS {c_col}
xsc9 PRE_B VREF RBL9 RBL8 RREF9 SAE ISO Q9 VDD VDD VSS sense_col
Cw_col9 RBL9 VSS {c_col}
xsc10 PRE_B VREF RBL10 RREF10 RREF10 SAE ISO Q10 VDD VDD VSS sense_col
Cw_col10 RBL10 VSS {c_col}
xsc11 PRE_B VREF RBL11 RBL10 RREF11 SAE ISO Q11 VDD VDD VSS sense_col
Cw_col11 RBL11 VSS {c_col}
xsc12 PRE_B VREF RBL12 RREF12 RREF12 SAE ISO Q12 VDD VDD VSS sense_col
Cw_col12 RBL12 VSS {c_col}
xsc13 PRE_B VREF RBL13 RBL12 RREF13 SAE ISO Q13 VDD VDD VSS sense_col
Cw_col13 RBL13 VSS {c_col}
xsc14 PRE_B VREF RBL14 RREF14 RREF14 SAE ISO Q14 VDD VDD VSS sense_col
Cw_col14 RBL14 VSS {c_col}
xsc15 PRE_B VREF RBL15 RBL14 RREF15 SAE ISO Q15 VDD VDD VSS sense_col
Cw_col15 RBL15 VSS {c_col}

* ---- measurement -----------------------------------------------------------------------------
.save v(rbl5) v(rref5) v(vref) v(vdd) v(pre_b)
.control
set num_threads=1
let vh = vddc/2

* A 0.1 ns largest step keeps every figure of the 0.02 ns default within 0.2 mV at every
* corner in a third of the time (signoff sim vref_step, five corners, extracted sense column).

* five reads at 25 MHz, no step: RBL - RREF at each PRE_B rise
alterparam step = 0
reset
tran 0.02n 213n 0 0.1n
let g = v(rbl5)-v(rref5)
meas tran tp when v(pre_b)=$&vh rise=1
meas tran g0 find g at=$&tp
set gap0 = "$&g0"
let gap_least = g0
let read = 2
while read le 5
  meas tran tp when v(pre_b)=$&vh rise=$&read
  meas tran gread find g at=$&tp
  let gap_mv = gread*1000
  echo read $&read gap_mv = $&gap_mv
  if gread lt gap_least
    let gap_least = gread
  end
  let read = read + 1
end
set gap_least = "$&gap_least"

* first read with the step
alterparam step = 1
reset
tran 0.02n 53n 0 0.1n
meas tran tp when v(pre_b)=$&vh rise=1
let g = v(rbl5)-v(rref5)
meas tran g1 find g at=$&tp

let gap_nostep_mv = $gap0*1000
let gap_step_mv = g1*1000
let gap_loss_mv = ($gap0 - g1)*1000
let reads_loss_mv = ($gap0 - $gap_least)*1000
print gap_nostep_mv gap_step_mv gap_loss_mv reads_loss_mv
.endc
.end
