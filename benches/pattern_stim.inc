* ---------------------------------------------------------------------------
* pattern_stim.inc   Pattern bench stimulus
* ---------------------------------------------------------------------------
* Written by tools/gen_stimulus.py (make stimulus); do not edit.

* ---- parameters -----------------------------------------------------------
.param t_pwr0=2080.000n
.csparam t_pwr0={t_pwr0}
.param t_pwr1=2720.000n
.csparam t_pwr1={t_pwr1}
.param tstop=2722.000n
.csparam tstop={tstop}

* ---- clock and inputs -----------------------------------------------------
Vclk_s clk_s 0 pulse(0 {vdd} 39.900n 0.2n 0.2n 19.800n 40.0n)
Vrst_n_s rst_n_s 0 pwl(0.000n 0 20.000n 0 20.200n {vdd})
Vpd_s pd_s 0 pwl(0.000n 0 40.000n 0)
Vce_s ce_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 2681.000n {vdd} 2681.200n 0)
Vwe_s we_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 201.000n {vdd} 201.200n 0 241.000n 0 241.200n {vdd} 281.000n {vdd} 281.200n 0 321.000n 0 321.200n {vdd} 361.000n {vdd} 361.200n 0 401.000n 0 401.200n {vdd} 441.000n {vdd} 441.200n 0 481.000n 0 481.200n {vdd} 521.000n {vdd} 521.200n 0 561.000n 0 561.200n {vdd} 601.000n {vdd} 601.200n 0 641.000n 0 641.200n {vdd} 681.000n {vdd} 681.200n 0 721.000n 0 721.200n {vdd} 761.000n {vdd} 761.200n 0 801.000n 0 801.200n {vdd} 841.000n {vdd} 841.200n 0 881.000n 0 881.200n {vdd} 921.000n {vdd} 921.200n 0 961.000n 0 961.200n {vdd} 1001.000n {vdd} 1001.200n 0 1041.000n 0 1041.200n {vdd} 1081.000n {vdd} 1081.200n 0 1121.000n 0 1121.200n {vdd} 1161.000n {vdd} 1161.200n 0 1201.000n 0 1201.200n {vdd} 1241.000n {vdd} 1241.200n 0 1281.000n 0 1281.200n {vdd} 1321.000n {vdd} 1321.200n 0 1401.000n 0 1401.200n {vdd} 2041.000n {vdd} 2041.200n 0)
Va0_s a0_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 201.000n {vdd} 201.200n 0 241.000n 0 241.200n {vdd} 321.000n {vdd} 321.200n 0 361.000n 0 361.200n {vdd} 401.000n {vdd} 401.200n 0 481.000n 0 481.200n {vdd} 521.000n {vdd} 521.200n 0 561.000n 0 561.200n {vdd} 641.000n {vdd} 641.200n 0 681.000n 0 681.200n {vdd} 721.000n {vdd} 721.200n 0 801.000n 0 801.200n {vdd} 841.000n {vdd} 841.200n 0 881.000n 0 881.200n {vdd} 961.000n {vdd} 961.200n 0 1001.000n 0 1001.200n {vdd} 1041.000n {vdd} 1041.200n 0 1121.000n 0 1121.200n {vdd} 1161.000n {vdd} 1161.200n 0 1201.000n 0 1201.200n {vdd} 1281.000n {vdd} 1281.200n 0 1321.000n 0 1321.200n {vdd} 1361.000n {vdd} 1361.200n 0 1441.000n 0 1441.200n {vdd} 1521.000n {vdd} 1521.200n 0 1601.000n 0 1601.200n {vdd} 1681.000n {vdd} 1681.200n 0 1761.000n 0 1761.200n {vdd} 1841.000n {vdd} 1841.200n 0 1921.000n 0 1921.200n {vdd} 2001.000n {vdd} 2001.200n 0 2081.000n 0 2081.200n {vdd} 2161.000n {vdd} 2161.200n 0 2241.000n 0 2241.200n {vdd} 2321.000n {vdd} 2321.200n 0 2401.000n 0 2401.200n {vdd} 2481.000n {vdd} 2481.200n 0 2561.000n 0 2561.200n {vdd} 2641.000n {vdd} 2641.200n 0)
Va1_s a1_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 201.000n {vdd} 201.200n 0 281.000n 0 281.200n {vdd} 361.000n {vdd} 361.200n 0 401.000n 0 401.200n {vdd} 481.000n {vdd} 481.200n 0 521.000n 0 521.200n {vdd} 601.000n {vdd} 601.200n 0 681.000n 0 681.200n {vdd} 721.000n {vdd} 721.200n 0 801.000n 0 801.200n {vdd} 841.000n {vdd} 841.200n 0 921.000n 0 921.200n {vdd} 1001.000n {vdd} 1001.200n 0 1041.000n 0 1041.200n {vdd} 1121.000n {vdd} 1121.200n 0 1161.000n 0 1161.200n {vdd} 1241.000n {vdd} 1241.200n 0 1321.000n 0 1321.200n {vdd} 1361.000n {vdd} 1361.200n 0 1441.000n 0 1441.200n {vdd} 1481.000n {vdd} 1481.200n 0 1521.000n 0 1521.200n {vdd} 1601.000n {vdd} 1601.200n 0 1641.000n 0 1641.200n {vdd} 1681.000n {vdd} 1681.200n 0 1761.000n 0 1761.200n {vdd} 1801.000n {vdd} 1801.200n 0 1841.000n 0 1841.200n {vdd} 1921.000n {vdd} 1921.200n 0 1961.000n 0 1961.200n {vdd} 2001.000n {vdd} 2001.200n 0 2081.000n 0 2081.200n {vdd} 2121.000n {vdd} 2121.200n 0 2161.000n 0 2161.200n {vdd} 2241.000n {vdd} 2241.200n 0 2281.000n 0 2281.200n {vdd} 2321.000n {vdd} 2321.200n 0 2401.000n 0 2401.200n {vdd} 2441.000n {vdd} 2441.200n 0 2481.000n 0 2481.200n {vdd} 2561.000n {vdd} 2561.200n 0 2601.000n 0 2601.200n {vdd} 2641.000n {vdd} 2641.200n 0)
Va2_s a2_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 201.000n {vdd} 201.200n 0 281.000n 0 281.200n {vdd} 361.000n {vdd} 361.200n 0 441.000n 0 441.200n {vdd} 521.000n {vdd} 521.200n 0 601.000n 0 601.200n {vdd} 681.000n {vdd} 681.200n 0 721.000n 0 721.200n {vdd} 801.000n {vdd} 801.200n 0 841.000n 0 841.200n {vdd} 921.000n {vdd} 921.200n 0 1001.000n 0 1001.200n {vdd} 1081.000n {vdd} 1081.200n 0 1161.000n 0 1161.200n {vdd} 1241.000n {vdd} 1241.200n 0 1321.000n 0 1321.200n {vdd} 1361.000n {vdd} 1361.200n 0 1441.000n 0 1441.200n {vdd} 1481.000n {vdd} 1481.200n 0 1521.000n 0 1521.200n {vdd} 1561.000n {vdd} 1561.200n 0 1601.000n 0 1601.200n {vdd} 1641.000n {vdd} 1641.200n 0 1681.000n 0 1681.200n {vdd} 1761.000n {vdd} 1761.200n 0 1801.000n 0 1801.200n {vdd} 1841.000n {vdd} 1841.200n 0 1881.000n 0 1881.200n {vdd} 1921.000n {vdd} 1921.200n 0 1961.000n 0 1961.200n {vdd} 2001.000n {vdd} 2001.200n 0 2081.000n 0 2081.200n {vdd} 2121.000n {vdd} 2121.200n 0 2161.000n 0 2161.200n {vdd} 2201.000n {vdd} 2201.200n 0 2241.000n 0 2241.200n {vdd} 2281.000n {vdd} 2281.200n 0 2321.000n 0 2321.200n {vdd} 2401.000n {vdd} 2401.200n 0 2441.000n 0 2441.200n {vdd} 2481.000n {vdd} 2481.200n 0 2521.000n 0 2521.200n {vdd} 2561.000n {vdd} 2561.200n 0 2601.000n 0 2601.200n {vdd} 2641.000n {vdd} 2641.200n 0)
Va3_s a3_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 201.000n {vdd} 201.200n 0 281.000n 0 281.200n {vdd} 361.000n {vdd} 361.200n 0 441.000n 0 441.200n {vdd} 521.000n {vdd} 521.200n 0 601.000n 0 601.200n {vdd} 681.000n {vdd} 681.200n 0 761.000n 0 761.200n {vdd} 841.000n {vdd} 841.200n 0 921.000n 0 921.200n {vdd} 1001.000n {vdd} 1001.200n 0 1081.000n 0 1081.200n {vdd} 1161.000n {vdd} 1161.200n 0 1241.000n 0 1241.200n {vdd} 1321.000n {vdd} 1321.200n 0 1361.000n 0 1361.200n {vdd} 1401.000n {vdd} 1401.200n 0 1441.000n 0 1441.200n {vdd} 1481.000n {vdd} 1481.200n 0 1521.000n 0 1521.200n {vdd} 1561.000n {vdd} 1561.200n 0 1601.000n 0 1601.200n {vdd} 1641.000n {vdd} 1641.200n 0 1681.000n 0 1681.200n {vdd} 1721.000n {vdd} 1721.200n 0 1761.000n 0 1761.200n {vdd} 1801.000n {vdd} 1801.200n 0 1841.000n 0 1841.200n {vdd} 1881.000n {vdd} 1881.200n 0 1921.000n 0 1921.200n {vdd} 1961.000n {vdd} 1961.200n 0 2001.000n 0 2001.200n {vdd} 2041.000n {vdd} 2041.200n 0 2081.000n 0 2081.200n {vdd} 2121.000n {vdd} 2121.200n 0 2161.000n 0 2161.200n {vdd} 2201.000n {vdd} 2201.200n 0 2241.000n 0 2241.200n {vdd} 2281.000n {vdd} 2281.200n 0 2321.000n 0 2321.200n {vdd} 2361.000n {vdd} 2361.200n 0 2401.000n 0 2401.200n {vdd} 2441.000n {vdd} 2441.200n 0 2481.000n 0 2481.200n {vdd} 2521.000n {vdd} 2521.200n 0 2561.000n 0 2561.200n {vdd} 2601.000n {vdd} 2601.200n 0 2641.000n 0 2641.200n {vdd})
Vd0_s d0_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 161.000n {vdd} 161.200n 0 321.000n 0 321.200n {vdd} 481.000n {vdd} 481.200n 0 641.000n 0 641.200n {vdd} 801.000n {vdd} 801.200n 0 961.000n 0 961.200n {vdd} 1121.000n {vdd} 1121.200n 0 1281.000n 0 1281.200n {vdd} 1401.000n {vdd} 1401.200n 0 1441.000n 0 1441.200n {vdd} 1521.000n {vdd} 1521.200n 0 1601.000n 0 1601.200n {vdd} 1681.000n {vdd} 1681.200n 0 1761.000n 0 1761.200n {vdd} 1841.000n {vdd} 1841.200n 0 1921.000n 0 1921.200n {vdd} 2001.000n {vdd} 2001.200n 0)
Vd1_s d1_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 321.000n {vdd} 321.200n 0 481.000n 0 481.200n {vdd} 641.000n {vdd} 641.200n 0 801.000n 0 801.200n {vdd} 961.000n {vdd} 961.200n 0 1121.000n 0 1121.200n {vdd} 1281.000n {vdd} 1281.200n 0 1401.000n 0 1401.200n {vdd} 1441.000n {vdd} 1441.200n 0 1521.000n 0 1521.200n {vdd} 1601.000n {vdd} 1601.200n 0 1681.000n 0 1681.200n {vdd} 1761.000n {vdd} 1761.200n 0 1841.000n 0 1841.200n {vdd} 1921.000n {vdd} 1921.200n 0 2001.000n 0 2001.200n {vdd})
Vd2_s d2_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 161.000n {vdd} 161.200n 0 321.000n 0 321.200n {vdd} 481.000n {vdd} 481.200n 0 641.000n 0 641.200n {vdd} 801.000n {vdd} 801.200n 0 961.000n 0 961.200n {vdd} 1121.000n {vdd} 1121.200n 0 1281.000n 0 1281.200n {vdd} 1401.000n {vdd} 1401.200n 0 1441.000n 0 1441.200n {vdd} 1521.000n {vdd} 1521.200n 0 1601.000n 0 1601.200n {vdd} 1681.000n {vdd} 1681.200n 0 1761.000n 0 1761.200n {vdd} 1841.000n {vdd} 1841.200n 0 1921.000n 0 1921.200n {vdd} 2001.000n {vdd} 2001.200n 0)
Vd3_s d3_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 321.000n {vdd} 321.200n 0 481.000n 0 481.200n {vdd} 641.000n {vdd} 641.200n 0 801.000n 0 801.200n {vdd} 961.000n {vdd} 961.200n 0 1121.000n 0 1121.200n {vdd} 1281.000n {vdd} 1281.200n 0 1401.000n 0 1401.200n {vdd} 1441.000n {vdd} 1441.200n 0 1521.000n 0 1521.200n {vdd} 1601.000n {vdd} 1601.200n 0 1681.000n 0 1681.200n {vdd} 1761.000n {vdd} 1761.200n 0 1841.000n 0 1841.200n {vdd} 1921.000n {vdd} 1921.200n 0 2001.000n 0 2001.200n {vdd})
Vd4_s d4_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 161.000n {vdd} 161.200n 0 321.000n 0 321.200n {vdd} 481.000n {vdd} 481.200n 0 641.000n 0 641.200n {vdd} 801.000n {vdd} 801.200n 0 961.000n 0 961.200n {vdd} 1121.000n {vdd} 1121.200n 0 1281.000n 0 1281.200n {vdd} 1401.000n {vdd} 1401.200n 0 1441.000n 0 1441.200n {vdd} 1521.000n {vdd} 1521.200n 0 1601.000n 0 1601.200n {vdd} 1681.000n {vdd} 1681.200n 0 1761.000n 0 1761.200n {vdd} 1841.000n {vdd} 1841.200n 0 1921.000n 0 1921.200n {vdd} 2001.000n {vdd} 2001.200n 0)
Vd5_s d5_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 321.000n {vdd} 321.200n 0 481.000n 0 481.200n {vdd} 641.000n {vdd} 641.200n 0 801.000n 0 801.200n {vdd} 961.000n {vdd} 961.200n 0 1121.000n 0 1121.200n {vdd} 1281.000n {vdd} 1281.200n 0 1401.000n 0 1401.200n {vdd} 1441.000n {vdd} 1441.200n 0 1521.000n 0 1521.200n {vdd} 1601.000n {vdd} 1601.200n 0 1681.000n 0 1681.200n {vdd} 1761.000n {vdd} 1761.200n 0 1841.000n 0 1841.200n {vdd} 1921.000n {vdd} 1921.200n 0 2001.000n 0 2001.200n {vdd})
Vd6_s d6_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 161.000n {vdd} 161.200n 0 321.000n 0 321.200n {vdd} 481.000n {vdd} 481.200n 0 641.000n 0 641.200n {vdd} 801.000n {vdd} 801.200n 0 961.000n 0 961.200n {vdd} 1121.000n {vdd} 1121.200n 0 1281.000n 0 1281.200n {vdd} 1401.000n {vdd} 1401.200n 0 1441.000n 0 1441.200n {vdd} 1521.000n {vdd} 1521.200n 0 1601.000n 0 1601.200n {vdd} 1681.000n {vdd} 1681.200n 0 1761.000n 0 1761.200n {vdd} 1841.000n {vdd} 1841.200n 0 1921.000n 0 1921.200n {vdd} 2001.000n {vdd} 2001.200n 0)
Vd7_s d7_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 321.000n {vdd} 321.200n 0 481.000n 0 481.200n {vdd} 641.000n {vdd} 641.200n 0 801.000n 0 801.200n {vdd} 961.000n {vdd} 961.200n 0 1121.000n 0 1121.200n {vdd} 1281.000n {vdd} 1281.200n 0 1401.000n 0 1401.200n {vdd} 1441.000n {vdd} 1441.200n 0 1521.000n 0 1521.200n {vdd} 1601.000n {vdd} 1601.200n 0 1681.000n 0 1681.200n {vdd} 1761.000n {vdd} 1761.200n 0 1841.000n 0 1841.200n {vdd} 1921.000n {vdd} 1921.200n 0 2001.000n 0 2001.200n {vdd})
Vd8_s d8_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 161.000n {vdd} 161.200n 0 321.000n 0 321.200n {vdd} 481.000n {vdd} 481.200n 0 641.000n 0 641.200n {vdd} 801.000n {vdd} 801.200n 0 961.000n 0 961.200n {vdd} 1121.000n {vdd} 1121.200n 0 1281.000n 0 1281.200n {vdd} 1401.000n {vdd} 1401.200n 0 1441.000n 0 1441.200n {vdd} 1521.000n {vdd} 1521.200n 0 1601.000n 0 1601.200n {vdd} 1681.000n {vdd} 1681.200n 0 1761.000n 0 1761.200n {vdd} 1841.000n {vdd} 1841.200n 0 1921.000n 0 1921.200n {vdd} 2001.000n {vdd} 2001.200n 0)
Vd9_s d9_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 321.000n {vdd} 321.200n 0 481.000n 0 481.200n {vdd} 641.000n {vdd} 641.200n 0 801.000n 0 801.200n {vdd} 961.000n {vdd} 961.200n 0 1121.000n 0 1121.200n {vdd} 1281.000n {vdd} 1281.200n 0 1401.000n 0 1401.200n {vdd} 1441.000n {vdd} 1441.200n 0 1521.000n 0 1521.200n {vdd} 1601.000n {vdd} 1601.200n 0 1681.000n 0 1681.200n {vdd} 1761.000n {vdd} 1761.200n 0 1841.000n 0 1841.200n {vdd} 1921.000n {vdd} 1921.200n 0 2001.000n 0 2001.200n {vdd})
Vd10_s d10_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 161.000n {vdd} 161.200n 0 321.000n 0 321.200n {vdd} 481.000n {vdd} 481.200n 0 641.000n 0 641.200n {vdd} 801.000n {vdd} 801.200n 0 961.000n 0 961.200n {vdd} 1121.000n {vdd} 1121.200n 0 1281.000n 0 1281.200n {vdd} 1401.000n {vdd} 1401.200n 0 1441.000n 0 1441.200n {vdd} 1521.000n {vdd} 1521.200n 0 1601.000n 0 1601.200n {vdd} 1681.000n {vdd} 1681.200n 0 1761.000n 0 1761.200n {vdd} 1841.000n {vdd} 1841.200n 0 1921.000n 0 1921.200n {vdd} 2001.000n {vdd} 2001.200n 0)
Vd11_s d11_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 321.000n {vdd} 321.200n 0 481.000n 0 481.200n {vdd} 641.000n {vdd} 641.200n 0 801.000n 0 801.200n {vdd} 961.000n {vdd} 961.200n 0 1121.000n 0 1121.200n {vdd} 1281.000n {vdd} 1281.200n 0 1401.000n 0 1401.200n {vdd} 1441.000n {vdd} 1441.200n 0 1521.000n 0 1521.200n {vdd} 1601.000n {vdd} 1601.200n 0 1681.000n 0 1681.200n {vdd} 1761.000n {vdd} 1761.200n 0 1841.000n 0 1841.200n {vdd} 1921.000n {vdd} 1921.200n 0 2001.000n 0 2001.200n {vdd})
Vd12_s d12_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 161.000n {vdd} 161.200n 0 321.000n 0 321.200n {vdd} 481.000n {vdd} 481.200n 0 641.000n 0 641.200n {vdd} 801.000n {vdd} 801.200n 0 961.000n 0 961.200n {vdd} 1121.000n {vdd} 1121.200n 0 1281.000n 0 1281.200n {vdd} 1401.000n {vdd} 1401.200n 0 1441.000n 0 1441.200n {vdd} 1521.000n {vdd} 1521.200n 0 1601.000n 0 1601.200n {vdd} 1681.000n {vdd} 1681.200n 0 1761.000n 0 1761.200n {vdd} 1841.000n {vdd} 1841.200n 0 1921.000n 0 1921.200n {vdd} 2001.000n {vdd} 2001.200n 0)
Vd13_s d13_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 321.000n {vdd} 321.200n 0 481.000n 0 481.200n {vdd} 641.000n {vdd} 641.200n 0 801.000n 0 801.200n {vdd} 961.000n {vdd} 961.200n 0 1121.000n 0 1121.200n {vdd} 1281.000n {vdd} 1281.200n 0 1401.000n 0 1401.200n {vdd} 1441.000n {vdd} 1441.200n 0 1521.000n 0 1521.200n {vdd} 1601.000n {vdd} 1601.200n 0 1681.000n 0 1681.200n {vdd} 1761.000n {vdd} 1761.200n 0 1841.000n 0 1841.200n {vdd} 1921.000n {vdd} 1921.200n 0 2001.000n 0 2001.200n {vdd})
Vd14_s d14_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 161.000n {vdd} 161.200n 0 321.000n 0 321.200n {vdd} 481.000n {vdd} 481.200n 0 641.000n 0 641.200n {vdd} 801.000n {vdd} 801.200n 0 961.000n 0 961.200n {vdd} 1121.000n {vdd} 1121.200n 0 1281.000n 0 1281.200n {vdd} 1401.000n {vdd} 1401.200n 0 1441.000n 0 1441.200n {vdd} 1521.000n {vdd} 1521.200n 0 1601.000n 0 1601.200n {vdd} 1681.000n {vdd} 1681.200n 0 1761.000n 0 1761.200n {vdd} 1841.000n {vdd} 1841.200n 0 1921.000n 0 1921.200n {vdd} 2001.000n {vdd} 2001.200n 0)
Vd15_s d15_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 321.000n {vdd} 321.200n 0 481.000n 0 481.200n {vdd} 641.000n {vdd} 641.200n 0 801.000n 0 801.200n {vdd} 961.000n {vdd} 961.200n 0 1121.000n 0 1121.200n {vdd} 1281.000n {vdd} 1281.200n 0 1401.000n 0 1401.200n {vdd} 1441.000n {vdd} 1441.200n 0 1521.000n 0 1521.200n {vdd} 1601.000n {vdd} 1601.200n 0 1681.000n 0 1681.200n {vdd} 1761.000n {vdd} 1761.200n 0 1841.000n 0 1841.200n {vdd} 1921.000n {vdd} 1921.200n 0 2001.000n 0 2001.200n {vdd})
