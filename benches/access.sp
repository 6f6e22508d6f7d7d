Isaram access: critical row and column, clock edge to valid Q, read margins at the decision
* ---------------------------------------------------------------------------
* access.sp   Critical row and column with all 16 sense amps
* ---------------------------------------------------------------------------
.include ../spice/timing_ctrl.sp

* trtol 1, not the default 7: at 7, t_access_ns at ss_cold fell from 3.86 to 3.45 ns as the
* largest step went from 0.5 to 1/32 ns; at 1 it moves 0.3 % over the same range (dev runs).
.option trtol=1

* ---- supply and reference tap ----------------------------------------------------------------
Vsup vs2 0 {vdd}
Rsrc vs2 VDD 0.5
Vvss VSS 0 0
* the tap of the whole-macro benches, 18 identical kit poly units, 17/18 of VDD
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

* ---- clock and inputs ------------------------------------------------------------------------
* clock through 50 ohm, the inputs through 200 ohm, 0.2 ns edges, moving 1 ns after each edge
Vclk clk_s 0 pulse(0 {vdd} 39.9n 0.2n 0.2n 19.8n 40n)
Rclk clk_s CLK 50
* reads of row 14 (Q15 = 1), row 15 (Q15 falls) and row 14 again (Q15 rises)
Va0 a0_s 0 pwl(0 0 41n 0 41.2n {vdd} 81n {vdd} 81.2n 0)
Ra0 a0_s A0 200
Ra1 VDD A1 200
Ra2 VDD A2 200
Ra3 VDD A3 200
Rce VDD CE 200
Rwe VSS WE 200

* ---- periphery -------------------------------------------------------------------------------
* awake and ready: header on, ISO low, RDY_I high
Rhdr VSS HDR_B 200
Riso VSS ISO 200
Rrdy VDD RDY_I 200
xhdr HDR_B VDD VDDP VSS header
xtc CLK CE WE RDY_I ISO A0 A1 A2 A3 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 RDEN WREN WEN SAE PRE_B_P VDDP VSS timing_ctrl
* PRE_B into VDD through the macro's ISO gate and buffer
xpiso PRE_B_P ISO VSS VSS VDD VDD pre_b_i sky130_fd_sc_hd__lpflow_inputiso0p_1
xbpre pre_b_i VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__buf_8
* estimated wire of the lines across the 16 drawn columns, not drawn yet
Cw_pre PRE_B VSS 12f
Cw_sae SAE VSS 12f
Cw_vref VREF VSS 12f
xdec AQ0 AQ1 AQ2 AQ3 RDEN WREN ISO RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDDP VDD VSS row_decoder

* ---- array: rows 14 and 15 whole, columns 14 and 15 whole ---------------------------------
* Wordlines of rows 0-13 carry the cells of columns 14 and 15 and the estimated gate load of
* the 14 cells left out: 0.74 fF a read-port gate (W 0.42, L 0.15, with overlaps) and twice
* that a write row's two pass gates; their wire is Cw_rwl/Cw_wwl as in spice/array.sp.
.param cw_rwl_rest=10.4f cw_wwl_rest=20.7f
* Array wire (spice/array.sp): 8.83 fF a wordline, 4.8 fF a read bitline, 6.3 fF a write bitline;
* a column's 14 left-out read ports: 0.28 fF each (ac run of one column, 16 against 2 cells).
.param cw_wl=8.83f cw_rbl=4.8f cw_wbl=6.3f cw_rbl_rest=3.9f
Cw_rwl_rest0 RWL0 VSS {cw_rwl_rest}
Cw_wwl_rest0 WWL0 VSS {cw_wwl_rest}
Cw_rwl_rest1 RWL1 VSS {cw_rwl_rest}
Cw_wwl_rest1 WWL1 VSS {cw_wwl_rest}
Cw_rwl_rest2 RWL2 VSS {cw_rwl_rest}
Cw_wwl_rest2 WWL2 VSS {cw_wwl_rest}
Cw_rwl_rest3 RWL3 VSS {cw_rwl_rest}
Cw_wwl_rest3 WWL3 VSS {cw_wwl_rest}
Cw_rwl_rest4 RWL4 VSS {cw_rwl_rest}
Cw_wwl_rest4 WWL4 VSS {cw_wwl_rest}
Cw_rwl_rest5 RWL5 VSS {cw_rwl_rest}
Cw_wwl_rest5 WWL5 VSS {cw_wwl_rest}
Cw_rwl_rest6 RWL6 VSS {cw_rwl_rest}
Cw_wwl_rest6 WWL6 VSS {cw_wwl_rest}
Cw_rwl_rest7 RWL7 VSS {cw_rwl_rest}
Cw_wwl_rest7 WWL7 VSS {cw_wwl_rest}
Cw_rwl_rest8 RWL8 VSS {cw_rwl_rest}
Cw_wwl_rest8 WWL8 VSS {cw_wwl_rest}
Cw_rwl_rest9 RWL9 VSS {cw_rwl_rest}
Cw_wwl_rest9 WWL9 VSS {cw_wwl_rest}
Cw_rwl_rest10 RWL10 VSS {cw_rwl_rest}
Cw_wwl_rest10 WWL10 VSS {cw_wwl_rest}
Cw_rwl_rest11 RWL11 VSS {cw_rwl_rest}
Cw_wwl_rest11 WWL11 VSS {cw_wwl_rest}
Cw_rwl_rest12 RWL12 VSS {cw_rwl_rest}
Cw_wwl_rest12 WWL12 VSS {cw_wwl_rest}
Cw_rwl_rest13 RWL13 VSS {cw_rwl_rest}
Cw_wwl_rest13 WWL13 VSS {cw_wwl_rest}
* write bitlines held high by their drivers (WEN low, D low)
xwd15 WEN VSS WBL15 WBLB15 VDDP VSS write_driver
xwd0 WEN VSS WBL0 WBLB0 VDDP VSS write_driver
xwd1 WEN VSS WBL1 WBLB1 VDDP VSS write_driver
xwd2 WEN VSS WBL2 WBLB2 VDDP VSS write_driver
xwd3 WEN VSS WBL3 WBLB3 VDDP VSS write_driver
xwd4 WEN VSS WBL4 WBLB4 VDDP VSS write_driver
xwd5 WEN VSS WBL5 WBLB5 VDDP VSS write_driver
xwd6 WEN VSS WBL6 WBLB6 VDDP VSS write_driver
xwd7 WEN VSS WBL7 WBLB7 VDDP VSS write_driver
xwd8 WEN VSS WBL8 WBLB8 VDDP VSS write_driver
xwd9 WEN VSS WBL9 WBLB9 VDDP VSS write_driver
xwd10 WEN VSS WBL10 WBLB10 VDDP VSS write_driver
xwd11 WEN VSS WBL11 WBLB11 VDDP VSS write_driver
xwd12 WEN VSS WBL12 WBLB12 VDDP VSS write_driver
xwd13 WEN VSS WBL13 WBLB13 VDDP VSS write_driver
xwd14 WEN VSS WBL14 WBLB14 VDDP VSS write_driver
* Column 15 is the wordline's far end. Its rows 0-13 hold 0 with their read stacks on, the
* worst leakage against the read 1 of row 14; column 14's do the same against its read 1 of
* row 15. Column 14 is an even bit, so its RBL also carries the RBLN track of column 15's
* sense column.
xr14c0 WWL14 RWL14 WBL0 WBLB0 RBL0 VDD VSS bitcell8t
xr15c0 WWL15 RWL15 WBL0 WBLB0 RBL0 VDD VSS bitcell8t
xr14c1 WWL14 RWL14 WBL1 WBLB1 RBL1 VDD VSS bitcell8t
xr15c1 WWL15 RWL15 WBL1 WBLB1 RBL1 VDD VSS bitcell8t
xr14c2 WWL14 RWL14 WBL2 WBLB2 RBL2 VDD VSS bitcell8t
xr15c2 WWL15 RWL15 WBL2 WBLB2 RBL2 VDD VSS bitcell8t
xr14c3 WWL14 RWL14 WBL3 WBLB3 RBL3 VDD VSS bitcell8t
xr15c3 WWL15 RWL15 WBL3 WBLB3 RBL3 VDD VSS bitcell8t
xr14c4 WWL14 RWL14 WBL4 WBLB4 RBL4 VDD VSS bitcell8t
xr15c4 WWL15 RWL15 WBL4 WBLB4 RBL4 VDD VSS bitcell8t
xr14c5 WWL14 RWL14 WBL5 WBLB5 RBL5 VDD VSS bitcell8t
xr15c5 WWL15 RWL15 WBL5 WBLB5 RBL5 VDD VSS bitcell8t
xr14c6 WWL14 RWL14 WBL6 WBLB6 RBL6 VDD VSS bitcell8t
xr15c6 WWL15 RWL15 WBL6 WBLB6 RBL6 VDD VSS bitcell8t
xr14c7 WWL14 RWL14 WBL7 WBLB7 RBL7 VDD VSS bitcell8t
xr15c7 WWL15 RWL15 WBL7 WBLB7 RBL7 VDD VSS bitcell8t
xr14c8 WWL14 RWL14 WBL8 WBLB8 RBL8 VDD VSS bitcell8t
xr15c8 WWL15 RWL15 WBL8 WBLB8 RBL8 VDD VSS bitcell8t
xr14c9 WWL14 RWL14 WBL9 WBLB9 RBL9 VDD VSS bitcell8t
xr15c9 WWL15 RWL15 WBL9 WBLB9 RBL9 VDD VSS bitcell8t
xr14c10 WWL14 RWL14 WBL10 WBLB10 RBL10 VDD VSS bitcell8t
xr15c10 WWL15 RWL15 WBL10 WBLB10 RBL10 VDD VSS bitcell8t
xr14c11 WWL14 RWL14 WBL11 WBLB11 RBL11 VDD VSS bitcell8t
xr15c11 WWL15 RWL15 WBL11 WBLB11 RBL11 VDD VSS bitcell8t
xr14c12 WWL14 RWL14 WBL12 WBLB12 RBL12 VDD VSS bitcell8t
xr15c12 WWL15 RWL15 WBL12 WBLB12 RBL12 VDD VSS bitcell8t
xr14c13 WWL14 RWL14 WBL13 WBLB13 RBL13 VDD VSS bitcell8t
xr15c13 WWL15 RWL15 WBL13 WBLB13 RBL13 VDD VSS bitcell8t
xr14c14 WWL14 RWL14 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr15c14 WWL15 RWL15 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr14c15 WWL14 RWL14 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
xr15c15 WWL15 RWL15 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
xr0c14 WWL0 RWL0 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr1c14 WWL1 RWL1 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr2c14 WWL2 RWL2 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr3c14 WWL3 RWL3 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr4c14 WWL4 RWL4 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr5c14 WWL5 RWL5 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr6c14 WWL6 RWL6 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr7c14 WWL7 RWL7 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr8c14 WWL8 RWL8 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr9c14 WWL9 RWL9 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr10c14 WWL10 RWL10 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr11c14 WWL11 RWL11 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr12c14 WWL12 RWL12 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr13c14 WWL13 RWL13 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr0c15 WWL0 RWL0 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
xr1c15 WWL1 RWL1 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
xr2c15 WWL2 RWL2 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
xr3c15 WWL3 RWL3 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
xr4c15 WWL4 RWL4 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
xr5c15 WWL5 RWL5 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
xr6c15 WWL6 RWL6 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
xr7c15 WWL7 RWL7 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
xr8c15 WWL8 RWL8 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
xr9c15 WWL9 RWL9 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
xr10c15 WWL10 RWL10 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
xr11c15 WWL11 RWL11 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
xr12c15 WWL12 RWL12 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
xr13c15 WWL13 RWL13 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
* wire, and the left-out cells of columns 0-13 as load
Cw_rbl0 RBL0 VSS {cw_rbl}
Cw_wbl0 WBL0 VSS {cw_wbl}
Cw_wblb0 WBLB0 VSS {cw_wbl}
Cw_rbl1 RBL1 VSS {cw_rbl}
Cw_wbl1 WBL1 VSS {cw_wbl}
Cw_wblb1 WBLB1 VSS {cw_wbl}
Cw_rbl2 RBL2 VSS {cw_rbl}
Cw_wbl2 WBL2 VSS {cw_wbl}
Cw_wblb2 WBLB2 VSS {cw_wbl}
Cw_rbl3 RBL3 VSS {cw_rbl}
Cw_wbl3 WBL3 VSS {cw_wbl}
Cw_wblb3 WBLB3 VSS {cw_wbl}
Cw_rbl4 RBL4 VSS {cw_rbl}
Cw_wbl4 WBL4 VSS {cw_wbl}
Cw_wblb4 WBLB4 VSS {cw_wbl}
Cw_rbl5 RBL5 VSS {cw_rbl}
Cw_wbl5 WBL5 VSS {cw_wbl}
Cw_wblb5 WBLB5 VSS {cw_wbl}
Cw_rbl6 RBL6 VSS {cw_rbl}
Cw_wbl6 WBL6 VSS {cw_wbl}
Cw_wblb6 WBLB6 VSS {cw_wbl}
Cw_rbl7 RBL7 VSS {cw_rbl}
Cw_wbl7 WBL7 VSS {cw_wbl}
Cw_wblb7 WBLB7 VSS {cw_wbl}
Cw_rbl8 RBL8 VSS {cw_rbl}
Cw_wbl8 WBL8 VSS {cw_wbl}
Cw_wblb8 WBLB8 VSS {cw_wbl}
Cw_rbl9 RBL9 VSS {cw_rbl}
Cw_wbl9 WBL9 VSS {cw_wbl}
Cw_wblb9 WBLB9 VSS {cw_wbl}
Cw_rbl10 RBL10 VSS {cw_rbl}
Cw_wbl10 WBL10 VSS {cw_wbl}
Cw_wblb10 WBLB10 VSS {cw_wbl}
Cw_rbl11 RBL11 VSS {cw_rbl}
Cw_wbl11 WBL11 VSS {cw_wbl}
Cw_wblb11 WBLB11 VSS {cw_wbl}
Cw_rbl12 RBL12 VSS {cw_rbl}
Cw_wbl12 WBL12 VSS {cw_wbl}
Cw_wblb12 WBLB12 VSS {cw_wbl}
Cw_rbl13 RBL13 VSS {cw_rbl}
Cw_wbl13 WBL13 VSS {cw_wbl}
Cw_wblb13 WBLB13 VSS {cw_wbl}
Cw_rbl14 RBL14 VSS {cw_rbl}
Cw_wbl14 WBL14 VSS {cw_wbl}
Cw_wblb14 WBLB14 VSS {cw_wbl}
Cw_rbl15 RBL15 VSS {cw_rbl}
Cw_wbl15 WBL15 VSS {cw_wbl}
Cw_wblb15 WBLB15 VSS {cw_wbl}
Cw_rbl_rest0 RBL0 VSS {cw_rbl_rest}
Cw_rbl_rest1 RBL1 VSS {cw_rbl_rest}
Cw_rbl_rest2 RBL2 VSS {cw_rbl_rest}
Cw_rbl_rest3 RBL3 VSS {cw_rbl_rest}
Cw_rbl_rest4 RBL4 VSS {cw_rbl_rest}
Cw_rbl_rest5 RBL5 VSS {cw_rbl_rest}
Cw_rbl_rest6 RBL6 VSS {cw_rbl_rest}
Cw_rbl_rest7 RBL7 VSS {cw_rbl_rest}
Cw_rbl_rest8 RBL8 VSS {cw_rbl_rest}
Cw_rbl_rest9 RBL9 VSS {cw_rbl_rest}
Cw_rbl_rest10 RBL10 VSS {cw_rbl_rest}
Cw_rbl_rest11 RBL11 VSS {cw_rbl_rest}
Cw_rbl_rest12 RBL12 VSS {cw_rbl_rest}
Cw_rbl_rest13 RBL13 VSS {cw_rbl_rest}
Cw_rwl14 RWL14 VSS {cw_wl}
Cw_wwl14 WWL14 VSS {cw_wl}
Cw_rwl15 RWL15 VSS {cw_wl}
Cw_wwl15 WWL15 VSS {cw_wl}
Cw_rwl0 RWL0 VSS {cw_wl}
Cw_wwl0 WWL0 VSS {cw_wl}
Cw_rwl1 RWL1 VSS {cw_wl}
Cw_wwl1 WWL1 VSS {cw_wl}
Cw_rwl2 RWL2 VSS {cw_wl}
Cw_wwl2 WWL2 VSS {cw_wl}
Cw_rwl3 RWL3 VSS {cw_wl}
Cw_wwl3 WWL3 VSS {cw_wl}
Cw_rwl4 RWL4 VSS {cw_wl}
Cw_wwl4 WWL4 VSS {cw_wl}
Cw_rwl5 RWL5 VSS {cw_wl}
Cw_wwl5 WWL5 VSS {cw_wl}
Cw_rwl6 RWL6 VSS {cw_wl}
Cw_wwl6 WWL6 VSS {cw_wl}
Cw_rwl7 RWL7 VSS {cw_wl}
Cw_wwl7 WWL7 VSS {cw_wl}
Cw_rwl8 RWL8 VSS {cw_wl}
Cw_wwl8 WWL8 VSS {cw_wl}
Cw_rwl9 RWL9 VSS {cw_wl}
Cw_wwl9 WWL9 VSS {cw_wl}
Cw_rwl10 RWL10 VSS {cw_wl}
Cw_wwl10 WWL10 VSS {cw_wl}
Cw_rwl11 RWL11 VSS {cw_wl}
Cw_wwl11 WWL11 VSS {cw_wl}
Cw_rwl12 RWL12 VSS {cw_wl}
Cw_wwl12 WWL12 VSS {cw_wl}
Cw_rwl13 RWL13 VSS {cw_wl}
Cw_wwl13 WWL13 VSS {cw_wl}

* ---- sense columns and output loads ----------------------------------------------------------
* Two staggered rows, as in isaram: an even bit's RBL runs through its odd neighbour's drawn
* cell as the shielded RBLN feed-through, and a second-row cell ties its RBLN track to its
* RREF. At the reads of row 14, column 14 reads 0 inside column 15's cell while column 15
* reads 1; at the read of row 15 the two swap.
xsc0 PRE_B VREF RBL0 RREF0 RREF0 SAE ISO Q0 VDDP VDD VSS sense_col
xsc1 PRE_B VREF RBL1 RBL0 RREF1 SAE ISO Q1 VDDP VDD VSS sense_col
xsc2 PRE_B VREF RBL2 RREF2 RREF2 SAE ISO Q2 VDDP VDD VSS sense_col
xsc3 PRE_B VREF RBL3 RBL2 RREF3 SAE ISO Q3 VDDP VDD VSS sense_col
xsc4 PRE_B VREF RBL4 RREF4 RREF4 SAE ISO Q4 VDDP VDD VSS sense_col
xsc5 PRE_B VREF RBL5 RBL4 RREF5 SAE ISO Q5 VDDP VDD VSS sense_col
xsc6 PRE_B VREF RBL6 RREF6 RREF6 SAE ISO Q6 VDDP VDD VSS sense_col
xsc7 PRE_B VREF RBL7 RBL6 RREF7 SAE ISO Q7 VDDP VDD VSS sense_col
xsc8 PRE_B VREF RBL8 RREF8 RREF8 SAE ISO Q8 VDDP VDD VSS sense_col
xsc9 PRE_B VREF RBL9 RBL8 RREF9 SAE ISO Q9 VDDP VDD VSS sense_col
xsc10 PRE_B VREF RBL10 RREF10 RREF10 SAE ISO Q10 VDDP VDD VSS sense_col
xsc11 PRE_B VREF RBL11 RBL10 RREF11 SAE ISO Q11 VDDP VDD VSS sense_col
xsc12 PRE_B VREF RBL12 RREF12 RREF12 SAE ISO Q12 VDDP VDD VSS sense_col
xsc13 PRE_B VREF RBL13 RBL12 RREF13 SAE ISO Q13 VDDP VDD VSS sense_col
xsc14 PRE_B VREF RBL14 RREF14 RREF14 SAE ISO Q14 VDDP VDD VSS sense_col
xsc15 PRE_B VREF RBL15 RBL14 RREF15 SAE ISO Q15 VDDP VDD VSS sense_col
* each output into a kit inverter and 5 fF of wire
xl0 Q0 VSS VSS VDD VDD ql0 sky130_fd_sc_hd__inv_1
Cw_q0 Q0 VSS 5f
xl1 Q1 VSS VSS VDD VDD ql1 sky130_fd_sc_hd__inv_1
Cw_q1 Q1 VSS 5f
xl2 Q2 VSS VSS VDD VDD ql2 sky130_fd_sc_hd__inv_1
Cw_q2 Q2 VSS 5f
xl3 Q3 VSS VSS VDD VDD ql3 sky130_fd_sc_hd__inv_1
Cw_q3 Q3 VSS 5f
xl4 Q4 VSS VSS VDD VDD ql4 sky130_fd_sc_hd__inv_1
Cw_q4 Q4 VSS 5f
xl5 Q5 VSS VSS VDD VDD ql5 sky130_fd_sc_hd__inv_1
Cw_q5 Q5 VSS 5f
xl6 Q6 VSS VSS VDD VDD ql6 sky130_fd_sc_hd__inv_1
Cw_q6 Q6 VSS 5f
xl7 Q7 VSS VSS VDD VDD ql7 sky130_fd_sc_hd__inv_1
Cw_q7 Q7 VSS 5f
xl8 Q8 VSS VSS VDD VDD ql8 sky130_fd_sc_hd__inv_1
Cw_q8 Q8 VSS 5f
xl9 Q9 VSS VSS VDD VDD ql9 sky130_fd_sc_hd__inv_1
Cw_q9 Q9 VSS 5f
xl10 Q10 VSS VSS VDD VDD ql10 sky130_fd_sc_hd__inv_1
Cw_q10 Q10 VSS 5f
xl11 Q11 VSS VSS VDD VDD ql11 sky130_fd_sc_hd__inv_1
Cw_q11 Q11 VSS 5f
xl12 Q12 VSS VSS VDD VDD ql12 sky130_fd_sc_hd__inv_1
Cw_q12 Q12 VSS 5f
xl13 Q13 VSS VSS VDD VDD ql13 sky130_fd_sc_hd__inv_1
Cw_q13 Q13 VSS 5f
xl14 Q14 VSS VSS VDD VDD ql14 sky130_fd_sc_hd__inv_1
Cw_q14 Q14 VSS 5f
xl15 Q15 VSS VSS VDD VDD ql15 sky130_fd_sc_hd__inv_1
Cw_q15 Q15 VSS 5f

* ---- stored data -----------------------------------------------------------------------------
* column 15: 1 in row 14, 0 elsewhere; column 14: 1 in row 15, 0 elsewhere; columns 0-13: a
* checkerboard in rows 14 and 15
.ic v(xr0c14.q)=0 v(xr0c14.qb)={vdd}
.ic v(xr1c14.q)=0 v(xr1c14.qb)={vdd}
.ic v(xr2c14.q)=0 v(xr2c14.qb)={vdd}
.ic v(xr3c14.q)=0 v(xr3c14.qb)={vdd}
.ic v(xr4c14.q)=0 v(xr4c14.qb)={vdd}
.ic v(xr5c14.q)=0 v(xr5c14.qb)={vdd}
.ic v(xr6c14.q)=0 v(xr6c14.qb)={vdd}
.ic v(xr7c14.q)=0 v(xr7c14.qb)={vdd}
.ic v(xr8c14.q)=0 v(xr8c14.qb)={vdd}
.ic v(xr9c14.q)=0 v(xr9c14.qb)={vdd}
.ic v(xr10c14.q)=0 v(xr10c14.qb)={vdd}
.ic v(xr11c14.q)=0 v(xr11c14.qb)={vdd}
.ic v(xr12c14.q)=0 v(xr12c14.qb)={vdd}
.ic v(xr13c14.q)=0 v(xr13c14.qb)={vdd}
.ic v(xr0c15.q)=0 v(xr0c15.qb)={vdd}
.ic v(xr1c15.q)=0 v(xr1c15.qb)={vdd}
.ic v(xr2c15.q)=0 v(xr2c15.qb)={vdd}
.ic v(xr3c15.q)=0 v(xr3c15.qb)={vdd}
.ic v(xr4c15.q)=0 v(xr4c15.qb)={vdd}
.ic v(xr5c15.q)=0 v(xr5c15.qb)={vdd}
.ic v(xr6c15.q)=0 v(xr6c15.qb)={vdd}
.ic v(xr7c15.q)=0 v(xr7c15.qb)={vdd}
.ic v(xr8c15.q)=0 v(xr8c15.qb)={vdd}
.ic v(xr9c15.q)=0 v(xr9c15.qb)={vdd}
.ic v(xr10c15.q)=0 v(xr10c15.qb)={vdd}
.ic v(xr11c15.q)=0 v(xr11c15.qb)={vdd}
.ic v(xr12c15.q)=0 v(xr12c15.qb)={vdd}
.ic v(xr13c15.q)=0 v(xr13c15.qb)={vdd}
.ic v(xr14c0.q)=0 v(xr14c0.qb)={vdd}
.ic v(xr14c1.q)={vdd} v(xr14c1.qb)=0
.ic v(xr14c2.q)=0 v(xr14c2.qb)={vdd}
.ic v(xr14c3.q)={vdd} v(xr14c3.qb)=0
.ic v(xr14c4.q)=0 v(xr14c4.qb)={vdd}
.ic v(xr14c5.q)={vdd} v(xr14c5.qb)=0
.ic v(xr14c6.q)=0 v(xr14c6.qb)={vdd}
.ic v(xr14c7.q)={vdd} v(xr14c7.qb)=0
.ic v(xr14c8.q)=0 v(xr14c8.qb)={vdd}
.ic v(xr14c9.q)={vdd} v(xr14c9.qb)=0
.ic v(xr14c10.q)=0 v(xr14c10.qb)={vdd}
.ic v(xr14c11.q)={vdd} v(xr14c11.qb)=0
.ic v(xr14c12.q)=0 v(xr14c12.qb)={vdd}
.ic v(xr14c13.q)={vdd} v(xr14c13.qb)=0
.ic v(xr14c14.q)=0 v(xr14c14.qb)={vdd}
.ic v(xr14c15.q)={vdd} v(xr14c15.qb)=0
.ic v(xr15c0.q)={vdd} v(xr15c0.qb)=0
.ic v(xr15c1.q)=0 v(xr15c1.qb)={vdd}
.ic v(xr15c2.q)={vdd} v(xr15c2.qb)=0
.ic v(xr15c3.q)=0 v(xr15c3.qb)={vdd}
.ic v(xr15c4.q)={vdd} v(xr15c4.qb)=0
.ic v(xr15c5.q)=0 v(xr15c5.qb)={vdd}
.ic v(xr15c6.q)={vdd} v(xr15c6.qb)=0
.ic v(xr15c7.q)=0 v(xr15c7.qb)={vdd}
.ic v(xr15c8.q)={vdd} v(xr15c8.qb)=0
.ic v(xr15c9.q)=0 v(xr15c9.qb)={vdd}
.ic v(xr15c10.q)={vdd} v(xr15c10.qb)=0
.ic v(xr15c11.q)=0 v(xr15c11.qb)={vdd}
.ic v(xr15c12.q)={vdd} v(xr15c12.qb)=0
.ic v(xr15c13.q)=0 v(xr15c13.qb)={vdd}
.ic v(xr15c14.q)={vdd} v(xr15c14.qb)=0
.ic v(xr15c15.q)=0 v(xr15c15.qb)={vdd}

* ---- measurement -----------------------------------------------------------------------------
* Column 15 (odd, first row) reads 1, 0, 1 and column 14 (even, second row) reads 0, 1, 0 at
* edges 1 to 3. Each column's own figures carry its number; the unnumbered ones are the worse
* of the two.
.csparam vhalf={vdd/2}
.save v(CLK) v(Q15) v(Q14) v(SAE) v(RDEN) v(PRE_B) v(VDD) v(RBL15) v(rref15) v(RBL14) v(rref14)
+ v(xdec.sel14) v(xdec.sel15) v(RWL15)
.save v(AQ0) v(RWL14) v(xsc15.xsa.xn) v(xsc15.xsa.xp) v(xsc15.xsa.qib)
.control
set num_threads=1
tran 0.05n 128n 0 0.125n

* waves of the critical read for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata access_waves.txt v(CLK) v(RWL15) v(SAE) v(RBL15) v(rref15) v(RBL14) v(rref14) v(Q15)

* access: the slower transition of each Q, CLK pin 50 % to Q 50 %
meas tran t_e2 when v(CLK)=$&vhalf rise=2
meas tran t_e3 when v(CLK)=$&vhalf rise=3
meas tran t_q0 when v(Q15)=$&vhalf fall=1 from=t_e2
meas tran t_q1 when v(Q15)=$&vhalf rise=1 from=t_e3
let t_fall15_ns = (t_q0 - t_e2)*1e9
let t_rise15_ns = (t_q1 - t_e3)*1e9
let t_access15_ns = (t_fall15_ns + t_rise15_ns + abs(t_fall15_ns - t_rise15_ns))/2
meas tran t14_q1 when v(Q14)=$&vhalf rise=1 from=t_e2
meas tran t14_q0 when v(Q14)=$&vhalf fall=1 from=t_e3
let t_rise14_ns = (t14_q1 - t_e2)*1e9
let t_fall14_ns = (t14_q0 - t_e3)*1e9
let t_access14_ns = (t_fall14_ns + t_rise14_ns + abs(t_fall14_ns - t_rise14_ns))/2
let t_access_ns = (t_access14_ns + t_access15_ns + abs(t_access14_ns - t_access15_ns))/2
let t_fall_ns = (t_fall14_ns + t_fall15_ns + abs(t_fall14_ns - t_fall15_ns))/2
let t_rise_ns = (t_rise14_ns + t_rise15_ns + abs(t_rise14_ns - t_rise15_ns))/2

* margins: V(RBL) - V(RREF) at SAE's 50 % rise; the swing of the read 0 from PRE_B rising
meas tran t_pre2 when v(PRE_B)=$&vhalf rise=2
meas tran t_pre3 when v(PRE_B)=$&vhalf rise=3
meas tran t_sae2 when v(SAE)=$&vhalf rise=2
meas tran t_sae3 when v(SAE)=$&vhalf rise=3
meas tran vdd_2 find v(VDD) at=t_sae2
meas tran vdd_3 find v(VDD) at=t_sae3

* column 15: read 0 at edge 2, read 1 at edge 3
meas tran rbl_pre find v(RBL15) at=t_pre2
meas tran rbl_0 find v(RBL15) at=t_sae2
meas tran rref_0 find v(rref15) at=t_sae2
meas tran rbl_1 find v(RBL15) at=t_sae3
meas tran rref_1 find v(rref15) at=t_sae3
let rbl_swing15_mv = (rbl_pre - rbl_0)*1e3
let read0_margin15_mv = (rref_0 - rbl_0)*1e3
let read1_margin15_mv = (rbl_1 - rref_1)*1e3
let vdd_minus_rbl15_mv = (vdd_3 - rbl_1)*1e3

* column 14: read 1 at edge 2, read 0 at edge 3
meas tran rbl14_1 find v(RBL14) at=t_sae2
meas tran rref14_1 find v(rref14) at=t_sae2
meas tran rbl14_pre find v(RBL14) at=t_pre3
meas tran rbl14_0 find v(RBL14) at=t_sae3
meas tran rref14_0 find v(rref14) at=t_sae3
let rbl_swing14_mv = (rbl14_pre - rbl14_0)*1e3
let read0_margin14_mv = (rref14_0 - rbl14_0)*1e3
let read1_margin14_mv = (rbl14_1 - rref14_1)*1e3
let vdd_minus_rbl14_mv = (vdd_2 - rbl14_1)*1e3

* the lesser swing and margins, the larger VDD - V(RBL) for a stored 1
let rbl_swing_mv = (rbl_swing14_mv + rbl_swing15_mv - abs(rbl_swing14_mv - rbl_swing15_mv))/2
let read0_margin_mv = (read0_margin14_mv + read0_margin15_mv - abs(read0_margin14_mv - read0_margin15_mv))/2
let read1_margin_mv = (read1_margin14_mv + read1_margin15_mv - abs(read1_margin14_mv - read1_margin15_mv))/2
let vdd_minus_rbl_mv = (vdd_minus_rbl14_mv + vdd_minus_rbl15_mv + abs(vdd_minus_rbl14_mv - vdd_minus_rbl15_mv))/2

* decode-to-enable at edge 2: RDEN's rise after the later of sel15 rising and sel14 falling
meas tran t_sel_up when v(xdec.sel15)=$&vhalf rise=1 from=t_e2
meas tran t_sel_dn when v(xdec.sel14)=$&vhalf fall=1 from=t_e2
meas tran t_en when v(RDEN)=$&vhalf rise=2
let t_sel = (t_sel_up + t_sel_dn + abs(t_sel_up - t_sel_dn))/2
let dec_en_margin_ps = (t_en - t_sel)*1e12

* sense enable's fall to precharge's start, after the read of edge 2
meas tran t_saef when v(SAE)=$&vhalf fall=2
meas tran t_pref when v(PRE_B)=$&vhalf fall=2
let sae_to_pre_ns = (t_pref - t_saef)*1e9

* split of column 15's read 0 at edge 2: row select, enable, wordline, bitline to SAE, latch to Q
meas tran t_rwl when v(RWL15)=$&vhalf rise=1 from=t_e2
let split_sel_ns = (t_sel - t_e2)*1e9
let split_enable_ns = (t_en - t_sel)*1e9
let split_wordline_ns = (t_rwl - t_en)*1e9
let split_bitline_ns = (t_sae2 - t_rwl)*1e9
let split_latch_q_ns = (t_q0 - t_sae2)*1e9
print t_access_ns t_fall_ns t_rise_ns rbl_swing_mv read0_margin_mv read1_margin_mv vdd_minus_rbl_mv dec_en_margin_ps sae_to_pre_ns
print t_access15_ns t_fall15_ns t_rise15_ns rbl_swing15_mv read0_margin15_mv read1_margin15_mv vdd_minus_rbl15_mv
print t_access14_ns t_fall14_ns t_rise14_ns rbl_swing14_mv read0_margin14_mv read1_margin14_mv vdd_minus_rbl14_mv

* split of both reads in eight stages: CLK to AQ0, to the row select, enable, wordline, SAE, the
* latch's decision (XN and XP half the supply apart), QIB of the SR latch, and Q
meas tran t_aq0 when v(AQ0)=$&vhalf rise=1 from=t_e2
meas tran t_aq1 when v(AQ0)=$&vhalf fall=1 from=t_e3
meas tran t_sel1_up when v(xdec.sel14)=$&vhalf rise=1 from=t_e3
meas tran t_sel1_dn when v(xdec.sel15)=$&vhalf fall=1 from=t_e3
let t_sel1 = (t_sel1_up + t_sel1_dn + abs(t_sel1_up - t_sel1_dn))/2
meas tran t_en1 when v(RDEN)=$&vhalf rise=3
meas tran t_rwl1 when v(RWL14)=$&vhalf rise=1 from=t_e3
let xdiff = abs(v(xsc15.xsa.xn) - v(xsc15.xsa.xp))
meas tran t_dec0 when xdiff=$&vhalf rise=1 from=t_sae2
meas tran t_dec1 when xdiff=$&vhalf rise=1 from=t_sae3
meas tran t_qib0 when v(xsc15.xsa.qib)=$&vhalf rise=1 from=t_sae2
meas tran t_qib1 when v(xsc15.xsa.qib)=$&vhalf fall=1 from=t_sae3
let read0_aq_ns = (t_aq0 - t_e2)*1e9
let read0_sel_ns = (t_sel - t_aq0)*1e9
let read0_enable_ns = (t_en - t_sel)*1e9
let read0_wordline_ns = (t_rwl - t_en)*1e9
let read0_bitline_ns = (t_sae2 - t_rwl)*1e9
let read0_latch_ns = (t_dec0 - t_sae2)*1e9
let read0_sr_ns = (t_qib0 - t_dec0)*1e9
let read0_out_ns = (t_q0 - t_qib0)*1e9
let read1_aq_ns = (t_aq1 - t_e3)*1e9
let read1_sel_ns = (t_sel1 - t_aq1)*1e9
let read1_enable_ns = (t_en1 - t_sel1)*1e9
let read1_wordline_ns = (t_rwl1 - t_en1)*1e9
let read1_bitline_ns = (t_sae3 - t_rwl1)*1e9
let read1_latch_ns = (t_dec1 - t_sae3)*1e9
let read1_sr_ns = (t_qib1 - t_dec1)*1e9
let read1_out_ns = (t_q1 - t_qib1)*1e9
print split_sel_ns split_enable_ns split_wordline_ns split_bitline_ns split_latch_q_ns
print read0_aq_ns read0_sel_ns read0_enable_ns read0_wordline_ns read0_bitline_ns read0_latch_ns read0_sr_ns read0_out_ns
print read1_aq_ns read1_sel_ns read1_enable_ns read1_wordline_ns read1_bitline_ns read1_latch_ns read1_sr_ns read1_out_ns
.endc
.end
