* loop_fast stimulus, typed by tools/stimgen.py, edit that file
* fast mode, 200 ns of power-down, zero input, for the operating-point comparison
* ends at 2200.0 ns
vp1s p1s 0 dc {vdd*held_p1} pwl(
+ 0.0000n 0 200.0000n 0 200.2000n {vdd} 248.0000n {vdd}
+ 248.2000n 0 300.0000n 0 300.2000n {vdd} 348.0000n {vdd}
+ 348.2000n 0 400.0000n 0 400.2000n {vdd} 448.0000n {vdd}
+ 448.2000n 0 500.0000n 0 500.2000n {vdd} 548.0000n {vdd}
+ 548.2000n 0 600.0000n 0 600.2000n {vdd} 648.0000n {vdd}
+ 648.2000n 0 700.0000n 0 700.2000n {vdd} 748.0000n {vdd}
+ 748.2000n 0 800.0000n 0 800.2000n {vdd} 848.0000n {vdd}
+ 848.2000n 0 900.0000n 0 900.2000n {vdd} 948.0000n {vdd}
+ 948.2000n 0 1000.0000n 0 1000.2000n {vdd} 1048.0000n {vdd}
+ 1048.2000n 0 1100.0000n 0 1100.2000n {vdd} 1148.0000n {vdd}
+ 1148.2000n 0 1200.0000n 0 1200.2000n {vdd} 1248.0000n {vdd}
+ 1248.2000n 0 1300.0000n 0 1300.2000n {vdd} 1348.0000n {vdd}
+ 1348.2000n 0 1400.0000n 0 1400.2000n {vdd} 1448.0000n {vdd}
+ 1448.2000n 0 1500.0000n 0 1500.2000n {vdd} 1548.0000n {vdd}
+ 1548.2000n 0 1600.0000n 0 1600.2000n {vdd} 1648.0000n {vdd}
+ 1648.2000n 0 1700.0000n 0 1700.2000n {vdd} 1748.0000n {vdd}
+ 1748.2000n 0 1800.0000n 0 1800.2000n {vdd} 1848.0000n {vdd}
+ 1848.2000n 0 1900.0000n 0 1900.2000n {vdd} 1948.0000n {vdd}
+ 1948.2000n 0 2000.0000n 0 2000.2000n {vdd} 2048.0000n {vdd}
+ 2048.2000n 0 2100.0000n 0 2100.2000n {vdd} 2148.0000n {vdd}
+ 2148.2000n 0 )
vp2s p2s 0 dc {vdd*held_p2} pwl(
+ 0.0000n 0 250.0000n 0 250.2000n {vdd} 298.0000n {vdd}
+ 298.2000n 0 350.0000n 0 350.2000n {vdd} 398.0000n {vdd}
+ 398.2000n 0 450.0000n 0 450.2000n {vdd} 498.0000n {vdd}
+ 498.2000n 0 550.0000n 0 550.2000n {vdd} 598.0000n {vdd}
+ 598.2000n 0 650.0000n 0 650.2000n {vdd} 698.0000n {vdd}
+ 698.2000n 0 750.0000n 0 750.2000n {vdd} 798.0000n {vdd}
+ 798.2000n 0 850.0000n 0 850.2000n {vdd} 898.0000n {vdd}
+ 898.2000n 0 950.0000n 0 950.2000n {vdd} 998.0000n {vdd}
+ 998.2000n 0 1050.0000n 0 1050.2000n {vdd} 1098.0000n {vdd}
+ 1098.2000n 0 1150.0000n 0 1150.2000n {vdd} 1198.0000n {vdd}
+ 1198.2000n 0 1250.0000n 0 1250.2000n {vdd} 1298.0000n {vdd}
+ 1298.2000n 0 1350.0000n 0 1350.2000n {vdd} 1398.0000n {vdd}
+ 1398.2000n 0 1450.0000n 0 1450.2000n {vdd} 1498.0000n {vdd}
+ 1498.2000n 0 1550.0000n 0 1550.2000n {vdd} 1598.0000n {vdd}
+ 1598.2000n 0 1650.0000n 0 1650.2000n {vdd} 1698.0000n {vdd}
+ 1698.2000n 0 1750.0000n 0 1750.2000n {vdd} 1798.0000n {vdd}
+ 1798.2000n 0 1850.0000n 0 1850.2000n {vdd} 1898.0000n {vdd}
+ 1898.2000n 0 1950.0000n 0 1950.2000n {vdd} 1998.0000n {vdd}
+ 1998.2000n 0 2050.0000n 0 2050.2000n {vdd} 2098.0000n {vdd}
+ 2098.2000n 0 2150.0000n 0 2150.2000n {vdd} 2198.0000n {vdd}
+ 2198.2000n 0 )
vpds pds 0 dc {vdd*held_pd} pwl(
+ 0.0000n {vdd} 198.0000n {vdd} 198.2000n 0 )
vmodes modes 0 dc {vdd} pwl(
+ 0.0000n {vdd} )
vids vid 0 dc 0 pwl(
+ 0.0000n 0 200.0000n 0 201.0000n 0 300.0000n 0
+ 301.0000n 0 400.0000n 0 401.0000n 0 500.0000n 0
+ 501.0000n 0 600.0000n 0 601.0000n 0 700.0000n 0
+ 701.0000n 0 800.0000n 0 801.0000n 0 900.0000n 0
+ 901.0000n 0 1000.0000n 0 1001.0000n 0 1100.0000n 0
+ 1101.0000n 0 1200.0000n 0 1201.0000n 0 1300.0000n 0
+ 1301.0000n 0 1400.0000n 0 1401.0000n 0 1500.0000n 0
+ 1501.0000n 0 1600.0000n 0 1601.0000n 0 1700.0000n 0
+ 1701.0000n 0 1800.0000n 0 1801.0000n 0 1900.0000n 0
+ 1901.0000n 0 2000.0000n 0 2001.0000n 0 2100.0000n 0
+ 2101.0000n 0 )
