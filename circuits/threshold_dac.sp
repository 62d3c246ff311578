* threshold_dac: 6-bit ratiometric R-2R ladder with a resistive offset to vddq and vss
.subckt threshold_dac c0 c1 c2 c3 c4 c5 ref vddq vdd vss

* code inverters
Ninv0p c0b c0 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives one leg switch pair
Ninv0n c0b c0 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: drives one leg switch pair
Ninv1p c1b c1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives one leg switch pair
Ninv1n c1b c1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: drives one leg switch pair
Ninv2p c2b c2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives one leg switch pair
Ninv2n c2b c2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: drives one leg switch pair
Ninv3p c3b c3 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives one leg switch pair
Ninv3n c3b c3 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: drives one leg switch pair
Ninv4p c4b c4 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives one leg switch pair
Ninv4n c4b c4 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: drives one leg switch pair
Ninv5p c5b c5 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives one leg switch pair
Ninv5n c5b c5 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: drives one leg switch pair

* leg switches
* Each leg swings rail to rail, so the switches see full gate drive at every corner. Three PMOS fins
* against two NMOS fins give about the same on-resistance (2.7 and 2.9 kohm at tt, 4.2 and 4.2 kohm at ss),
* so a leg keeps its resistance whichever rail it takes.
Nleg0p leg0 c0b vddq vddq pmos_rvt l=20n nfin=3 $ 3 fins: matches the NMOS, 1 % of the 2R leg
Nleg0n leg0 c0b vss vss nmos_rvt l=20n nfin=2 $ 2 fins: 1 % of the 2R leg
Nleg1p leg1 c1b vddq vddq pmos_rvt l=20n nfin=3 $ 3 fins: matches the NMOS, 1 % of the 2R leg
Nleg1n leg1 c1b vss vss nmos_rvt l=20n nfin=2 $ 2 fins: 1 % of the 2R leg
Nleg2p leg2 c2b vddq vddq pmos_rvt l=20n nfin=3 $ 3 fins: matches the NMOS, 1 % of the 2R leg
Nleg2n leg2 c2b vss vss nmos_rvt l=20n nfin=2 $ 2 fins: 1 % of the 2R leg
Nleg3p leg3 c3b vddq vddq pmos_rvt l=20n nfin=3 $ 3 fins: matches the NMOS, 1 % of the 2R leg
Nleg3n leg3 c3b vss vss nmos_rvt l=20n nfin=2 $ 2 fins: 1 % of the 2R leg
Nleg4p leg4 c4b vddq vddq pmos_rvt l=20n nfin=3 $ 3 fins: matches the NMOS, 1 % of the 2R leg
Nleg4n leg4 c4b vss vss nmos_rvt l=20n nfin=2 $ 2 fins: 1 % of the 2R leg
Nleg5p leg5 c5b vddq vddq pmos_rvt l=20n nfin=3 $ 3 fins: matches the NMOS, 1 % of the 2R leg
Nleg5n leg5 c5b vss vss nmos_rvt l=20n nfin=2 $ 2 fins: 1 % of the 2R leg
Nleg_end leg_end vdd vss vss nmos_rvt l=20n nfin=2 $ 2 fins: same as a leg tied low

* ladder
* Each leg resistor falls 3.2 kohm*rscale short of 2R to leave room for its switch. The switch measures
* 2.3, 2.9 and 4.1 kohm at ff, tt and ss, so the leg stays within 0.2 % of 2R and the major carry within 0.05 LSB.
Rleg0 leg0 rung0 {(240k - 3.2k)*rscale} $ 2R: switches stay small against it
Rleg1 leg1 rung1 {(240k - 3.2k)*rscale} $ 2R: switches stay small against it
Rleg2 leg2 rung2 {(240k - 3.2k)*rscale} $ 2R: switches stay small against it
Rleg3 leg3 rung3 {(240k - 3.2k)*rscale} $ 2R: switches stay small against it
Rleg4 leg4 rung4 {(240k - 3.2k)*rscale} $ 2R: switches stay small against it
Rleg5 leg5 ref {(240k - 3.2k)*rscale} $ 2R: switches stay small against it
Rleg_end leg_end rung0 {(240k - 3.2k)*rscale} $ 2R termination
Rrung1 rung0 rung1 {120k*rscale} $ R: 62 kohm at ref with the offset resistors
Rrung2 rung1 rung2 {120k*rscale} $ R: 62 kohm at ref with the offset resistors
Rrung3 rung2 rung3 {120k*rscale} $ R: 62 kohm at ref with the offset resistors
Rrung4 rung3 rung4 {120k*rscale} $ R: 62 kohm at ref with the offset resistors
Rrung5 rung4 ref {120k*rscale} $ R: 62 kohm at ref with the offset resistors

* offset and scale
* The ladder looks into ref through the same R at every code, so two plain resistors there set the map
* exactly. We get ref = vddq*(code + 58.5)/124, from 0.472*vddq at code 0 to 0.980*vddq at code 63.
* The NRZ e+ slicer, which carries the imposed offset, needs up to 0.95*vddq and the e- slicer down to
* 0.51*vddq, so the step is vddq/124 rather than vddq/136, which leaves 4 codes beyond both.
Rhigh ref vddq {120k*64/58.5*rscale} $ weight 58.5 against the ladder's 64: centres the span on the open ranges
Rlow ref vss {120k*64/1.5*rscale} $ weight 1.5 against the ladder's 64: sets the step to vddq/124

* reference decoupling
* This cap soaks up the slicer's kickback. With 62 kohm behind it a 32-code step settles in under 10 ns.
Cdecouple ref vss {20f*cscale}

* local wiring
Cw_c0b c0b vss {0.15f*cscale}
Cw_c1b c1b vss {0.15f*cscale}
Cw_c2b c2b vss {0.15f*cscale}
Cw_c3b c3b vss {0.15f*cscale}
Cw_c4b c4b vss {0.15f*cscale}
Cw_c5b c5b vss {0.15f*cscale}
Cw_leg0 leg0 vss {0.15f*cscale}
Cw_leg1 leg1 vss {0.15f*cscale}
Cw_leg2 leg2 vss {0.15f*cscale}
Cw_leg3 leg3 vss {0.15f*cscale}
Cw_leg4 leg4 vss {0.15f*cscale}
Cw_leg5 leg5 vss {0.15f*cscale}
Cw_leg_end leg_end vss {0.15f*cscale}
Cw_rung0 rung0 vss {0.15f*cscale}
Cw_rung1 rung1 vss {0.15f*cscale}
Cw_rung2 rung2 vss {0.15f*cscale}
Cw_rung3 rung3 vss {0.15f*cscale}
Cw_rung4 rung4 vss {0.15f*cscale}
.ends threshold_dac
