* wake_mode stimulus, typed by tools/stimgen.py, edit that file
* 200 ns of power-down at the start, then held references in fast mode, then low-power mode at 2.5 MS/s, power-down, mode and clock rate raised to fast while asleep, release 2 ns before p2 rises
* ends at 11104.0 ns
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
+ 3252.2000n 0 3304.0000n 0 3304.2000n {vdd} 3502.0000n {vdd}
+ 3502.2000n 0 3704.0000n 0 3704.2000n {vdd} 3902.0000n {vdd}
+ 3902.2000n 0 4104.0000n 0 4104.2000n {vdd} 4302.0000n {vdd}
+ 4302.2000n 0 4504.0000n 0 4504.2000n {vdd} 4702.0000n {vdd}
+ 4702.2000n 0 4904.0000n 0 4904.2000n {vdd} 5102.0000n {vdd}
+ 5102.2000n 0 5304.0000n 0 5304.2000n {vdd} 5502.0000n {vdd}
+ 5502.2000n 0 5704.0000n 0 5704.2000n {vdd} 5902.0000n {vdd}
+ 5902.2000n 0 6104.0000n 0 6104.2000n {vdd} 6152.0000n {vdd}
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
+ 9452.2000n 0 9504.0000n 0 9504.2000n {vdd} 9552.0000n {vdd}
+ 9552.2000n 0 9604.0000n 0 9604.2000n {vdd} 9652.0000n {vdd}
+ 9652.2000n 0 9704.0000n 0 9704.2000n {vdd} 9752.0000n {vdd}
+ 9752.2000n 0 9804.0000n 0 9804.2000n {vdd} 9852.0000n {vdd}
+ 9852.2000n 0 9904.0000n 0 9904.2000n {vdd} 9952.0000n {vdd}
+ 9952.2000n 0 10004.0000n 0 10004.2000n {vdd} 10052.0000n {vdd}
+ 10052.2000n 0 10104.0000n 0 10104.2000n {vdd} 10152.0000n {vdd}
+ 10152.2000n 0 10204.0000n 0 10204.2000n {vdd} 10252.0000n {vdd}
+ 10252.2000n 0 10304.0000n 0 10304.2000n {vdd} 10352.0000n {vdd}
+ 10352.2000n 0 10404.0000n 0 10404.2000n {vdd} 10452.0000n {vdd}
+ 10452.2000n 0 10504.0000n 0 10504.2000n {vdd} 10552.0000n {vdd}
+ 10552.2000n 0 10604.0000n 0 10604.2000n {vdd} 10652.0000n {vdd}
+ 10652.2000n 0 10704.0000n 0 10704.2000n {vdd} 10752.0000n {vdd}
+ 10752.2000n 0 10804.0000n 0 10804.2000n {vdd} 10852.0000n {vdd}
+ 10852.2000n 0 10904.0000n 0 10904.2000n {vdd} 10952.0000n {vdd}
+ 10952.2000n 0 11004.0000n 0 11004.2000n {vdd} 11052.0000n {vdd}
+ 11052.2000n 0 )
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
+ 3302.2000n 0 3504.0000n 0 3504.2000n {vdd} 3702.0000n {vdd}
+ 3702.2000n 0 3904.0000n 0 3904.2000n {vdd} 4102.0000n {vdd}
+ 4102.2000n 0 4304.0000n 0 4304.2000n {vdd} 4502.0000n {vdd}
+ 4502.2000n 0 4704.0000n 0 4704.2000n {vdd} 4902.0000n {vdd}
+ 4902.2000n 0 5104.0000n 0 5104.2000n {vdd} 5302.0000n {vdd}
+ 5302.2000n 0 5504.0000n 0 5504.2000n {vdd} 5702.0000n {vdd}
+ 5702.2000n 0 5904.0000n 0 5904.2000n {vdd} 6102.0000n {vdd}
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
+ 9502.2000n 0 9554.0000n 0 9554.2000n {vdd} 9602.0000n {vdd}
+ 9602.2000n 0 9654.0000n 0 9654.2000n {vdd} 9702.0000n {vdd}
+ 9702.2000n 0 9754.0000n 0 9754.2000n {vdd} 9802.0000n {vdd}
+ 9802.2000n 0 9854.0000n 0 9854.2000n {vdd} 9902.0000n {vdd}
+ 9902.2000n 0 9954.0000n 0 9954.2000n {vdd} 10002.0000n {vdd}
+ 10002.2000n 0 10054.0000n 0 10054.2000n {vdd} 10102.0000n {vdd}
+ 10102.2000n 0 10154.0000n 0 10154.2000n {vdd} 10202.0000n {vdd}
+ 10202.2000n 0 10254.0000n 0 10254.2000n {vdd} 10302.0000n {vdd}
+ 10302.2000n 0 10354.0000n 0 10354.2000n {vdd} 10402.0000n {vdd}
+ 10402.2000n 0 10454.0000n 0 10454.2000n {vdd} 10502.0000n {vdd}
+ 10502.2000n 0 10554.0000n 0 10554.2000n {vdd} 10602.0000n {vdd}
+ 10602.2000n 0 10654.0000n 0 10654.2000n {vdd} 10702.0000n {vdd}
+ 10702.2000n 0 10754.0000n 0 10754.2000n {vdd} 10802.0000n {vdd}
+ 10802.2000n 0 10854.0000n 0 10854.2000n {vdd} 10902.0000n {vdd}
+ 10902.2000n 0 10954.0000n 0 10954.2000n {vdd} 11002.0000n {vdd}
+ 11002.2000n 0 11054.0000n 0 11054.2000n {vdd} 11102.0000n {vdd}
+ 11102.2000n 0 )
vpds pds 0 dc {vdd} pwl(
+ 0.0000n {vdd} 198.0000n {vdd} 198.2000n 0 4914.0000n 0
+ 4914.2000n {vdd} 9952.0000n {vdd} 9952.2000n 0 )
vmodes modes 0 dc {vdd} pwl(
+ 0.0000n {vdd} 3304.0000n {vdd} 3304.2000n 0 6124.0000n 0
+ 6124.2000n {vdd} )
vids vid 0 dc 0 pwl(
+ 0.0000n 0 200.0000n 0 201.0000n 0.25 300.0000n 0.25
+ 301.0000n -0.25 400.0000n -0.25 401.0000n 0.25 500.0000n 0.25
+ 501.0000n -0.25 600.0000n -0.25 601.0000n 0.25 700.0000n 0.25
+ 701.0000n -0.25 800.0000n -0.25 801.0000n 0.25 900.0000n 0.25
+ 901.0000n -0.25 1000.0000n -0.25 1001.0000n 0.25 2052.0000n 0.25
+ 2053.0000n -0.25 3104.0000n -0.25 3105.0000n 0.25 3204.0000n 0.25
+ 3205.0000n -0.25 3304.0000n -0.25 3305.0000n 0.25 3704.0000n 0.25
+ 3705.0000n -0.25 4104.0000n -0.25 4105.0000n 0.25 4504.0000n 0.25
+ 4505.0000n -0.25 4904.0000n -0.25 4905.0000n 0.25 5304.0000n 0.25
+ 5305.0000n -0.25 5704.0000n -0.25 5705.0000n 0.25 6104.0000n 0.25
+ 6105.0000n -0.25 6204.0000n -0.25 6205.0000n 0.25 6304.0000n 0.25
+ 6305.0000n -0.25 6404.0000n -0.25 6405.0000n 0.25 6504.0000n 0.25
+ 6505.0000n -0.25 6604.0000n -0.25 6605.0000n 0.25 6704.0000n 0.25
+ 6705.0000n -0.25 6804.0000n -0.25 6805.0000n 0.25 6904.0000n 0.25
+ 6905.0000n -0.25 7004.0000n -0.25 7005.0000n 0.25 7104.0000n 0.25
+ 7105.0000n -0.25 7204.0000n -0.25 7205.0000n 0.25 7304.0000n 0.25
+ 7305.0000n -0.25 7404.0000n -0.25 7405.0000n 0.25 7504.0000n 0.25
+ 7505.0000n -0.25 7604.0000n -0.25 7605.0000n 0.25 7704.0000n 0.25
+ 7705.0000n -0.25 7804.0000n -0.25 7805.0000n 0.25 7904.0000n 0.25
+ 7905.0000n -0.25 8004.0000n -0.25 8005.0000n 0.25 8104.0000n 0.25
+ 8105.0000n -0.25 8204.0000n -0.25 8205.0000n 0.25 8304.0000n 0.25
+ 8305.0000n -0.25 8404.0000n -0.25 8405.0000n 0.25 8504.0000n 0.25
+ 8505.0000n -0.25 8604.0000n -0.25 8605.0000n 0.25 8704.0000n 0.25
+ 8705.0000n -0.25 8804.0000n -0.25 8805.0000n 0.25 8904.0000n 0.25
+ 8905.0000n -0.25 9004.0000n -0.25 9005.0000n 0.25 9104.0000n 0.25
+ 9105.0000n -0.25 9204.0000n -0.25 9205.0000n 0.25 9304.0000n 0.25
+ 9305.0000n -0.25 9404.0000n -0.25 9405.0000n 0.25 9504.0000n 0.25
+ 9505.0000n -0.25 9604.0000n -0.25 9605.0000n 0.25 9704.0000n 0.25
+ 9705.0000n -0.25 9804.0000n -0.25 9805.0000n 0.25 9904.0000n 0.25
+ 9905.0000n -0.25 10004.0000n -0.25 10005.0000n 0.25 10104.0000n 0.25
+ 10105.0000n -0.25 10204.0000n -0.25 10205.0000n 0.25 10304.0000n 0.25
+ 10305.0000n -0.25 10404.0000n -0.25 10405.0000n 0.25 10504.0000n 0.25
+ 10505.0000n -0.25 10604.0000n -0.25 10605.0000n 0.25 10704.0000n 0.25
+ 10705.0000n -0.25 10804.0000n -0.25 10805.0000n 0.25 10904.0000n 0.25
+ 10905.0000n -0.25 11004.0000n -0.25 11005.0000n 0.25 )
