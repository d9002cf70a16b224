* PRBS7 drive, written by bench/prbs7.py
* 127 bits at 155.52 Mb/s from 400 ns, 64 ones
vdrive drive 0 pwl(
+ 0.0000n 0.5
+ 399.9000n 0.5
+ 400.0000n 0.5
+ 400.1000n 1
+ 445.0103n 1
+ 445.1103n 0
+ 483.5905n 0
+ 483.6905n 1
+ 490.0206n 1
+ 490.1206n 0
+ 522.1708n 0
+ 522.2708n 1
+ 535.0309n 1
+ 535.1309n 0
+ 560.7510n 0
+ 560.8510n 1
+ 567.1811n 1
+ 567.2811n 0
+ 573.6111n 0
+ 573.7111n 1
+ 580.0412n 1
+ 580.1412n 0
+ 599.3313n 0
+ 599.4313n 1
+ 625.0514n 1
+ 625.1514n 0
+ 637.9115n 0
+ 638.0115n 1
+ 644.3416n 1
+ 644.4416n 0
+ 663.6317n 0
+ 663.7317n 1
+ 670.0617n 1
+ 670.1617n 0
+ 676.4918n 0
+ 676.5918n 1
+ 689.3519n 1
+ 689.4519n 0
+ 702.2119n 0
+ 702.3119n 1
+ 721.5021n 1
+ 721.6021n 0
+ 727.9321n 0
+ 728.0321n 1
+ 734.3621n 1
+ 734.4621n 0
+ 740.7922n 0
+ 740.8922n 1
+ 747.2222n 1
+ 747.3222n 0
+ 760.0823n 0
+ 760.1823n 1
+ 792.2325n 1
+ 792.3325n 0
+ 798.6626n 0
+ 798.7626n 1
+ 805.0926n 1
+ 805.1926n 0
+ 830.8128n 0
+ 830.9128n 1
+ 850.1029n 1
+ 850.2029n 0
+ 869.3930n 0
+ 869.4930n 1
+ 875.8230n 1
+ 875.9230n 0
+ 888.6831n 0
+ 888.7831n 1
+ 895.1132n 1
+ 895.2132n 0
+ 907.9733n 0
+ 908.0733n 1
+ 920.8333n 1
+ 920.9333n 0
+ 927.2634n 0
+ 927.3634n 1
+ 940.1235n 1
+ 940.2235n 0
+ 946.5535n 0
+ 946.6535n 1
+ 952.9835n 1
+ 953.0835n 0
+ 959.4136n 0
+ 959.5136n 1
+ 972.2737n 1
+ 972.3737n 0
+ 978.7037n 0
+ 978.8037n 1
+ 1004.4239n 1
+ 1004.5239n 0
+ 1010.8539n 0
+ 1010.9539n 1
+ 1023.7140n 1
+ 1023.8140n 0
+ 1043.0041n 0
+ 1043.1041n 1
+ 1055.8642n 1
+ 1055.9642n 0
+ 1062.2942n 0
+ 1062.3942n 1
+ 1068.7243n 1
+ 1068.8243n 0
+ 1081.5844n 0
+ 1081.6844n 1
+ 1088.0144n 1
+ 1088.1144n 0
+ 1094.4444n 0
+ 1094.5444n 1
+ 1113.7346n 1
+ 1113.8346n 0
+ 1120.1646n 0
+ 1120.2646n 1
+ 1139.4547n 1
+ 1139.5547n 0
+ 1152.3148n 0
+ 1152.4148n 1
+ 1165.1749n 1
+ 1165.2749n 0
+ 1178.0350n 0
+ 1178.1350n 1
+ 1184.4650n 1
+ 1184.5650n 0
+ 1190.8951n 0
+ 1190.9951n 1
+ 1197.3251n 1
+ 1197.4251n 0
+ 1203.7551n 0
+ 1203.8551n 1
+ 1210.1852n 1
+ 1210.2852n 0
+ )
