* zq_calibration: driver and termination replicas, references, comparator steering and decision latch
.subckt zq_calibration zq rpu0 rpu1 rpu2 rpu3 rpu4 rpu5 rpu6 rpu7 rpu_half
+ rtt0 rtt1 rtt2 rtt3 rtt4 rtt5 rtt6 rtt7 rpd0 rpd1 rpd2 rpd3 rpd4 rpd5 rpd6 rpd7 rpd_half
+ rsl0 rsl1 rsl2 rsl3 rsl4 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpu7 sel0 sel1 swap
+ cmp_inp cmp_ref cmp_outp cmp_outn zq_cmp vddq vdd vss
+ dvt_steer_set_n=0 dvt_steer_set_p=0 dvt_steer_cross_set_n=0 dvt_steer_cross_set_p=0
+ dvt_steer_reset_n=0 dvt_steer_reset_p=0 dvt_steer_cross_reset_n=0 dvt_steer_cross_reset_p=0
+ dvt_set_n=0 dvt_set_hold_n=0 dvt_set_p=0 dvt_set_hold_p=0
+ dvt_reset_n=0 dvt_reset_hold_n=0 dvt_reset_p=0 dvt_reset_hold_p=0
+ dvt_out_p=0 dvt_out_n=0
+ dvt_pre_inp0=0 dvt_pre_inp1=0 dvt_pre_inp2=0 dvt_pre_inp3=0 dvt_pre_ref0=0 dvt_pre_ref1=0 dvt_pre_ref2=0 dvt_pre_ref3=0

* Replica scales keep whole fins. Pull-up 1/4 (4 fins, 4000 ohm a unit) is 240 ohm at 24 units,
* so it balances against the 240 ohm near VDDQ/2. Pull-down 1/10 (2 fins, 6800 ohm a unit) is
* the largest scale whose half unit is still one fin. Termination 1/3 (2 fins, 12900 ohm a unit)
* is 180 ohm at its ss code, so zq sits near 0.57 VDDQ, where the leg's R(V) is close to its
* geometric centre.

* pull-up replica gates
Npu_inv_p0 pu_gate0 rpu0 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Npu_inv_n0 pu_gate0 rpu0 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Npu_inv_p1 pu_gate1 rpu1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Npu_inv_n1 pu_gate1 rpu1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Npu_inv_p2 pu_gate2 rpu2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Npu_inv_n2 pu_gate2 rpu2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Npu_inv_p3 pu_gate3 rpu3 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Npu_inv_n3 pu_gate3 rpu3 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Npu_inv_p4 pu_gate4 rpu4 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Npu_inv_n4 pu_gate4 rpu4 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Npu_inv_p5 pu_gate5 rpu5 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Npu_inv_n5 pu_gate5 rpu5 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Npu_inv_p6 pu_gate6 rpu6 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Npu_inv_n6 pu_gate6 rpu6 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Npu_inv_p7 pu_gate7 rpu7 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Npu_inv_n7 pu_gate7 rpu7 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Npu_inv_ph pu_gate_half rpu_half vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Npu_inv_nh pu_gate_half rpu_half vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code

* pull-up replica legs, 1/4 scale
Npu0 pu_mid0 pu_gate0 vddq vddq pmos_slvt l=20n nfin=4 $ 1 unit
Rpu0 pu_mid0 zq {4000*rscale}
Npu1 pu_mid1 pu_gate1 vddq vddq pmos_slvt l=20n nfin=8 $ 2 units
Rpu1 pu_mid1 zq {2000*rscale}
Npu2 pu_mid2 pu_gate2 vddq vddq pmos_slvt l=20n nfin=16 $ 4 units
Rpu2 pu_mid2 zq {1000*rscale}
Npu3 pu_mid3 pu_gate3 vddq vddq pmos_slvt l=20n nfin=32 $ 8 units
Rpu3 pu_mid3 zq {500*rscale}
Npu4 pu_mid4 pu_gate4 vddq vddq pmos_slvt l=20n nfin=32 $ 8 units
Rpu4 pu_mid4 zq {500*rscale}
Npu5 pu_mid5 pu_gate5 vddq vddq pmos_slvt l=20n nfin=32 $ 8 units
Rpu5 pu_mid5 zq {500*rscale}
Npu6 pu_mid6 pu_gate6 vddq vddq pmos_slvt l=20n nfin=32 $ 8 units
Rpu6 pu_mid6 zq {500*rscale}
Npu7 pu_mid7 pu_gate7 vddq vddq pmos_slvt l=20n nfin=32 $ 8 units
Rpu7 pu_mid7 zq {500*rscale}
Npu_half pu_mid_half pu_gate_half vddq vddq pmos_slvt l=20n nfin=2 $ half unit
Rpu_half pu_mid_half zq {8000*rscale}

* termination replica gates
Ntt_inv_p0 tt_gate0 rtt0 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Ntt_inv_n0 tt_gate0 rtt0 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Ntt_inv_p1 tt_gate1 rtt1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Ntt_inv_n1 tt_gate1 rtt1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Ntt_inv_p2 tt_gate2 rtt2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Ntt_inv_n2 tt_gate2 rtt2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Ntt_inv_p3 tt_gate3 rtt3 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Ntt_inv_n3 tt_gate3 rtt3 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Ntt_inv_p4 tt_gate4 rtt4 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Ntt_inv_n4 tt_gate4 rtt4 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Ntt_inv_p5 tt_gate5 rtt5 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Ntt_inv_n5 tt_gate5 rtt5 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Ntt_inv_p6 tt_gate6 rtt6 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Ntt_inv_n6 tt_gate6 rtt6 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Ntt_inv_p7 tt_gate7 rtt7 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Ntt_inv_n7 tt_gate7 rtt7 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code

* termination replica legs, 1/3 scale
Ntt0 tt_mid0 tt_gate0 vddq vddq pmos_rvt l=20n nfin=2 $ weight 1
Rtt0 tt_mid0 zq {12900*rscale}
Ntt1 tt_mid1 tt_gate1 vddq vddq pmos_rvt l=20n nfin=4 $ weight 2
Rtt1 tt_mid1 zq {6450*rscale}
Ntt2 tt_mid2 tt_gate2 vddq vddq pmos_rvt l=20n nfin=8 $ weight 4
Rtt2 tt_mid2 zq {3225*rscale}
Ntt3 tt_mid3 tt_gate3 vddq vddq pmos_rvt l=20n nfin=16 $ weight 8
Rtt3 tt_mid3 zq {1612.5*rscale}
Ntt4 tt_mid4 tt_gate4 vddq vddq pmos_rvt l=20n nfin=32 $ weight 16
Rtt4 tt_mid4 zq {806.25*rscale}
Ntt5 tt_mid5 tt_gate5 vddq vddq pmos_rvt l=20n nfin=64 $ weight 32
Rtt5 tt_mid5 zq {403.125*rscale}
Ntt6 tt_mid6 tt_gate6 vddq vddq pmos_rvt l=20n nfin=128 $ weight 64
Rtt6 tt_mid6 zq {201.5625*rscale}
Ntt7 tt_mid7 tt_gate7 vddq vddq pmos_rvt l=20n nfin=256 $ weight 128
Rtt7 tt_mid7 zq {100.78125*rscale}

* slew replica gates
Nsl_inv_p0 sl_gate0 rsl0 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Nsl_inv_n0 sl_gate0 rsl0 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Nsl_inv_p1 sl_gate1 rsl1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Nsl_inv_n1 sl_gate1 rsl1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Nsl_inv_p2 sl_gate2 rsl2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Nsl_inv_n2 sl_gate2 rsl2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Nsl_inv_p3 sl_gate3 rsl3 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Nsl_inv_n3 sl_gate3 rsl3 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Nsl_inv_p4 sl_gate4 rsl4 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Nsl_inv_n4 sl_gate4 rsl4 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code

* slew replica, transistor only so that its count follows transistor speed and not the resistors
Nsl0 zq sl_gate0 vddq vddq pmos_rvt l=20n nfin=4 $ 4 fins a unit: about 16 units at tt, 24 at ss, 11 at ff
Nsl1 zq sl_gate1 vddq vddq pmos_rvt l=20n nfin=8 $ 2 units
Nsl2 zq sl_gate2 vddq vddq pmos_rvt l=20n nfin=16 $ 4 units
Nsl3 zq sl_gate3 vddq vddq pmos_rvt l=20n nfin=32 $ 8 units
Nsl4 zq sl_gate4 vddq vddq pmos_rvt l=20n nfin=64 $ 16 units

* pull-up copy gates, driven by the calibrated pull-up code
Ncp_inv_p0 cp_gate0 zpu0 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Ncp_inv_n0 cp_gate0 zpu0 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Ncp_inv_p1 cp_gate1 zpu1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Ncp_inv_n1 cp_gate1 zpu1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Ncp_inv_p2 cp_gate2 zpu2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Ncp_inv_n2 cp_gate2 zpu2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Ncp_inv_p3 cp_gate3 zpu3 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Ncp_inv_n3 cp_gate3 zpu3 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Ncp_inv_p4 cp_gate4 zpu4 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Ncp_inv_n4 cp_gate4 zpu4 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Ncp_inv_p5 cp_gate5 zpu5 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Ncp_inv_n5 cp_gate5 zpu5 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Ncp_inv_p6 cp_gate6 zpu6 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Ncp_inv_n6 cp_gate6 zpu6 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code
Ncp_inv_p7 cp_gate7 zpu7 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static code
Ncp_inv_n7 cp_gate7 zpu7 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static code

* pull-up copy legs, 1/4 scale like the pull-up replica, into the pull-down node
Ncp0 cp_mid0 cp_gate0 vddq vddq pmos_slvt l=20n nfin=4 $ 1 unit
Rcp0 cp_mid0 pd_node {4000*rscale}
Ncp1 cp_mid1 cp_gate1 vddq vddq pmos_slvt l=20n nfin=8 $ 2 units
Rcp1 cp_mid1 pd_node {2000*rscale}
Ncp2 cp_mid2 cp_gate2 vddq vddq pmos_slvt l=20n nfin=16 $ 4 units
Rcp2 cp_mid2 pd_node {1000*rscale}
Ncp3 cp_mid3 cp_gate3 vddq vddq pmos_slvt l=20n nfin=32 $ 8 units
Rcp3 cp_mid3 pd_node {500*rscale}
Ncp4 cp_mid4 cp_gate4 vddq vddq pmos_slvt l=20n nfin=32 $ 8 units
Rcp4 cp_mid4 pd_node {500*rscale}
Ncp5 cp_mid5 cp_gate5 vddq vddq pmos_slvt l=20n nfin=32 $ 8 units
Rcp5 cp_mid5 pd_node {500*rscale}
Ncp6 cp_mid6 cp_gate6 vddq vddq pmos_slvt l=20n nfin=32 $ 8 units
Rcp6 cp_mid6 pd_node {500*rscale}
Ncp7 cp_mid7 cp_gate7 vddq vddq pmos_slvt l=20n nfin=32 $ 8 units
Rcp7 cp_mid7 pd_node {500*rscale}

* pull-down replica legs, 1/10 scale, gates straight from the code
Npd0 pd_mid0 rpd0 vss vss nmos_slvt l=20n nfin=2 $ 1 unit
Rpd0 pd_node pd_mid0 {6800*rscale}
Npd1 pd_mid1 rpd1 vss vss nmos_slvt l=20n nfin=4 $ 2 units
Rpd1 pd_node pd_mid1 {3400*rscale}
Npd2 pd_mid2 rpd2 vss vss nmos_slvt l=20n nfin=8 $ 4 units
Rpd2 pd_node pd_mid2 {1700*rscale}
Npd3 pd_mid3 rpd3 vss vss nmos_slvt l=20n nfin=16 $ 8 units
Rpd3 pd_node pd_mid3 {850*rscale}
Npd4 pd_mid4 rpd4 vss vss nmos_slvt l=20n nfin=16 $ 8 units
Rpd4 pd_node pd_mid4 {850*rscale}
Npd5 pd_mid5 rpd5 vss vss nmos_slvt l=20n nfin=16 $ 8 units
Rpd5 pd_node pd_mid5 {850*rscale}
Npd6 pd_mid6 rpd6 vss vss nmos_slvt l=20n nfin=16 $ 8 units
Rpd6 pd_node pd_mid6 {850*rscale}
Npd7 pd_mid7 rpd7 vss vss nmos_slvt l=20n nfin=16 $ 8 units
Rpd7 pd_node pd_mid7 {850*rscale}
Npd_half pd_mid_half rpd_half vss vss nmos_slvt l=20n nfin=1 $ half unit
Rpd_half pd_node pd_mid_half {13600*rscale}
Rpd_bleed pd_node vss {1meg*rscale} $ holds the node while both sides are off, 0.04 % of the current at balance

* reference string
* The taps sit where each calibrated leg's R(V) at ss is centred on its target, with the balance
* on a whole unit so that the rule's rounding can't flip with the comparator's offset there.
* 20 kohm in all, and 1 pF on each tap holds the comparator's kick at the sampling edge.
Rstring_pd vddq ref_pd {7604*rscale} $ 0.6198 VDDQ for the pull-down node
Rstring_tt ref_pd ref_tt {964*rscale} $ 0.5716 VDDQ for the termination replica
Rstring_slew ref_tt ref_slew {800*rscale} $ 0.5316 VDDQ for the slew replica
Rstring_pu ref_slew ref_pu {706*rscale} $ 0.4963 VDDQ for the pull-up replica
Rstring_ground ref_pu vss {9926*rscale}
Cref_pd ref_pd vss {1p*cscale}
Cref_tt ref_tt vss {1p*cscale}
Cref_slew ref_slew vss {1p*cscale}
Cref_pu ref_pu vss {1p*cscale}

* select: 0 pull-up, 1 termination, 2 pull-down, 3 slew
Nsel0_inv_p sel0_b sel0 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static select
Nsel0_inv_n sel0_b sel0 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static select
Nsel1_inv_p sel1_b sel1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static select
Nsel1_inv_n sel1_b sel1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static select

* input mux, a tree of transmission gates on sel0 then sel1
* Side a rises and side b falls as the selected replica gets stronger. The pull-down node falls
* as its replica gets stronger, so it goes to side b and its reference to side a. zq passes two
* gates on side a as the references do on side b, so that both inputs settle alike after the
* comparator's kick; with one gate less, the nominal comparator read a half unit strong in both
* swap states.
Nb_pu_n ref_pu sel0_b b_low vss nmos_rvt l=20n nfin=2 $ 2 fins: a few kohm, settles the input within the clock's low phase
Nb_pu_p ref_pu sel0 b_low vdd pmos_rvt l=20n nfin=2 $ 2 fins: passes the upper half of the range
Nb_tt_n ref_tt sel0 b_low vss nmos_rvt l=20n nfin=2 $ 2 fins: as above
Nb_tt_p ref_tt sel0_b b_low vdd pmos_rvt l=20n nfin=2 $ 2 fins: as above
Nb_pd_n pd_node sel0_b b_high vss nmos_rvt l=20n nfin=2 $ 2 fins: as above
Nb_pd_p pd_node sel0 b_high vdd pmos_rvt l=20n nfin=2 $ 2 fins: as above
Nb_slew_n ref_slew sel0 b_high vss nmos_rvt l=20n nfin=2 $ 2 fins: as above
Nb_slew_p ref_slew sel0_b b_high vdd pmos_rvt l=20n nfin=2 $ 2 fins: as above
Nb_low_n b_low sel1_b side_b vss nmos_rvt l=20n nfin=2 $ 2 fins: as above
Nb_low_p b_low sel1 side_b vdd pmos_rvt l=20n nfin=2 $ 2 fins: as above
Nb_high_n b_high sel1 side_b vss nmos_rvt l=20n nfin=2 $ 2 fins: as above
Nb_high_p b_high sel1_b side_b vdd pmos_rvt l=20n nfin=2 $ 2 fins: as above
Na_pd_n ref_pd sel0_b a_high vss nmos_rvt l=20n nfin=2 $ 2 fins: as above
Na_pd_p ref_pd sel0 a_high vdd pmos_rvt l=20n nfin=2 $ 2 fins: as above
Na_slew_n zq sel0 a_high vss nmos_rvt l=20n nfin=2 $ 2 fins: as above
Na_slew_p zq sel0_b a_high vdd pmos_rvt l=20n nfin=2 $ 2 fins: as above
Na_zq_n zq sel0_b a_low vss nmos_rvt l=20n nfin=2 $ 2 fins: as above
Na_zq_p zq sel0 a_low vdd pmos_rvt l=20n nfin=2 $ 2 fins: as above
Na_zq_alternate_n zq sel0 a_low vss nmos_rvt l=20n nfin=2 $ 2 fins: as above
Na_zq_alternate_p zq sel0_b a_low vdd pmos_rvt l=20n nfin=2 $ 2 fins: as above
Na_low_n a_low sel1_b side_a vss nmos_rvt l=20n nfin=2 $ 2 fins: as above
Na_low_p a_low sel1 side_a vdd pmos_rvt l=20n nfin=2 $ 2 fins: as above
Na_high_n a_high sel1 side_a vss nmos_rvt l=20n nfin=2 $ 2 fins: as above
Na_high_p a_high sel1_b side_a vdd pmos_rvt l=20n nfin=2 $ 2 fins: as above

* swap crossbar
Nswap_inv_p swap_b swap vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static swap
Nswap_inv_n swap_b swap vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static swap
Ninp_a_n side_a swap_b pre_inp vss nmos_rvt l=20n nfin=2 $ 2 fins: as the mux
Ninp_a_p side_a swap pre_inp vdd pmos_rvt l=20n nfin=2 $ 2 fins: as the mux
Ninp_b_n side_b swap pre_inp vss nmos_rvt l=20n nfin=2 $ 2 fins: as the mux
Ninp_b_p side_b swap_b pre_inp vdd pmos_rvt l=20n nfin=2 $ 2 fins: as the mux
Nref_b_n side_b swap_b pre_ref vss nmos_rvt l=20n nfin=2 $ 2 fins: as the mux
Nref_b_p side_b swap pre_ref vdd pmos_rvt l=20n nfin=2 $ 2 fins: as the mux
Nref_a_n side_a swap pre_ref vss nmos_rvt l=20n nfin=2 $ 2 fins: as the mux
Nref_a_p side_a swap_b pre_ref vdd pmos_rvt l=20n nfin=2 $ 2 fins: as the mux

* preamplifier: a gain of about 5 ahead of the slicer, so that the slicer's own offset counts a
* fifth. Each input device is four parallel devices that mismatch apart, as one device of four
* times the area would. Its outputs give both slicer inputs the same source impedance. The
* ref devices' drain rises when pre_inp is above pre_ref, so it drives the slicer's inp.
Npre_inp0 cmp_ref pre_inp pre_tail vss nmos_slvt l=20n nfin=2 delvtrand={dvt_pre_inp0} $ 2 fins: weak inversion at 10 uA a device, for gain
Npre_inp1 cmp_ref pre_inp pre_tail vss nmos_slvt l=20n nfin=2 delvtrand={dvt_pre_inp1} $ 2 fins: as above
Npre_inp2 cmp_ref pre_inp pre_tail vss nmos_slvt l=20n nfin=2 delvtrand={dvt_pre_inp2} $ 2 fins: as above
Npre_inp3 cmp_ref pre_inp pre_tail vss nmos_slvt l=20n nfin=2 delvtrand={dvt_pre_inp3} $ 2 fins: as above
Npre_ref0 cmp_inp pre_ref pre_tail vss nmos_slvt l=20n nfin=2 delvtrand={dvt_pre_ref0} $ 2 fins: as above
Npre_ref1 cmp_inp pre_ref pre_tail vss nmos_slvt l=20n nfin=2 delvtrand={dvt_pre_ref1} $ 2 fins: as above
Npre_ref2 cmp_inp pre_ref pre_tail vss nmos_slvt l=20n nfin=2 delvtrand={dvt_pre_ref2} $ 2 fins: as above
Npre_ref3 cmp_inp pre_ref pre_tail vss nmos_slvt l=20n nfin=2 delvtrand={dvt_pre_ref3} $ 2 fins: as above
Rpre_tail pre_tail vss {3.75k*rscale} $ about 40 uA from the 0.15 V left under the inputs
Rpre_load_inp vdd cmp_inp {10k*rscale} $ 2.7 times the tail, so the outputs sit near 0.45 V
Rpre_load_ref vdd cmp_ref {10k*rscale}

* comparator outputs crossed back with swap, so that set always means strong
Nsteer_set_n cmp_outp swap_b set vss nmos_rvt l=20n nfin=1 delvtrand={dvt_steer_set_n} $ 1 fin: drives one latch gate
Nsteer_set_p cmp_outp swap set vdd pmos_rvt l=20n nfin=1 delvtrand={dvt_steer_set_p} $ 1 fin: drives one latch gate
Nsteer_cross_set_n cmp_outn swap set vss nmos_rvt l=20n nfin=1 delvtrand={dvt_steer_cross_set_n} $ 1 fin: drives one latch gate
Nsteer_cross_set_p cmp_outn swap_b set vdd pmos_rvt l=20n nfin=1 delvtrand={dvt_steer_cross_set_p} $ 1 fin: drives one latch gate
Nsteer_reset_n cmp_outn swap_b reset vss nmos_rvt l=20n nfin=1 delvtrand={dvt_steer_reset_n} $ 1 fin: drives one latch gate
Nsteer_reset_p cmp_outn swap reset vdd pmos_rvt l=20n nfin=1 delvtrand={dvt_steer_reset_p} $ 1 fin: drives one latch gate
Nsteer_cross_reset_n cmp_outp swap reset vss nmos_rvt l=20n nfin=1 delvtrand={dvt_steer_cross_reset_n} $ 1 fin: drives one latch gate
Nsteer_cross_reset_p cmp_outp swap_b reset vdd pmos_rvt l=20n nfin=1 delvtrand={dvt_steer_cross_reset_p} $ 1 fin: drives one latch gate

* SR latch: holds the decision while the comparator's outputs are back at zero
Nset_p latch_set_stack set vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt_set_p} $ 2 fins: series pair, flips the latch in well under a ns
Nset_hold_p latch_b latch latch_set_stack vdd pmos_rvt l=20n nfin=2 delvtrand={dvt_set_hold_p} $ 2 fins: series pair
Nset_n latch_b set vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt_set_n} $ 1 fin: overpowers the series pair on a set
Nset_hold_n latch_b latch vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt_set_hold_n} $ 1 fin: holds
Nreset_p latch_reset_stack reset vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt_reset_p} $ 2 fins: series pair
Nreset_hold_p latch latch_b latch_reset_stack vdd pmos_rvt l=20n nfin=2 delvtrand={dvt_reset_hold_p} $ 2 fins: series pair
Nreset_n latch reset vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt_reset_n} $ 1 fin: overpowers the series pair on a reset
Nreset_hold_n latch latch_b vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt_reset_hold_n} $ 1 fin: holds
Nout_p zq_cmp latch_b vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt_out_p} $ 1 fin: into the logic's first synchroniser flop
Nout_n zq_cmp latch_b vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt_out_n} $ 1 fin: into the logic's first synchroniser flop

* local wiring
Cpu_mid0 pu_mid0 vss {0.15f*cscale}
Cpu_mid1 pu_mid1 vss {0.15f*cscale}
Cpu_mid2 pu_mid2 vss {0.15f*cscale}
Cpu_mid3 pu_mid3 vss {0.15f*cscale}
Cpu_mid4 pu_mid4 vss {0.15f*cscale}
Cpu_mid5 pu_mid5 vss {0.15f*cscale}
Cpu_mid6 pu_mid6 vss {0.15f*cscale}
Cpu_mid7 pu_mid7 vss {0.15f*cscale}
Cpu_mid_half pu_mid_half vss {0.15f*cscale}
Cpu_gate0 pu_gate0 vss {0.15f*cscale}
Cpu_gate1 pu_gate1 vss {0.15f*cscale}
Cpu_gate2 pu_gate2 vss {0.15f*cscale}
Cpu_gate3 pu_gate3 vss {0.15f*cscale}
Cpu_gate4 pu_gate4 vss {0.15f*cscale}
Cpu_gate5 pu_gate5 vss {0.15f*cscale}
Cpu_gate6 pu_gate6 vss {0.15f*cscale}
Cpu_gate7 pu_gate7 vss {0.15f*cscale}
Cpu_gate_half pu_gate_half vss {0.15f*cscale}
Ctt_mid0 tt_mid0 vss {0.15f*cscale}
Ctt_mid1 tt_mid1 vss {0.15f*cscale}
Ctt_mid2 tt_mid2 vss {0.15f*cscale}
Ctt_mid3 tt_mid3 vss {0.15f*cscale}
Ctt_mid4 tt_mid4 vss {0.15f*cscale}
Ctt_mid5 tt_mid5 vss {0.15f*cscale}
Ctt_mid6 tt_mid6 vss {0.15f*cscale}
Ctt_mid7 tt_mid7 vss {0.15f*cscale}
Ctt_gate0 tt_gate0 vss {0.15f*cscale}
Ctt_gate1 tt_gate1 vss {0.15f*cscale}
Ctt_gate2 tt_gate2 vss {0.15f*cscale}
Ctt_gate3 tt_gate3 vss {0.15f*cscale}
Ctt_gate4 tt_gate4 vss {0.15f*cscale}
Ctt_gate5 tt_gate5 vss {0.15f*cscale}
Ctt_gate6 tt_gate6 vss {0.15f*cscale}
Ctt_gate7 tt_gate7 vss {0.15f*cscale}
Csl_gate0 sl_gate0 vss {0.15f*cscale}
Csl_gate1 sl_gate1 vss {0.15f*cscale}
Csl_gate2 sl_gate2 vss {0.15f*cscale}
Csl_gate3 sl_gate3 vss {0.15f*cscale}
Csl_gate4 sl_gate4 vss {0.15f*cscale}
Ccp_mid0 cp_mid0 vss {0.15f*cscale}
Ccp_mid1 cp_mid1 vss {0.15f*cscale}
Ccp_mid2 cp_mid2 vss {0.15f*cscale}
Ccp_mid3 cp_mid3 vss {0.15f*cscale}
Ccp_mid4 cp_mid4 vss {0.15f*cscale}
Ccp_mid5 cp_mid5 vss {0.15f*cscale}
Ccp_mid6 cp_mid6 vss {0.15f*cscale}
Ccp_mid7 cp_mid7 vss {0.15f*cscale}
Ccp_gate0 cp_gate0 vss {0.15f*cscale}
Ccp_gate1 cp_gate1 vss {0.15f*cscale}
Ccp_gate2 cp_gate2 vss {0.15f*cscale}
Ccp_gate3 cp_gate3 vss {0.15f*cscale}
Ccp_gate4 cp_gate4 vss {0.15f*cscale}
Ccp_gate5 cp_gate5 vss {0.15f*cscale}
Ccp_gate6 cp_gate6 vss {0.15f*cscale}
Ccp_gate7 cp_gate7 vss {0.15f*cscale}
Cpd_mid0 pd_mid0 vss {0.15f*cscale}
Cpd_mid1 pd_mid1 vss {0.15f*cscale}
Cpd_mid2 pd_mid2 vss {0.15f*cscale}
Cpd_mid3 pd_mid3 vss {0.15f*cscale}
Cpd_mid4 pd_mid4 vss {0.15f*cscale}
Cpd_mid5 pd_mid5 vss {0.15f*cscale}
Cpd_mid6 pd_mid6 vss {0.15f*cscale}
Cpd_mid7 pd_mid7 vss {0.15f*cscale}
Cpd_mid_half pd_mid_half vss {0.15f*cscale}
Cpd_node pd_node vss {0.15f*cscale}
Csel0_b sel0_b vss {0.15f*cscale}
Csel1_b sel1_b vss {0.15f*cscale}
Cb_low b_low vss {0.15f*cscale}
Cb_high b_high vss {0.15f*cscale}
Ca_high a_high vss {0.15f*cscale}
Ca_low a_low vss {0.15f*cscale}
Cpre_inp pre_inp vss {0.15f*cscale}
Cpre_ref pre_ref vss {0.15f*cscale}
Cpre_tail pre_tail vss {0.15f*cscale}
Cside_a side_a vss {0.15f*cscale}
Cside_b side_b vss {0.15f*cscale}
Cswap_b swap_b vss {0.15f*cscale}
Cset set vss {0.15f*cscale}
Creset reset vss {0.15f*cscale}
Clatch latch vss {0.15f*cscale}
Clatch_b latch_b vss {0.15f*cscale}
Clatch_set_stack latch_set_stack vss {0.15f*cscale}
Clatch_reset_stack latch_reset_stack vss {0.15f*cscale}
.ends zq_calibration
