* wake_mode stimulus, typed by tools/stimgen.py, edit that file
* 200 ns of power-down at the start, then held references in fast mode, then low-power mode at 2.5 MS/s, power-down, mode and clock rate raised to fast while asleep, release 2 ns before p2 rises
* ends at 11400.0 ns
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
+ 3248.2000n 0 3300.0000n 0 3300.2000n {vdd} 3498.0000n {vdd}
+ 3498.2000n 0 3700.0000n 0 3700.2000n {vdd} 3898.0000n {vdd}
+ 3898.2000n 0 4100.0000n 0 4100.2000n {vdd} 4298.0000n {vdd}
+ 4298.2000n 0 4500.0000n 0 4500.2000n {vdd} 4698.0000n {vdd}
+ 4698.2000n 0 4900.0000n 0 4900.2000n {vdd} 5098.0000n {vdd}
+ 5098.2000n 0 5300.0000n 0 5300.2000n {vdd} 5498.0000n {vdd}
+ 5498.2000n 0 5700.0000n 0 5700.2000n {vdd} 5898.0000n {vdd}
+ 5898.2000n 0 6100.0000n 0 6100.2000n {vdd} 6148.0000n {vdd}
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
+ 9748.2000n 0 9800.0000n 0 9800.2000n {vdd} 9848.0000n {vdd}
+ 9848.2000n 0 9900.0000n 0 9900.2000n {vdd} 9948.0000n {vdd}
+ 9948.2000n 0 10000.0000n 0 10000.2000n {vdd} 10048.0000n {vdd}
+ 10048.2000n 0 10100.0000n 0 10100.2000n {vdd} 10148.0000n {vdd}
+ 10148.2000n 0 10200.0000n 0 10200.2000n {vdd} 10248.0000n {vdd}
+ 10248.2000n 0 10300.0000n 0 10300.2000n {vdd} 10348.0000n {vdd}
+ 10348.2000n 0 10400.0000n 0 10400.2000n {vdd} 10448.0000n {vdd}
+ 10448.2000n 0 10500.0000n 0 10500.2000n {vdd} 10548.0000n {vdd}
+ 10548.2000n 0 10600.0000n 0 10600.2000n {vdd} 10648.0000n {vdd}
+ 10648.2000n 0 10700.0000n 0 10700.2000n {vdd} 10748.0000n {vdd}
+ 10748.2000n 0 10800.0000n 0 10800.2000n {vdd} 10848.0000n {vdd}
+ 10848.2000n 0 10900.0000n 0 10900.2000n {vdd} 10948.0000n {vdd}
+ 10948.2000n 0 11000.0000n 0 11000.2000n {vdd} 11048.0000n {vdd}
+ 11048.2000n 0 11100.0000n 0 11100.2000n {vdd} 11148.0000n {vdd}
+ 11148.2000n 0 11200.0000n 0 11200.2000n {vdd} 11248.0000n {vdd}
+ 11248.2000n 0 11300.0000n 0 11300.2000n {vdd} 11348.0000n {vdd}
+ 11348.2000n 0 )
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
+ 3298.2000n 0 3500.0000n 0 3500.2000n {vdd} 3698.0000n {vdd}
+ 3698.2000n 0 3900.0000n 0 3900.2000n {vdd} 4098.0000n {vdd}
+ 4098.2000n 0 4300.0000n 0 4300.2000n {vdd} 4498.0000n {vdd}
+ 4498.2000n 0 4700.0000n 0 4700.2000n {vdd} 4898.0000n {vdd}
+ 4898.2000n 0 5100.0000n 0 5100.2000n {vdd} 5298.0000n {vdd}
+ 5298.2000n 0 5500.0000n 0 5500.2000n {vdd} 5698.0000n {vdd}
+ 5698.2000n 0 5900.0000n 0 5900.2000n {vdd} 6098.0000n {vdd}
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
+ 9798.2000n 0 9850.0000n 0 9850.2000n {vdd} 9898.0000n {vdd}
+ 9898.2000n 0 9950.0000n 0 9950.2000n {vdd} 9998.0000n {vdd}
+ 9998.2000n 0 10050.0000n 0 10050.2000n {vdd} 10098.0000n {vdd}
+ 10098.2000n 0 10150.0000n 0 10150.2000n {vdd} 10198.0000n {vdd}
+ 10198.2000n 0 10250.0000n 0 10250.2000n {vdd} 10298.0000n {vdd}
+ 10298.2000n 0 10350.0000n 0 10350.2000n {vdd} 10398.0000n {vdd}
+ 10398.2000n 0 10450.0000n 0 10450.2000n {vdd} 10498.0000n {vdd}
+ 10498.2000n 0 10550.0000n 0 10550.2000n {vdd} 10598.0000n {vdd}
+ 10598.2000n 0 10650.0000n 0 10650.2000n {vdd} 10698.0000n {vdd}
+ 10698.2000n 0 10750.0000n 0 10750.2000n {vdd} 10798.0000n {vdd}
+ 10798.2000n 0 10850.0000n 0 10850.2000n {vdd} 10898.0000n {vdd}
+ 10898.2000n 0 10950.0000n 0 10950.2000n {vdd} 10998.0000n {vdd}
+ 10998.2000n 0 11050.0000n 0 11050.2000n {vdd} 11098.0000n {vdd}
+ 11098.2000n 0 11150.0000n 0 11150.2000n {vdd} 11198.0000n {vdd}
+ 11198.2000n 0 11250.0000n 0 11250.2000n {vdd} 11298.0000n {vdd}
+ 11298.2000n 0 11350.0000n 0 11350.2000n {vdd} 11398.0000n {vdd}
+ 11398.2000n 0 )
vpds pds 0 dc {vdd} pwl(
+ 0.0000n {vdd} 198.0000n {vdd} 198.2000n 0 4910.0000n 0
+ 4910.2000n {vdd} 9948.0000n {vdd} 9948.2000n 0 )
vmodes modes 0 dc {vdd} pwl(
+ 0.0000n {vdd} 3300.0000n {vdd} 3300.2000n 0 6120.0000n 0
+ 6120.2000n {vdd} )
vids vid 0 dc 0 pwl(
+ 0.0000n 0 200.0000n 0 201.0000n 0.25 300.0000n 0.25
+ 301.0000n -0.25 400.0000n -0.25 401.0000n 0.25 500.0000n 0.25
+ 501.0000n -0.25 600.0000n -0.25 601.0000n 0.25 700.0000n 0.25
+ 701.0000n -0.25 800.0000n -0.25 801.0000n 0.25 900.0000n 0.25
+ 901.0000n -0.25 1000.0000n -0.25 1001.0000n 0.25 2050.0000n 0.25
+ 2051.0000n -0.25 3100.0000n -0.25 3101.0000n 0.25 3200.0000n 0.25
+ 3201.0000n -0.25 3300.0000n -0.25 3301.0000n 0.25 3700.0000n 0.25
+ 3701.0000n -0.25 4100.0000n -0.25 4101.0000n 0.25 4500.0000n 0.25
+ 4501.0000n -0.25 4900.0000n -0.25 4901.0000n 0.25 5300.0000n 0.25
+ 5301.0000n -0.25 5700.0000n -0.25 5701.0000n 0.25 6100.0000n 0.25
+ 6101.0000n -0.25 6200.0000n -0.25 6201.0000n 0.25 6300.0000n 0.25
+ 6301.0000n -0.25 6400.0000n -0.25 6401.0000n 0.25 6500.0000n 0.25
+ 6501.0000n -0.25 6600.0000n -0.25 6601.0000n 0.25 6700.0000n 0.25
+ 6701.0000n -0.25 6800.0000n -0.25 6801.0000n 0.25 6900.0000n 0.25
+ 6901.0000n -0.25 7000.0000n -0.25 7001.0000n 0.25 7100.0000n 0.25
+ 7101.0000n -0.25 7200.0000n -0.25 7201.0000n 0.25 7300.0000n 0.25
+ 7301.0000n -0.25 7400.0000n -0.25 7401.0000n 0.25 7500.0000n 0.25
+ 7501.0000n -0.25 7600.0000n -0.25 7601.0000n 0.25 7700.0000n 0.25
+ 7701.0000n -0.25 7800.0000n -0.25 7801.0000n 0.25 7900.0000n 0.25
+ 7901.0000n -0.25 8000.0000n -0.25 8001.0000n 0.25 8100.0000n 0.25
+ 8101.0000n -0.25 8200.0000n -0.25 8201.0000n 0.25 8300.0000n 0.25
+ 8301.0000n -0.25 8400.0000n -0.25 8401.0000n 0.25 8500.0000n 0.25
+ 8501.0000n -0.25 8600.0000n -0.25 8601.0000n 0.25 8700.0000n 0.25
+ 8701.0000n -0.25 8800.0000n -0.25 8801.0000n 0.25 8900.0000n 0.25
+ 8901.0000n -0.25 9000.0000n -0.25 9001.0000n 0.25 9100.0000n 0.25
+ 9101.0000n -0.25 9200.0000n -0.25 9201.0000n 0.25 9300.0000n 0.25
+ 9301.0000n -0.25 9400.0000n -0.25 9401.0000n 0.25 9500.0000n 0.25
+ 9501.0000n -0.25 9600.0000n -0.25 9601.0000n 0.25 9700.0000n 0.25
+ 9701.0000n -0.25 9800.0000n -0.25 9801.0000n 0.25 9900.0000n 0.25
+ 9901.0000n -0.25 10000.0000n -0.25 10001.0000n 0.25 10100.0000n 0.25
+ 10101.0000n -0.25 10200.0000n -0.25 10201.0000n 0.25 10300.0000n 0.25
+ 10301.0000n -0.25 10400.0000n -0.25 10401.0000n 0.25 10500.0000n 0.25
+ 10501.0000n -0.25 10600.0000n -0.25 10601.0000n 0.25 10700.0000n 0.25
+ 10701.0000n -0.25 10800.0000n -0.25 10801.0000n 0.25 10900.0000n 0.25
+ 10901.0000n -0.25 11000.0000n -0.25 11001.0000n 0.25 11100.0000n 0.25
+ 11101.0000n -0.25 11200.0000n -0.25 11201.0000n 0.25 11300.0000n 0.25
+ 11301.0000n -0.25 )
