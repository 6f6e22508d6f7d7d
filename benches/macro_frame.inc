* ---------------------------------------------------------------------------
* macro_frame.inc   Whole-macro bench frame: supply, tap, drivers, loads
* ---------------------------------------------------------------------------
* The deck sets rip_pp, rip_t0, rip_period and sup_start before including this file, and
* includes its stimulus after it. A ripple source of zero amplitude still puts a breakpoint at
* each of its edges, so a deck without ripple gives it a period far longer than the run.

* ---- supply ---------------------------------------------------------------------------------
* The source ramps in 10 ns from sup_start times VDD; the square ripple source sits in series
* (node ripple holds the ripple alone); 0.5 ohm of package and grid to VDDS. Only the macro's
* own current passes Vimac, so read power is the macro's and the tap is reported apart.
Vrip ripple 0 pulse({-rip_pp/2} {rip_pp/2} {rip_t0} 1n 1n {rip_period/2-1n} {rip_period})
Vsup vs2 ripple pwl(0 {vdd*sup_start} 10n {vdd})
Rsrc vs2 VDDS 0.5
Vimac VDDS VDD 0

* ---- reference tap --------------------------------------------------------------------------
* VREF: a tap of 18 identical kit high-resistance poly units on the macro supply, one above
* and 17 below, so VREF = 17/18 of VDD at every res corner (100 mV under 1.8 V, 90 mV under
* 1.62 V, 110 mV under 1.98 V). Units of 0.35 x 1.75 um give a Thevenin resistance of 2.3 to
* 2.8 kohm over the corners and 37 uA from VDD at tt.
* A kit pfet switches the tap's top, its gate at node tap_off, which every deck drives (0 holds
* the tap on). 80 units of 5 x 0.35 um give 16 ohm at tt and 25 ohm at ss_cold and sf_hot,
* about 1 % of the tap's Thevenin resistance, which puts VREF at most about 0.7 mV under 17/18
* of VDD. At L 0.15 um, 40 units leaked 5.3 uA when off at ff_hot; at 0.35 um 80 leak 0.34 nA.
Vitap VDDS tap_s 0
Xsw tap0 tap_off tap_s tap_s sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=1 m=80
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
Xrt tap0 VREF VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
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
Vvss VSS 0 0

* Clock through 50 ohm of driver and trace; the other inputs through 200 ohm, each with 0.2 ns
* edges from the stimulus. The pins' own capacitance is the macro's.
Rclk clk_s CLK 50
Rrst rst_n_s RST_N 200
Rpd pd_s PD 200
Rce ce_s CE 200
Rwe we_s WE 200
Ra0 a0_s A0 200
Ra1 a1_s A1 200
Ra2 a2_s A2 200
Ra3 a3_s A3 200
Rd0 d0_s D0 200
Rd1 d1_s D1 200
Rd2 d2_s D2 200
Rd3 d3_s D3 200
Rd4 d4_s D4 200
Rd5 d5_s D5 200
Rd6 d6_s D6 200
Rd7 d7_s D7 200
Rd8 d8_s D8 200
Rd9 d9_s D9 200
Rd10 d10_s D10 200
Rd11 d11_s D11 200
Rd12 d12_s D12 200
Rd13 d13_s D13 200
Rd14 d14_s D14 200
Rd15 d15_s D15 200

xdut VDD VSS VREF CLK RST_N PD CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY isaram

* Each output drives its next stage: a kit inverter on the bench's supply and 5 fF of wire.
xl0 Q0 VSS VSS VDDS VDDS ql0 sky130_fd_sc_hd__inv_1
xl1 Q1 VSS VSS VDDS VDDS ql1 sky130_fd_sc_hd__inv_1
xl2 Q2 VSS VSS VDDS VDDS ql2 sky130_fd_sc_hd__inv_1
xl3 Q3 VSS VSS VDDS VDDS ql3 sky130_fd_sc_hd__inv_1
xl4 Q4 VSS VSS VDDS VDDS ql4 sky130_fd_sc_hd__inv_1
xl5 Q5 VSS VSS VDDS VDDS ql5 sky130_fd_sc_hd__inv_1
xl6 Q6 VSS VSS VDDS VDDS ql6 sky130_fd_sc_hd__inv_1
xl7 Q7 VSS VSS VDDS VDDS ql7 sky130_fd_sc_hd__inv_1
xl8 Q8 VSS VSS VDDS VDDS ql8 sky130_fd_sc_hd__inv_1
xl9 Q9 VSS VSS VDDS VDDS ql9 sky130_fd_sc_hd__inv_1
xl10 Q10 VSS VSS VDDS VDDS ql10 sky130_fd_sc_hd__inv_1
xl11 Q11 VSS VSS VDDS VDDS ql11 sky130_fd_sc_hd__inv_1
xl12 Q12 VSS VSS VDDS VDDS ql12 sky130_fd_sc_hd__inv_1
xl13 Q13 VSS VSS VDDS VDDS ql13 sky130_fd_sc_hd__inv_1
xl14 Q14 VSS VSS VDDS VDDS ql14 sky130_fd_sc_hd__inv_1
xl15 Q15 VSS VSS VDDS VDDS ql15 sky130_fd_sc_hd__inv_1
xlr READY VSS VSS VDDS VDDS qlr sky130_fd_sc_hd__inv_1
Cw_q0 Q0 VSS 5f
Cw_q1 Q1 VSS 5f
Cw_q2 Q2 VSS 5f
Cw_q3 Q3 VSS 5f
Cw_q4 Q4 VSS 5f
Cw_q5 Q5 VSS 5f
Cw_q6 Q6 VSS 5f
Cw_q7 Q7 VSS 5f
Cw_q8 Q8 VSS 5f
Cw_q9 Q9 VSS 5f
Cw_q10 Q10 VSS 5f
Cw_q11 Q11 VSS 5f
Cw_q12 Q12 VSS 5f
Cw_q13 Q13 VSS 5f
Cw_q14 Q14 VSS 5f
Cw_q15 Q15 VSS 5f
