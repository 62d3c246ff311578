* POD driver, eight weighted segments
.subckt driver q zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 zpd7 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpu7 sr0 sr1 pad vddq vdd vss

* Each leg counts units, bits 0 to 2 in binary (1, 2, 4) and 8 for each of
* bits 3 to 7, which fill from bit 3 up. A unit is about 4 % of the nominal
* conductance, fine enough for ZQ calibration to hold 10 % at ss and ff, and
* the 47 units reach the ss code with room to spare.
* Nominal codes at tt, 24 units each: zpd[7:0] = zpu[7:0] = 0011_1000
* (segments 3, 4 and 5 on).

Xsegment0 q zpd0 zpu0 sr0 sr1 pad vddq vdd vss driver_segment w=1
Xsegment1 q zpd1 zpu1 sr0 sr1 pad vddq vdd vss driver_segment w=2
Xsegment2 q zpd2 zpu2 sr0 sr1 pad vddq vdd vss driver_segment w=4
Xsegment3 q zpd3 zpu3 sr0 sr1 pad vddq vdd vss driver_segment w=8
Xsegment4 q zpd4 zpu4 sr0 sr1 pad vddq vdd vss driver_segment w=8
Xsegment5 q zpd5 zpu5 sr0 sr1 pad vddq vdd vss driver_segment w=8
Xsegment6 q zpd6 zpu6 sr0 sr1 pad vddq vdd vss driver_segment w=8
Xsegment7 q zpd7 zpu7 sr0 sr1 pad vddq vdd vss driver_segment w=8
.ends driver
