* function bench stand-in, delayed pattern with known bit levels
* Bits start at 2 ns at 155.52 Mb/s. sig is the pattern delayed by 1.3 ns and
* dist adds a level error per bit, scaled by spread.
.param spread=1 on2k=1 on5k=0
vdd vdd 0 dc 3.3
vsel2k sel2k 0 dc {3.3*on2k}
vsel5k sel5k 0 dc {3.3*on5k}
vdrive drive 0 pwl(
+ 0.0000n 1  46.9603n 1  47.0603n 0  85.5405n 0  85.6405n 1  91.9706n 1
+ 92.0706n 0  124.1208n 0  124.2208n 1  136.9809n 1  137.0809n 0  162.7010n 0
+ 162.8010n 1  169.1311n 1  169.2311n 0  175.5611n 0  175.6611n 1  181.9912n 1
+ 182.0912n 0  201.2813n 0  201.3813n 1  227.0014n 1  227.1014n 0  239.8615n 0
+ 239.9615n 1  246.2916n 1  246.3916n 0  265.5817n 0  265.6817n 1  272.0117n 1
+ 272.1117n 0  278.4418n 0  278.5418n 1  291.3019n 1  291.4019n 0  304.1619n 0
+ 304.2619n 1
+ )
vsig sig 0 pwl(
+ 0.0000n 1  48.2603n 1  48.3603n 0  86.8405n 0  86.9405n 1  93.2706n 1
+ 93.3706n 0  125.4208n 0  125.5208n 1  138.2809n 1  138.3809n 0  164.0010n 0
+ 164.1010n 1  170.4311n 1  170.5311n 0  176.8611n 0  176.9611n 1  183.2912n 1
+ 183.3912n 0  202.5813n 0  202.6813n 1  228.3014n 1  228.4014n 0  241.1615n 0
+ 241.2615n 1  247.5916n 1  247.6916n 0  266.8817n 0  266.9817n 1  273.3117n 1
+ 273.4117n 0  279.7418n 0  279.8418n 1  292.6019n 1  292.7019n 0  305.4619n 0
+ 305.5619n 1
+ )
vdist dist 0 pwl(
+ 0.0000n -0  9.6800n -0  9.7800n -0.05  16.1101n -0.05  16.2101n -0.1  22.5401n -0.1
+ 22.6401n -0.02  28.9702n -0.02  29.0702n -0.15  35.4002n -0.15  35.5002n -0.08  41.8302n -0.08
+ 41.9302n -0  48.2603n -0  48.3603n 0.15  54.6903n 0.15  54.7903n 0.08  61.1204n 0.08
+ 61.2204n 0  67.5504n 0  67.6504n 0.05  73.9805n 0.05  74.0805n 0.1  80.4105n 0.1
+ 80.5105n 0.02  86.8405n 0.02  86.9405n -0.05  93.2706n -0.05  93.3706n 0.08  99.7006n 0.08
+ 99.8006n 0  106.1307n 0  106.2307n 0.05  112.5607n 0.05  112.6607n 0.1  118.9907n 0.1
+ 119.0907n 0.02  125.4208n 0.02  125.5208n -0.05  131.8508n -0.05  131.9508n -0.1  138.2809n -0.1
+ 138.3809n 0  144.7109n 0  144.8109n 0.05  151.1409n 0.05  151.2409n 0.1  157.5710n 0.1
+ 157.6710n 0.02  164.0010n 0.02  164.1010n -0.05  170.4311n -0.05  170.5311n 0.08  176.8611n 0.08
+ 176.9611n -0.02  183.2912n -0.02  183.3912n 0.05  189.7212n 0.05  189.8212n 0.1  196.1512n 0.1
+ 196.2512n 0.02  202.5813n 0.02  202.6813n -0.05  209.0113n -0.05  209.1113n -0.1  215.4414n -0.1
+ 215.5414n -0.02  221.8714n -0.02  221.9714n -0.15  228.3014n -0.15  228.4014n 0.1  234.7315n 0.1
+ 234.8315n 0.02  241.1615n 0.02  241.2615n -0.05  247.5916n -0.05  247.6916n 0.08  254.0216n 0.08
+ 254.1216n 0  260.4516n 0  260.5516n 0.05  266.8817n 0.05  266.9817n -0.08  273.3117n -0.08
+ 273.4117n 0.02  279.7418n 0.02  279.8418n -0.05  286.1718n -0.05  286.2718n -0.1  292.6019n -0.1
+ 292.7019n 0  299.0319n 0  299.1319n 0.05  305.4619n 0.05  305.5619n -0.08
+ )
bsum raw 0 v = v(sig) + {spread}*v(dist)
rfilter raw y 300
cfilter y 0 1p
elop lop 0 y 0 0.5
elon lon 0 y 0 -0.5
.control
set num_threads=1
set appendwrite
tran 20p 315n
write function.raw time v(drive) v(lop) v(lon) v(vdd) v(sel2k) v(sel5k)
alterparam spread=4
alterparam on2k=0
alterparam on5k=1
reset
tran 20p 315n
write function.raw time v(drive) v(lop) v(lon) v(vdd) v(sel2k) v(sel5k)
.endc
.end
