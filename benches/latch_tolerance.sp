Isaram latch_tolerance: sense column decisions of a 70 mV read 1 against the solver's tolerances
* ---------------------------------------------------------------------------
* latch_tolerance.sp   Latch decision against reltol, chgtol, trtol
* ---------------------------------------------------------------------------
* SAE and PRE_B come from kit cells behind a clock edge, as in timing_ctrl, so the solver
* chooses its own step across SAE as it does in the whole macro. A pulse or pwl edge on SAE
* itself would put a breakpoint there and hide the effect.
.param dv1=0.07
.csparam vddc={vdd}
Vdd VDD 0 {vdd}
Vss VSS 0 0

* ---- reference and column loads -------------------------------------------------------------
* reference tap held 70 mV below VDD through one kit poly unit
Vvr vr_s 0 {vdd-dv1}
Xrv vr_s VREF VSS sky130_fd_pr__res_high_po w=0.35 l=1.75

* column 0: cell 0 holds 0 and is read in cycles 0 and 4; the other 15 ports hold 1
Xra0 RBL RWL0 rm0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrd0 rm0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra1 RBL VSS rm1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
Xrd1 rm1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
Cw_rbl_arr RBL VSS 4.8f

* column 1 holds 1 in every row and reads 1 in every cycle
Xrb0 RBL1 RWL0 rn0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xre0 rn0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb1 RBL1 VSS rn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
Xre1 rn1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
Cw_rbl1_arr RBL1 VSS 4.8f

* ---- clock, PRE_B and SAE --------------------------------------------------------------------
* SAE about 1.5 ns after the clock edge at ss_cold, three clkdlybuf4s25_1 cells and a buf_4
Vclk clk_s 0 pulse(0 {vdd} 9.9n 0.2n 0.2n 19.8n 40n)
Rclk clk_s CLK 50
xbck CLK VSS VSS VDD VDD clk_g sky130_fd_sc_hd__buf_4
xbpre clk_g VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__buf_4
xdly0 clk_g VSS VSS VDD VDD sae_d1 sky130_fd_sc_hd__clkdlybuf4s25_1
xdly1 sae_d1 VSS VSS VDD VDD sae_d2 sky130_fd_sc_hd__clkdlybuf4s25_1
xdly2 sae_d2 VSS VSS VDD VDD sae_d3 sky130_fd_sc_hd__clkdlybuf4s25_1
xbsae sae_d3 VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_4
Vrwl rwl_n 0 pwl(0 {vdd} 10.6n {vdd} 10.8n 0 26n 0 26.2n {vdd} 170.6n {vdd} 170.8n 0 186n 0 186.2n {vdd})
xirwl rwl_n VSS VSS VDD VDD RWL0 sky130_fd_sc_hd__inv_2
Cw_pre PRE_B VSS 12f
Cw_sae SAE VSS 12f
Cw_rwl RWL0 VSS 3f
Riso ISO VSS 200

* ---- sense columns ---------------------------------------------------------------------------
* Columns 0 and 1 of the macro. Column 0's RBL runs up column 1's RBLN track and its own RBLN
* track is tied to RREF, so both of its lines carry one track. With column 0 alone the drawn
* column's RREF carries about 10 fF more than RBL and takes about 45 mV less of the pair's kick.
xsc0 PRE_B VREF RBL RREF RREF SAE ISO Q VDD VDD VSS sense_col
xsc1 PRE_B VREF RBL1 RBL RREF1 SAE ISO Q1 VDD VDD VSS sense_col
xld0 Q VSS VSS VDD VDD ql sky130_fd_sc_hd__inv_1
xld1 Q1 VSS VSS VDD VDD ql1 sky130_fd_sc_hd__inv_1
Cw_q Q VSS 5f
Cw_q1 Q1 VSS 5f

.control
set num_threads=1

* ---- one transient for each set of options ---------------------------------------------------
* Every set starts from ngspice's defaults. The fine set, with a 10 ps maximum step, is the
* reference.
foreach tag default reltol2 reltol2_chgtol16 reltol2_chgtol17 reltol2_step100p reltol05 trtol20 chgtol16 fine
  option reltol=1e-3 chgtol=1e-14 trtol=7
  set newton_rel = 1e-3
  set tmax = 5n
  strcmp differs $tag reltol2
  if $differs = 0
    option reltol=2e-3
    set newton_rel = 2e-3
  end
  strcmp differs $tag reltol2_chgtol16
  if $differs = 0
    option reltol=2e-3 chgtol=1e-16
    set newton_rel = 2e-3
  end
  strcmp differs $tag reltol2_chgtol17
  if $differs = 0
    option reltol=2e-3 chgtol=1e-17
    set newton_rel = 2e-3
  end
  strcmp differs $tag reltol2_step100p
  if $differs = 0
    option reltol=2e-3
    set newton_rel = 2e-3
    set tmax = 100p
  end
  strcmp differs $tag reltol05
  if $differs = 0
    option reltol=5e-4
    set newton_rel = 5e-4
  end
  strcmp differs $tag trtol20
  if $differs = 0
    option trtol=20
  end
  strcmp differs $tag chgtol16
  if $differs = 0
    option chgtol=1e-16
  end
  strcmp differs $tag fine
  if $differs = 0
    set tmax = 10p
  end
  tran 0.1n 320n 0 $tmax
  * rusage counts iterations from the start of the deck; a run's own count is the difference
  rusage traniter
  let vh = vddc/2

  * decisions: column 0 reads 0 in cycles 0 and 4 and 1 in the other six, column 1 reads 1
  let errors = 0
  foreach cycle 0 1 2 3 4 5 6 7
    let t_q = $cycle*40n + 29n
    meas tran q_end find v(q) at=$&t_q
    meas tran q1_end find v(q1) at=$&t_q
    let read0 = ($cycle eq 0) or ($cycle eq 4)
    if read0
      if q_end > vh
        let errors = errors + 1
      end
    else
      if q_end < vh
        let errors = errors + 1
      end
    end
    if q1_end < vh
      let errors = errors + 1
    end
  end

  * column 0's first read 1: the step across SAEI's 50 % point and the largest in the next 1 ns
  meas tran t_sae when v(xsc0.xsa.saei)=vh rise=2
  let k = floor(mean(time lt t_sae)*length(time) + 0.5)
  let sae_step_ps = (time[k] - time[k-1])*1e12
  let decide_step_ps = sae_step_ps
  let j = k + 1
  while time[j-1] < t_sae + 1n
    let step_ps = (time[j] - time[j-1])*1e12
    if step_ps > decide_step_ps
      let decide_step_ps = step_ps
    end
    let j = j + 1
  end

  * the lift through the reset pfets' overlap, and the pair's imbalance at its top
  let t_lo = t_sae - 0.5n
  let t_hi = t_sae + 0.5n
  let xn = v(xsc0.xsa.xn)
  let dx = v(xsc0.xsa.xn) - v(xsc0.xsa.xp)
  let dp = v(xsc0.xsa.p1) - v(xsc0.xsa.p2)
  let j = floor(mean(time lt t_lo)*length(time) + 0.5)
  let top = j
  while time[j] < t_hi
    if xn[j] > xn[top]
      let top = j
    end
    let j = j + 1
  end
  let t_lift = time[top]
  let lift_v = xn[top]
  let lift_dx_mv = dx[top]*1000
  let lift_dp_mv = dp[top]*1000
  let newton_tol_mv = ($newton_rel*lift_v + 1e-6)*1000

  * XN above XP after the top: the way a read 1 must not go
  let t_end = t_sae + 1n
  meas tran wrong_way max dx from=$&t_lift to=$&t_end
  let wrong_way_mv = wrong_way*1000

  * committed: the first point after the top with XN and XP 100 mV apart
  let vd = v(rbl) - v(rref)
  let j = top
  while abs(dx[j]) < 0.1
    let j = j + 1
  end
  let commit_ps = (time[j] - t_sae)*1e12
  let commit_input_mv = vd[j]*1000

  * input at SAE and the kick of the pair's gates on each line, top to 2 ns later
  meas tran input find vd at=t_sae
  let t_after = t_sae + 2n
  meas tran rbl_top max v(rbl) from=$&t_lo to=$&t_hi
  meas tran rref_top max v(rref) from=$&t_lo to=$&t_hi
  meas tran rbl_after find v(rbl) at=$&t_after
  meas tran rref_after find v(rref) at=$&t_after
  let input_mv = input*1000
  let rbl_kick_mv = (rbl_top - rbl_after)*1000
  let rref_kick_mv = (rref_top - rref_after)*1000
  let margin_after_mv = (rbl_after - rref_after)*1000
  let points = length(time)

  echo "errors_$tag = $&errors"
  echo "sae_step_ps_$tag = $&sae_step_ps"
  echo "decide_step_ps_$tag = $&decide_step_ps"
  echo "lift_v_$tag = $&lift_v"
  echo "lift_dx_mv_$tag = $&lift_dx_mv"
  echo "lift_dp_mv_$tag = $&lift_dp_mv"
  echo "newton_tol_mv_$tag = $&newton_tol_mv"
  echo "wrong_way_mv_$tag = $&wrong_way_mv"
  echo "commit_ps_$tag = $&commit_ps"
  echo "commit_input_mv_$tag = $&commit_input_mv"
  echo "input_mv_$tag = $&input_mv"
  echo "rbl_kick_mv_$tag = $&rbl_kick_mv"
  echo "rref_kick_mv_$tag = $&rref_kick_mv"
  echo "margin_after_mv_$tag = $&margin_after_mv"
  echo "points_$tag = $&points"
  destroy all
end
.endc
.end
