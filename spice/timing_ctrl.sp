* ---------------------------------------------------------------------------
* timing_ctrl.sp   Input flops and self-timed enables on VDDP
* ---------------------------------------------------------------------------
* Kit sky130_fd_sc_hd cells, pins in the order of the kit's SPICE file: inputs, then
* VGND VNB VPB VPWR, then outputs.

* ---- delay cells -----------------------------------------------------------------------------
* clkdlybuf4s25_1, about 0.17 ns a cell at tt, 0.28 at ss_cold and 0.13 at ff_hot. The kit's
* dlygate4sd3_1 is avoided because its L 0.5 hvt pfet fails the model's parameter check at ss_cold.

* CLKw: three cells, longer than the flop branch plus clock-to-Q, so no enable taking CLKw
* pulses at the edge after an access while rd_q or wr_q still falls.
.subckt timing_ctrl_wen_dly A X VDDP VSS
x0 A VSS VSS VDDP VDDP d1 sky130_fd_sc_hd__clkdlybuf4s25_1
x1 d1 VSS VSS VDDP VDDP d2 sky130_fd_sc_hd__clkdlybuf4s25_1
x2 d2 VSS VSS VDDP VDDP X sky130_fd_sc_hd__clkdlybuf4s25_1
.ends timing_ctrl_wen_dly

* SAE delay: one cell from RDEN. With two, the access bench (schematic, run 2026-12-25) saw
* 1267 mV of read-0 swing at SAE at ss_cold against the 250 mV needed, and the extra swing of
* a neighbouring line reading 0 only costs read-1 margin by coupling.
.subckt timing_ctrl_sae_dly A X VDDP VSS
x0 A VSS VSS VDDP VDDP X sky130_fd_sc_hd__clkdlybuf4s25_1
.ends timing_ctrl_sae_dly

.subckt timing_ctrl CLK CE WE RDY_I ISO A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ AQ0 AQ1 AQ2 AQ3
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ RDEN WREN WEN SAE PRE_B VDDP VSS

* ---- clock -----------------------------------------------------------------------------------
* root: buf_4 takes the pin load off the bench; drives the delays, five gates and the branch
xbck0 CLK VSS VSS VDDP VDDP clk_g sky130_fd_sc_hd__buf_4
Cw_clkg clk_g VSS 4f
* flop branch: 22 CLK pins (~1.8 fF each) and ~100 um of wire; buf_8 keeps the edge sharp
xbck1 clk_g VSS VSS VDDP VDDP clk_f sky130_fd_sc_hd__buf_8
Cw_clkf clk_f VSS 15f

* ---- access qualifiers -----------------------------------------------------------------------
* rd = CE & RDY_I & !WE (and3b: X = !A_N & B & C), wr = CE & RDY_I & WE
xgrd WE CE RDY_I VSS VSS VDDP VDDP rd sky130_fd_sc_hd__and3b_1
xgwr CE RDY_I WE VSS VSS VDDP VDDP wr sky130_fd_sc_hd__and3_1

* ---- input flops -----------------------------------------------------------------------------
* rd_q and wr_q are held reset while ISO is high. A VDDP coming up from 0 V leaves every flop
* in a random state, and a wr_q that woke at 1 with CLK high wrote a random row before ISO fell
* (wake bench). The access at edge k completes before ISO rises at k+1.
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

* ---- delayed clocks --------------------------------------------------------------------------
xdwen clk_g clkw VDDP VSS timing_ctrl_wen_dly
* CLKd2: a cell after CLKw; the far-end WWL falls 0.64 ns after CLK at tt (write_end bench)
xdpre clkw VSS VSS VDDP VDDP clkd2 sky130_fd_sc_hd__clkdlybuf4s25_1
* CLKd14: twelve cells more, for PRE_B alone
xdpr3 clkd2 VSS VSS VDDP VDDP clkd3 sky130_fd_sc_hd__clkdlybuf4s25_1
xdpr4 clkd3 VSS VSS VDDP VDDP clkd4 sky130_fd_sc_hd__clkdlybuf4s25_1
xdpr5 clkd4 VSS VSS VDDP VDDP clkd5 sky130_fd_sc_hd__clkdlybuf4s25_1
xdpr6 clkd5 VSS VSS VDDP VDDP clkd6 sky130_fd_sc_hd__clkdlybuf4s25_1
xdpr7 clkd6 VSS VSS VDDP VDDP clkd7 sky130_fd_sc_hd__clkdlybuf4s25_1
xdpr8 clkd7 VSS VSS VDDP VDDP clkd8 sky130_fd_sc_hd__clkdlybuf4s25_1
xdpr9 clkd8 VSS VSS VDDP VDDP clkd9 sky130_fd_sc_hd__clkdlybuf4s25_1
xdpr10 clkd9 VSS VSS VDDP VDDP clkd10 sky130_fd_sc_hd__clkdlybuf4s25_1
xdpr11 clkd10 VSS VSS VDDP VDDP clkd11 sky130_fd_sc_hd__clkdlybuf4s25_1
xdpr12 clkd11 VSS VSS VDDP VDDP clkd12 sky130_fd_sc_hd__clkdlybuf4s25_1
xdpr13 clkd12 VSS VSS VDDP VDDP clkd13 sky130_fd_sc_hd__clkdlybuf4s25_1
xdpr14 clkd13 VSS VSS VDDP VDDP clkd14 sky130_fd_sc_hd__clkdlybuf4s25_1

* ---- wordline enables ------------------------------------------------------------------------
* RDEN = rd_q & CLK & CLKw, WREN = wr_q & CLK & CLKw
* CLKw rises after CLK to AQ plus the decoder's select delay plus >= 100 ps at ss_cold and
* ff_hot. With one more cell (access bench, schematic, run 2026-12-25) the margin was 931 ps
* at ss_cold and 404 ps at ff_hot; the bench prints it as dec_en_margin_ps.
* and3_1 then buf_2 for 16 NAND2 inputs of the decoder (~42 fF with wire)
xgrden rd_q clk_g clkw VSS VSS VDDP VDDP rden_i sky130_fd_sc_hd__and3_1
xbrden rden_i VSS VSS VDDP VDDP RDEN sky130_fd_sc_hd__buf_2
xgwren wr_q clk_g clkw VSS VSS VDDP VDDP wren_i sky130_fd_sc_hd__and3_1
xbwren wren_i VSS VSS VDDP VDDP WREN sky130_fd_sc_hd__buf_2

* ---- write drivers ---------------------------------------------------------------------------
* WEN = wr_q & (CLK & CLKw | CLKd2), a32o: X = A1 & A2 & A3 | B1 & B2
* WEN rises with the wordline enables and falls only after CLKd2, 396 ps (ff_hot) to 870 ps
* (ss_cold) after the far-end WWL. Ended with CLK, it fell 146 to 231 ps before WWL and the
* bitlines returned to VDDP into the open cell (write_end bench, schematic, wen_lag_ps).
* buf_8 for 16 write drivers x 4 gates (~140 fF with wire)
xgwen wr_q clk_g clkw wr_q clkd2 VSS VSS VDDP VDDP wen_i sky130_fd_sc_hd__a32o_1
xbwen wen_i VSS VSS VDDP VDDP WEN sky130_fd_sc_hd__buf_8

* ---- sense enable ----------------------------------------------------------------------------
* SAE = rd_q & CLK & RDENd, RDENd being RDEN as it reaches the decoder, one cell later
* and3_1 then buf_8 for 16 sense amps (~76 fF)
xdsae RDEN rden_d VDDP VSS timing_ctrl_sae_dly
xgsae rd_q clk_g rden_d VSS VSS VDDP VDDP sae_i sky130_fd_sc_hd__and3_1
xbsae sae_i VSS VSS VDDP VDDP SAE sky130_fd_sc_hd__buf_8

* ---- precharge -------------------------------------------------------------------------------
* PRE_B = rd_q & (CLK | CLKd14): high (precharge off) for a read, falling after the RWL fell.
* PRE_B falls on CLKd14, at least 2 ns after SAE at every corner, so that the sense amps' reset
* has lifted RBL and RREF back from the pair's kick before the precharge joins RREF to VREF.
* On CLKd6 (1.15 ns after SAE at ff_hot, 2.5 at ss_cold) the returning kick landed on VREF, and
* on the 37 uA tap five consecutive reads lost up to 1.7 mV of gap (vref_step, extracted column).
* o21a: X = (A1 | A2) & B1; buf_1 drives the one isolation gate into VDD
xgpre clk_g clkd14 rd_q VSS VSS VDDP VDDP pre_i sky130_fd_sc_hd__o21a_1
xbpre pre_i VSS VSS VDDP VDDP PRE_B sky130_fd_sc_hd__buf_1

.ends timing_ctrl
