* termination_segment: one binary-weighted leg of the 60 ohm termination to VDDQ
.subckt termination_segment ten pad vddq vdd vss weight=1

* enable inverter
Ninvp gate ten vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static enable, a ns to flip is fine
Ninvn gate ten vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static enable, a ns to flip is fine

* leg
Nswitch mid gate vddq vddq pmos_rvt l=20n nfin={6*weight} $ 6 fins a unit: about a quarter of the leg, so the resistor sets its shape
Rleg mid pad {4300*rscale/weight} $ 4.3 kohm a unit: three quarters of the leg, for flatness from 0.2 V up

Cgate gate vss {0.15f*cscale}
Cmid mid vss {0.15f*cscale}
.ends termination_segment
