* settle_lp stimulus, typed by tools/stimgen.py, edit that file
* 200 ns of power-down, alternating full scale, then one amplification phase of each sign held 1 us
* ends at 5004.0 ns
vp1s p1s 0 dc 0 pwl(
+ 0.0000n 0 200.0000n 0 200.2000n {vdd} 398.0000n {vdd}
+ 398.2000n 0 600.0000n 0 600.2000n {vdd} 798.0000n {vdd}
+ 798.2000n 0 1000.0000n 0 1000.2000n {vdd} 1198.0000n {vdd}
+ 1198.2000n 0 1400.0000n 0 1400.2000n {vdd} 1598.0000n {vdd}
+ 1598.2000n 0 1800.0000n 0 1800.2000n {vdd} 1998.0000n {vdd}
+ 1998.2000n 0 2200.0000n 0 2200.2000n {vdd} 2398.0000n {vdd}
+ 2398.2000n 0 2600.0000n 0 2600.2000n {vdd} 2798.0000n {vdd}
+ 2798.2000n 0 3802.0000n 0 3802.2000n {vdd} 4000.0000n {vdd}
+ 4000.2000n 0 )
vp2s p2s 0 dc 0 pwl(
+ 0.0000n 0 400.0000n 0 400.2000n {vdd} 598.0000n {vdd}
+ 598.2000n 0 800.0000n 0 800.2000n {vdd} 998.0000n {vdd}
+ 998.2000n 0 1200.0000n 0 1200.2000n {vdd} 1398.0000n {vdd}
+ 1398.2000n 0 1600.0000n 0 1600.2000n {vdd} 1798.0000n {vdd}
+ 1798.2000n 0 2000.0000n 0 2000.2000n {vdd} 2198.0000n {vdd}
+ 2198.2000n 0 2400.0000n 0 2400.2000n {vdd} 2598.0000n {vdd}
+ 2598.2000n 0 2800.0000n 0 2800.2000n {vdd} 3800.0000n {vdd}
+ 3800.2000n 0 4002.0000n 0 4002.2000n {vdd} 5002.0000n {vdd}
+ 5002.2000n 0 )
vpds pds 0 dc {vdd} pwl(
+ 0.0000n {vdd} 198.0000n {vdd} 198.2000n 0 )
vmodes modes 0 dc 0 pwl(
+ 0.0000n 0 )
vids vid 0 dc 0 pwl(
+ 0.0000n 0 200.0000n 0 201.0000n 0.25 600.0000n 0.25
+ 601.0000n -0.25 1000.0000n -0.25 1001.0000n 0.25 1400.0000n 0.25
+ 1401.0000n -0.25 1800.0000n -0.25 1801.0000n 0.25 2200.0000n 0.25
+ 2201.0000n -0.25 2600.0000n -0.25 2601.0000n 0.25 3802.0000n 0.25
+ 3803.0000n -0.25 )
