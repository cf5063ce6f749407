* wake stimulus, typed by tools/stimgen.py, edit that file
* 200 ns of power-down at the start, then fast mode, held references, and 3 cases of 5 us of power-down with clocks running: release 2 ns before p2 rises, 14 phases; release 2 ns before p1 rises, 12 phases; low-power mode at 2.5 MS/s before the sleep, mode and clock rate raised to fast while asleep, release 2 ns before p2 rises, 22 phases
* ends at 25404.0 ns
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
+ 11052.2000n 0 11104.0000n 0 11104.2000n {vdd} 11152.0000n {vdd}
+ 11152.2000n 0 11204.0000n 0 11204.2000n {vdd} 11252.0000n {vdd}
+ 11252.2000n 0 11304.0000n 0 11304.2000n {vdd} 11352.0000n {vdd}
+ 11352.2000n 0 11404.0000n 0 11404.2000n {vdd} 11452.0000n {vdd}
+ 11452.2000n 0 11504.0000n 0 11504.2000n {vdd} 11552.0000n {vdd}
+ 11552.2000n 0 11604.0000n 0 11604.2000n {vdd} 11652.0000n {vdd}
+ 11652.2000n 0 11704.0000n 0 11704.2000n {vdd} 11752.0000n {vdd}
+ 11752.2000n 0 11804.0000n 0 11804.2000n {vdd} 11852.0000n {vdd}
+ 11852.2000n 0 11904.0000n 0 11904.2000n {vdd} 11952.0000n {vdd}
+ 11952.2000n 0 12004.0000n 0 12004.2000n {vdd} 12052.0000n {vdd}
+ 12052.2000n 0 12104.0000n 0 12104.2000n {vdd} 12152.0000n {vdd}
+ 12152.2000n 0 12204.0000n 0 12204.2000n {vdd} 12252.0000n {vdd}
+ 12252.2000n 0 12304.0000n 0 12304.2000n {vdd} 12352.0000n {vdd}
+ 12352.2000n 0 12404.0000n 0 12404.2000n {vdd} 12452.0000n {vdd}
+ 12452.2000n 0 12504.0000n 0 12504.2000n {vdd} 12552.0000n {vdd}
+ 12552.2000n 0 12604.0000n 0 12604.2000n {vdd} 12652.0000n {vdd}
+ 12652.2000n 0 12704.0000n 0 12704.2000n {vdd} 12752.0000n {vdd}
+ 12752.2000n 0 12804.0000n 0 12804.2000n {vdd} 12852.0000n {vdd}
+ 12852.2000n 0 12904.0000n 0 12904.2000n {vdd} 12952.0000n {vdd}
+ 12952.2000n 0 13004.0000n 0 13004.2000n {vdd} 13052.0000n {vdd}
+ 13052.2000n 0 13104.0000n 0 13104.2000n {vdd} 13152.0000n {vdd}
+ 13152.2000n 0 13204.0000n 0 13204.2000n {vdd} 13252.0000n {vdd}
+ 13252.2000n 0 13304.0000n 0 13304.2000n {vdd} 13352.0000n {vdd}
+ 13352.2000n 0 13404.0000n 0 13404.2000n {vdd} 13452.0000n {vdd}
+ 13452.2000n 0 13504.0000n 0 13504.2000n {vdd} 13552.0000n {vdd}
+ 13552.2000n 0 13604.0000n 0 13604.2000n {vdd} 13652.0000n {vdd}
+ 13652.2000n 0 13704.0000n 0 13704.2000n {vdd} 13752.0000n {vdd}
+ 13752.2000n 0 13804.0000n 0 13804.2000n {vdd} 13852.0000n {vdd}
+ 13852.2000n 0 13904.0000n 0 13904.2000n {vdd} 13952.0000n {vdd}
+ 13952.2000n 0 14004.0000n 0 14004.2000n {vdd} 14052.0000n {vdd}
+ 14052.2000n 0 14104.0000n 0 14104.2000n {vdd} 14152.0000n {vdd}
+ 14152.2000n 0 14204.0000n 0 14204.2000n {vdd} 14252.0000n {vdd}
+ 14252.2000n 0 14304.0000n 0 14304.2000n {vdd} 14352.0000n {vdd}
+ 14352.2000n 0 14404.0000n 0 14404.2000n {vdd} 14452.0000n {vdd}
+ 14452.2000n 0 14504.0000n 0 14504.2000n {vdd} 14552.0000n {vdd}
+ 14552.2000n 0 14604.0000n 0 14604.2000n {vdd} 14652.0000n {vdd}
+ 14652.2000n 0 14704.0000n 0 14704.2000n {vdd} 14752.0000n {vdd}
+ 14752.2000n 0 14804.0000n 0 14804.2000n {vdd} 14852.0000n {vdd}
+ 14852.2000n 0 14904.0000n 0 14904.2000n {vdd} 14952.0000n {vdd}
+ 14952.2000n 0 15004.0000n 0 15004.2000n {vdd} 15052.0000n {vdd}
+ 15052.2000n 0 15104.0000n 0 15104.2000n {vdd} 15152.0000n {vdd}
+ 15152.2000n 0 15204.0000n 0 15204.2000n {vdd} 15252.0000n {vdd}
+ 15252.2000n 0 15304.0000n 0 15304.2000n {vdd} 15352.0000n {vdd}
+ 15352.2000n 0 15404.0000n 0 15404.2000n {vdd} 15452.0000n {vdd}
+ 15452.2000n 0 15504.0000n 0 15504.2000n {vdd} 15552.0000n {vdd}
+ 15552.2000n 0 15604.0000n 0 15604.2000n {vdd} 15652.0000n {vdd}
+ 15652.2000n 0 15704.0000n 0 15704.2000n {vdd} 15752.0000n {vdd}
+ 15752.2000n 0 15804.0000n 0 15804.2000n {vdd} 15852.0000n {vdd}
+ 15852.2000n 0 15904.0000n 0 15904.2000n {vdd} 15952.0000n {vdd}
+ 15952.2000n 0 16004.0000n 0 16004.2000n {vdd} 16052.0000n {vdd}
+ 16052.2000n 0 16104.0000n 0 16104.2000n {vdd} 16152.0000n {vdd}
+ 16152.2000n 0 16204.0000n 0 16204.2000n {vdd} 16252.0000n {vdd}
+ 16252.2000n 0 16304.0000n 0 16304.2000n {vdd} 16352.0000n {vdd}
+ 16352.2000n 0 16404.0000n 0 16404.2000n {vdd} 16452.0000n {vdd}
+ 16452.2000n 0 16504.0000n 0 16504.2000n {vdd} 16552.0000n {vdd}
+ 16552.2000n 0 16604.0000n 0 16604.2000n {vdd} 16802.0000n {vdd}
+ 16802.2000n 0 17004.0000n 0 17004.2000n {vdd} 17202.0000n {vdd}
+ 17202.2000n 0 17404.0000n 0 17404.2000n {vdd} 17602.0000n {vdd}
+ 17602.2000n 0 17804.0000n 0 17804.2000n {vdd} 18002.0000n {vdd}
+ 18002.2000n 0 18204.0000n 0 18204.2000n {vdd} 18402.0000n {vdd}
+ 18402.2000n 0 18604.0000n 0 18604.2000n {vdd} 18802.0000n {vdd}
+ 18802.2000n 0 19004.0000n 0 19004.2000n {vdd} 19202.0000n {vdd}
+ 19202.2000n 0 19404.0000n 0 19404.2000n {vdd} 19452.0000n {vdd}
+ 19452.2000n 0 19504.0000n 0 19504.2000n {vdd} 19552.0000n {vdd}
+ 19552.2000n 0 19604.0000n 0 19604.2000n {vdd} 19652.0000n {vdd}
+ 19652.2000n 0 19704.0000n 0 19704.2000n {vdd} 19752.0000n {vdd}
+ 19752.2000n 0 19804.0000n 0 19804.2000n {vdd} 19852.0000n {vdd}
+ 19852.2000n 0 19904.0000n 0 19904.2000n {vdd} 19952.0000n {vdd}
+ 19952.2000n 0 20004.0000n 0 20004.2000n {vdd} 20052.0000n {vdd}
+ 20052.2000n 0 20104.0000n 0 20104.2000n {vdd} 20152.0000n {vdd}
+ 20152.2000n 0 20204.0000n 0 20204.2000n {vdd} 20252.0000n {vdd}
+ 20252.2000n 0 20304.0000n 0 20304.2000n {vdd} 20352.0000n {vdd}
+ 20352.2000n 0 20404.0000n 0 20404.2000n {vdd} 20452.0000n {vdd}
+ 20452.2000n 0 20504.0000n 0 20504.2000n {vdd} 20552.0000n {vdd}
+ 20552.2000n 0 20604.0000n 0 20604.2000n {vdd} 20652.0000n {vdd}
+ 20652.2000n 0 20704.0000n 0 20704.2000n {vdd} 20752.0000n {vdd}
+ 20752.2000n 0 20804.0000n 0 20804.2000n {vdd} 20852.0000n {vdd}
+ 20852.2000n 0 20904.0000n 0 20904.2000n {vdd} 20952.0000n {vdd}
+ 20952.2000n 0 21004.0000n 0 21004.2000n {vdd} 21052.0000n {vdd}
+ 21052.2000n 0 21104.0000n 0 21104.2000n {vdd} 21152.0000n {vdd}
+ 21152.2000n 0 21204.0000n 0 21204.2000n {vdd} 21252.0000n {vdd}
+ 21252.2000n 0 21304.0000n 0 21304.2000n {vdd} 21352.0000n {vdd}
+ 21352.2000n 0 21404.0000n 0 21404.2000n {vdd} 21452.0000n {vdd}
+ 21452.2000n 0 21504.0000n 0 21504.2000n {vdd} 21552.0000n {vdd}
+ 21552.2000n 0 21604.0000n 0 21604.2000n {vdd} 21652.0000n {vdd}
+ 21652.2000n 0 21704.0000n 0 21704.2000n {vdd} 21752.0000n {vdd}
+ 21752.2000n 0 21804.0000n 0 21804.2000n {vdd} 21852.0000n {vdd}
+ 21852.2000n 0 21904.0000n 0 21904.2000n {vdd} 21952.0000n {vdd}
+ 21952.2000n 0 22004.0000n 0 22004.2000n {vdd} 22052.0000n {vdd}
+ 22052.2000n 0 22104.0000n 0 22104.2000n {vdd} 22152.0000n {vdd}
+ 22152.2000n 0 22204.0000n 0 22204.2000n {vdd} 22252.0000n {vdd}
+ 22252.2000n 0 22304.0000n 0 22304.2000n {vdd} 22352.0000n {vdd}
+ 22352.2000n 0 22404.0000n 0 22404.2000n {vdd} 22452.0000n {vdd}
+ 22452.2000n 0 22504.0000n 0 22504.2000n {vdd} 22552.0000n {vdd}
+ 22552.2000n 0 22604.0000n 0 22604.2000n {vdd} 22652.0000n {vdd}
+ 22652.2000n 0 22704.0000n 0 22704.2000n {vdd} 22752.0000n {vdd}
+ 22752.2000n 0 22804.0000n 0 22804.2000n {vdd} 22852.0000n {vdd}
+ 22852.2000n 0 22904.0000n 0 22904.2000n {vdd} 22952.0000n {vdd}
+ 22952.2000n 0 23004.0000n 0 23004.2000n {vdd} 23052.0000n {vdd}
+ 23052.2000n 0 23104.0000n 0 23104.2000n {vdd} 23152.0000n {vdd}
+ 23152.2000n 0 23204.0000n 0 23204.2000n {vdd} 23252.0000n {vdd}
+ 23252.2000n 0 23304.0000n 0 23304.2000n {vdd} 23352.0000n {vdd}
+ 23352.2000n 0 23404.0000n 0 23404.2000n {vdd} 23452.0000n {vdd}
+ 23452.2000n 0 23504.0000n 0 23504.2000n {vdd} 23552.0000n {vdd}
+ 23552.2000n 0 23604.0000n 0 23604.2000n {vdd} 23652.0000n {vdd}
+ 23652.2000n 0 23704.0000n 0 23704.2000n {vdd} 23752.0000n {vdd}
+ 23752.2000n 0 23804.0000n 0 23804.2000n {vdd} 23852.0000n {vdd}
+ 23852.2000n 0 23904.0000n 0 23904.2000n {vdd} 23952.0000n {vdd}
+ 23952.2000n 0 24004.0000n 0 24004.2000n {vdd} 24052.0000n {vdd}
+ 24052.2000n 0 24104.0000n 0 24104.2000n {vdd} 24152.0000n {vdd}
+ 24152.2000n 0 24204.0000n 0 24204.2000n {vdd} 24252.0000n {vdd}
+ 24252.2000n 0 24304.0000n 0 24304.2000n {vdd} 24352.0000n {vdd}
+ 24352.2000n 0 24404.0000n 0 24404.2000n {vdd} 24452.0000n {vdd}
+ 24452.2000n 0 24504.0000n 0 24504.2000n {vdd} 24552.0000n {vdd}
+ 24552.2000n 0 24604.0000n 0 24604.2000n {vdd} 24652.0000n {vdd}
+ 24652.2000n 0 24704.0000n 0 24704.2000n {vdd} 24752.0000n {vdd}
+ 24752.2000n 0 24804.0000n 0 24804.2000n {vdd} 24852.0000n {vdd}
+ 24852.2000n 0 24904.0000n 0 24904.2000n {vdd} 24952.0000n {vdd}
+ 24952.2000n 0 25004.0000n 0 25004.2000n {vdd} 25052.0000n {vdd}
+ 25052.2000n 0 25104.0000n 0 25104.2000n {vdd} 25152.0000n {vdd}
+ 25152.2000n 0 25204.0000n 0 25204.2000n {vdd} 25252.0000n {vdd}
+ 25252.2000n 0 25304.0000n 0 25304.2000n {vdd} 25352.0000n {vdd}
+ 25352.2000n 0 )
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
+ 11102.2000n 0 11154.0000n 0 11154.2000n {vdd} 11202.0000n {vdd}
+ 11202.2000n 0 11254.0000n 0 11254.2000n {vdd} 11302.0000n {vdd}
+ 11302.2000n 0 11354.0000n 0 11354.2000n {vdd} 11402.0000n {vdd}
+ 11402.2000n 0 11454.0000n 0 11454.2000n {vdd} 11502.0000n {vdd}
+ 11502.2000n 0 11554.0000n 0 11554.2000n {vdd} 11602.0000n {vdd}
+ 11602.2000n 0 11654.0000n 0 11654.2000n {vdd} 11702.0000n {vdd}
+ 11702.2000n 0 11754.0000n 0 11754.2000n {vdd} 11802.0000n {vdd}
+ 11802.2000n 0 11854.0000n 0 11854.2000n {vdd} 11902.0000n {vdd}
+ 11902.2000n 0 11954.0000n 0 11954.2000n {vdd} 12002.0000n {vdd}
+ 12002.2000n 0 12054.0000n 0 12054.2000n {vdd} 12102.0000n {vdd}
+ 12102.2000n 0 12154.0000n 0 12154.2000n {vdd} 12202.0000n {vdd}
+ 12202.2000n 0 12254.0000n 0 12254.2000n {vdd} 12302.0000n {vdd}
+ 12302.2000n 0 12354.0000n 0 12354.2000n {vdd} 12402.0000n {vdd}
+ 12402.2000n 0 12454.0000n 0 12454.2000n {vdd} 12502.0000n {vdd}
+ 12502.2000n 0 12554.0000n 0 12554.2000n {vdd} 12602.0000n {vdd}
+ 12602.2000n 0 12654.0000n 0 12654.2000n {vdd} 12702.0000n {vdd}
+ 12702.2000n 0 12754.0000n 0 12754.2000n {vdd} 12802.0000n {vdd}
+ 12802.2000n 0 12854.0000n 0 12854.2000n {vdd} 12902.0000n {vdd}
+ 12902.2000n 0 12954.0000n 0 12954.2000n {vdd} 13002.0000n {vdd}
+ 13002.2000n 0 13054.0000n 0 13054.2000n {vdd} 13102.0000n {vdd}
+ 13102.2000n 0 13154.0000n 0 13154.2000n {vdd} 13202.0000n {vdd}
+ 13202.2000n 0 13254.0000n 0 13254.2000n {vdd} 13302.0000n {vdd}
+ 13302.2000n 0 13354.0000n 0 13354.2000n {vdd} 13402.0000n {vdd}
+ 13402.2000n 0 13454.0000n 0 13454.2000n {vdd} 13502.0000n {vdd}
+ 13502.2000n 0 13554.0000n 0 13554.2000n {vdd} 13602.0000n {vdd}
+ 13602.2000n 0 13654.0000n 0 13654.2000n {vdd} 13702.0000n {vdd}
+ 13702.2000n 0 13754.0000n 0 13754.2000n {vdd} 13802.0000n {vdd}
+ 13802.2000n 0 13854.0000n 0 13854.2000n {vdd} 13902.0000n {vdd}
+ 13902.2000n 0 13954.0000n 0 13954.2000n {vdd} 14002.0000n {vdd}
+ 14002.2000n 0 14054.0000n 0 14054.2000n {vdd} 14102.0000n {vdd}
+ 14102.2000n 0 14154.0000n 0 14154.2000n {vdd} 14202.0000n {vdd}
+ 14202.2000n 0 14254.0000n 0 14254.2000n {vdd} 14302.0000n {vdd}
+ 14302.2000n 0 14354.0000n 0 14354.2000n {vdd} 14402.0000n {vdd}
+ 14402.2000n 0 14454.0000n 0 14454.2000n {vdd} 14502.0000n {vdd}
+ 14502.2000n 0 14554.0000n 0 14554.2000n {vdd} 14602.0000n {vdd}
+ 14602.2000n 0 14654.0000n 0 14654.2000n {vdd} 14702.0000n {vdd}
+ 14702.2000n 0 14754.0000n 0 14754.2000n {vdd} 14802.0000n {vdd}
+ 14802.2000n 0 14854.0000n 0 14854.2000n {vdd} 14902.0000n {vdd}
+ 14902.2000n 0 14954.0000n 0 14954.2000n {vdd} 15002.0000n {vdd}
+ 15002.2000n 0 15054.0000n 0 15054.2000n {vdd} 15102.0000n {vdd}
+ 15102.2000n 0 15154.0000n 0 15154.2000n {vdd} 15202.0000n {vdd}
+ 15202.2000n 0 15254.0000n 0 15254.2000n {vdd} 15302.0000n {vdd}
+ 15302.2000n 0 15354.0000n 0 15354.2000n {vdd} 15402.0000n {vdd}
+ 15402.2000n 0 15454.0000n 0 15454.2000n {vdd} 15502.0000n {vdd}
+ 15502.2000n 0 15554.0000n 0 15554.2000n {vdd} 15602.0000n {vdd}
+ 15602.2000n 0 15654.0000n 0 15654.2000n {vdd} 15702.0000n {vdd}
+ 15702.2000n 0 15754.0000n 0 15754.2000n {vdd} 15802.0000n {vdd}
+ 15802.2000n 0 15854.0000n 0 15854.2000n {vdd} 15902.0000n {vdd}
+ 15902.2000n 0 15954.0000n 0 15954.2000n {vdd} 16002.0000n {vdd}
+ 16002.2000n 0 16054.0000n 0 16054.2000n {vdd} 16102.0000n {vdd}
+ 16102.2000n 0 16154.0000n 0 16154.2000n {vdd} 16202.0000n {vdd}
+ 16202.2000n 0 16254.0000n 0 16254.2000n {vdd} 16302.0000n {vdd}
+ 16302.2000n 0 16354.0000n 0 16354.2000n {vdd} 16402.0000n {vdd}
+ 16402.2000n 0 16454.0000n 0 16454.2000n {vdd} 16502.0000n {vdd}
+ 16502.2000n 0 16554.0000n 0 16554.2000n {vdd} 16602.0000n {vdd}
+ 16602.2000n 0 16804.0000n 0 16804.2000n {vdd} 17002.0000n {vdd}
+ 17002.2000n 0 17204.0000n 0 17204.2000n {vdd} 17402.0000n {vdd}
+ 17402.2000n 0 17604.0000n 0 17604.2000n {vdd} 17802.0000n {vdd}
+ 17802.2000n 0 18004.0000n 0 18004.2000n {vdd} 18202.0000n {vdd}
+ 18202.2000n 0 18404.0000n 0 18404.2000n {vdd} 18602.0000n {vdd}
+ 18602.2000n 0 18804.0000n 0 18804.2000n {vdd} 19002.0000n {vdd}
+ 19002.2000n 0 19204.0000n 0 19204.2000n {vdd} 19402.0000n {vdd}
+ 19402.2000n 0 19454.0000n 0 19454.2000n {vdd} 19502.0000n {vdd}
+ 19502.2000n 0 19554.0000n 0 19554.2000n {vdd} 19602.0000n {vdd}
+ 19602.2000n 0 19654.0000n 0 19654.2000n {vdd} 19702.0000n {vdd}
+ 19702.2000n 0 19754.0000n 0 19754.2000n {vdd} 19802.0000n {vdd}
+ 19802.2000n 0 19854.0000n 0 19854.2000n {vdd} 19902.0000n {vdd}
+ 19902.2000n 0 19954.0000n 0 19954.2000n {vdd} 20002.0000n {vdd}
+ 20002.2000n 0 20054.0000n 0 20054.2000n {vdd} 20102.0000n {vdd}
+ 20102.2000n 0 20154.0000n 0 20154.2000n {vdd} 20202.0000n {vdd}
+ 20202.2000n 0 20254.0000n 0 20254.2000n {vdd} 20302.0000n {vdd}
+ 20302.2000n 0 20354.0000n 0 20354.2000n {vdd} 20402.0000n {vdd}
+ 20402.2000n 0 20454.0000n 0 20454.2000n {vdd} 20502.0000n {vdd}
+ 20502.2000n 0 20554.0000n 0 20554.2000n {vdd} 20602.0000n {vdd}
+ 20602.2000n 0 20654.0000n 0 20654.2000n {vdd} 20702.0000n {vdd}
+ 20702.2000n 0 20754.0000n 0 20754.2000n {vdd} 20802.0000n {vdd}
+ 20802.2000n 0 20854.0000n 0 20854.2000n {vdd} 20902.0000n {vdd}
+ 20902.2000n 0 20954.0000n 0 20954.2000n {vdd} 21002.0000n {vdd}
+ 21002.2000n 0 21054.0000n 0 21054.2000n {vdd} 21102.0000n {vdd}
+ 21102.2000n 0 21154.0000n 0 21154.2000n {vdd} 21202.0000n {vdd}
+ 21202.2000n 0 21254.0000n 0 21254.2000n {vdd} 21302.0000n {vdd}
+ 21302.2000n 0 21354.0000n 0 21354.2000n {vdd} 21402.0000n {vdd}
+ 21402.2000n 0 21454.0000n 0 21454.2000n {vdd} 21502.0000n {vdd}
+ 21502.2000n 0 21554.0000n 0 21554.2000n {vdd} 21602.0000n {vdd}
+ 21602.2000n 0 21654.0000n 0 21654.2000n {vdd} 21702.0000n {vdd}
+ 21702.2000n 0 21754.0000n 0 21754.2000n {vdd} 21802.0000n {vdd}
+ 21802.2000n 0 21854.0000n 0 21854.2000n {vdd} 21902.0000n {vdd}
+ 21902.2000n 0 21954.0000n 0 21954.2000n {vdd} 22002.0000n {vdd}
+ 22002.2000n 0 22054.0000n 0 22054.2000n {vdd} 22102.0000n {vdd}
+ 22102.2000n 0 22154.0000n 0 22154.2000n {vdd} 22202.0000n {vdd}
+ 22202.2000n 0 22254.0000n 0 22254.2000n {vdd} 22302.0000n {vdd}
+ 22302.2000n 0 22354.0000n 0 22354.2000n {vdd} 22402.0000n {vdd}
+ 22402.2000n 0 22454.0000n 0 22454.2000n {vdd} 22502.0000n {vdd}
+ 22502.2000n 0 22554.0000n 0 22554.2000n {vdd} 22602.0000n {vdd}
+ 22602.2000n 0 22654.0000n 0 22654.2000n {vdd} 22702.0000n {vdd}
+ 22702.2000n 0 22754.0000n 0 22754.2000n {vdd} 22802.0000n {vdd}
+ 22802.2000n 0 22854.0000n 0 22854.2000n {vdd} 22902.0000n {vdd}
+ 22902.2000n 0 22954.0000n 0 22954.2000n {vdd} 23002.0000n {vdd}
+ 23002.2000n 0 23054.0000n 0 23054.2000n {vdd} 23102.0000n {vdd}
+ 23102.2000n 0 23154.0000n 0 23154.2000n {vdd} 23202.0000n {vdd}
+ 23202.2000n 0 23254.0000n 0 23254.2000n {vdd} 23302.0000n {vdd}
+ 23302.2000n 0 23354.0000n 0 23354.2000n {vdd} 23402.0000n {vdd}
+ 23402.2000n 0 23454.0000n 0 23454.2000n {vdd} 23502.0000n {vdd}
+ 23502.2000n 0 23554.0000n 0 23554.2000n {vdd} 23602.0000n {vdd}
+ 23602.2000n 0 23654.0000n 0 23654.2000n {vdd} 23702.0000n {vdd}
+ 23702.2000n 0 23754.0000n 0 23754.2000n {vdd} 23802.0000n {vdd}
+ 23802.2000n 0 23854.0000n 0 23854.2000n {vdd} 23902.0000n {vdd}
+ 23902.2000n 0 23954.0000n 0 23954.2000n {vdd} 24002.0000n {vdd}
+ 24002.2000n 0 24054.0000n 0 24054.2000n {vdd} 24102.0000n {vdd}
+ 24102.2000n 0 24154.0000n 0 24154.2000n {vdd} 24202.0000n {vdd}
+ 24202.2000n 0 24254.0000n 0 24254.2000n {vdd} 24302.0000n {vdd}
+ 24302.2000n 0 24354.0000n 0 24354.2000n {vdd} 24402.0000n {vdd}
+ 24402.2000n 0 24454.0000n 0 24454.2000n {vdd} 24502.0000n {vdd}
+ 24502.2000n 0 24554.0000n 0 24554.2000n {vdd} 24602.0000n {vdd}
+ 24602.2000n 0 24654.0000n 0 24654.2000n {vdd} 24702.0000n {vdd}
+ 24702.2000n 0 24754.0000n 0 24754.2000n {vdd} 24802.0000n {vdd}
+ 24802.2000n 0 24854.0000n 0 24854.2000n {vdd} 24902.0000n {vdd}
+ 24902.2000n 0 24954.0000n 0 24954.2000n {vdd} 25002.0000n {vdd}
+ 25002.2000n 0 25054.0000n 0 25054.2000n {vdd} 25102.0000n {vdd}
+ 25102.2000n 0 25154.0000n 0 25154.2000n {vdd} 25202.0000n {vdd}
+ 25202.2000n 0 25254.0000n 0 25254.2000n {vdd} 25302.0000n {vdd}
+ 25302.2000n 0 25354.0000n 0 25354.2000n {vdd} 25402.0000n {vdd}
+ 25402.2000n 0 )
vpds pds 0 dc {vdd} pwl(
+ 0.0000n {vdd} 198.0000n {vdd} 198.2000n 0 3914.0000n 0
+ 3914.2000n {vdd} 8952.0000n {vdd} 8952.2000n 0 10314.0000n 0
+ 10314.2000n {vdd} 15402.0000n {vdd} 15402.2000n 0 18214.0000n 0
+ 18214.2000n {vdd} 23252.0000n {vdd} 23252.2000n 0 )
vmodes modes 0 dc {vdd} pwl(
+ 0.0000n {vdd} 16604.0000n {vdd} 16604.2000n 0 19424.0000n 0
+ 19424.2000n {vdd} )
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
+ 9405.0000n -0.25 9504.0000n -0.25 9505.0000n 0.25 9604.0000n 0.25
+ 9605.0000n -0.25 9704.0000n -0.25 9705.0000n 0.25 9804.0000n 0.25
+ 9805.0000n -0.25 9904.0000n -0.25 9905.0000n 0.25 10004.0000n 0.25
+ 10005.0000n -0.25 10104.0000n -0.25 10105.0000n 0.25 10204.0000n 0.25
+ 10205.0000n -0.25 10304.0000n -0.25 10305.0000n 0.25 10404.0000n 0.25
+ 10405.0000n -0.25 10504.0000n -0.25 10505.0000n 0.25 10604.0000n 0.25
+ 10605.0000n -0.25 10704.0000n -0.25 10705.0000n 0.25 10804.0000n 0.25
+ 10805.0000n -0.25 10904.0000n -0.25 10905.0000n 0.25 11004.0000n 0.25
+ 11005.0000n -0.25 11104.0000n -0.25 11105.0000n 0.25 11204.0000n 0.25
+ 11205.0000n -0.25 11304.0000n -0.25 11305.0000n 0.25 11404.0000n 0.25
+ 11405.0000n -0.25 11504.0000n -0.25 11505.0000n 0.25 11604.0000n 0.25
+ 11605.0000n -0.25 11704.0000n -0.25 11705.0000n 0.25 11804.0000n 0.25
+ 11805.0000n -0.25 11904.0000n -0.25 11905.0000n 0.25 12004.0000n 0.25
+ 12005.0000n -0.25 12104.0000n -0.25 12105.0000n 0.25 12204.0000n 0.25
+ 12205.0000n -0.25 12304.0000n -0.25 12305.0000n 0.25 12404.0000n 0.25
+ 12405.0000n -0.25 12504.0000n -0.25 12505.0000n 0.25 12604.0000n 0.25
+ 12605.0000n -0.25 12704.0000n -0.25 12705.0000n 0.25 12804.0000n 0.25
+ 12805.0000n -0.25 12904.0000n -0.25 12905.0000n 0.25 13004.0000n 0.25
+ 13005.0000n -0.25 13104.0000n -0.25 13105.0000n 0.25 13204.0000n 0.25
+ 13205.0000n -0.25 13304.0000n -0.25 13305.0000n 0.25 13404.0000n 0.25
+ 13405.0000n -0.25 13504.0000n -0.25 13505.0000n 0.25 13604.0000n 0.25
+ 13605.0000n -0.25 13704.0000n -0.25 13705.0000n 0.25 13804.0000n 0.25
+ 13805.0000n -0.25 13904.0000n -0.25 13905.0000n 0.25 14004.0000n 0.25
+ 14005.0000n -0.25 14104.0000n -0.25 14105.0000n 0.25 14204.0000n 0.25
+ 14205.0000n -0.25 14304.0000n -0.25 14305.0000n 0.25 14404.0000n 0.25
+ 14405.0000n -0.25 14504.0000n -0.25 14505.0000n 0.25 14604.0000n 0.25
+ 14605.0000n -0.25 14704.0000n -0.25 14705.0000n 0.25 14804.0000n 0.25
+ 14805.0000n -0.25 14904.0000n -0.25 14905.0000n 0.25 15004.0000n 0.25
+ 15005.0000n -0.25 15104.0000n -0.25 15105.0000n 0.25 15204.0000n 0.25
+ 15205.0000n -0.25 15304.0000n -0.25 15305.0000n 0.25 15404.0000n 0.25
+ 15405.0000n -0.25 15504.0000n -0.25 15505.0000n 0.25 15604.0000n 0.25
+ 15605.0000n -0.25 15704.0000n -0.25 15705.0000n 0.25 15804.0000n 0.25
+ 15805.0000n -0.25 15904.0000n -0.25 15905.0000n 0.25 16004.0000n 0.25
+ 16005.0000n -0.25 16104.0000n -0.25 16105.0000n 0.25 16204.0000n 0.25
+ 16205.0000n -0.25 16304.0000n -0.25 16305.0000n 0.25 16404.0000n 0.25
+ 16405.0000n -0.25 16504.0000n -0.25 16505.0000n 0.25 16604.0000n 0.25
+ 16605.0000n -0.25 17004.0000n -0.25 17005.0000n 0.25 17404.0000n 0.25
+ 17405.0000n -0.25 17804.0000n -0.25 17805.0000n 0.25 18204.0000n 0.25
+ 18205.0000n -0.25 18604.0000n -0.25 18605.0000n 0.25 19004.0000n 0.25
+ 19005.0000n -0.25 19404.0000n -0.25 19405.0000n 0.25 19504.0000n 0.25
+ 19505.0000n -0.25 19604.0000n -0.25 19605.0000n 0.25 19704.0000n 0.25
+ 19705.0000n -0.25 19804.0000n -0.25 19805.0000n 0.25 19904.0000n 0.25
+ 19905.0000n -0.25 20004.0000n -0.25 20005.0000n 0.25 20104.0000n 0.25
+ 20105.0000n -0.25 20204.0000n -0.25 20205.0000n 0.25 20304.0000n 0.25
+ 20305.0000n -0.25 20404.0000n -0.25 20405.0000n 0.25 20504.0000n 0.25
+ 20505.0000n -0.25 20604.0000n -0.25 20605.0000n 0.25 20704.0000n 0.25
+ 20705.0000n -0.25 20804.0000n -0.25 20805.0000n 0.25 20904.0000n 0.25
+ 20905.0000n -0.25 21004.0000n -0.25 21005.0000n 0.25 21104.0000n 0.25
+ 21105.0000n -0.25 21204.0000n -0.25 21205.0000n 0.25 21304.0000n 0.25
+ 21305.0000n -0.25 21404.0000n -0.25 21405.0000n 0.25 21504.0000n 0.25
+ 21505.0000n -0.25 21604.0000n -0.25 21605.0000n 0.25 21704.0000n 0.25
+ 21705.0000n -0.25 21804.0000n -0.25 21805.0000n 0.25 21904.0000n 0.25
+ 21905.0000n -0.25 22004.0000n -0.25 22005.0000n 0.25 22104.0000n 0.25
+ 22105.0000n -0.25 22204.0000n -0.25 22205.0000n 0.25 22304.0000n 0.25
+ 22305.0000n -0.25 22404.0000n -0.25 22405.0000n 0.25 22504.0000n 0.25
+ 22505.0000n -0.25 22604.0000n -0.25 22605.0000n 0.25 22704.0000n 0.25
+ 22705.0000n -0.25 22804.0000n -0.25 22805.0000n 0.25 22904.0000n 0.25
+ 22905.0000n -0.25 23004.0000n -0.25 23005.0000n 0.25 23104.0000n 0.25
+ 23105.0000n -0.25 23204.0000n -0.25 23205.0000n 0.25 23304.0000n 0.25
+ 23305.0000n -0.25 23404.0000n -0.25 23405.0000n 0.25 23504.0000n 0.25
+ 23505.0000n -0.25 23604.0000n -0.25 23605.0000n 0.25 23704.0000n 0.25
+ 23705.0000n -0.25 23804.0000n -0.25 23805.0000n 0.25 23904.0000n 0.25
+ 23905.0000n -0.25 24004.0000n -0.25 24005.0000n 0.25 24104.0000n 0.25
+ 24105.0000n -0.25 24204.0000n -0.25 24205.0000n 0.25 24304.0000n 0.25
+ 24305.0000n -0.25 24404.0000n -0.25 24405.0000n 0.25 24504.0000n 0.25
+ 24505.0000n -0.25 24604.0000n -0.25 24605.0000n 0.25 24704.0000n 0.25
+ 24705.0000n -0.25 24804.0000n -0.25 24805.0000n 0.25 24904.0000n 0.25
+ 24905.0000n -0.25 25004.0000n -0.25 25005.0000n 0.25 25104.0000n 0.25
+ 25105.0000n -0.25 25204.0000n -0.25 25205.0000n 0.25 25304.0000n 0.25
+ 25305.0000n -0.25 )
