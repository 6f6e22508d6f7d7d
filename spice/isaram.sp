* ----------------------------------------------------------------------------
* isaram.sp   Isaram macro, hand-written top level
* ----------------------------------------------------------------------------
* VDD is always on: array, precharge and reference sampling, the sense columns' output
* stage, pd_seq and the buffers here. VDDP is the periphery behind the header. Every
* VDDP-to-VDD crossing passes an ISO-gated gate: Q inside each sense column, PRE_B here.
.include timing_ctrl.sp
.include array.sp
.include ../build/pd_seq/pd_seq.spice

.subckt isaram VDD VSS VREF CLK RST_N PD CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY

* ---- power-down sequencer (VDD) and the buffers of its wide nets --------------------------
xseq CLK RST_N PD hdr_b_s iso_s RDY_I READY VDD VSS pd_seq
* HDR_B drives the header: buf_4 is ample, since the header's own gate resistor sets its soft start.
xbhdr hdr_b_s VSS VSS VDD VDD HDR_B sky130_fd_sc_hd__buf_4
* ISO fans out to 32 wordline clamps, 16 output gates and the PRE_B gate: buf_8 and its wire.
xbiso iso_s VSS VSS VDD VDD ISO sky130_fd_sc_hd__buf_8
Cw_iso ISO VSS 30f

* ---- header: VDD -> VDDP -----------------------------------------------------------------
xhdr HDR_B VDD VDDP VSS header

* ---- timing and input flops (VDDP) --------------------------------------------------------
xtc CLK CE WE RDY_I ISO A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ AQ0 AQ1 AQ2 AQ3
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ RDEN WREN WEN SAE pre_b_p VDDP VSS timing_ctrl
* SAE and WEN run across the 16 sense columns and write drivers (~80 um at ~0.15 fF/um).
Cw_sae SAE VSS 12f
Cw_wen WEN VSS 12f

* ---- PRE_B crossing into VDD: forced low (precharging) while ISO is high ----------------
* inputiso0p: X = A & !SLEEP, its NMOS stack cut by SLEEP, so a floating VDDP-side input draws
* nothing; buf_8 then drives the 32 precharge and reference-sampling gates of the columns.
xpiso pre_b_p ISO VSS VSS VDD VDD pre_b_i sky130_fd_sc_hd__lpflow_inputiso0p_1
xbpre pre_b_i VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__buf_8
Cw_pre PRE_B VSS 12f

* ---- row decoder (VDDP; ISO clamps on VDD) -----------------------------------------------
xdec AQ0 AQ1 AQ2 AQ3 RDEN WREN ISO
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDDP VDD VSS row_decoder

* ---- bitcell array (VDD) -------------------------------------------------------------------
xarr RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS array

* ---- write drivers (VDDP) --------------------------------------------------------------
xwd0 WEN DQ0 WBL0 WBLB0 VDDP VSS write_driver
xwd1 WEN DQ1 WBL1 WBLB1 VDDP VSS write_driver
xwd2 WEN DQ2 WBL2 WBLB2 VDDP VSS write_driver
xwd3 WEN DQ3 WBL3 WBLB3 VDDP VSS write_driver
xwd4 WEN DQ4 WBL4 WBLB4 VDDP VSS write_driver
xwd5 WEN DQ5 WBL5 WBLB5 VDDP VSS write_driver
xwd6 WEN DQ6 WBL6 WBLB6 VDDP VSS write_driver
xwd7 WEN DQ7 WBL7 WBLB7 VDDP VSS write_driver
xwd8 WEN DQ8 WBL8 WBLB8 VDDP VSS write_driver
xwd9 WEN DQ9 WBL9 WBLB9 VDDP VSS write_driver
xwd10 WEN DQ10 WBL10 WBLB10 VDDP VSS write_driver
xwd11 WEN DQ11 WBL11 WBLB11 VDDP VSS write_driver
xwd12 WEN DQ12 WBL12 WBLB12 VDDP VSS write_driver
xwd13 WEN DQ13 WBL13 WBLB13 VDDP VSS write_driver
xwd14 WEN DQ14 WBL14 WBLB14 VDDP VSS write_driver
xwd15 WEN DQ15 WBL15 WBLB15 VDDP VSS write_driver

* ---- sense columns -------------------------------------------------------------------------
* Drawn two bitcell columns wide, in two staggered rows: odd bits in the first row beside the
* array, even bits in the second. An even bit's RBL passes through its odd neighbour's cell
* as that cell's shielded RBLN feed-through. A second-row cell ties its own RBLN track to its
* RREF, so that its reference line carries the same wire as its bitline. VREF runs along the
* 16 columns from its pin (~80 um of metal3).
Cw_vref VREF VSS 12f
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
.ends isaram
