* POD driver, four groups of weighted segments for NRZ and PAM3 with transmit FFE
.subckt driver qa qb qpa qpb
+ zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 zpd7 zpd8 zpd9 zpd10 zpd11 zpd12 zpd13 zpd14 zpd15
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpu7 zpu8 zpu9 zpu10 zpu11 zpu12 zpu13 zpu14 zpu15
+ sr0 sr1 pad vddq vdd vss

* Every group counts units in bits 0 to 2 in binary (1, 2, 4), and the main
* groups add two 8-unit segments that fill from the group's bit 3 up. A unit is
* the same leg as before, about 4 % of the nominal conductance. The legs of a
* disabled group still load the pad, so each group holds only the largest
* share that it carries: 23 units on each main group (half of a 46-unit leg in
* NRZ) and 7 on each post group (the post tap of the ss code at FFE weight
* 8/32 is 8 units, about half on each).
* Nominal NRZ codes at tt, 24 units a leg split 12 and 12 on the main groups:
* zpd[15:0] = zpu[15:0] = 0000_0001_1000_1100

* main a, bits 4:0
Xmain_a0 qa zpd0 zpu0 sr0 sr1 pad vddq vdd vss driver_segment w=1
Xmain_a1 qa zpd1 zpu1 sr0 sr1 pad vddq vdd vss driver_segment w=2
Xmain_a2 qa zpd2 zpu2 sr0 sr1 pad vddq vdd vss driver_segment w=4
Xmain_a3 qa zpd3 zpu3 sr0 sr1 pad vddq vdd vss driver_segment w=8
Xmain_a4 qa zpd4 zpu4 sr0 sr1 pad vddq vdd vss driver_segment w=8

* main b, bits 9:5
Xmain_b0 qb zpd5 zpu5 sr0 sr1 pad vddq vdd vss driver_segment w=1
Xmain_b1 qb zpd6 zpu6 sr0 sr1 pad vddq vdd vss driver_segment w=2
Xmain_b2 qb zpd7 zpu7 sr0 sr1 pad vddq vdd vss driver_segment w=4
Xmain_b3 qb zpd8 zpu8 sr0 sr1 pad vddq vdd vss driver_segment w=8
Xmain_b4 qb zpd9 zpu9 sr0 sr1 pad vddq vdd vss driver_segment w=8

* post a, bits 12:10
Xpost_a0 qpa zpd10 zpu10 sr0 sr1 pad vddq vdd vss driver_segment w=1
Xpost_a1 qpa zpd11 zpu11 sr0 sr1 pad vddq vdd vss driver_segment w=2
Xpost_a2 qpa zpd12 zpu12 sr0 sr1 pad vddq vdd vss driver_segment w=4

* post b, bits 15:13
Xpost_b0 qpb zpd13 zpu13 sr0 sr1 pad vddq vdd vss driver_segment w=1
Xpost_b1 qpb zpd14 zpu14 sr0 sr1 pad vddq vdd vss driver_segment w=2
Xpost_b2 qpb zpd15 zpu15 sr0 sr1 pad vddq vdd vss driver_segment w=4
.ends driver
