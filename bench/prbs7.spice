* PRBS7 drive, written by bench/prbs7.py
* 127 bits at 155.52 Mb/s, 64 ones, the first edge at the deck's parameter lead
vdrive drive 0 pwl(
+ 0.0000n 0.5
+ 0.9000n 0.5
+ 1.0000n 0.5
+ 1.1000n 1
+ 46.0103n 1
+ 46.1103n 0
+ 84.5905n 0
+ 84.6905n 1
+ 91.0206n 1
+ 91.1206n 0
+ 123.1708n 0
+ 123.2708n 1
+ 136.0309n 1
+ 136.1309n 0
+ 161.7510n 0
+ 161.8510n 1
+ 168.1811n 1
+ 168.2811n 0
+ 174.6111n 0
+ 174.7111n 1
+ 181.0412n 1
+ 181.1412n 0
+ 200.3313n 0
+ 200.4313n 1
+ 226.0514n 1
+ 226.1514n 0
+ 238.9115n 0
+ 239.0115n 1
+ 245.3416n 1
+ 245.4416n 0
+ 264.6317n 0
+ 264.7317n 1
+ 271.0617n 1
+ 271.1617n 0
+ 277.4918n 0
+ 277.5918n 1
+ 290.3519n 1
+ 290.4519n 0
+ 303.2119n 0
+ 303.3119n 1
+ 322.5021n 1
+ 322.6021n 0
+ 328.9321n 0
+ 329.0321n 1
+ 335.3621n 1
+ 335.4621n 0
+ 341.7922n 0
+ 341.8922n 1
+ 348.2222n 1
+ 348.3222n 0
+ 361.0823n 0
+ 361.1823n 1
+ 393.2325n 1
+ 393.3325n 0
+ 399.6626n 0
+ 399.7626n 1
+ 406.0926n 1
+ 406.1926n 0
+ 431.8128n 0
+ 431.9128n 1
+ 451.1029n 1
+ 451.2029n 0
+ 470.3930n 0
+ 470.4930n 1
+ 476.8230n 1
+ 476.9230n 0
+ 489.6831n 0
+ 489.7831n 1
+ 496.1132n 1
+ 496.2132n 0
+ 508.9733n 0
+ 509.0733n 1
+ 521.8333n 1
+ 521.9333n 0
+ 528.2634n 0
+ 528.3634n 1
+ 541.1235n 1
+ 541.2235n 0
+ 547.5535n 0
+ 547.6535n 1
+ 553.9835n 1
+ 554.0835n 0
+ 560.4136n 0
+ 560.5136n 1
+ 573.2737n 1
+ 573.3737n 0
+ 579.7037n 0
+ 579.8037n 1
+ 605.4239n 1
+ 605.5239n 0
+ 611.8539n 0
+ 611.9539n 1
+ 624.7140n 1
+ 624.8140n 0
+ 644.0041n 0
+ 644.1041n 1
+ 656.8642n 1
+ 656.9642n 0
+ 663.2942n 0
+ 663.3942n 1
+ 669.7243n 1
+ 669.8243n 0
+ 682.5844n 0
+ 682.6844n 1
+ 689.0144n 1
+ 689.1144n 0
+ 695.4444n 0
+ 695.5444n 1
+ 714.7346n 1
+ 714.8346n 0
+ 721.1646n 0
+ 721.2646n 1
+ 740.4547n 1
+ 740.5547n 0
+ 753.3148n 0
+ 753.4148n 1
+ 766.1749n 1
+ 766.2749n 0
+ 779.0350n 0
+ 779.1350n 1
+ 785.4650n 1
+ 785.5650n 0
+ 791.8951n 0
+ 791.9951n 1
+ 798.3251n 1
+ 798.4251n 0
+ 804.7551n 0
+ 804.8551n 1
+ 811.1852n 1
+ 811.2852n 0
+ ) td={lead - 1n}
