* wake_p1 stimulus, typed by tools/stimgen.py, edit that file
* 200 ns of power-down at the start, then fast mode, held references, 5 us of power-down with clocks running, release 2 ns before p1 rises
* ends at 9504.0 ns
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
+ 1048.2000n 0 2052.0000n 0 2052.2000n {vdd} 2100.0000n {vdd}
+ 2100.2000n 0 3104.0000n 0 3104.2000n {vdd} 3152.0000n {vdd}
+ 3152.2000n 0 3204.0000n 0 3204.2000n {vdd} 3252.0000n {vdd}
+ 3252.2000n 0 3304.0000n 0 3304.2000n {vdd} 3352.0000n {vdd}
+ 3352.2000n 0 3404.0000n 0 3404.2000n {vdd} 3452.0000n {vdd}
+ 3452.2000n 0 3504.0000n 0 3504.2000n {vdd} 3552.0000n {vdd}
+ 3552.2000n 0 3604.0000n 0 3604.2000n {vdd} 3652.0000n {vdd}
+ 3652.2000n 0 3704.0000n 0 3704.2000n {vdd} 3752.0000n {vdd}
+ 3752.2000n 0 3804.0000n 0 3804.2000n {vdd} 3852.0000n {vdd}
+ 3852.2000n 0 3904.0000n 0 3904.2000n {vdd} 3952.0000n {vdd}
+ 3952.2000n 0 4004.0000n 0 4004.2000n {vdd} 4052.0000n {vdd}
+ 4052.2000n 0 4104.0000n 0 4104.2000n {vdd} 4152.0000n {vdd}
+ 4152.2000n 0 4204.0000n 0 4204.2000n {vdd} 4252.0000n {vdd}
+ 4252.2000n 0 4304.0000n 0 4304.2000n {vdd} 4352.0000n {vdd}
+ 4352.2000n 0 4404.0000n 0 4404.2000n {vdd} 4452.0000n {vdd}
+ 4452.2000n 0 4504.0000n 0 4504.2000n {vdd} 4552.0000n {vdd}
+ 4552.2000n 0 4604.0000n 0 4604.2000n {vdd} 4652.0000n {vdd}
+ 4652.2000n 0 4704.0000n 0 4704.2000n {vdd} 4752.0000n {vdd}
+ 4752.2000n 0 4804.0000n 0 4804.2000n {vdd} 4852.0000n {vdd}
+ 4852.2000n 0 4904.0000n 0 4904.2000n {vdd} 4952.0000n {vdd}
+ 4952.2000n 0 5004.0000n 0 5004.2000n {vdd} 5052.0000n {vdd}
+ 5052.2000n 0 5104.0000n 0 5104.2000n {vdd} 5152.0000n {vdd}
+ 5152.2000n 0 5204.0000n 0 5204.2000n {vdd} 5252.0000n {vdd}
+ 5252.2000n 0 5304.0000n 0 5304.2000n {vdd} 5352.0000n {vdd}
+ 5352.2000n 0 5404.0000n 0 5404.2000n {vdd} 5452.0000n {vdd}
+ 5452.2000n 0 5504.0000n 0 5504.2000n {vdd} 5552.0000n {vdd}
+ 5552.2000n 0 5604.0000n 0 5604.2000n {vdd} 5652.0000n {vdd}
+ 5652.2000n 0 5704.0000n 0 5704.2000n {vdd} 5752.0000n {vdd}
+ 5752.2000n 0 5804.0000n 0 5804.2000n {vdd} 5852.0000n {vdd}
+ 5852.2000n 0 5904.0000n 0 5904.2000n {vdd} 5952.0000n {vdd}
+ 5952.2000n 0 6004.0000n 0 6004.2000n {vdd} 6052.0000n {vdd}
+ 6052.2000n 0 6104.0000n 0 6104.2000n {vdd} 6152.0000n {vdd}
+ 6152.2000n 0 6204.0000n 0 6204.2000n {vdd} 6252.0000n {vdd}
+ 6252.2000n 0 6304.0000n 0 6304.2000n {vdd} 6352.0000n {vdd}
+ 6352.2000n 0 6404.0000n 0 6404.2000n {vdd} 6452.0000n {vdd}
+ 6452.2000n 0 6504.0000n 0 6504.2000n {vdd} 6552.0000n {vdd}
+ 6552.2000n 0 6604.0000n 0 6604.2000n {vdd} 6652.0000n {vdd}
+ 6652.2000n 0 6704.0000n 0 6704.2000n {vdd} 6752.0000n {vdd}
+ 6752.2000n 0 6804.0000n 0 6804.2000n {vdd} 6852.0000n {vdd}
+ 6852.2000n 0 6904.0000n 0 6904.2000n {vdd} 6952.0000n {vdd}
+ 6952.2000n 0 7004.0000n 0 7004.2000n {vdd} 7052.0000n {vdd}
+ 7052.2000n 0 7104.0000n 0 7104.2000n {vdd} 7152.0000n {vdd}
+ 7152.2000n 0 7204.0000n 0 7204.2000n {vdd} 7252.0000n {vdd}
+ 7252.2000n 0 7304.0000n 0 7304.2000n {vdd} 7352.0000n {vdd}
+ 7352.2000n 0 7404.0000n 0 7404.2000n {vdd} 7452.0000n {vdd}
+ 7452.2000n 0 7504.0000n 0 7504.2000n {vdd} 7552.0000n {vdd}
+ 7552.2000n 0 7604.0000n 0 7604.2000n {vdd} 7652.0000n {vdd}
+ 7652.2000n 0 7704.0000n 0 7704.2000n {vdd} 7752.0000n {vdd}
+ 7752.2000n 0 7804.0000n 0 7804.2000n {vdd} 7852.0000n {vdd}
+ 7852.2000n 0 7904.0000n 0 7904.2000n {vdd} 7952.0000n {vdd}
+ 7952.2000n 0 8004.0000n 0 8004.2000n {vdd} 8052.0000n {vdd}
+ 8052.2000n 0 8104.0000n 0 8104.2000n {vdd} 8152.0000n {vdd}
+ 8152.2000n 0 8204.0000n 0 8204.2000n {vdd} 8252.0000n {vdd}
+ 8252.2000n 0 8304.0000n 0 8304.2000n {vdd} 8352.0000n {vdd}
+ 8352.2000n 0 8404.0000n 0 8404.2000n {vdd} 8452.0000n {vdd}
+ 8452.2000n 0 8504.0000n 0 8504.2000n {vdd} 8552.0000n {vdd}
+ 8552.2000n 0 8604.0000n 0 8604.2000n {vdd} 8652.0000n {vdd}
+ 8652.2000n 0 8704.0000n 0 8704.2000n {vdd} 8752.0000n {vdd}
+ 8752.2000n 0 8804.0000n 0 8804.2000n {vdd} 8852.0000n {vdd}
+ 8852.2000n 0 8904.0000n 0 8904.2000n {vdd} 8952.0000n {vdd}
+ 8952.2000n 0 9004.0000n 0 9004.2000n {vdd} 9052.0000n {vdd}
+ 9052.2000n 0 9104.0000n 0 9104.2000n {vdd} 9152.0000n {vdd}
+ 9152.2000n 0 9204.0000n 0 9204.2000n {vdd} 9252.0000n {vdd}
+ 9252.2000n 0 9304.0000n 0 9304.2000n {vdd} 9352.0000n {vdd}
+ 9352.2000n 0 9404.0000n 0 9404.2000n {vdd} 9452.0000n {vdd}
+ 9452.2000n 0 )
vp2s p2s 0 dc 0 pwl(
+ 0.0000n 0 250.0000n 0 250.2000n {vdd} 298.0000n {vdd}
+ 298.2000n 0 350.0000n 0 350.2000n {vdd} 398.0000n {vdd}
+ 398.2000n 0 450.0000n 0 450.2000n {vdd} 498.0000n {vdd}
+ 498.2000n 0 550.0000n 0 550.2000n {vdd} 598.0000n {vdd}
+ 598.2000n 0 650.0000n 0 650.2000n {vdd} 698.0000n {vdd}
+ 698.2000n 0 750.0000n 0 750.2000n {vdd} 798.0000n {vdd}
+ 798.2000n 0 850.0000n 0 850.2000n {vdd} 898.0000n {vdd}
+ 898.2000n 0 950.0000n 0 950.2000n {vdd} 998.0000n {vdd}
+ 998.2000n 0 1050.0000n 0 1050.2000n {vdd} 2050.0000n {vdd}
+ 2050.2000n 0 2102.0000n 0 2102.2000n {vdd} 3102.0000n {vdd}
+ 3102.2000n 0 3154.0000n 0 3154.2000n {vdd} 3202.0000n {vdd}
+ 3202.2000n 0 3254.0000n 0 3254.2000n {vdd} 3302.0000n {vdd}
+ 3302.2000n 0 3354.0000n 0 3354.2000n {vdd} 3402.0000n {vdd}
+ 3402.2000n 0 3454.0000n 0 3454.2000n {vdd} 3502.0000n {vdd}
+ 3502.2000n 0 3554.0000n 0 3554.2000n {vdd} 3602.0000n {vdd}
+ 3602.2000n 0 3654.0000n 0 3654.2000n {vdd} 3702.0000n {vdd}
+ 3702.2000n 0 3754.0000n 0 3754.2000n {vdd} 3802.0000n {vdd}
+ 3802.2000n 0 3854.0000n 0 3854.2000n {vdd} 3902.0000n {vdd}
+ 3902.2000n 0 3954.0000n 0 3954.2000n {vdd} 4002.0000n {vdd}
+ 4002.2000n 0 4054.0000n 0 4054.2000n {vdd} 4102.0000n {vdd}
+ 4102.2000n 0 4154.0000n 0 4154.2000n {vdd} 4202.0000n {vdd}
+ 4202.2000n 0 4254.0000n 0 4254.2000n {vdd} 4302.0000n {vdd}
+ 4302.2000n 0 4354.0000n 0 4354.2000n {vdd} 4402.0000n {vdd}
+ 4402.2000n 0 4454.0000n 0 4454.2000n {vdd} 4502.0000n {vdd}
+ 4502.2000n 0 4554.0000n 0 4554.2000n {vdd} 4602.0000n {vdd}
+ 4602.2000n 0 4654.0000n 0 4654.2000n {vdd} 4702.0000n {vdd}
+ 4702.2000n 0 4754.0000n 0 4754.2000n {vdd} 4802.0000n {vdd}
+ 4802.2000n 0 4854.0000n 0 4854.2000n {vdd} 4902.0000n {vdd}
+ 4902.2000n 0 4954.0000n 0 4954.2000n {vdd} 5002.0000n {vdd}
+ 5002.2000n 0 5054.0000n 0 5054.2000n {vdd} 5102.0000n {vdd}
+ 5102.2000n 0 5154.0000n 0 5154.2000n {vdd} 5202.0000n {vdd}
+ 5202.2000n 0 5254.0000n 0 5254.2000n {vdd} 5302.0000n {vdd}
+ 5302.2000n 0 5354.0000n 0 5354.2000n {vdd} 5402.0000n {vdd}
+ 5402.2000n 0 5454.0000n 0 5454.2000n {vdd} 5502.0000n {vdd}
+ 5502.2000n 0 5554.0000n 0 5554.2000n {vdd} 5602.0000n {vdd}
+ 5602.2000n 0 5654.0000n 0 5654.2000n {vdd} 5702.0000n {vdd}
+ 5702.2000n 0 5754.0000n 0 5754.2000n {vdd} 5802.0000n {vdd}
+ 5802.2000n 0 5854.0000n 0 5854.2000n {vdd} 5902.0000n {vdd}
+ 5902.2000n 0 5954.0000n 0 5954.2000n {vdd} 6002.0000n {vdd}
+ 6002.2000n 0 6054.0000n 0 6054.2000n {vdd} 6102.0000n {vdd}
+ 6102.2000n 0 6154.0000n 0 6154.2000n {vdd} 6202.0000n {vdd}
+ 6202.2000n 0 6254.0000n 0 6254.2000n {vdd} 6302.0000n {vdd}
+ 6302.2000n 0 6354.0000n 0 6354.2000n {vdd} 6402.0000n {vdd}
+ 6402.2000n 0 6454.0000n 0 6454.2000n {vdd} 6502.0000n {vdd}
+ 6502.2000n 0 6554.0000n 0 6554.2000n {vdd} 6602.0000n {vdd}
+ 6602.2000n 0 6654.0000n 0 6654.2000n {vdd} 6702.0000n {vdd}
+ 6702.2000n 0 6754.0000n 0 6754.2000n {vdd} 6802.0000n {vdd}
+ 6802.2000n 0 6854.0000n 0 6854.2000n {vdd} 6902.0000n {vdd}
+ 6902.2000n 0 6954.0000n 0 6954.2000n {vdd} 7002.0000n {vdd}
+ 7002.2000n 0 7054.0000n 0 7054.2000n {vdd} 7102.0000n {vdd}
+ 7102.2000n 0 7154.0000n 0 7154.2000n {vdd} 7202.0000n {vdd}
+ 7202.2000n 0 7254.0000n 0 7254.2000n {vdd} 7302.0000n {vdd}
+ 7302.2000n 0 7354.0000n 0 7354.2000n {vdd} 7402.0000n {vdd}
+ 7402.2000n 0 7454.0000n 0 7454.2000n {vdd} 7502.0000n {vdd}
+ 7502.2000n 0 7554.0000n 0 7554.2000n {vdd} 7602.0000n {vdd}
+ 7602.2000n 0 7654.0000n 0 7654.2000n {vdd} 7702.0000n {vdd}
+ 7702.2000n 0 7754.0000n 0 7754.2000n {vdd} 7802.0000n {vdd}
+ 7802.2000n 0 7854.0000n 0 7854.2000n {vdd} 7902.0000n {vdd}
+ 7902.2000n 0 7954.0000n 0 7954.2000n {vdd} 8002.0000n {vdd}
+ 8002.2000n 0 8054.0000n 0 8054.2000n {vdd} 8102.0000n {vdd}
+ 8102.2000n 0 8154.0000n 0 8154.2000n {vdd} 8202.0000n {vdd}
+ 8202.2000n 0 8254.0000n 0 8254.2000n {vdd} 8302.0000n {vdd}
+ 8302.2000n 0 8354.0000n 0 8354.2000n {vdd} 8402.0000n {vdd}
+ 8402.2000n 0 8454.0000n 0 8454.2000n {vdd} 8502.0000n {vdd}
+ 8502.2000n 0 8554.0000n 0 8554.2000n {vdd} 8602.0000n {vdd}
+ 8602.2000n 0 8654.0000n 0 8654.2000n {vdd} 8702.0000n {vdd}
+ 8702.2000n 0 8754.0000n 0 8754.2000n {vdd} 8802.0000n {vdd}
+ 8802.2000n 0 8854.0000n 0 8854.2000n {vdd} 8902.0000n {vdd}
+ 8902.2000n 0 8954.0000n 0 8954.2000n {vdd} 9002.0000n {vdd}
+ 9002.2000n 0 9054.0000n 0 9054.2000n {vdd} 9102.0000n {vdd}
+ 9102.2000n 0 9154.0000n 0 9154.2000n {vdd} 9202.0000n {vdd}
+ 9202.2000n 0 9254.0000n 0 9254.2000n {vdd} 9302.0000n {vdd}
+ 9302.2000n 0 9354.0000n 0 9354.2000n {vdd} 9402.0000n {vdd}
+ 9402.2000n 0 9454.0000n 0 9454.2000n {vdd} 9502.0000n {vdd}
+ 9502.2000n 0 )
vpds pds 0 dc {vdd} pwl(
+ 0.0000n {vdd} 198.0000n {vdd} 198.2000n 0 3314.0000n 0
+ 3314.2000n {vdd} 8402.0000n {vdd} 8402.2000n 0 )
vmodes modes 0 dc {vdd} pwl(
+ 0.0000n {vdd} )
vids vid 0 dc 0 pwl(
+ 0.0000n 0 200.0000n 0 201.0000n 0.25 300.0000n 0.25
+ 301.0000n -0.25 400.0000n -0.25 401.0000n 0.25 500.0000n 0.25
+ 501.0000n -0.25 600.0000n -0.25 601.0000n 0.25 700.0000n 0.25
+ 701.0000n -0.25 800.0000n -0.25 801.0000n 0.25 900.0000n 0.25
+ 901.0000n -0.25 1000.0000n -0.25 1001.0000n 0.25 2052.0000n 0.25
+ 2053.0000n -0.25 3104.0000n -0.25 3105.0000n 0.25 3204.0000n 0.25
+ 3205.0000n -0.25 3304.0000n -0.25 3305.0000n 0.25 3404.0000n 0.25
+ 3405.0000n -0.25 3504.0000n -0.25 3505.0000n 0.25 3604.0000n 0.25
+ 3605.0000n -0.25 3704.0000n -0.25 3705.0000n 0.25 3804.0000n 0.25
+ 3805.0000n -0.25 3904.0000n -0.25 3905.0000n 0.25 4004.0000n 0.25
+ 4005.0000n -0.25 4104.0000n -0.25 4105.0000n 0.25 4204.0000n 0.25
+ 4205.0000n -0.25 4304.0000n -0.25 4305.0000n 0.25 4404.0000n 0.25
+ 4405.0000n -0.25 4504.0000n -0.25 4505.0000n 0.25 4604.0000n 0.25
+ 4605.0000n -0.25 4704.0000n -0.25 4705.0000n 0.25 4804.0000n 0.25
+ 4805.0000n -0.25 4904.0000n -0.25 4905.0000n 0.25 5004.0000n 0.25
+ 5005.0000n -0.25 5104.0000n -0.25 5105.0000n 0.25 5204.0000n 0.25
+ 5205.0000n -0.25 5304.0000n -0.25 5305.0000n 0.25 5404.0000n 0.25
+ 5405.0000n -0.25 5504.0000n -0.25 5505.0000n 0.25 5604.0000n 0.25
+ 5605.0000n -0.25 5704.0000n -0.25 5705.0000n 0.25 5804.0000n 0.25
+ 5805.0000n -0.25 5904.0000n -0.25 5905.0000n 0.25 6004.0000n 0.25
+ 6005.0000n -0.25 6104.0000n -0.25 6105.0000n 0.25 6204.0000n 0.25
+ 6205.0000n -0.25 6304.0000n -0.25 6305.0000n 0.25 6404.0000n 0.25
+ 6405.0000n -0.25 6504.0000n -0.25 6505.0000n 0.25 6604.0000n 0.25
+ 6605.0000n -0.25 6704.0000n -0.25 6705.0000n 0.25 6804.0000n 0.25
+ 6805.0000n -0.25 6904.0000n -0.25 6905.0000n 0.25 7004.0000n 0.25
+ 7005.0000n -0.25 7104.0000n -0.25 7105.0000n 0.25 7204.0000n 0.25
+ 7205.0000n -0.25 7304.0000n -0.25 7305.0000n 0.25 7404.0000n 0.25
+ 7405.0000n -0.25 7504.0000n -0.25 7505.0000n 0.25 7604.0000n 0.25
+ 7605.0000n -0.25 7704.0000n -0.25 7705.0000n 0.25 7804.0000n 0.25
+ 7805.0000n -0.25 7904.0000n -0.25 7905.0000n 0.25 8004.0000n 0.25
+ 8005.0000n -0.25 8104.0000n -0.25 8105.0000n 0.25 8204.0000n 0.25
+ 8205.0000n -0.25 8304.0000n -0.25 8305.0000n 0.25 8404.0000n 0.25
+ 8405.0000n -0.25 8504.0000n -0.25 8505.0000n 0.25 8604.0000n 0.25
+ 8605.0000n -0.25 8704.0000n -0.25 8705.0000n 0.25 8804.0000n 0.25
+ 8805.0000n -0.25 8904.0000n -0.25 8905.0000n 0.25 9004.0000n 0.25
+ 9005.0000n -0.25 9104.0000n -0.25 9105.0000n 0.25 9204.0000n 0.25
+ 9205.0000n -0.25 9304.0000n -0.25 9305.0000n 0.25 9404.0000n 0.25
+ 9405.0000n -0.25 )
