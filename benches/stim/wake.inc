* wake stimulus, typed by tools/stimgen.py, edit that file
* 200 ns of power-down at the start, then fast mode, held references, 5 us of power-down with clocks running, release 2 ns before p2 rises
* ends at 9800.0 ns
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
+ 1048.2000n 0 2050.0000n 0 2050.2000n {vdd} 2098.0000n {vdd}
+ 2098.2000n 0 3100.0000n 0 3100.2000n {vdd} 3148.0000n {vdd}
+ 3148.2000n 0 3200.0000n 0 3200.2000n {vdd} 3248.0000n {vdd}
+ 3248.2000n 0 3300.0000n 0 3300.2000n {vdd} 3348.0000n {vdd}
+ 3348.2000n 0 3400.0000n 0 3400.2000n {vdd} 3448.0000n {vdd}
+ 3448.2000n 0 3500.0000n 0 3500.2000n {vdd} 3548.0000n {vdd}
+ 3548.2000n 0 3600.0000n 0 3600.2000n {vdd} 3648.0000n {vdd}
+ 3648.2000n 0 3700.0000n 0 3700.2000n {vdd} 3748.0000n {vdd}
+ 3748.2000n 0 3800.0000n 0 3800.2000n {vdd} 3848.0000n {vdd}
+ 3848.2000n 0 3900.0000n 0 3900.2000n {vdd} 3948.0000n {vdd}
+ 3948.2000n 0 4000.0000n 0 4000.2000n {vdd} 4048.0000n {vdd}
+ 4048.2000n 0 4100.0000n 0 4100.2000n {vdd} 4148.0000n {vdd}
+ 4148.2000n 0 4200.0000n 0 4200.2000n {vdd} 4248.0000n {vdd}
+ 4248.2000n 0 4300.0000n 0 4300.2000n {vdd} 4348.0000n {vdd}
+ 4348.2000n 0 4400.0000n 0 4400.2000n {vdd} 4448.0000n {vdd}
+ 4448.2000n 0 4500.0000n 0 4500.2000n {vdd} 4548.0000n {vdd}
+ 4548.2000n 0 4600.0000n 0 4600.2000n {vdd} 4648.0000n {vdd}
+ 4648.2000n 0 4700.0000n 0 4700.2000n {vdd} 4748.0000n {vdd}
+ 4748.2000n 0 4800.0000n 0 4800.2000n {vdd} 4848.0000n {vdd}
+ 4848.2000n 0 4900.0000n 0 4900.2000n {vdd} 4948.0000n {vdd}
+ 4948.2000n 0 5000.0000n 0 5000.2000n {vdd} 5048.0000n {vdd}
+ 5048.2000n 0 5100.0000n 0 5100.2000n {vdd} 5148.0000n {vdd}
+ 5148.2000n 0 5200.0000n 0 5200.2000n {vdd} 5248.0000n {vdd}
+ 5248.2000n 0 5300.0000n 0 5300.2000n {vdd} 5348.0000n {vdd}
+ 5348.2000n 0 5400.0000n 0 5400.2000n {vdd} 5448.0000n {vdd}
+ 5448.2000n 0 5500.0000n 0 5500.2000n {vdd} 5548.0000n {vdd}
+ 5548.2000n 0 5600.0000n 0 5600.2000n {vdd} 5648.0000n {vdd}
+ 5648.2000n 0 5700.0000n 0 5700.2000n {vdd} 5748.0000n {vdd}
+ 5748.2000n 0 5800.0000n 0 5800.2000n {vdd} 5848.0000n {vdd}
+ 5848.2000n 0 5900.0000n 0 5900.2000n {vdd} 5948.0000n {vdd}
+ 5948.2000n 0 6000.0000n 0 6000.2000n {vdd} 6048.0000n {vdd}
+ 6048.2000n 0 6100.0000n 0 6100.2000n {vdd} 6148.0000n {vdd}
+ 6148.2000n 0 6200.0000n 0 6200.2000n {vdd} 6248.0000n {vdd}
+ 6248.2000n 0 6300.0000n 0 6300.2000n {vdd} 6348.0000n {vdd}
+ 6348.2000n 0 6400.0000n 0 6400.2000n {vdd} 6448.0000n {vdd}
+ 6448.2000n 0 6500.0000n 0 6500.2000n {vdd} 6548.0000n {vdd}
+ 6548.2000n 0 6600.0000n 0 6600.2000n {vdd} 6648.0000n {vdd}
+ 6648.2000n 0 6700.0000n 0 6700.2000n {vdd} 6748.0000n {vdd}
+ 6748.2000n 0 6800.0000n 0 6800.2000n {vdd} 6848.0000n {vdd}
+ 6848.2000n 0 6900.0000n 0 6900.2000n {vdd} 6948.0000n {vdd}
+ 6948.2000n 0 7000.0000n 0 7000.2000n {vdd} 7048.0000n {vdd}
+ 7048.2000n 0 7100.0000n 0 7100.2000n {vdd} 7148.0000n {vdd}
+ 7148.2000n 0 7200.0000n 0 7200.2000n {vdd} 7248.0000n {vdd}
+ 7248.2000n 0 7300.0000n 0 7300.2000n {vdd} 7348.0000n {vdd}
+ 7348.2000n 0 7400.0000n 0 7400.2000n {vdd} 7448.0000n {vdd}
+ 7448.2000n 0 7500.0000n 0 7500.2000n {vdd} 7548.0000n {vdd}
+ 7548.2000n 0 7600.0000n 0 7600.2000n {vdd} 7648.0000n {vdd}
+ 7648.2000n 0 7700.0000n 0 7700.2000n {vdd} 7748.0000n {vdd}
+ 7748.2000n 0 7800.0000n 0 7800.2000n {vdd} 7848.0000n {vdd}
+ 7848.2000n 0 7900.0000n 0 7900.2000n {vdd} 7948.0000n {vdd}
+ 7948.2000n 0 8000.0000n 0 8000.2000n {vdd} 8048.0000n {vdd}
+ 8048.2000n 0 8100.0000n 0 8100.2000n {vdd} 8148.0000n {vdd}
+ 8148.2000n 0 8200.0000n 0 8200.2000n {vdd} 8248.0000n {vdd}
+ 8248.2000n 0 8300.0000n 0 8300.2000n {vdd} 8348.0000n {vdd}
+ 8348.2000n 0 8400.0000n 0 8400.2000n {vdd} 8448.0000n {vdd}
+ 8448.2000n 0 8500.0000n 0 8500.2000n {vdd} 8548.0000n {vdd}
+ 8548.2000n 0 8600.0000n 0 8600.2000n {vdd} 8648.0000n {vdd}
+ 8648.2000n 0 8700.0000n 0 8700.2000n {vdd} 8748.0000n {vdd}
+ 8748.2000n 0 8800.0000n 0 8800.2000n {vdd} 8848.0000n {vdd}
+ 8848.2000n 0 8900.0000n 0 8900.2000n {vdd} 8948.0000n {vdd}
+ 8948.2000n 0 9000.0000n 0 9000.2000n {vdd} 9048.0000n {vdd}
+ 9048.2000n 0 9100.0000n 0 9100.2000n {vdd} 9148.0000n {vdd}
+ 9148.2000n 0 9200.0000n 0 9200.2000n {vdd} 9248.0000n {vdd}
+ 9248.2000n 0 9300.0000n 0 9300.2000n {vdd} 9348.0000n {vdd}
+ 9348.2000n 0 9400.0000n 0 9400.2000n {vdd} 9448.0000n {vdd}
+ 9448.2000n 0 9500.0000n 0 9500.2000n {vdd} 9548.0000n {vdd}
+ 9548.2000n 0 9600.0000n 0 9600.2000n {vdd} 9648.0000n {vdd}
+ 9648.2000n 0 9700.0000n 0 9700.2000n {vdd} 9748.0000n {vdd}
+ 9748.2000n 0 )
vp2s p2s 0 dc 0 pwl(
+ 0.0000n 0 250.0000n 0 250.2000n {vdd} 298.0000n {vdd}
+ 298.2000n 0 350.0000n 0 350.2000n {vdd} 398.0000n {vdd}
+ 398.2000n 0 450.0000n 0 450.2000n {vdd} 498.0000n {vdd}
+ 498.2000n 0 550.0000n 0 550.2000n {vdd} 598.0000n {vdd}
+ 598.2000n 0 650.0000n 0 650.2000n {vdd} 698.0000n {vdd}
+ 698.2000n 0 750.0000n 0 750.2000n {vdd} 798.0000n {vdd}
+ 798.2000n 0 850.0000n 0 850.2000n {vdd} 898.0000n {vdd}
+ 898.2000n 0 950.0000n 0 950.2000n {vdd} 998.0000n {vdd}
+ 998.2000n 0 1050.0000n 0 1050.2000n {vdd} 2048.0000n {vdd}
+ 2048.2000n 0 2100.0000n 0 2100.2000n {vdd} 3098.0000n {vdd}
+ 3098.2000n 0 3150.0000n 0 3150.2000n {vdd} 3198.0000n {vdd}
+ 3198.2000n 0 3250.0000n 0 3250.2000n {vdd} 3298.0000n {vdd}
+ 3298.2000n 0 3350.0000n 0 3350.2000n {vdd} 3398.0000n {vdd}
+ 3398.2000n 0 3450.0000n 0 3450.2000n {vdd} 3498.0000n {vdd}
+ 3498.2000n 0 3550.0000n 0 3550.2000n {vdd} 3598.0000n {vdd}
+ 3598.2000n 0 3650.0000n 0 3650.2000n {vdd} 3698.0000n {vdd}
+ 3698.2000n 0 3750.0000n 0 3750.2000n {vdd} 3798.0000n {vdd}
+ 3798.2000n 0 3850.0000n 0 3850.2000n {vdd} 3898.0000n {vdd}
+ 3898.2000n 0 3950.0000n 0 3950.2000n {vdd} 3998.0000n {vdd}
+ 3998.2000n 0 4050.0000n 0 4050.2000n {vdd} 4098.0000n {vdd}
+ 4098.2000n 0 4150.0000n 0 4150.2000n {vdd} 4198.0000n {vdd}
+ 4198.2000n 0 4250.0000n 0 4250.2000n {vdd} 4298.0000n {vdd}
+ 4298.2000n 0 4350.0000n 0 4350.2000n {vdd} 4398.0000n {vdd}
+ 4398.2000n 0 4450.0000n 0 4450.2000n {vdd} 4498.0000n {vdd}
+ 4498.2000n 0 4550.0000n 0 4550.2000n {vdd} 4598.0000n {vdd}
+ 4598.2000n 0 4650.0000n 0 4650.2000n {vdd} 4698.0000n {vdd}
+ 4698.2000n 0 4750.0000n 0 4750.2000n {vdd} 4798.0000n {vdd}
+ 4798.2000n 0 4850.0000n 0 4850.2000n {vdd} 4898.0000n {vdd}
+ 4898.2000n 0 4950.0000n 0 4950.2000n {vdd} 4998.0000n {vdd}
+ 4998.2000n 0 5050.0000n 0 5050.2000n {vdd} 5098.0000n {vdd}
+ 5098.2000n 0 5150.0000n 0 5150.2000n {vdd} 5198.0000n {vdd}
+ 5198.2000n 0 5250.0000n 0 5250.2000n {vdd} 5298.0000n {vdd}
+ 5298.2000n 0 5350.0000n 0 5350.2000n {vdd} 5398.0000n {vdd}
+ 5398.2000n 0 5450.0000n 0 5450.2000n {vdd} 5498.0000n {vdd}
+ 5498.2000n 0 5550.0000n 0 5550.2000n {vdd} 5598.0000n {vdd}
+ 5598.2000n 0 5650.0000n 0 5650.2000n {vdd} 5698.0000n {vdd}
+ 5698.2000n 0 5750.0000n 0 5750.2000n {vdd} 5798.0000n {vdd}
+ 5798.2000n 0 5850.0000n 0 5850.2000n {vdd} 5898.0000n {vdd}
+ 5898.2000n 0 5950.0000n 0 5950.2000n {vdd} 5998.0000n {vdd}
+ 5998.2000n 0 6050.0000n 0 6050.2000n {vdd} 6098.0000n {vdd}
+ 6098.2000n 0 6150.0000n 0 6150.2000n {vdd} 6198.0000n {vdd}
+ 6198.2000n 0 6250.0000n 0 6250.2000n {vdd} 6298.0000n {vdd}
+ 6298.2000n 0 6350.0000n 0 6350.2000n {vdd} 6398.0000n {vdd}
+ 6398.2000n 0 6450.0000n 0 6450.2000n {vdd} 6498.0000n {vdd}
+ 6498.2000n 0 6550.0000n 0 6550.2000n {vdd} 6598.0000n {vdd}
+ 6598.2000n 0 6650.0000n 0 6650.2000n {vdd} 6698.0000n {vdd}
+ 6698.2000n 0 6750.0000n 0 6750.2000n {vdd} 6798.0000n {vdd}
+ 6798.2000n 0 6850.0000n 0 6850.2000n {vdd} 6898.0000n {vdd}
+ 6898.2000n 0 6950.0000n 0 6950.2000n {vdd} 6998.0000n {vdd}
+ 6998.2000n 0 7050.0000n 0 7050.2000n {vdd} 7098.0000n {vdd}
+ 7098.2000n 0 7150.0000n 0 7150.2000n {vdd} 7198.0000n {vdd}
+ 7198.2000n 0 7250.0000n 0 7250.2000n {vdd} 7298.0000n {vdd}
+ 7298.2000n 0 7350.0000n 0 7350.2000n {vdd} 7398.0000n {vdd}
+ 7398.2000n 0 7450.0000n 0 7450.2000n {vdd} 7498.0000n {vdd}
+ 7498.2000n 0 7550.0000n 0 7550.2000n {vdd} 7598.0000n {vdd}
+ 7598.2000n 0 7650.0000n 0 7650.2000n {vdd} 7698.0000n {vdd}
+ 7698.2000n 0 7750.0000n 0 7750.2000n {vdd} 7798.0000n {vdd}
+ 7798.2000n 0 7850.0000n 0 7850.2000n {vdd} 7898.0000n {vdd}
+ 7898.2000n 0 7950.0000n 0 7950.2000n {vdd} 7998.0000n {vdd}
+ 7998.2000n 0 8050.0000n 0 8050.2000n {vdd} 8098.0000n {vdd}
+ 8098.2000n 0 8150.0000n 0 8150.2000n {vdd} 8198.0000n {vdd}
+ 8198.2000n 0 8250.0000n 0 8250.2000n {vdd} 8298.0000n {vdd}
+ 8298.2000n 0 8350.0000n 0 8350.2000n {vdd} 8398.0000n {vdd}
+ 8398.2000n 0 8450.0000n 0 8450.2000n {vdd} 8498.0000n {vdd}
+ 8498.2000n 0 8550.0000n 0 8550.2000n {vdd} 8598.0000n {vdd}
+ 8598.2000n 0 8650.0000n 0 8650.2000n {vdd} 8698.0000n {vdd}
+ 8698.2000n 0 8750.0000n 0 8750.2000n {vdd} 8798.0000n {vdd}
+ 8798.2000n 0 8850.0000n 0 8850.2000n {vdd} 8898.0000n {vdd}
+ 8898.2000n 0 8950.0000n 0 8950.2000n {vdd} 8998.0000n {vdd}
+ 8998.2000n 0 9050.0000n 0 9050.2000n {vdd} 9098.0000n {vdd}
+ 9098.2000n 0 9150.0000n 0 9150.2000n {vdd} 9198.0000n {vdd}
+ 9198.2000n 0 9250.0000n 0 9250.2000n {vdd} 9298.0000n {vdd}
+ 9298.2000n 0 9350.0000n 0 9350.2000n {vdd} 9398.0000n {vdd}
+ 9398.2000n 0 9450.0000n 0 9450.2000n {vdd} 9498.0000n {vdd}
+ 9498.2000n 0 9550.0000n 0 9550.2000n {vdd} 9598.0000n {vdd}
+ 9598.2000n 0 9650.0000n 0 9650.2000n {vdd} 9698.0000n {vdd}
+ 9698.2000n 0 9750.0000n 0 9750.2000n {vdd} 9798.0000n {vdd}
+ 9798.2000n 0 )
vpds pds 0 dc {vdd} pwl(
+ 0.0000n {vdd} 198.0000n {vdd} 198.2000n 0 3310.0000n 0
+ 3310.2000n {vdd} 8348.0000n {vdd} 8348.2000n 0 )
vmodes modes 0 dc {vdd} pwl(
+ 0.0000n {vdd} )
vids vid 0 dc 0 pwl(
+ 0.0000n 0 200.0000n 0 201.0000n 0.25 300.0000n 0.25
+ 301.0000n -0.25 400.0000n -0.25 401.0000n 0.25 500.0000n 0.25
+ 501.0000n -0.25 600.0000n -0.25 601.0000n 0.25 700.0000n 0.25
+ 701.0000n -0.25 800.0000n -0.25 801.0000n 0.25 900.0000n 0.25
+ 901.0000n -0.25 1000.0000n -0.25 1001.0000n 0.25 2050.0000n 0.25
+ 2051.0000n -0.25 3100.0000n -0.25 3101.0000n 0.25 3200.0000n 0.25
+ 3201.0000n -0.25 3300.0000n -0.25 3301.0000n 0.25 3400.0000n 0.25
+ 3401.0000n -0.25 3500.0000n -0.25 3501.0000n 0.25 3600.0000n 0.25
+ 3601.0000n -0.25 3700.0000n -0.25 3701.0000n 0.25 3800.0000n 0.25
+ 3801.0000n -0.25 3900.0000n -0.25 3901.0000n 0.25 4000.0000n 0.25
+ 4001.0000n -0.25 4100.0000n -0.25 4101.0000n 0.25 4200.0000n 0.25
+ 4201.0000n -0.25 4300.0000n -0.25 4301.0000n 0.25 4400.0000n 0.25
+ 4401.0000n -0.25 4500.0000n -0.25 4501.0000n 0.25 4600.0000n 0.25
+ 4601.0000n -0.25 4700.0000n -0.25 4701.0000n 0.25 4800.0000n 0.25
+ 4801.0000n -0.25 4900.0000n -0.25 4901.0000n 0.25 5000.0000n 0.25
+ 5001.0000n -0.25 5100.0000n -0.25 5101.0000n 0.25 5200.0000n 0.25
+ 5201.0000n -0.25 5300.0000n -0.25 5301.0000n 0.25 5400.0000n 0.25
+ 5401.0000n -0.25 5500.0000n -0.25 5501.0000n 0.25 5600.0000n 0.25
+ 5601.0000n -0.25 5700.0000n -0.25 5701.0000n 0.25 5800.0000n 0.25
+ 5801.0000n -0.25 5900.0000n -0.25 5901.0000n 0.25 6000.0000n 0.25
+ 6001.0000n -0.25 6100.0000n -0.25 6101.0000n 0.25 6200.0000n 0.25
+ 6201.0000n -0.25 6300.0000n -0.25 6301.0000n 0.25 6400.0000n 0.25
+ 6401.0000n -0.25 6500.0000n -0.25 6501.0000n 0.25 6600.0000n 0.25
+ 6601.0000n -0.25 6700.0000n -0.25 6701.0000n 0.25 6800.0000n 0.25
+ 6801.0000n -0.25 6900.0000n -0.25 6901.0000n 0.25 7000.0000n 0.25
+ 7001.0000n -0.25 7100.0000n -0.25 7101.0000n 0.25 7200.0000n 0.25
+ 7201.0000n -0.25 7300.0000n -0.25 7301.0000n 0.25 7400.0000n 0.25
+ 7401.0000n -0.25 7500.0000n -0.25 7501.0000n 0.25 7600.0000n 0.25
+ 7601.0000n -0.25 7700.0000n -0.25 7701.0000n 0.25 7800.0000n 0.25
+ 7801.0000n -0.25 7900.0000n -0.25 7901.0000n 0.25 8000.0000n 0.25
+ 8001.0000n -0.25 8100.0000n -0.25 8101.0000n 0.25 8200.0000n 0.25
+ 8201.0000n -0.25 8300.0000n -0.25 8301.0000n 0.25 8400.0000n 0.25
+ 8401.0000n -0.25 8500.0000n -0.25 8501.0000n 0.25 8600.0000n 0.25
+ 8601.0000n -0.25 8700.0000n -0.25 8701.0000n 0.25 8800.0000n 0.25
+ 8801.0000n -0.25 8900.0000n -0.25 8901.0000n 0.25 9000.0000n 0.25
+ 9001.0000n -0.25 9100.0000n -0.25 9101.0000n 0.25 9200.0000n 0.25
+ 9201.0000n -0.25 9300.0000n -0.25 9301.0000n 0.25 9400.0000n 0.25
+ 9401.0000n -0.25 9500.0000n -0.25 9501.0000n 0.25 9600.0000n 0.25
+ 9601.0000n -0.25 9700.0000n -0.25 9701.0000n 0.25 )
