* startup stimulus, typed by tools/stimgen.py, edit that file
* fast mode, 28 alternating cycles from the supply ramp, then held references
* ends at 4904.0 ns
vp1s p1s 0 dc 0 pwl(
+ 0.0000n 0 0.2000n {vdd} 48.0000n {vdd} 48.2000n 0
+ 100.0000n 0 100.2000n {vdd} 148.0000n {vdd} 148.2000n 0
+ 200.0000n 0 200.2000n {vdd} 248.0000n {vdd} 248.2000n 0
+ 300.0000n 0 300.2000n {vdd} 348.0000n {vdd} 348.2000n 0
+ 400.0000n 0 400.2000n {vdd} 448.0000n {vdd} 448.2000n 0
+ 500.0000n 0 500.2000n {vdd} 548.0000n {vdd} 548.2000n 0
+ 600.0000n 0 600.2000n {vdd} 648.0000n {vdd} 648.2000n 0
+ 700.0000n 0 700.2000n {vdd} 748.0000n {vdd} 748.2000n 0
+ 800.0000n 0 800.2000n {vdd} 848.0000n {vdd} 848.2000n 0
+ 900.0000n 0 900.2000n {vdd} 948.0000n {vdd} 948.2000n 0
+ 1000.0000n 0 1000.2000n {vdd} 1048.0000n {vdd} 1048.2000n 0
+ 1100.0000n 0 1100.2000n {vdd} 1148.0000n {vdd} 1148.2000n 0
+ 1200.0000n 0 1200.2000n {vdd} 1248.0000n {vdd} 1248.2000n 0
+ 1300.0000n 0 1300.2000n {vdd} 1348.0000n {vdd} 1348.2000n 0
+ 1400.0000n 0 1400.2000n {vdd} 1448.0000n {vdd} 1448.2000n 0
+ 1500.0000n 0 1500.2000n {vdd} 1548.0000n {vdd} 1548.2000n 0
+ 1600.0000n 0 1600.2000n {vdd} 1648.0000n {vdd} 1648.2000n 0
+ 1700.0000n 0 1700.2000n {vdd} 1748.0000n {vdd} 1748.2000n 0
+ 1800.0000n 0 1800.2000n {vdd} 1848.0000n {vdd} 1848.2000n 0
+ 1900.0000n 0 1900.2000n {vdd} 1948.0000n {vdd} 1948.2000n 0
+ 2000.0000n 0 2000.2000n {vdd} 2048.0000n {vdd} 2048.2000n 0
+ 2100.0000n 0 2100.2000n {vdd} 2148.0000n {vdd} 2148.2000n 0
+ 2200.0000n 0 2200.2000n {vdd} 2248.0000n {vdd} 2248.2000n 0
+ 2300.0000n 0 2300.2000n {vdd} 2348.0000n {vdd} 2348.2000n 0
+ 2400.0000n 0 2400.2000n {vdd} 2448.0000n {vdd} 2448.2000n 0
+ 2500.0000n 0 2500.2000n {vdd} 2548.0000n {vdd} 2548.2000n 0
+ 2600.0000n 0 2600.2000n {vdd} 2648.0000n {vdd} 2648.2000n 0
+ 2700.0000n 0 2700.2000n {vdd} 2748.0000n {vdd} 2748.2000n 0
+ 2800.0000n 0 2800.2000n {vdd} 2848.0000n {vdd} 2848.2000n 0
+ 3852.0000n 0 3852.2000n {vdd} 3900.0000n {vdd} 3900.2000n 0 )
vp2s p2s 0 dc 0 pwl(
+ 0.0000n 0 50.0000n 0 50.2000n {vdd} 98.0000n {vdd}
+ 98.2000n 0 150.0000n 0 150.2000n {vdd} 198.0000n {vdd}
+ 198.2000n 0 250.0000n 0 250.2000n {vdd} 298.0000n {vdd}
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
+ 2198.2000n 0 2250.0000n 0 2250.2000n {vdd} 2298.0000n {vdd}
+ 2298.2000n 0 2350.0000n 0 2350.2000n {vdd} 2398.0000n {vdd}
+ 2398.2000n 0 2450.0000n 0 2450.2000n {vdd} 2498.0000n {vdd}
+ 2498.2000n 0 2550.0000n 0 2550.2000n {vdd} 2598.0000n {vdd}
+ 2598.2000n 0 2650.0000n 0 2650.2000n {vdd} 2698.0000n {vdd}
+ 2698.2000n 0 2750.0000n 0 2750.2000n {vdd} 2798.0000n {vdd}
+ 2798.2000n 0 2850.0000n 0 2850.2000n {vdd} 3850.0000n {vdd}
+ 3850.2000n 0 3902.0000n 0 3902.2000n {vdd} 4902.0000n {vdd}
+ 4902.2000n 0 )
vpds pds 0 dc 0 pwl(
+ 0.0000n 0 )
vmodes modes 0 dc {vdd} pwl(
+ 0.0000n {vdd} )
vids vid 0 dc 0 pwl(
+ 0.0000n 0 1.0000n 0.25 100.0000n 0.25 101.0000n -0.25
+ 200.0000n -0.25 201.0000n 0.25 300.0000n 0.25 301.0000n -0.25
+ 400.0000n -0.25 401.0000n 0.25 500.0000n 0.25 501.0000n -0.25
+ 600.0000n -0.25 601.0000n 0.25 700.0000n 0.25 701.0000n -0.25
+ 800.0000n -0.25 801.0000n 0.25 900.0000n 0.25 901.0000n -0.25
+ 1000.0000n -0.25 1001.0000n 0.25 1100.0000n 0.25 1101.0000n -0.25
+ 1200.0000n -0.25 1201.0000n 0.25 1300.0000n 0.25 1301.0000n -0.25
+ 1400.0000n -0.25 1401.0000n 0.25 1500.0000n 0.25 1501.0000n -0.25
+ 1600.0000n -0.25 1601.0000n 0.25 1700.0000n 0.25 1701.0000n -0.25
+ 1800.0000n -0.25 1801.0000n 0.25 1900.0000n 0.25 1901.0000n -0.25
+ 2000.0000n -0.25 2001.0000n 0.25 2100.0000n 0.25 2101.0000n -0.25
+ 2200.0000n -0.25 2201.0000n 0.25 2300.0000n 0.25 2301.0000n -0.25
+ 2400.0000n -0.25 2401.0000n 0.25 2500.0000n 0.25 2501.0000n -0.25
+ 2600.0000n -0.25 2601.0000n 0.25 2700.0000n 0.25 2701.0000n -0.25
+ 2800.0000n -0.25 2801.0000n 0.25 3852.0000n 0.25 3853.0000n -0.25 )
