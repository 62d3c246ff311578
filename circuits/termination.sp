* termination: 60 ohm to VDDQ in eight binary-weighted legs
* Nominal code 96 (ztt6 and ztt5 on) gives 60 ohm at tt. Calibration lands near 121 at ss and 78 at ff.
.subckt termination pad ztt0 ztt1 ztt2 ztt3 ztt4 ztt5 ztt6 ztt7 vddq vdd vss
X0 ztt0 pad vddq vdd vss termination_segment weight=1
X1 ztt1 pad vddq vdd vss termination_segment weight=2
X2 ztt2 pad vddq vdd vss termination_segment weight=4
X3 ztt3 pad vddq vdd vss termination_segment weight=8
X4 ztt4 pad vddq vdd vss termination_segment weight=16
X5 ztt5 pad vddq vdd vss termination_segment weight=32
X6 ztt6 pad vddq vdd vss termination_segment weight=64
X7 ztt7 pad vddq vdd vss termination_segment weight=128
.ends termination
