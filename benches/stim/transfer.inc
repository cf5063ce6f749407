* transfer stimulus, typed by tools/stimgen.py, edit that file
* fast mode, 200 ns of power-down, 4 alternating cycles, then five levels of 2 cycles each
* ends at 1600.0 ns
vp1s p1s 0 dc 0 pwl(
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
+ 1548.2000n 0 )
vp2s p2s 0 dc 0 pwl(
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
+ 1598.2000n 0 )
vpds pds 0 dc {vdd} pwl(
+ 0.0000n {vdd} 198.0000n {vdd} 198.2000n 0 )
vmodes modes 0 dc {vdd} pwl(
+ 0.0000n {vdd} )
vids vid 0 dc 0 pwl(
+ 0.0000n 0 200.0000n 0 201.0000n 0.25 300.0000n 0.25
+ 301.0000n -0.25 400.0000n -0.25 401.0000n 0.25 500.0000n 0.25
+ 501.0000n -0.25 600.0000n -0.25 601.0000n -0.25 700.0000n -0.25
+ 701.0000n -0.25 800.0000n -0.25 801.0000n -0.125 900.0000n -0.125
+ 901.0000n -0.125 1000.0000n -0.125 1001.0000n 0 1100.0000n 0
+ 1101.0000n 0 1200.0000n 0 1201.0000n 0.125 1300.0000n 0.125
+ 1301.0000n 0.125 1400.0000n 0.125 1401.0000n 0.25 1500.0000n 0.25
+ 1501.0000n 0.25 )
