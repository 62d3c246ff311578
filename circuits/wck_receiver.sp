* WCK receiver: replica-biased CML stage and CMOS converter
.subckt wck_receiver wck_t wck_c ck vdd vss

* swing reference at 0.4 vdd
Rdivider_top vdd swing_ref {24k*rscale}
Rdivider_bottom swing_ref vss {16k*rscale}

* replica leg: four times the load resistor at a quarter of the current
Rreplica vdd replica {6k*rscale}
Rsense_t wck_t common {20k*rscale}
Rsense_c wck_c common {20k*rscale}
Nreplica_input replica common replica_tail vss nmos_slvt l=20n nfin=32 $ 32 fins: a quarter of one input device
Nreplica_tail replica_tail bias vss vss nmos_slvt l=20n nfin=16 $ 16 fins: a quarter of the tail

* amplifier holding the replica drain at swing_ref
Ropamp_bias vdd opamp_bias {40k*rscale}
Nopamp_bias opamp_bias opamp_bias vss vss nmos_rvt l=20n nfin=2 $ 2 fins: about 10 uA is plenty for a DC loop
Nopamp_tail opamp_tail opamp_bias vss vss nmos_rvt l=20n nfin=2 $ 2 fins: mirrors the 10 uA bias
Nopamp_sense mirror replica opamp_tail vss nmos_slvt l=20n nfin=2 $ 2 fins: slvt keeps its tail in saturation at 0.25 V input
Nopamp_ref bias swing_ref opamp_tail vss nmos_slvt l=20n nfin=2 $ 2 fins: matches the sense device
Nopamp_mirror mirror mirror vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: mirror load, half the tail current each
Nopamp_load bias mirror vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: matches the mirror
Ccompensation bias vss {50f*cscale}

* differential stage
Rload_p vdd outp {1.5k*rscale}
Rload_n vdd outn {1.5k*rscale}
Ninput_t outn wck_t tail vss nmos_slvt l=20n nfin=128 $ 128 fins: low current density steers the tail fully on a 0.18 V input at ss
Ninput_c outp wck_c tail vss nmos_slvt l=20n nfin=128 $ 128 fins: matches the other input
Ntail tail bias vss vss nmos_slvt l=20n nfin=64 $ 64 fins: stays saturated with the tail node at 0.2 V

* converter: AC-coupled self-biased inverters, cross-coupled at the second stage
Ccouple_t outn in_t {10f*cscale}
Ccouple_c outp in_c {10f*cscale}
Rfeedback_t mid_t in_t {60k*rscale}
Rfeedback_c mid_c in_c {60k*rscale}
Nbias_t_n mid_t in_t vss vss nmos_lvt l=20n nfin=3 $ 3 fins: small gate load on the coupling capacitor
Nbias_t_p mid_t in_t vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: trip point near mid-supply
Nbias_c_n mid_c in_c vss vss nmos_lvt l=20n nfin=3 $ 3 fins: twin of the true side
Nbias_c_p mid_c in_c vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: twin of the true side
Nsecond_t_n rail_t mid_t vss vss nmos_lvt l=20n nfin=3 $ 3 fins: fan-out of two into the output stage
Nsecond_t_p rail_t mid_t vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: P/N 4:3 balances the edges
Nsecond_c_n rail_c mid_c vss vss nmos_lvt l=20n nfin=3 $ 3 fins: twin of the true side
Nsecond_c_p rail_c mid_c vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: twin of the true side
Nkeep_t_n rail_t rail_c vss vss nmos_lvt l=20n nfin=1 $ 1 fin: a third of the stage, aligns the edges without latching
Nkeep_t_p rail_t rail_c vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: a third of the stage
Nkeep_c_n rail_c rail_t vss vss nmos_lvt l=20n nfin=1 $ 1 fin: a third of the stage
Nkeep_c_p rail_c rail_t vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: a third of the stage
Nout_n ck rail_t vss vss nmos_lvt l=20n nfin=6 $ 6 fins: drives the delay line input buffer
Nout_p ck rail_t vdd vdd pmos_lvt l=20n nfin=7 $ 7 fins: P/N 7:6 gives equal rise and fall
Ndummy_n dummy rail_c vss vss nmos_lvt l=20n nfin=6 $ 6 fins: loads rail_c as ck loads rail_t
Ndummy_p dummy rail_c vdd vdd pmos_lvt l=20n nfin=7 $ 7 fins: loads rail_c as ck loads rail_t

Cswing_ref swing_ref vss {0.15f*cscale}
Creplica replica vss {0.15f*cscale}
Ccommon common vss {0.15f*cscale}
Creplica_tail replica_tail vss {0.15f*cscale}
Copamp_bias opamp_bias vss {0.15f*cscale}
Copamp_tail opamp_tail vss {0.15f*cscale}
Cmirror mirror vss {0.15f*cscale}
Cbias bias vss {0.15f*cscale}
Coutp outp vss {0.15f*cscale}
Coutn outn vss {0.15f*cscale}
Ctail tail vss {0.15f*cscale}
Cin_t in_t vss {0.15f*cscale}
Cin_c in_c vss {0.15f*cscale}
Cmid_t mid_t vss {0.15f*cscale}
Cmid_c mid_c vss {0.15f*cscale}
Crail_t rail_t vss {0.15f*cscale}
Crail_c rail_c vss {0.15f*cscale}
Cdummy dummy vss {0.15f*cscale}
.ends wck_receiver
