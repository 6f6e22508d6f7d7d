* ---------------------------------------------------------------------------
* wake_stim.inc   Wake bench stimulus and stored data
* ---------------------------------------------------------------------------
* Written by tools/gen_stimulus.py (make stimulus); do not edit.

* ---- parameters -----------------------------------------------------------
.param t_release=2201.100n
.csparam t_release={t_release}
.param t_pdedge=200.000n
.csparam t_pdedge={t_pdedge}
.param tstop=3002.000n
.csparam tstop={tstop}

* ---- clock and inputs -----------------------------------------------------
Vclk_s clk_s 0 pwl(0.000n 0 39.900n 0 40.100n {vdd} 59.900n {vdd} 60.100n 0 79.900n 0 80.100n {vdd} 99.900n {vdd} 100.100n 0 119.900n 0 120.100n {vdd} 139.900n {vdd} 140.100n 0 159.900n 0 160.100n {vdd} 179.900n {vdd} 180.100n 0 199.900n 0 200.100n {vdd} 219.900n {vdd} 220.100n 0 239.900n 0 240.100n {vdd} 259.900n {vdd} 260.100n 0 279.900n 0 280.100n {vdd} 299.900n {vdd} 300.100n 0 319.900n 0 320.100n {vdd} 339.900n {vdd} 340.100n 0 359.900n 0 360.100n {vdd} 379.900n {vdd} 380.100n 0 2079.900n 0 2080.100n {vdd} 2099.900n {vdd} 2100.100n 0 2119.900n 0 2120.100n {vdd} 2139.900n {vdd} 2140.100n 0 2159.900n 0 2160.100n {vdd} 2179.900n {vdd} 2180.100n 0 2199.900n 0 2200.100n {vdd} 2219.900n {vdd} 2220.100n 0 2239.900n 0 2240.100n {vdd} 2259.900n {vdd} 2260.100n 0 2279.900n 0 2280.100n {vdd} 2299.900n {vdd} 2300.100n 0 2319.900n 0 2320.100n {vdd} 2339.900n {vdd} 2340.100n 0 2359.900n 0 2360.100n {vdd} 2379.900n {vdd} 2380.100n 0 2399.900n 0 2400.100n {vdd} 2419.900n {vdd} 2420.100n 0 2439.900n 0 2440.100n {vdd} 2459.900n {vdd} 2460.100n 0 2479.900n 0 2480.100n {vdd} 2499.900n {vdd} 2500.100n 0 2519.900n 0 2520.100n {vdd} 2539.900n {vdd} 2540.100n 0 2559.900n 0 2560.100n {vdd} 2579.900n {vdd} 2580.100n 0 2599.900n 0 2600.100n {vdd} 2619.900n {vdd} 2620.100n 0 2639.900n 0 2640.100n {vdd} 2659.900n {vdd} 2660.100n 0 2679.900n 0 2680.100n {vdd} 2699.900n {vdd} 2700.100n 0 2719.900n 0 2720.100n {vdd} 2739.900n {vdd} 2740.100n 0 2759.900n 0 2760.100n {vdd} 2779.900n {vdd} 2780.100n 0 2799.900n 0 2800.100n {vdd} 2819.900n {vdd} 2820.100n 0 2839.900n 0 2840.100n {vdd} 2859.900n {vdd} 2860.100n 0 2879.900n 0 2880.100n {vdd} 2899.900n {vdd} 2900.100n 0 2919.900n 0 2920.100n {vdd} 2939.900n {vdd} 2940.100n 0 2959.900n 0 2960.100n {vdd} 2979.900n {vdd} 2980.100n 0 2999.900n 0 3000.100n {vdd} 3019.900n {vdd} 3020.100n 0)
Vrst_n_s rst_n_s 0 pwl(0.000n 0 20.000n 0 20.200n {vdd})
Vpd_s pd_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 2201.000n {vdd} 2201.200n 0)
Vce_s ce_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 201.000n {vdd} 201.200n 0 2201.000n 0 2201.200n {vdd} 2961.000n {vdd} 2961.200n 0)
Vwe_s we_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 201.000n {vdd} 201.200n 0)
Va0_s a0_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 161.000n {vdd} 161.200n 0 2361.000n 0 2361.200n {vdd} 2441.000n {vdd} 2441.200n 0 2521.000n 0 2521.200n {vdd} 2601.000n {vdd} 2601.200n 0 2681.000n 0 2681.200n {vdd} 2761.000n {vdd} 2761.200n 0 2841.000n 0 2841.200n {vdd} 2921.000n {vdd} 2921.200n 0)
Va1_s a1_s 0 pwl(0.000n 0 2361.000n 0 2361.200n {vdd} 2401.000n {vdd} 2401.200n 0 2441.000n 0 2441.200n {vdd} 2521.000n {vdd} 2521.200n 0 2561.000n 0 2561.200n {vdd} 2601.000n {vdd} 2601.200n 0 2681.000n 0 2681.200n {vdd} 2721.000n {vdd} 2721.200n 0 2761.000n 0 2761.200n {vdd} 2841.000n {vdd} 2841.200n 0 2881.000n 0 2881.200n {vdd} 2921.000n {vdd} 2921.200n 0)
Va2_s a2_s 0 pwl(0.000n 0 2361.000n 0 2361.200n {vdd} 2401.000n {vdd} 2401.200n 0 2441.000n 0 2441.200n {vdd} 2481.000n {vdd} 2481.200n 0 2521.000n 0 2521.200n {vdd} 2561.000n {vdd} 2561.200n 0 2601.000n 0 2601.200n {vdd} 2681.000n {vdd} 2681.200n 0 2721.000n 0 2721.200n {vdd} 2761.000n {vdd} 2761.200n 0 2801.000n 0 2801.200n {vdd} 2841.000n {vdd} 2841.200n 0 2881.000n 0 2881.200n {vdd} 2921.000n {vdd} 2921.200n 0)
Va3_s a3_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 2201.000n {vdd} 2201.200n 0 2361.000n 0 2361.200n {vdd} 2401.000n {vdd} 2401.200n 0 2441.000n 0 2441.200n {vdd} 2481.000n {vdd} 2481.200n 0 2521.000n 0 2521.200n {vdd} 2561.000n {vdd} 2561.200n 0 2601.000n 0 2601.200n {vdd} 2641.000n {vdd} 2641.200n 0 2681.000n 0 2681.200n {vdd} 2721.000n {vdd} 2721.200n 0 2761.000n 0 2761.200n {vdd} 2801.000n {vdd} 2801.200n 0 2841.000n 0 2841.200n {vdd} 2881.000n {vdd} 2881.200n 0 2921.000n 0 2921.200n {vdd})
Vd0_s d0_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd})
Vd1_s d1_s 0 pwl(0.000n 0 40.000n 0)
Vd2_s d2_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd})
Vd3_s d3_s 0 pwl(0.000n 0 40.000n 0)
Vd4_s d4_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd})
Vd5_s d5_s 0 pwl(0.000n 0 40.000n 0)
Vd6_s d6_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd})
Vd7_s d7_s 0 pwl(0.000n 0 40.000n 0)
Vd8_s d8_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd})
Vd9_s d9_s 0 pwl(0.000n 0 40.000n 0)
Vd10_s d10_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd})
Vd11_s d11_s 0 pwl(0.000n 0 40.000n 0)
Vd12_s d12_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd})
Vd13_s d13_s 0 pwl(0.000n 0 40.000n 0)
Vd14_s d14_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd})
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
.ic v(xdut.xarr.xr8c0.q)=0
.ic v(xdut.xarr.xr8c1.q)={vdd}
.ic v(xdut.xarr.xr8c2.q)=0
.ic v(xdut.xarr.xr8c3.q)={vdd}
.ic v(xdut.xarr.xr8c4.q)=0
.ic v(xdut.xarr.xr8c5.q)={vdd}
.ic v(xdut.xarr.xr8c6.q)=0
.ic v(xdut.xarr.xr8c7.q)={vdd}
.ic v(xdut.xarr.xr8c8.q)=0
.ic v(xdut.xarr.xr8c9.q)={vdd}
.ic v(xdut.xarr.xr8c10.q)=0
.ic v(xdut.xarr.xr8c11.q)={vdd}
.ic v(xdut.xarr.xr8c12.q)=0
.ic v(xdut.xarr.xr8c13.q)={vdd}
.ic v(xdut.xarr.xr8c14.q)=0
.ic v(xdut.xarr.xr8c15.q)={vdd}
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
