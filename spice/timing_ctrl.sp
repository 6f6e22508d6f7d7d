* timing_ctrl: input flops and self-timed enables of Isaram, on the gated periphery VDDP.
* Hand-written from kit sky130_fd_sc_hd cells (pin orders as in the kit's SPICE file:
* inputs, VGND VNB VPB VPWR, outputs).
*
* Edge: 22 dfxtp_1 capture A0..A3, D0..D15 and the access qualifiers
*   rd = CE & RDY_I & !WE,  wr = CE & RDY_I & WE.
* High phase of CLK (CLKw = CLK through timing_ctrl_wen_dly, CLKd2 = CLKw one cell later):
*   RDEN  = rd_q & CLK & CLKw     read wordline enable: rises only after AQ and the decoder settled
*   WREN  = wr_q & CLK & CLKw     write wordline enable, same timing
*   WEN   = wr_q & CLK & CLKw     write drivers; the decoder's driver delay puts WWL after them
*   SAE   = rd_q & CLK & RDENd    RDENd = RDEN through timing_ctrl_sae_dly (RBL swing time)
*   PRE_B = rd_q & (CLK | CLKd2)  precharge off (high) for a read; falls after RWL fell
* CLK fall: RDEN, WREN, WEN and SAE fall with CLK; PRE_B after CLKd2 falls, four cells later.
* The delays are the subcircuits below: the number of cells in timing_ctrl_wen_dly sets the
* decode-to-enable margin, in timing_ctrl_sae_dly the wordline time before SAE.
*
* ISO (from pd_seq, on VDD) holds the two access flops rd_q and wr_q reset while it is high:
* a VDDP that comes up from 0 V leaves every flop in a random state, and a wr_q that woke at 1
* with CLK high wrote a random row before ISO fell (wake bench, every corner but the two cross
* corners). The access at edge k completes before ISO rises at k+1 (R9).
*
* Pins: CLK CE WE RDY_I ISO A0..A3 D0..D15 AQ0..AQ3 DQ0..DQ15 RDEN WREN WEN SAE PRE_B VDDP VSS

* Delay cells: clkdlybuf4s25_1 (about 0.17 ns a cell at tt, 0.28 at ss_cold, 0.13 at ff_hot),
* not dlygate4sd3_1, whose L 0.5 hvt PMOS fails the model's parameter check at ss_cold.
*
* WEN delay: 3 cells, CLKw = CLK through it. It outlasts the flop branch plus clock-to-Q, so
* WEN = wr_q & CLK & CLKw does not pulse at the edge after a write while wr_q still falls.
.subckt timing_ctrl_wen_dly A X VDDP VSS
x0 A VSS VSS VDDP VDDP d1 sky130_fd_sc_hd__clkdlybuf4s25_1
x1 d1 VSS VSS VDDP VDDP d2 sky130_fd_sc_hd__clkdlybuf4s25_1
x2 d2 VSS VSS VDDP VDDP X sky130_fd_sc_hd__clkdlybuf4s25_1
.ends timing_ctrl_wen_dly

* Enable timing: RDEN/WREN take CLKw itself (CLKd = CLKw, no cell of its own). They must rise
* after CLK->AQ plus the row decoder's A->select delay plus >= 100 ps at ss_cold and ff_hot.
* With one more cell (schematic access bench, run 2026-12-25) the margin was 931 ps at ss_cold
* and 404 ps at ff_hot; a cell takes about 0.45 ns at ss_cold and 0.2 ns at ff_hot here.
* The access bench prints the margin with the real decoder (dec_en_margin_ps).

* Sense delay: 1 cell from RDEN to SAE's enable. With 2 cells the access bench (schematic, run
* 2026-12-25) saw 1267 mV of read-0 swing at SAE at ss_cold against the 250 mV it needs, and
* the extra swing of a neighbouring line reading 0 only costs read-1 margin by coupling.
.subckt timing_ctrl_sae_dly A X VDDP VSS
x0 A VSS VSS VDDP VDDP X sky130_fd_sc_hd__clkdlybuf4s25_1
.ends timing_ctrl_sae_dly

.subckt timing_ctrl CLK CE WE RDY_I ISO A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ AQ0 AQ1 AQ2 AQ3
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ RDEN WREN WEN SAE PRE_B VDDP VSS

* ---- clock ---------------------------------------------------------------------------------
* root: buf_4 takes the pin load off the bench; drives the delays, five gates and the branch
xbck0 CLK VSS VSS VDDP VDDP clk_g sky130_fd_sc_hd__buf_4
Cw_clkg clk_g VSS 4f
* flop branch: 22 CLK pins (~1.8 fF each) and ~100 um of wire; buf_8 keeps the edge sharp
xbck1 clk_g VSS VSS VDDP VDDP clk_f sky130_fd_sc_hd__buf_8
Cw_clkf clk_f VSS 15f

* ---- access qualifiers, before the flops' D ------------------------------------------------
* and3b: X = !A_N & B & C
xgrd WE CE RDY_I VSS VSS VDDP VDDP rd sky130_fd_sc_hd__and3b_1
xgwr CE RDY_I WE VSS VSS VDDP VDDP wr sky130_fd_sc_hd__and3_1

* ---- input flops (dfxtp_1 pins CLK D VGND VNB VPB VPWR Q; dfrtp_1 CLK D RESET_B ... Q) ---------
* rd_q, wr_q: each drives two or three gates here; dfrtp_1, reset while ISO is high
xiiso ISO VSS VSS VDDP VDDP iso_b sky130_fd_sc_hd__inv_1
xfrd clk_f rd iso_b VSS VSS VDDP VDDP rd_q sky130_fd_sc_hd__dfrtp_1
xfwr clk_f wr iso_b VSS VSS VDDP VDDP wr_q sky130_fd_sc_hd__dfrtp_1
* AQ: flop Q drives the decoder's input inverter and predecode NAND2s directly (~20 fF)
xfa0 clk_f A0 VSS VSS VDDP VDDP AQ0 sky130_fd_sc_hd__dfxtp_1
xfa1 clk_f A1 VSS VSS VDDP VDDP AQ1 sky130_fd_sc_hd__dfxtp_1
xfa2 clk_f A2 VSS VSS VDDP VDDP AQ2 sky130_fd_sc_hd__dfxtp_1
xfa3 clk_f A3 VSS VSS VDDP VDDP AQ3 sky130_fd_sc_hd__dfxtp_1
* DQ: each flop drives one write driver's data gates (a few fF)
xfd0 clk_f D0 VSS VSS VDDP VDDP DQ0 sky130_fd_sc_hd__dfxtp_1
xfd1 clk_f D1 VSS VSS VDDP VDDP DQ1 sky130_fd_sc_hd__dfxtp_1
xfd2 clk_f D2 VSS VSS VDDP VDDP DQ2 sky130_fd_sc_hd__dfxtp_1
xfd3 clk_f D3 VSS VSS VDDP VDDP DQ3 sky130_fd_sc_hd__dfxtp_1
xfd4 clk_f D4 VSS VSS VDDP VDDP DQ4 sky130_fd_sc_hd__dfxtp_1
xfd5 clk_f D5 VSS VSS VDDP VDDP DQ5 sky130_fd_sc_hd__dfxtp_1
xfd6 clk_f D6 VSS VSS VDDP VDDP DQ6 sky130_fd_sc_hd__dfxtp_1
xfd7 clk_f D7 VSS VSS VDDP VDDP DQ7 sky130_fd_sc_hd__dfxtp_1
xfd8 clk_f D8 VSS VSS VDDP VDDP DQ8 sky130_fd_sc_hd__dfxtp_1
xfd9 clk_f D9 VSS VSS VDDP VDDP DQ9 sky130_fd_sc_hd__dfxtp_1
xfd10 clk_f D10 VSS VSS VDDP VDDP DQ10 sky130_fd_sc_hd__dfxtp_1
xfd11 clk_f D11 VSS VSS VDDP VDDP DQ11 sky130_fd_sc_hd__dfxtp_1
xfd12 clk_f D12 VSS VSS VDDP VDDP DQ12 sky130_fd_sc_hd__dfxtp_1
xfd13 clk_f D13 VSS VSS VDDP VDDP DQ13 sky130_fd_sc_hd__dfxtp_1
xfd14 clk_f D14 VSS VSS VDDP VDDP DQ14 sky130_fd_sc_hd__dfxtp_1
xfd15 clk_f D15 VSS VSS VDDP VDDP DQ15 sky130_fd_sc_hd__dfxtp_1

* ---- self-timed enables ----------------------------------------------------------------------
xdwen clk_g clkw VDDP VSS timing_ctrl_wen_dly
* CLKd2: a cell after CLKw, so PRE_B falls after the wordlines (RWL falls ~CLK fall + 0.7 ns)
xdpre clkw VSS VSS VDDP VDDP clkd2 sky130_fd_sc_hd__clkdlybuf4s25_1
* RDEN, WREN: and3_1 then buf_2 for 16 NAND2 inputs of the decoder (~42 fF with wire)
xgrden rd_q clk_g clkw VSS VSS VDDP VDDP rden_i sky130_fd_sc_hd__and3_1
xbrden rden_i VSS VSS VDDP VDDP RDEN sky130_fd_sc_hd__buf_2
xgwren wr_q clk_g clkw VSS VSS VDDP VDDP wren_i sky130_fd_sc_hd__and3_1
xbwren wren_i VSS VSS VDDP VDDP WREN sky130_fd_sc_hd__buf_2
* WEN: and3_1 then buf_8 for 16 write drivers x 4 gates (~140 fF with wire)
xgwen wr_q clk_g clkw VSS VSS VDDP VDDP wen_i sky130_fd_sc_hd__and3_1
xbwen wen_i VSS VSS VDDP VDDP WEN sky130_fd_sc_hd__buf_8
* SAE: RDEN as it reaches the decoder, delayed; and3_1 then buf_8 for 16 sense amps (~76 fF)
xdsae RDEN rden_d VDDP VSS timing_ctrl_sae_dly
xgsae rd_q clk_g rden_d VSS VSS VDDP VDDP sae_i sky130_fd_sc_hd__and3_1
xbsae sae_i VSS VSS VDDP VDDP SAE sky130_fd_sc_hd__buf_8
* PRE_B: o21a X = (A1 | A2) & B1; buf_1 drives the one isolation gate into VDD
xgpre clk_g clkd2 rd_q VSS VSS VDDP VDDP pre_i sky130_fd_sc_hd__o21a_1
xbpre pre_i VSS VSS VDDP VDDP PRE_B sky130_fd_sc_hd__buf_1

.ends timing_ctrl
