* ---------------------------------------------------------------------------
* ripple_stim.inc   Ripple bench stimulus, pattern and power-down
* ---------------------------------------------------------------------------
* Written by tools/gen_stimulus.py (make stimulus); do not edit.

* ---- parameters -----------------------------------------------------------
.param rip_period=21.000n
.csparam rip_period={rip_period}
.param rip_t0=7.000n
.csparam rip_t0={rip_t0}
.param t_release=4441.100n
.csparam t_release={t_release}
.param t_pdedge=2080.000n
.csparam t_pdedge={t_pdedge}
.param tstop=5242.000n
.csparam tstop={tstop}

* ---- clock and inputs -----------------------------------------------------
Vclk_s clk_s 0 pwl(0.000n 0 39.900n 0 40.100n {vdd} 59.900n {vdd} 60.100n 0 79.900n 0 80.100n {vdd} 99.900n {vdd} 100.100n 0 119.900n 0 120.100n {vdd} 139.900n {vdd} 140.100n 0 159.900n 0 160.100n {vdd} 179.900n {vdd} 180.100n 0 199.900n 0 200.100n {vdd} 219.900n {vdd} 220.100n 0 239.900n 0 240.100n {vdd} 259.900n {vdd} 260.100n 0 279.900n 0 280.100n {vdd} 299.900n {vdd} 300.100n 0 319.900n 0 320.100n {vdd} 339.900n {vdd} 340.100n 0 359.900n 0 360.100n {vdd} 379.900n {vdd} 380.100n 0 399.900n 0 400.100n {vdd} 419.900n {vdd} 420.100n 0 439.900n 0 440.100n {vdd} 459.900n {vdd} 460.100n 0 479.900n 0 480.100n {vdd} 499.900n {vdd} 500.100n 0 519.900n 0 520.100n {vdd} 539.900n {vdd} 540.100n 0 559.900n 0 560.100n {vdd} 579.900n {vdd} 580.100n 0 599.900n 0 600.100n {vdd} 619.900n {vdd} 620.100n 0 639.900n 0 640.100n {vdd} 659.900n {vdd} 660.100n 0 679.900n 0 680.100n {vdd} 699.900n {vdd} 700.100n 0 719.900n 0 720.100n {vdd} 739.900n {vdd} 740.100n 0 759.900n 0 760.100n {vdd} 779.900n {vdd} 780.100n 0 799.900n 0 800.100n {vdd} 819.900n {vdd} 820.100n 0 839.900n 0 840.100n {vdd} 859.900n {vdd} 860.100n 0 879.900n 0 880.100n {vdd} 899.900n {vdd} 900.100n 0 919.900n 0 920.100n {vdd} 939.900n {vdd} 940.100n 0 959.900n 0 960.100n {vdd} 979.900n {vdd} 980.100n 0 999.900n 0 1000.100n {vdd} 1019.900n {vdd} 1020.100n 0 1039.900n 0 1040.100n {vdd} 1059.900n {vdd} 1060.100n 0 1079.900n 0 1080.100n {vdd} 1099.900n {vdd} 1100.100n 0 1119.900n 0 1120.100n {vdd} 1139.900n {vdd} 1140.100n 0 1159.900n 0 1160.100n {vdd} 1179.900n {vdd} 1180.100n 0 1199.900n 0 1200.100n {vdd} 1219.900n {vdd} 1220.100n 0 1239.900n 0 1240.100n {vdd} 1259.900n {vdd} 1260.100n 0 1279.900n 0 1280.100n {vdd} 1299.900n {vdd} 1300.100n 0 1319.900n 0 1320.100n {vdd} 1339.900n {vdd} 1340.100n 0 1359.900n 0 1360.100n {vdd} 1379.900n {vdd} 1380.100n 0 1399.900n 0 1400.100n {vdd} 1419.900n {vdd} 1420.100n 0 1439.900n 0 1440.100n {vdd} 1459.900n {vdd} 1460.100n 0 1479.900n 0 1480.100n {vdd} 1499.900n {vdd} 1500.100n 0 1519.900n 0 1520.100n {vdd} 1539.900n {vdd} 1540.100n 0 1559.900n 0 1560.100n {vdd} 1579.900n {vdd} 1580.100n 0 1599.900n 0 1600.100n {vdd} 1619.900n {vdd} 1620.100n 0 1639.900n 0 1640.100n {vdd} 1659.900n {vdd} 1660.100n 0 1679.900n 0 1680.100n {vdd} 1699.900n {vdd} 1700.100n 0 1719.900n 0 1720.100n {vdd} 1739.900n {vdd} 1740.100n 0 1759.900n 0 1760.100n {vdd} 1779.900n {vdd} 1780.100n 0 1799.900n 0 1800.100n {vdd} 1819.900n {vdd} 1820.100n 0 1839.900n 0 1840.100n {vdd} 1859.900n {vdd} 1860.100n 0 1879.900n 0 1880.100n {vdd} 1899.900n {vdd} 1900.100n 0 1919.900n 0 1920.100n {vdd} 1939.900n {vdd} 1940.100n 0 1959.900n 0 1960.100n {vdd} 1979.900n {vdd} 1980.100n 0 1999.900n 0 2000.100n {vdd} 2019.900n {vdd} 2020.100n 0 2039.900n 0 2040.100n {vdd} 2059.900n {vdd} 2060.100n 0 2079.900n 0 2080.100n {vdd} 2099.900n {vdd} 2100.100n 0 2119.900n 0 2120.100n {vdd} 2139.900n {vdd} 2140.100n 0 2159.900n 0 2160.100n {vdd} 2179.900n {vdd} 2180.100n 0 2199.900n 0 2200.100n {vdd} 2219.900n {vdd} 2220.100n 0 2239.900n 0 2240.100n {vdd} 2259.900n {vdd} 2260.100n 0 4319.900n 0 4320.100n {vdd} 4339.900n {vdd} 4340.100n 0 4359.900n 0 4360.100n {vdd} 4379.900n {vdd} 4380.100n 0 4399.900n 0 4400.100n {vdd} 4419.900n {vdd} 4420.100n 0 4439.900n 0 4440.100n {vdd} 4459.900n {vdd} 4460.100n 0 4479.900n 0 4480.100n {vdd} 4499.900n {vdd} 4500.100n 0 4519.900n 0 4520.100n {vdd} 4539.900n {vdd} 4540.100n 0 4559.900n 0 4560.100n {vdd} 4579.900n {vdd} 4580.100n 0 4599.900n 0 4600.100n {vdd} 4619.900n {vdd} 4620.100n 0 4639.900n 0 4640.100n {vdd} 4659.900n {vdd} 4660.100n 0 4679.900n 0 4680.100n {vdd} 4699.900n {vdd} 4700.100n 0 4719.900n 0 4720.100n {vdd} 4739.900n {vdd} 4740.100n 0 4759.900n 0 4760.100n {vdd} 4779.900n {vdd} 4780.100n 0 4799.900n 0 4800.100n {vdd} 4819.900n {vdd} 4820.100n 0 4839.900n 0 4840.100n {vdd} 4859.900n {vdd} 4860.100n 0 4879.900n 0 4880.100n {vdd} 4899.900n {vdd} 4900.100n 0 4919.900n 0 4920.100n {vdd} 4939.900n {vdd} 4940.100n 0 4959.900n 0 4960.100n {vdd} 4979.900n {vdd} 4980.100n 0 4999.900n 0 5000.100n {vdd} 5019.900n {vdd} 5020.100n 0 5039.900n 0 5040.100n {vdd} 5059.900n {vdd} 5060.100n 0 5079.900n 0 5080.100n {vdd} 5099.900n {vdd} 5100.100n 0 5119.900n 0 5120.100n {vdd} 5139.900n {vdd} 5140.100n 0 5159.900n 0 5160.100n {vdd} 5179.900n {vdd} 5180.100n 0 5199.900n 0 5200.100n {vdd} 5219.900n {vdd} 5220.100n 0 5239.900n 0 5240.100n {vdd} 5259.900n {vdd} 5260.100n 0)
Vrst_n_s rst_n_s 0 pwl(0.000n 0 20.000n 0 20.200n {vdd})
Vpd_s pd_s 0 pwl(0.000n 0 2041.000n 0 2041.200n {vdd} 4441.000n {vdd} 4441.200n 0)
Vce_s ce_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 2081.000n {vdd} 2081.200n 0 4441.000n 0 4441.200n {vdd} 5201.000n {vdd} 5201.200n 0)
Vwe_s we_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 201.000n {vdd} 201.200n 0 241.000n 0 241.200n {vdd} 281.000n {vdd} 281.200n 0 321.000n 0 321.200n {vdd} 361.000n {vdd} 361.200n 0 401.000n 0 401.200n {vdd} 441.000n {vdd} 441.200n 0 481.000n 0 481.200n {vdd} 521.000n {vdd} 521.200n 0 561.000n 0 561.200n {vdd} 601.000n {vdd} 601.200n 0 641.000n 0 641.200n {vdd} 681.000n {vdd} 681.200n 0 721.000n 0 721.200n {vdd} 761.000n {vdd} 761.200n 0 801.000n 0 801.200n {vdd} 841.000n {vdd} 841.200n 0 881.000n 0 881.200n {vdd} 921.000n {vdd} 921.200n 0 961.000n 0 961.200n {vdd} 1001.000n {vdd} 1001.200n 0 1041.000n 0 1041.200n {vdd} 1081.000n {vdd} 1081.200n 0 1121.000n 0 1121.200n {vdd} 1161.000n {vdd} 1161.200n 0 1201.000n 0 1201.200n {vdd} 1241.000n {vdd} 1241.200n 0 1281.000n 0 1281.200n {vdd} 1321.000n {vdd} 1321.200n 0 1401.000n 0 1401.200n {vdd} 2001.000n {vdd} 2001.200n 0 2041.000n 0 2041.200n {vdd} 2081.000n {vdd} 2081.200n 0)
Va0_s a0_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 201.000n {vdd} 201.200n 0 241.000n 0 241.200n {vdd} 321.000n {vdd} 321.200n 0 361.000n 0 361.200n {vdd} 401.000n {vdd} 401.200n 0 481.000n 0 481.200n {vdd} 521.000n {vdd} 521.200n 0 561.000n 0 561.200n {vdd} 641.000n {vdd} 641.200n 0 681.000n 0 681.200n {vdd} 721.000n {vdd} 721.200n 0 801.000n 0 801.200n {vdd} 841.000n {vdd} 841.200n 0 881.000n 0 881.200n {vdd} 961.000n {vdd} 961.200n 0 1001.000n 0 1001.200n {vdd} 1041.000n {vdd} 1041.200n 0 1121.000n 0 1121.200n {vdd} 1161.000n {vdd} 1161.200n 0 1201.000n 0 1201.200n {vdd} 1281.000n {vdd} 1281.200n 0 1321.000n 0 1321.200n {vdd} 1361.000n {vdd} 1361.200n 0 1441.000n 0 1441.200n {vdd} 1521.000n {vdd} 1521.200n 0 1601.000n 0 1601.200n {vdd} 1681.000n {vdd} 1681.200n 0 1761.000n 0 1761.200n {vdd} 1841.000n {vdd} 1841.200n 0 1921.000n 0 1921.200n {vdd} 2041.000n {vdd} 2041.200n 0 4601.000n 0 4601.200n {vdd} 4681.000n {vdd} 4681.200n 0 4761.000n 0 4761.200n {vdd} 4841.000n {vdd} 4841.200n 0 4921.000n 0 4921.200n {vdd} 5001.000n {vdd} 5001.200n 0 5081.000n 0 5081.200n {vdd} 5161.000n {vdd} 5161.200n 0)
Va1_s a1_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 201.000n {vdd} 201.200n 0 281.000n 0 281.200n {vdd} 361.000n {vdd} 361.200n 0 401.000n 0 401.200n {vdd} 481.000n {vdd} 481.200n 0 521.000n 0 521.200n {vdd} 601.000n {vdd} 601.200n 0 681.000n 0 681.200n {vdd} 721.000n {vdd} 721.200n 0 801.000n 0 801.200n {vdd} 841.000n {vdd} 841.200n 0 921.000n 0 921.200n {vdd} 1001.000n {vdd} 1001.200n 0 1041.000n 0 1041.200n {vdd} 1121.000n {vdd} 1121.200n 0 1161.000n 0 1161.200n {vdd} 1241.000n {vdd} 1241.200n 0 1321.000n 0 1321.200n {vdd} 1361.000n {vdd} 1361.200n 0 1441.000n 0 1441.200n {vdd} 1481.000n {vdd} 1481.200n 0 1521.000n 0 1521.200n {vdd} 1601.000n {vdd} 1601.200n 0 1641.000n 0 1641.200n {vdd} 1681.000n {vdd} 1681.200n 0 1761.000n 0 1761.200n {vdd} 1801.000n {vdd} 1801.200n 0 1841.000n 0 1841.200n {vdd} 1921.000n {vdd} 1921.200n 0 1961.000n 0 1961.200n {vdd} 2001.000n {vdd} 2001.200n 0 4601.000n 0 4601.200n {vdd} 4641.000n {vdd} 4641.200n 0 4681.000n 0 4681.200n {vdd} 4761.000n {vdd} 4761.200n 0 4801.000n 0 4801.200n {vdd} 4841.000n {vdd} 4841.200n 0 4921.000n 0 4921.200n {vdd} 4961.000n {vdd} 4961.200n 0 5001.000n 0 5001.200n {vdd} 5081.000n {vdd} 5081.200n 0 5121.000n 0 5121.200n {vdd} 5161.000n {vdd} 5161.200n 0)
Va2_s a2_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 201.000n {vdd} 201.200n 0 281.000n 0 281.200n {vdd} 361.000n {vdd} 361.200n 0 441.000n 0 441.200n {vdd} 521.000n {vdd} 521.200n 0 601.000n 0 601.200n {vdd} 681.000n {vdd} 681.200n 0 721.000n 0 721.200n {vdd} 801.000n {vdd} 801.200n 0 841.000n 0 841.200n {vdd} 921.000n {vdd} 921.200n 0 1001.000n 0 1001.200n {vdd} 1081.000n {vdd} 1081.200n 0 1161.000n 0 1161.200n {vdd} 1241.000n {vdd} 1241.200n 0 1321.000n 0 1321.200n {vdd} 1361.000n {vdd} 1361.200n 0 1441.000n 0 1441.200n {vdd} 1481.000n {vdd} 1481.200n 0 1521.000n 0 1521.200n {vdd} 1561.000n {vdd} 1561.200n 0 1601.000n 0 1601.200n {vdd} 1641.000n {vdd} 1641.200n 0 1681.000n 0 1681.200n {vdd} 1761.000n {vdd} 1761.200n 0 1801.000n 0 1801.200n {vdd} 1841.000n {vdd} 1841.200n 0 1881.000n 0 1881.200n {vdd} 1921.000n {vdd} 1921.200n 0 1961.000n 0 1961.200n {vdd} 2001.000n {vdd} 2001.200n 0 4601.000n 0 4601.200n {vdd} 4641.000n {vdd} 4641.200n 0 4681.000n 0 4681.200n {vdd} 4721.000n {vdd} 4721.200n 0 4761.000n 0 4761.200n {vdd} 4801.000n {vdd} 4801.200n 0 4841.000n 0 4841.200n {vdd} 4921.000n {vdd} 4921.200n 0 4961.000n 0 4961.200n {vdd} 5001.000n {vdd} 5001.200n 0 5041.000n 0 5041.200n {vdd} 5081.000n {vdd} 5081.200n 0 5121.000n 0 5121.200n {vdd} 5161.000n {vdd} 5161.200n 0)
Va3_s a3_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 201.000n {vdd} 201.200n 0 281.000n 0 281.200n {vdd} 361.000n {vdd} 361.200n 0 441.000n 0 441.200n {vdd} 521.000n {vdd} 521.200n 0 601.000n 0 601.200n {vdd} 681.000n {vdd} 681.200n 0 761.000n 0 761.200n {vdd} 841.000n {vdd} 841.200n 0 921.000n 0 921.200n {vdd} 1001.000n {vdd} 1001.200n 0 1081.000n 0 1081.200n {vdd} 1161.000n {vdd} 1161.200n 0 1241.000n 0 1241.200n {vdd} 1321.000n {vdd} 1321.200n 0 1361.000n 0 1361.200n {vdd} 1401.000n {vdd} 1401.200n 0 1441.000n 0 1441.200n {vdd} 1481.000n {vdd} 1481.200n 0 1521.000n 0 1521.200n {vdd} 1561.000n {vdd} 1561.200n 0 1601.000n 0 1601.200n {vdd} 1641.000n {vdd} 1641.200n 0 1681.000n 0 1681.200n {vdd} 1721.000n {vdd} 1721.200n 0 1761.000n 0 1761.200n {vdd} 1801.000n {vdd} 1801.200n 0 1841.000n 0 1841.200n {vdd} 1881.000n {vdd} 1881.200n 0 1921.000n 0 1921.200n {vdd} 1961.000n {vdd} 1961.200n 0 2001.000n 0 2001.200n {vdd} 4441.000n {vdd} 4441.200n 0 4601.000n 0 4601.200n {vdd} 4641.000n {vdd} 4641.200n 0 4681.000n 0 4681.200n {vdd} 4721.000n {vdd} 4721.200n 0 4761.000n 0 4761.200n {vdd} 4801.000n {vdd} 4801.200n 0 4841.000n 0 4841.200n {vdd} 4881.000n {vdd} 4881.200n 0 4921.000n 0 4921.200n {vdd} 4961.000n {vdd} 4961.200n 0 5001.000n 0 5001.200n {vdd} 5041.000n {vdd} 5041.200n 0 5081.000n 0 5081.200n {vdd} 5121.000n {vdd} 5121.200n 0 5161.000n 0 5161.200n {vdd})
Vd0_s d0_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 161.000n {vdd} 161.200n 0 321.000n 0 321.200n {vdd} 481.000n {vdd} 481.200n 0 641.000n 0 641.200n {vdd} 801.000n {vdd} 801.200n 0 961.000n 0 961.200n {vdd} 1121.000n {vdd} 1121.200n 0 1281.000n 0 1281.200n {vdd} 1401.000n {vdd} 1401.200n 0 1441.000n 0 1441.200n {vdd} 1521.000n {vdd} 1521.200n 0 1601.000n 0 1601.200n {vdd} 1681.000n {vdd} 1681.200n 0 1761.000n 0 1761.200n {vdd} 1841.000n {vdd} 1841.200n 0 1921.000n 0 1921.200n {vdd} 2041.000n {vdd} 2041.200n 0)
Vd1_s d1_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 321.000n {vdd} 321.200n 0 481.000n 0 481.200n {vdd} 641.000n {vdd} 641.200n 0 801.000n 0 801.200n {vdd} 961.000n {vdd} 961.200n 0 1121.000n 0 1121.200n {vdd} 1281.000n {vdd} 1281.200n 0 1401.000n 0 1401.200n {vdd} 1441.000n {vdd} 1441.200n 0 1521.000n 0 1521.200n {vdd} 1601.000n {vdd} 1601.200n 0 1681.000n 0 1681.200n {vdd} 1761.000n {vdd} 1761.200n 0 1841.000n 0 1841.200n {vdd} 1921.000n {vdd} 1921.200n 0 2041.000n 0 2041.200n {vdd})
Vd2_s d2_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 161.000n {vdd} 161.200n 0 321.000n 0 321.200n {vdd} 481.000n {vdd} 481.200n 0 641.000n 0 641.200n {vdd} 801.000n {vdd} 801.200n 0 961.000n 0 961.200n {vdd} 1121.000n {vdd} 1121.200n 0 1281.000n 0 1281.200n {vdd} 1401.000n {vdd} 1401.200n 0 1441.000n 0 1441.200n {vdd} 1521.000n {vdd} 1521.200n 0 1601.000n 0 1601.200n {vdd} 1681.000n {vdd} 1681.200n 0 1761.000n 0 1761.200n {vdd} 1841.000n {vdd} 1841.200n 0 1921.000n 0 1921.200n {vdd} 2041.000n {vdd} 2041.200n 0)
Vd3_s d3_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 321.000n {vdd} 321.200n 0 481.000n 0 481.200n {vdd} 641.000n {vdd} 641.200n 0 801.000n 0 801.200n {vdd} 961.000n {vdd} 961.200n 0 1121.000n 0 1121.200n {vdd} 1281.000n {vdd} 1281.200n 0 1401.000n 0 1401.200n {vdd} 1441.000n {vdd} 1441.200n 0 1521.000n 0 1521.200n {vdd} 1601.000n {vdd} 1601.200n 0 1681.000n 0 1681.200n {vdd} 1761.000n {vdd} 1761.200n 0 1841.000n 0 1841.200n {vdd} 1921.000n {vdd} 1921.200n 0 2041.000n 0 2041.200n {vdd})
Vd4_s d4_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 161.000n {vdd} 161.200n 0 321.000n 0 321.200n {vdd} 481.000n {vdd} 481.200n 0 641.000n 0 641.200n {vdd} 801.000n {vdd} 801.200n 0 961.000n 0 961.200n {vdd} 1121.000n {vdd} 1121.200n 0 1281.000n 0 1281.200n {vdd} 1401.000n {vdd} 1401.200n 0 1441.000n 0 1441.200n {vdd} 1521.000n {vdd} 1521.200n 0 1601.000n 0 1601.200n {vdd} 1681.000n {vdd} 1681.200n 0 1761.000n 0 1761.200n {vdd} 1841.000n {vdd} 1841.200n 0 1921.000n 0 1921.200n {vdd} 2041.000n {vdd} 2041.200n 0)
Vd5_s d5_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 321.000n {vdd} 321.200n 0 481.000n 0 481.200n {vdd} 641.000n {vdd} 641.200n 0 801.000n 0 801.200n {vdd} 961.000n {vdd} 961.200n 0 1121.000n 0 1121.200n {vdd} 1281.000n {vdd} 1281.200n 0 1401.000n 0 1401.200n {vdd} 1441.000n {vdd} 1441.200n 0 1521.000n 0 1521.200n {vdd} 1601.000n {vdd} 1601.200n 0 1681.000n 0 1681.200n {vdd} 1761.000n {vdd} 1761.200n 0 1841.000n 0 1841.200n {vdd} 1921.000n {vdd} 1921.200n 0 2041.000n 0 2041.200n {vdd})
Vd6_s d6_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 161.000n {vdd} 161.200n 0 321.000n 0 321.200n {vdd} 481.000n {vdd} 481.200n 0 641.000n 0 641.200n {vdd} 801.000n {vdd} 801.200n 0 961.000n 0 961.200n {vdd} 1121.000n {vdd} 1121.200n 0 1281.000n 0 1281.200n {vdd} 1401.000n {vdd} 1401.200n 0 1441.000n 0 1441.200n {vdd} 1521.000n {vdd} 1521.200n 0 1601.000n 0 1601.200n {vdd} 1681.000n {vdd} 1681.200n 0 1761.000n 0 1761.200n {vdd} 1841.000n {vdd} 1841.200n 0 1921.000n 0 1921.200n {vdd} 2041.000n {vdd} 2041.200n 0)
Vd7_s d7_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 321.000n {vdd} 321.200n 0 481.000n 0 481.200n {vdd} 641.000n {vdd} 641.200n 0 801.000n 0 801.200n {vdd} 961.000n {vdd} 961.200n 0 1121.000n 0 1121.200n {vdd} 1281.000n {vdd} 1281.200n 0 1401.000n 0 1401.200n {vdd} 1441.000n {vdd} 1441.200n 0 1521.000n 0 1521.200n {vdd} 1601.000n {vdd} 1601.200n 0 1681.000n 0 1681.200n {vdd} 1761.000n {vdd} 1761.200n 0 1841.000n 0 1841.200n {vdd} 1921.000n {vdd} 1921.200n 0 2041.000n 0 2041.200n {vdd})
Vd8_s d8_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 161.000n {vdd} 161.200n 0 321.000n 0 321.200n {vdd} 481.000n {vdd} 481.200n 0 641.000n 0 641.200n {vdd} 801.000n {vdd} 801.200n 0 961.000n 0 961.200n {vdd} 1121.000n {vdd} 1121.200n 0 1281.000n 0 1281.200n {vdd} 1401.000n {vdd} 1401.200n 0 1441.000n 0 1441.200n {vdd} 1521.000n {vdd} 1521.200n 0 1601.000n 0 1601.200n {vdd} 1681.000n {vdd} 1681.200n 0 1761.000n 0 1761.200n {vdd} 1841.000n {vdd} 1841.200n 0 1921.000n 0 1921.200n {vdd} 2041.000n {vdd} 2041.200n 0)
Vd9_s d9_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 321.000n {vdd} 321.200n 0 481.000n 0 481.200n {vdd} 641.000n {vdd} 641.200n 0 801.000n 0 801.200n {vdd} 961.000n {vdd} 961.200n 0 1121.000n 0 1121.200n {vdd} 1281.000n {vdd} 1281.200n 0 1401.000n 0 1401.200n {vdd} 1441.000n {vdd} 1441.200n 0 1521.000n 0 1521.200n {vdd} 1601.000n {vdd} 1601.200n 0 1681.000n 0 1681.200n {vdd} 1761.000n {vdd} 1761.200n 0 1841.000n 0 1841.200n {vdd} 1921.000n {vdd} 1921.200n 0 2041.000n 0 2041.200n {vdd})
Vd10_s d10_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 161.000n {vdd} 161.200n 0 321.000n 0 321.200n {vdd} 481.000n {vdd} 481.200n 0 641.000n 0 641.200n {vdd} 801.000n {vdd} 801.200n 0 961.000n 0 961.200n {vdd} 1121.000n {vdd} 1121.200n 0 1281.000n 0 1281.200n {vdd} 1401.000n {vdd} 1401.200n 0 1441.000n 0 1441.200n {vdd} 1521.000n {vdd} 1521.200n 0 1601.000n 0 1601.200n {vdd} 1681.000n {vdd} 1681.200n 0 1761.000n 0 1761.200n {vdd} 1841.000n {vdd} 1841.200n 0 1921.000n 0 1921.200n {vdd} 2041.000n {vdd} 2041.200n 0)
Vd11_s d11_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 321.000n {vdd} 321.200n 0 481.000n 0 481.200n {vdd} 641.000n {vdd} 641.200n 0 801.000n 0 801.200n {vdd} 961.000n {vdd} 961.200n 0 1121.000n 0 1121.200n {vdd} 1281.000n {vdd} 1281.200n 0 1401.000n 0 1401.200n {vdd} 1441.000n {vdd} 1441.200n 0 1521.000n 0 1521.200n {vdd} 1601.000n {vdd} 1601.200n 0 1681.000n 0 1681.200n {vdd} 1761.000n {vdd} 1761.200n 0 1841.000n 0 1841.200n {vdd} 1921.000n {vdd} 1921.200n 0 2041.000n 0 2041.200n {vdd})
Vd12_s d12_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 161.000n {vdd} 161.200n 0 321.000n 0 321.200n {vdd} 481.000n {vdd} 481.200n 0 641.000n 0 641.200n {vdd} 801.000n {vdd} 801.200n 0 961.000n 0 961.200n {vdd} 1121.000n {vdd} 1121.200n 0 1281.000n 0 1281.200n {vdd} 1401.000n {vdd} 1401.200n 0 1441.000n 0 1441.200n {vdd} 1521.000n {vdd} 1521.200n 0 1601.000n 0 1601.200n {vdd} 1681.000n {vdd} 1681.200n 0 1761.000n 0 1761.200n {vdd} 1841.000n {vdd} 1841.200n 0 1921.000n 0 1921.200n {vdd} 2041.000n {vdd} 2041.200n 0)
Vd13_s d13_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 321.000n {vdd} 321.200n 0 481.000n 0 481.200n {vdd} 641.000n {vdd} 641.200n 0 801.000n 0 801.200n {vdd} 961.000n {vdd} 961.200n 0 1121.000n 0 1121.200n {vdd} 1281.000n {vdd} 1281.200n 0 1401.000n 0 1401.200n {vdd} 1441.000n {vdd} 1441.200n 0 1521.000n 0 1521.200n {vdd} 1601.000n {vdd} 1601.200n 0 1681.000n 0 1681.200n {vdd} 1761.000n {vdd} 1761.200n 0 1841.000n 0 1841.200n {vdd} 1921.000n {vdd} 1921.200n 0 2041.000n 0 2041.200n {vdd})
Vd14_s d14_s 0 pwl(0.000n 0 121.000n 0 121.200n {vdd} 161.000n {vdd} 161.200n 0 321.000n 0 321.200n {vdd} 481.000n {vdd} 481.200n 0 641.000n 0 641.200n {vdd} 801.000n {vdd} 801.200n 0 961.000n 0 961.200n {vdd} 1121.000n {vdd} 1121.200n 0 1281.000n 0 1281.200n {vdd} 1401.000n {vdd} 1401.200n 0 1441.000n 0 1441.200n {vdd} 1521.000n {vdd} 1521.200n 0 1601.000n 0 1601.200n {vdd} 1681.000n {vdd} 1681.200n 0 1761.000n 0 1761.200n {vdd} 1841.000n {vdd} 1841.200n 0 1921.000n 0 1921.200n {vdd} 2041.000n {vdd} 2041.200n 0)
Vd15_s d15_s 0 pwl(0.000n 0 161.000n 0 161.200n {vdd} 321.000n {vdd} 321.200n 0 481.000n 0 481.200n {vdd} 641.000n {vdd} 641.200n 0 801.000n 0 801.200n {vdd} 961.000n {vdd} 961.200n 0 1121.000n 0 1121.200n {vdd} 1281.000n {vdd} 1281.200n 0 1401.000n 0 1401.200n {vdd} 1441.000n {vdd} 1441.200n 0 1521.000n 0 1521.200n {vdd} 1601.000n {vdd} 1601.200n 0 1681.000n 0 1681.200n {vdd} 1761.000n {vdd} 1761.200n 0 1841.000n 0 1841.200n {vdd} 1921.000n {vdd} 1921.200n 0 2041.000n 0 2041.200n {vdd})
