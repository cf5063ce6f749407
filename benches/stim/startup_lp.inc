* startup_lp stimulus, typed by tools/stimgen.py, edit that file
* low-power mode at 2.5 MS/s, 16 alternating cycles from the supply ramp, then held references
* ends at 8804.0 ns
vp1s p1s 0 dc 0 pwl(
+ 0.0000n 0 0.2000n {vdd} 198.0000n {vdd} 198.2000n 0
+ 400.0000n 0 400.2000n {vdd} 598.0000n {vdd} 598.2000n 0
+ 800.0000n 0 800.2000n {vdd} 998.0000n {vdd} 998.2000n 0
+ 1200.0000n 0 1200.2000n {vdd} 1398.0000n {vdd} 1398.2000n 0
+ 1600.0000n 0 1600.2000n {vdd} 1798.0000n {vdd} 1798.2000n 0
+ 2000.0000n 0 2000.2000n {vdd} 2198.0000n {vdd} 2198.2000n 0
+ 2400.0000n 0 2400.2000n {vdd} 2598.0000n {vdd} 2598.2000n 0
+ 2800.0000n 0 2800.2000n {vdd} 2998.0000n {vdd} 2998.2000n 0
+ 3200.0000n 0 3200.2000n {vdd} 3398.0000n {vdd} 3398.2000n 0
+ 3600.0000n 0 3600.2000n {vdd} 3798.0000n {vdd} 3798.2000n 0
+ 4000.0000n 0 4000.2000n {vdd} 4198.0000n {vdd} 4198.2000n 0
+ 4400.0000n 0 4400.2000n {vdd} 4598.0000n {vdd} 4598.2000n 0
+ 4800.0000n 0 4800.2000n {vdd} 4998.0000n {vdd} 4998.2000n 0
+ 5200.0000n 0 5200.2000n {vdd} 5398.0000n {vdd} 5398.2000n 0
+ 5600.0000n 0 5600.2000n {vdd} 5798.0000n {vdd} 5798.2000n 0
+ 6000.0000n 0 6000.2000n {vdd} 6198.0000n {vdd} 6198.2000n 0
+ 6400.0000n 0 6400.2000n {vdd} 6598.0000n {vdd} 6598.2000n 0
+ 7602.0000n 0 7602.2000n {vdd} 7800.0000n {vdd} 7800.2000n 0 )
vp2s p2s 0 dc 0 pwl(
+ 0.0000n 0 200.0000n 0 200.2000n {vdd} 398.0000n {vdd}
+ 398.2000n 0 600.0000n 0 600.2000n {vdd} 798.0000n {vdd}
+ 798.2000n 0 1000.0000n 0 1000.2000n {vdd} 1198.0000n {vdd}
+ 1198.2000n 0 1400.0000n 0 1400.2000n {vdd} 1598.0000n {vdd}
+ 1598.2000n 0 1800.0000n 0 1800.2000n {vdd} 1998.0000n {vdd}
+ 1998.2000n 0 2200.0000n 0 2200.2000n {vdd} 2398.0000n {vdd}
+ 2398.2000n 0 2600.0000n 0 2600.2000n {vdd} 2798.0000n {vdd}
+ 2798.2000n 0 3000.0000n 0 3000.2000n {vdd} 3198.0000n {vdd}
+ 3198.2000n 0 3400.0000n 0 3400.2000n {vdd} 3598.0000n {vdd}
+ 3598.2000n 0 3800.0000n 0 3800.2000n {vdd} 3998.0000n {vdd}
+ 3998.2000n 0 4200.0000n 0 4200.2000n {vdd} 4398.0000n {vdd}
+ 4398.2000n 0 4600.0000n 0 4600.2000n {vdd} 4798.0000n {vdd}
+ 4798.2000n 0 5000.0000n 0 5000.2000n {vdd} 5198.0000n {vdd}
+ 5198.2000n 0 5400.0000n 0 5400.2000n {vdd} 5598.0000n {vdd}
+ 5598.2000n 0 5800.0000n 0 5800.2000n {vdd} 5998.0000n {vdd}
+ 5998.2000n 0 6200.0000n 0 6200.2000n {vdd} 6398.0000n {vdd}
+ 6398.2000n 0 6600.0000n 0 6600.2000n {vdd} 7600.0000n {vdd}
+ 7600.2000n 0 7802.0000n 0 7802.2000n {vdd} 8802.0000n {vdd}
+ 8802.2000n 0 )
vpds pds 0 dc 0 pwl(
+ 0.0000n 0 )
vmodes modes 0 dc 0 pwl(
+ 0.0000n 0 )
vids vid 0 dc 0 pwl(
+ 0.0000n 0 1.0000n 0.25 400.0000n 0.25 401.0000n -0.25
+ 800.0000n -0.25 801.0000n 0.25 1200.0000n 0.25 1201.0000n -0.25
+ 1600.0000n -0.25 1601.0000n 0.25 2000.0000n 0.25 2001.0000n -0.25
+ 2400.0000n -0.25 2401.0000n 0.25 2800.0000n 0.25 2801.0000n -0.25
+ 3200.0000n -0.25 3201.0000n 0.25 3600.0000n 0.25 3601.0000n -0.25
+ 4000.0000n -0.25 4001.0000n 0.25 4400.0000n 0.25 4401.0000n -0.25
+ 4800.0000n -0.25 4801.0000n 0.25 5200.0000n 0.25 5201.0000n -0.25
+ 5600.0000n -0.25 5601.0000n 0.25 6000.0000n 0.25 6001.0000n -0.25
+ 6400.0000n -0.25 6401.0000n 0.25 7602.0000n 0.25 7603.0000n -0.25 )
