* ---------------------------------------------------------------------------
* standby_stim.inc   Standby bench stimulus
* ---------------------------------------------------------------------------
* Written by tools/gen_stimulus.py (make stimulus); do not edit.

* ---- parameters -----------------------------------------------------------
.param t_avg0=120.000n
.csparam t_avg0={t_avg0}
.param t_avg1=280.000n
.csparam t_avg1={t_avg1}
.param tstop=281.000n
.csparam tstop={tstop}

* ---- clock and inputs -----------------------------------------------------
Vclk_s clk_s 0 pulse(0 {vdd} 39.900n 0.2n 0.2n 19.800n 40.0n)
Vrst_n_s rst_n_s 0 pwl(0.000n 0 20.000n 0 20.200n {vdd})
Vpd_s pd_s 0 pwl(0.000n {vdd} 40.000n {vdd})
Vce_s ce_s 0 pwl(0.000n 0 40.000n 0)
Vwe_s we_s 0 pwl(0.000n 0 40.000n 0)
Va0_s a0_s 0 pwl(0.000n 0 40.000n 0)
Va1_s a1_s 0 pwl(0.000n 0 40.000n 0)
Va2_s a2_s 0 pwl(0.000n 0 40.000n 0)
Va3_s a3_s 0 pwl(0.000n 0 40.000n 0)
Vd0_s d0_s 0 pwl(0.000n 0 40.000n 0)
Vd1_s d1_s 0 pwl(0.000n 0 40.000n 0)
Vd2_s d2_s 0 pwl(0.000n 0 40.000n 0)
Vd3_s d3_s 0 pwl(0.000n 0 40.000n 0)
Vd4_s d4_s 0 pwl(0.000n 0 40.000n 0)
Vd5_s d5_s 0 pwl(0.000n 0 40.000n 0)
Vd6_s d6_s 0 pwl(0.000n 0 40.000n 0)
Vd7_s d7_s 0 pwl(0.000n 0 40.000n 0)
Vd8_s d8_s 0 pwl(0.000n 0 40.000n 0)
Vd9_s d9_s 0 pwl(0.000n 0 40.000n 0)
Vd10_s d10_s 0 pwl(0.000n 0 40.000n 0)
Vd11_s d11_s 0 pwl(0.000n 0 40.000n 0)
Vd12_s d12_s 0 pwl(0.000n 0 40.000n 0)
Vd13_s d13_s 0 pwl(0.000n 0 40.000n 0)
Vd14_s d14_s 0 pwl(0.000n 0 40.000n 0)
Vd15_s d15_s 0 pwl(0.000n 0 40.000n 0)
