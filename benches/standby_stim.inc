* ---------------------------------------------------------------------------
* standby_stim.inc   Standby bench stimulus and stored data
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

* ---- stored data ----------------------------------------------------------
.ic v(xdut.xarr.xr0c0.q)={vdd}
.ic v(xdut.xarr.xr0c1.q)=0
.ic v(xdut.xarr.xr0c2.q)={vdd}
.ic v(xdut.xarr.xr0c3.q)=0
.ic v(xdut.xarr.xr0c4.q)={vdd}
.ic v(xdut.xarr.xr0c5.q)=0
.ic v(xdut.xarr.xr0c6.q)={vdd}
.ic v(xdut.xarr.xr0c7.q)=0
.ic v(xdut.xarr.xr0c8.q)={vdd}
.ic v(xdut.xarr.xr0c9.q)=0
.ic v(xdut.xarr.xr0c10.q)={vdd}
.ic v(xdut.xarr.xr0c11.q)=0
.ic v(xdut.xarr.xr0c12.q)={vdd}
.ic v(xdut.xarr.xr0c13.q)=0
.ic v(xdut.xarr.xr0c14.q)={vdd}
.ic v(xdut.xarr.xr0c15.q)=0
.ic v(xdut.xarr.xr1c0.q)=0
.ic v(xdut.xarr.xr1c1.q)={vdd}
.ic v(xdut.xarr.xr1c2.q)=0
.ic v(xdut.xarr.xr1c3.q)={vdd}
.ic v(xdut.xarr.xr1c4.q)=0
.ic v(xdut.xarr.xr1c5.q)={vdd}
.ic v(xdut.xarr.xr1c6.q)=0
.ic v(xdut.xarr.xr1c7.q)={vdd}
.ic v(xdut.xarr.xr1c8.q)=0
.ic v(xdut.xarr.xr1c9.q)={vdd}
.ic v(xdut.xarr.xr1c10.q)=0
.ic v(xdut.xarr.xr1c11.q)={vdd}
.ic v(xdut.xarr.xr1c12.q)=0
.ic v(xdut.xarr.xr1c13.q)={vdd}
.ic v(xdut.xarr.xr1c14.q)=0
.ic v(xdut.xarr.xr1c15.q)={vdd}
.ic v(xdut.xarr.xr2c0.q)={vdd}
.ic v(xdut.xarr.xr2c1.q)=0
.ic v(xdut.xarr.xr2c2.q)={vdd}
.ic v(xdut.xarr.xr2c3.q)=0
.ic v(xdut.xarr.xr2c4.q)={vdd}
.ic v(xdut.xarr.xr2c5.q)=0
.ic v(xdut.xarr.xr2c6.q)={vdd}
.ic v(xdut.xarr.xr2c7.q)=0
.ic v(xdut.xarr.xr2c8.q)={vdd}
.ic v(xdut.xarr.xr2c9.q)=0
.ic v(xdut.xarr.xr2c10.q)={vdd}
.ic v(xdut.xarr.xr2c11.q)=0
.ic v(xdut.xarr.xr2c12.q)={vdd}
.ic v(xdut.xarr.xr2c13.q)=0
.ic v(xdut.xarr.xr2c14.q)={vdd}
.ic v(xdut.xarr.xr2c15.q)=0
.ic v(xdut.xarr.xr3c0.q)=0
.ic v(xdut.xarr.xr3c1.q)={vdd}
.ic v(xdut.xarr.xr3c2.q)=0
.ic v(xdut.xarr.xr3c3.q)={vdd}
.ic v(xdut.xarr.xr3c4.q)=0
.ic v(xdut.xarr.xr3c5.q)={vdd}
.ic v(xdut.xarr.xr3c6.q)=0
.ic v(xdut.xarr.xr3c7.q)={vdd}
.ic v(xdut.xarr.xr3c8.q)=0
.ic v(xdut.xarr.xr3c9.q)={vdd}
.ic v(xdut.xarr.xr3c10.q)=0
.ic v(xdut.xarr.xr3c11.q)={vdd}
.ic v(xdut.xarr.xr3c12.q)=0
.ic v(xdut.xarr.xr3c13.q)={vdd}
.ic v(xdut.xarr.xr3c14.q)=0
.ic v(xdut.xarr.xr3c15.q)={vdd}
.ic v(xdut.xarr.xr4c0.q)={vdd}
.ic v(xdut.xarr.xr4c1.q)=0
.ic v(xdut.xarr.xr4c2.q)={vdd}
.ic v(xdut.xarr.xr4c3.q)=0
.ic v(xdut.xarr.xr4c4.q)={vdd}
.ic v(xdut.xarr.xr4c5.q)=0
.ic v(xdut.xarr.xr4c6.q)={vdd}
.ic v(xdut.xarr.xr4c7.q)=0
.ic v(xdut.xarr.xr4c8.q)={vdd}
.ic v(xdut.xarr.xr4c9.q)=0
.ic v(xdut.xarr.xr4c10.q)={vdd}
.ic v(xdut.xarr.xr4c11.q)=0
.ic v(xdut.xarr.xr4c12.q)={vdd}
.ic v(xdut.xarr.xr4c13.q)=0
.ic v(xdut.xarr.xr4c14.q)={vdd}
.ic v(xdut.xarr.xr4c15.q)=0
.ic v(xdut.xarr.xr5c0.q)=0
.ic v(xdut.xarr.xr5c1.q)={vdd}
.ic v(xdut.xarr.xr5c2.q)=0
.ic v(xdut.xarr.xr5c3.q)={vdd}
.ic v(xdut.xarr.xr5c4.q)=0
.ic v(xdut.xarr.xr5c5.q)={vdd}
.ic v(xdut.xarr.xr5c6.q)=0
.ic v(xdut.xarr.xr5c7.q)={vdd}
.ic v(xdut.xarr.xr5c8.q)=0
.ic v(xdut.xarr.xr5c9.q)={vdd}
.ic v(xdut.xarr.xr5c10.q)=0
.ic v(xdut.xarr.xr5c11.q)={vdd}
.ic v(xdut.xarr.xr5c12.q)=0
.ic v(xdut.xarr.xr5c13.q)={vdd}
.ic v(xdut.xarr.xr5c14.q)=0
.ic v(xdut.xarr.xr5c15.q)={vdd}
.ic v(xdut.xarr.xr6c0.q)={vdd}
.ic v(xdut.xarr.xr6c1.q)=0
.ic v(xdut.xarr.xr6c2.q)={vdd}
.ic v(xdut.xarr.xr6c3.q)=0
.ic v(xdut.xarr.xr6c4.q)={vdd}
.ic v(xdut.xarr.xr6c5.q)=0
.ic v(xdut.xarr.xr6c6.q)={vdd}
.ic v(xdut.xarr.xr6c7.q)=0
.ic v(xdut.xarr.xr6c8.q)={vdd}
.ic v(xdut.xarr.xr6c9.q)=0
.ic v(xdut.xarr.xr6c10.q)={vdd}
.ic v(xdut.xarr.xr6c11.q)=0
.ic v(xdut.xarr.xr6c12.q)={vdd}
.ic v(xdut.xarr.xr6c13.q)=0
.ic v(xdut.xarr.xr6c14.q)={vdd}
.ic v(xdut.xarr.xr6c15.q)=0
.ic v(xdut.xarr.xr7c0.q)=0
.ic v(xdut.xarr.xr7c1.q)={vdd}
.ic v(xdut.xarr.xr7c2.q)=0
.ic v(xdut.xarr.xr7c3.q)={vdd}
.ic v(xdut.xarr.xr7c4.q)=0
.ic v(xdut.xarr.xr7c5.q)={vdd}
.ic v(xdut.xarr.xr7c6.q)=0
.ic v(xdut.xarr.xr7c7.q)={vdd}
.ic v(xdut.xarr.xr7c8.q)=0
.ic v(xdut.xarr.xr7c9.q)={vdd}
.ic v(xdut.xarr.xr7c10.q)=0
.ic v(xdut.xarr.xr7c11.q)={vdd}
.ic v(xdut.xarr.xr7c12.q)=0
.ic v(xdut.xarr.xr7c13.q)={vdd}
.ic v(xdut.xarr.xr7c14.q)=0
.ic v(xdut.xarr.xr7c15.q)={vdd}
.ic v(xdut.xarr.xr8c0.q)={vdd}
.ic v(xdut.xarr.xr8c1.q)=0
.ic v(xdut.xarr.xr8c2.q)={vdd}
.ic v(xdut.xarr.xr8c3.q)=0
.ic v(xdut.xarr.xr8c4.q)={vdd}
.ic v(xdut.xarr.xr8c5.q)=0
.ic v(xdut.xarr.xr8c6.q)={vdd}
.ic v(xdut.xarr.xr8c7.q)=0
.ic v(xdut.xarr.xr8c8.q)={vdd}
.ic v(xdut.xarr.xr8c9.q)=0
.ic v(xdut.xarr.xr8c10.q)={vdd}
.ic v(xdut.xarr.xr8c11.q)=0
.ic v(xdut.xarr.xr8c12.q)={vdd}
.ic v(xdut.xarr.xr8c13.q)=0
.ic v(xdut.xarr.xr8c14.q)={vdd}
.ic v(xdut.xarr.xr8c15.q)=0
.ic v(xdut.xarr.xr9c0.q)=0
.ic v(xdut.xarr.xr9c1.q)={vdd}
.ic v(xdut.xarr.xr9c2.q)=0
.ic v(xdut.xarr.xr9c3.q)={vdd}
.ic v(xdut.xarr.xr9c4.q)=0
.ic v(xdut.xarr.xr9c5.q)={vdd}
.ic v(xdut.xarr.xr9c6.q)=0
.ic v(xdut.xarr.xr9c7.q)={vdd}
.ic v(xdut.xarr.xr9c8.q)=0
.ic v(xdut.xarr.xr9c9.q)={vdd}
.ic v(xdut.xarr.xr9c10.q)=0
.ic v(xdut.xarr.xr9c11.q)={vdd}
.ic v(xdut.xarr.xr9c12.q)=0
.ic v(xdut.xarr.xr9c13.q)={vdd}
.ic v(xdut.xarr.xr9c14.q)=0
.ic v(xdut.xarr.xr9c15.q)={vdd}
.ic v(xdut.xarr.xr10c0.q)={vdd}
.ic v(xdut.xarr.xr10c1.q)=0
.ic v(xdut.xarr.xr10c2.q)={vdd}
.ic v(xdut.xarr.xr10c3.q)=0
.ic v(xdut.xarr.xr10c4.q)={vdd}
.ic v(xdut.xarr.xr10c5.q)=0
.ic v(xdut.xarr.xr10c6.q)={vdd}
.ic v(xdut.xarr.xr10c7.q)=0
.ic v(xdut.xarr.xr10c8.q)={vdd}
.ic v(xdut.xarr.xr10c9.q)=0
.ic v(xdut.xarr.xr10c10.q)={vdd}
.ic v(xdut.xarr.xr10c11.q)=0
.ic v(xdut.xarr.xr10c12.q)={vdd}
.ic v(xdut.xarr.xr10c13.q)=0
.ic v(xdut.xarr.xr10c14.q)={vdd}
.ic v(xdut.xarr.xr10c15.q)=0
.ic v(xdut.xarr.xr11c0.q)=0
.ic v(xdut.xarr.xr11c1.q)={vdd}
.ic v(xdut.xarr.xr11c2.q)=0
.ic v(xdut.xarr.xr11c3.q)={vdd}
.ic v(xdut.xarr.xr11c4.q)=0
.ic v(xdut.xarr.xr11c5.q)={vdd}
.ic v(xdut.xarr.xr11c6.q)=0
.ic v(xdut.xarr.xr11c7.q)={vdd}
.ic v(xdut.xarr.xr11c8.q)=0
.ic v(xdut.xarr.xr11c9.q)={vdd}
.ic v(xdut.xarr.xr11c10.q)=0
.ic v(xdut.xarr.xr11c11.q)={vdd}
.ic v(xdut.xarr.xr11c12.q)=0
.ic v(xdut.xarr.xr11c13.q)={vdd}
.ic v(xdut.xarr.xr11c14.q)=0
.ic v(xdut.xarr.xr11c15.q)={vdd}
.ic v(xdut.xarr.xr12c0.q)={vdd}
.ic v(xdut.xarr.xr12c1.q)=0
.ic v(xdut.xarr.xr12c2.q)={vdd}
.ic v(xdut.xarr.xr12c3.q)=0
.ic v(xdut.xarr.xr12c4.q)={vdd}
.ic v(xdut.xarr.xr12c5.q)=0
.ic v(xdut.xarr.xr12c6.q)={vdd}
.ic v(xdut.xarr.xr12c7.q)=0
.ic v(xdut.xarr.xr12c8.q)={vdd}
.ic v(xdut.xarr.xr12c9.q)=0
.ic v(xdut.xarr.xr12c10.q)={vdd}
.ic v(xdut.xarr.xr12c11.q)=0
.ic v(xdut.xarr.xr12c12.q)={vdd}
.ic v(xdut.xarr.xr12c13.q)=0
.ic v(xdut.xarr.xr12c14.q)={vdd}
.ic v(xdut.xarr.xr12c15.q)=0
.ic v(xdut.xarr.xr13c0.q)=0
.ic v(xdut.xarr.xr13c1.q)={vdd}
.ic v(xdut.xarr.xr13c2.q)=0
.ic v(xdut.xarr.xr13c3.q)={vdd}
.ic v(xdut.xarr.xr13c4.q)=0
.ic v(xdut.xarr.xr13c5.q)={vdd}
.ic v(xdut.xarr.xr13c6.q)=0
.ic v(xdut.xarr.xr13c7.q)={vdd}
.ic v(xdut.xarr.xr13c8.q)=0
.ic v(xdut.xarr.xr13c9.q)={vdd}
.ic v(xdut.xarr.xr13c10.q)=0
.ic v(xdut.xarr.xr13c11.q)={vdd}
.ic v(xdut.xarr.xr13c12.q)=0
.ic v(xdut.xarr.xr13c13.q)={vdd}
.ic v(xdut.xarr.xr13c14.q)=0
.ic v(xdut.xarr.xr13c15.q)={vdd}
.ic v(xdut.xarr.xr14c0.q)={vdd}
.ic v(xdut.xarr.xr14c1.q)=0
.ic v(xdut.xarr.xr14c2.q)={vdd}
.ic v(xdut.xarr.xr14c3.q)=0
.ic v(xdut.xarr.xr14c4.q)={vdd}
.ic v(xdut.xarr.xr14c5.q)=0
.ic v(xdut.xarr.xr14c6.q)={vdd}
.ic v(xdut.xarr.xr14c7.q)=0
.ic v(xdut.xarr.xr14c8.q)={vdd}
.ic v(xdut.xarr.xr14c9.q)=0
.ic v(xdut.xarr.xr14c10.q)={vdd}
.ic v(xdut.xarr.xr14c11.q)=0
.ic v(xdut.xarr.xr14c12.q)={vdd}
.ic v(xdut.xarr.xr14c13.q)=0
.ic v(xdut.xarr.xr14c14.q)={vdd}
.ic v(xdut.xarr.xr14c15.q)=0
.ic v(xdut.xarr.xr15c0.q)=0
.ic v(xdut.xarr.xr15c1.q)={vdd}
.ic v(xdut.xarr.xr15c2.q)=0
.ic v(xdut.xarr.xr15c3.q)={vdd}
.ic v(xdut.xarr.xr15c4.q)=0
.ic v(xdut.xarr.xr15c5.q)={vdd}
.ic v(xdut.xarr.xr15c6.q)=0
.ic v(xdut.xarr.xr15c7.q)={vdd}
.ic v(xdut.xarr.xr15c8.q)=0
.ic v(xdut.xarr.xr15c9.q)={vdd}
.ic v(xdut.xarr.xr15c10.q)=0
.ic v(xdut.xarr.xr15c11.q)={vdd}
.ic v(xdut.xarr.xr15c12.q)=0
.ic v(xdut.xarr.xr15c13.q)={vdd}
.ic v(xdut.xarr.xr15c14.q)=0
.ic v(xdut.xarr.xr15c15.q)={vdd}
