* dfe_select: loop-unrolled one-tap DFE with merged select and latch
.subckt dfe_select ep_p ep_n em_p em_n op_p op_n om_p om_n clk_e clk_eb clk_o clk_ob m0 m1 d_even d_odd d_even_lower d_odd_lower vdd vss

* mode decode
* PAM3 (m1 m0 = 11) runs the main path as force +, so d_even and d_odd carry the upper eye there.
Nm0_up m0_b m0 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static
Nm0_down m0_b m0 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static
Nminus_off_up minus_off m1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static
Nminus_off_up2 minus_off m0_b vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static
Nminus_off_down minus_off m1 minus_off_mid vss nmos_rvt l=20n nfin=1 $ 1 fin: static
Nminus_off_down2 minus_off_mid m0_b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static
Nnormal_up normal_mid m0 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static
Nnormal_up2 normal_on m1 normal_mid vdd pmos_rvt l=20n nfin=1 $ 1 fin: static
Nnormal_down normal_on m0 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static
Nnormal_down2 normal_on m1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static
Nnormal_off_up normal_off normal_on vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static
Nnormal_off_down normal_off normal_on vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static
Npam3_b_up pam3_b m0 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static
Npam3_b_up2 pam3_b m1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static
Npam3_b_down pam3_b m0 pam3_b_mid vss nmos_rvt l=20n nfin=1 $ 1 fin: static
Npam3_b_down2 pam3_b_mid m1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static
Npam3_up pam3 pam3_b vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives two static feet
Npam3_down pam3 pam3_b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: drives two static feet

* even foot clocks
* Each foot clock is the phase clock gated by the mode. It switches off a few ps after its clock
* falls, well before the other phase's latch can move the select, so a slow slicer reset can't flip
* a held decision.
Nfoot_clock_normal_up_e foot_normal_e_mid normal_off vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: foot on before a 10 mV slicer resolves
Nfoot_clock_normal_up2_e foot_clock_normal_e clk_eb foot_normal_e_mid vdd pmos_slvt l=20n nfin=3 $ 3 fins: foot on before a 10 mV slicer resolves
Nfoot_clock_normal_down_e foot_clock_normal_e clk_eb vss vss nmos_slvt l=20n nfin=2 $ 2 fins: foot off within 5 ps of clk_e falling
Nfoot_clock_normal_down2_e foot_clock_normal_e normal_off vss vss nmos_slvt l=20n nfin=1 $ 1 fin: static input
Nfoot_clock_plus_up_e foot_plus_e_mid m0_b vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: as the normal foot clock
Nfoot_clock_plus_up2_e foot_clock_plus_e clk_eb foot_plus_e_mid vdd pmos_slvt l=20n nfin=3 $ 3 fins: as the normal foot clock
Nfoot_clock_plus_down_e foot_clock_plus_e clk_eb vss vss nmos_slvt l=20n nfin=2 $ 2 fins: as the normal foot clock
Nfoot_clock_plus_down2_e foot_clock_plus_e m0_b vss vss nmos_slvt l=20n nfin=1 $ 1 fin: static input
Nfoot_clock_minus_up_e foot_minus_e_mid minus_off vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: as the normal foot clock
Nfoot_clock_minus_up2_e foot_clock_minus_e clk_eb foot_minus_e_mid vdd pmos_slvt l=20n nfin=3 $ 3 fins: as the normal foot clock
Nfoot_clock_minus_down_e foot_clock_minus_e clk_eb vss vss nmos_slvt l=20n nfin=2 $ 2 fins: as the normal foot clock
Nfoot_clock_minus_down2_e foot_clock_minus_e minus_off vss vss nmos_slvt l=20n nfin=1 $ 1 fin: static input

* even select
* The set and reset domino nodes precharge while clk_e is low. The slicer outputs pull one down
* through the select device that the odd latch turns on, so no gate mux or latch setup sits in the loop.
Nprecharge_set_e set_e_b clk_e vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: back high well inside the low phase
Nprecharge_reset_e reset_e_b clk_e vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: back high well inside the low phase
Nplus_set_e set_e_b ep_p plus_e vss nmos_slvt l=20n nfin=4 $ 4 fins: three-high stack, loop 32 ps at ss
Nplus_reset_e reset_e_b ep_n plus_e vss nmos_slvt l=20n nfin=4 $ 4 fins: three-high stack, loop 32 ps at ss
Nminus_set_e set_e_b em_p minus_e vss nmos_slvt l=20n nfin=4 $ 4 fins: three-high stack, loop 32 ps at ss
Nminus_reset_e reset_e_b em_n minus_e vss nmos_slvt l=20n nfin=4 $ 4 fins: three-high stack, loop 32 ps at ss
Nselect_plus_e plus_e q_odd normal_e vss nmos_slvt l=20n nfin=4 $ 4 fins: stack speed against load on the odd latch
Nselect_minus_e minus_e qb_odd normal_e vss nmos_slvt l=20n nfin=4 $ 4 fins: stack speed against load on the odd latch
Nfoot_normal_e normal_e foot_clock_normal_e vss vss nmos_slvt l=20n nfin=6 $ 6 fins: shared by both select branches
Nfoot_plus_e plus_e foot_clock_plus_e vss vss nmos_slvt l=20n nfin=4 $ 4 fins: forced modes have a two-high stack
Nfoot_minus_e minus_e foot_clock_minus_e vss vss nmos_slvt l=20n nfin=4 $ 4 fins: forced modes have a two-high stack

* even latch
* The falling domino node pulls one output up while its inverse pulls the other down, both at once.
* At tt d_even moves 28 to 37 ps after clk_e rises, at 10 mV and at 150 mV overdrive alike, so it
* is valid from 37 ps after one clk_e rising edge to 28 ps after the next. d_odd does the same
* against clk_o. Read each just before its own next rising edge.
Nset_up_e set_e set_e_b vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: drives one 3-fin pull-down
Nset_down_e set_e set_e_b vss vss nmos_slvt l=20n nfin=2 $ 2 fins: light load on the domino node
Nreset_up_e reset_e reset_e_b vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: drives one 3-fin pull-down
Nreset_down_e reset_e reset_e_b vss vss nmos_slvt l=20n nfin=2 $ 2 fins: light load on the domino node
Nq_up_e q_even set_e_b vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: drives the odd select gates and overrides the keeper
Nq_down_e q_even reset_e vss vss nmos_slvt l=20n nfin=3 $ 3 fins: drives the odd select gates and overrides the keeper
Nqb_up_e qb_even reset_e_b vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: drives the odd select gates and overrides the keeper
Nqb_down_e qb_even set_e vss vss nmos_slvt l=20n nfin=3 $ 3 fins: drives the odd select gates and overrides the keeper
Nkeep_q_up_e q_even qb_even vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak keeper
Nkeep_q_down_e q_even qb_even vss vss nmos_rvt l=20n nfin=1 $ 1 fin: weak keeper
Nkeep_qb_up_e qb_even q_even vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak keeper
Nkeep_qb_down_e qb_even q_even vss vss nmos_rvt l=20n nfin=1 $ 1 fin: weak keeper
Nout_up_e d_even qb_even vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: outside the loop, read a phase later
Nout_down_e d_even qb_even vss vss nmos_rvt l=20n nfin=1 $ 1 fin: outside the loop, read a phase later

* even lower latch
* The - slicers' decisions in PAM3, off the NRZ loop. Its foot is static, because nothing here
* selects and a slow slicer reset only fights the precharge with the value already held. In NRZ
* the foot is off, the domino nodes stay high and the latch holds whatever it had.
Nprecharge_lower_set_e lower_set_e_b clk_e vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: a whole low phase to recharge
Nprecharge_lower_reset_e lower_reset_e_b clk_e vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: a whole low phase to recharge
Nlower_set_e lower_set_e_b em_p lower_e vss nmos_slvt l=20n nfin=1 $ 1 fin: least load on the slicer in the NRZ loop
Nlower_reset_e lower_reset_e_b em_n lower_e vss nmos_slvt l=20n nfin=1 $ 1 fin: least load on the slicer in the NRZ loop
Nfoot_lower_e lower_e pam3 vss vss nmos_slvt l=20n nfin=2 $ 2 fins: shared by set and reset
Nlower_set_up_e lower_set_e lower_set_e_b vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives one 2-fin pull-down
Nlower_set_down_e lower_set_e lower_set_e_b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: light load on the domino node
Nlower_reset_up_e lower_reset_e lower_reset_e_b vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives one 2-fin pull-down
Nlower_reset_down_e lower_reset_e lower_reset_e_b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: light load on the domino node
Nlower_q_up_e lower_q_even lower_set_e_b vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: overrides the keeper
Nlower_q_down_e lower_q_even lower_reset_e vss vss nmos_slvt l=20n nfin=2 $ 2 fins: overrides the keeper
Nlower_qb_up_e lower_qb_even lower_reset_e_b vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: overrides the keeper
Nlower_qb_down_e lower_qb_even lower_set_e vss vss nmos_slvt l=20n nfin=2 $ 2 fins: overrides the keeper
Nlower_keep_q_up_e lower_q_even lower_qb_even vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak keeper
Nlower_keep_q_down_e lower_q_even lower_qb_even vss vss nmos_rvt l=20n nfin=1 $ 1 fin: weak keeper
Nlower_keep_qb_up_e lower_qb_even lower_q_even vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak keeper
Nlower_keep_qb_down_e lower_qb_even lower_q_even vss vss nmos_rvt l=20n nfin=1 $ 1 fin: weak keeper
Nlower_clear_e lower_q_even pam3_b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: holds the unused latch at 0 in NRZ, which gave the operating point one solution where it found none at ss
Nlower_out_up_e d_even_lower lower_qb_even vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: as d_even
Nlower_out_down_e d_even_lower lower_qb_even vss vss nmos_rvt l=20n nfin=1 $ 1 fin: as d_even

* odd foot clocks
Nfoot_clock_normal_up_o foot_normal_o_mid normal_off vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: foot on before a 10 mV slicer resolves
Nfoot_clock_normal_up2_o foot_clock_normal_o clk_ob foot_normal_o_mid vdd pmos_slvt l=20n nfin=3 $ 3 fins: foot on before a 10 mV slicer resolves
Nfoot_clock_normal_down_o foot_clock_normal_o clk_ob vss vss nmos_slvt l=20n nfin=2 $ 2 fins: foot off within 5 ps of clk_o falling
Nfoot_clock_normal_down2_o foot_clock_normal_o normal_off vss vss nmos_slvt l=20n nfin=1 $ 1 fin: static input
Nfoot_clock_plus_up_o foot_plus_o_mid m0_b vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: as the normal foot clock
Nfoot_clock_plus_up2_o foot_clock_plus_o clk_ob foot_plus_o_mid vdd pmos_slvt l=20n nfin=3 $ 3 fins: as the normal foot clock
Nfoot_clock_plus_down_o foot_clock_plus_o clk_ob vss vss nmos_slvt l=20n nfin=2 $ 2 fins: as the normal foot clock
Nfoot_clock_plus_down2_o foot_clock_plus_o m0_b vss vss nmos_slvt l=20n nfin=1 $ 1 fin: static input
Nfoot_clock_minus_up_o foot_minus_o_mid minus_off vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: as the normal foot clock
Nfoot_clock_minus_up2_o foot_clock_minus_o clk_ob foot_minus_o_mid vdd pmos_slvt l=20n nfin=3 $ 3 fins: as the normal foot clock
Nfoot_clock_minus_down_o foot_clock_minus_o clk_ob vss vss nmos_slvt l=20n nfin=2 $ 2 fins: as the normal foot clock
Nfoot_clock_minus_down2_o foot_clock_minus_o minus_off vss vss nmos_slvt l=20n nfin=1 $ 1 fin: static input

* odd select
Nprecharge_set_o set_o_b clk_o vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: back high well inside the low phase
Nprecharge_reset_o reset_o_b clk_o vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: back high well inside the low phase
Nplus_set_o set_o_b op_p plus_o vss nmos_slvt l=20n nfin=4 $ 4 fins: three-high stack, loop 32 ps at ss
Nplus_reset_o reset_o_b op_n plus_o vss nmos_slvt l=20n nfin=4 $ 4 fins: three-high stack, loop 32 ps at ss
Nminus_set_o set_o_b om_p minus_o vss nmos_slvt l=20n nfin=4 $ 4 fins: three-high stack, loop 32 ps at ss
Nminus_reset_o reset_o_b om_n minus_o vss nmos_slvt l=20n nfin=4 $ 4 fins: three-high stack, loop 32 ps at ss
Nselect_plus_o plus_o q_even normal_o vss nmos_slvt l=20n nfin=4 $ 4 fins: stack speed against load on the even latch
Nselect_minus_o minus_o qb_even normal_o vss nmos_slvt l=20n nfin=4 $ 4 fins: stack speed against load on the even latch
Nfoot_normal_o normal_o foot_clock_normal_o vss vss nmos_slvt l=20n nfin=6 $ 6 fins: shared by both select branches
Nfoot_plus_o plus_o foot_clock_plus_o vss vss nmos_slvt l=20n nfin=4 $ 4 fins: forced modes have a two-high stack
Nfoot_minus_o minus_o foot_clock_minus_o vss vss nmos_slvt l=20n nfin=4 $ 4 fins: forced modes have a two-high stack

* odd latch
Nset_up_o set_o set_o_b vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: drives one 3-fin pull-down
Nset_down_o set_o set_o_b vss vss nmos_slvt l=20n nfin=2 $ 2 fins: light load on the domino node
Nreset_up_o reset_o reset_o_b vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: drives one 3-fin pull-down
Nreset_down_o reset_o reset_o_b vss vss nmos_slvt l=20n nfin=2 $ 2 fins: light load on the domino node
Nq_up_o q_odd set_o_b vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: drives the even select gates and overrides the keeper
Nq_down_o q_odd reset_o vss vss nmos_slvt l=20n nfin=3 $ 3 fins: drives the even select gates and overrides the keeper
Nqb_up_o qb_odd reset_o_b vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: drives the even select gates and overrides the keeper
Nqb_down_o qb_odd set_o vss vss nmos_slvt l=20n nfin=3 $ 3 fins: drives the even select gates and overrides the keeper
Nkeep_q_up_o q_odd qb_odd vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak keeper
Nkeep_q_down_o q_odd qb_odd vss vss nmos_rvt l=20n nfin=1 $ 1 fin: weak keeper
Nkeep_qb_up_o qb_odd q_odd vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak keeper
Nkeep_qb_down_o qb_odd q_odd vss vss nmos_rvt l=20n nfin=1 $ 1 fin: weak keeper
Nout_up_o d_odd qb_odd vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: outside the loop, read a phase later
Nout_down_o d_odd qb_odd vss vss nmos_rvt l=20n nfin=1 $ 1 fin: outside the loop, read a phase later

* odd lower latch
Nprecharge_lower_set_o lower_set_o_b clk_o vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: a whole low phase to recharge
Nprecharge_lower_reset_o lower_reset_o_b clk_o vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: a whole low phase to recharge
Nlower_set_o lower_set_o_b om_p lower_o vss nmos_slvt l=20n nfin=1 $ 1 fin: least load on the slicer in the NRZ loop
Nlower_reset_o lower_reset_o_b om_n lower_o vss nmos_slvt l=20n nfin=1 $ 1 fin: least load on the slicer in the NRZ loop
Nfoot_lower_o lower_o pam3 vss vss nmos_slvt l=20n nfin=2 $ 2 fins: shared by set and reset
Nlower_set_up_o lower_set_o lower_set_o_b vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives one 2-fin pull-down
Nlower_set_down_o lower_set_o lower_set_o_b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: light load on the domino node
Nlower_reset_up_o lower_reset_o lower_reset_o_b vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives one 2-fin pull-down
Nlower_reset_down_o lower_reset_o lower_reset_o_b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: light load on the domino node
Nlower_q_up_o lower_q_odd lower_set_o_b vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: overrides the keeper
Nlower_q_down_o lower_q_odd lower_reset_o vss vss nmos_slvt l=20n nfin=2 $ 2 fins: overrides the keeper
Nlower_qb_up_o lower_qb_odd lower_reset_o_b vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: overrides the keeper
Nlower_qb_down_o lower_qb_odd lower_set_o vss vss nmos_slvt l=20n nfin=2 $ 2 fins: overrides the keeper
Nlower_keep_q_up_o lower_q_odd lower_qb_odd vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak keeper
Nlower_keep_q_down_o lower_q_odd lower_qb_odd vss vss nmos_rvt l=20n nfin=1 $ 1 fin: weak keeper
Nlower_keep_qb_up_o lower_qb_odd lower_q_odd vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak keeper
Nlower_keep_qb_down_o lower_qb_odd lower_q_odd vss vss nmos_rvt l=20n nfin=1 $ 1 fin: weak keeper
Nlower_clear_o lower_q_odd pam3_b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: as the even clear
Nlower_out_up_o d_odd_lower lower_qb_odd vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: as d_odd
Nlower_out_down_o d_odd_lower lower_qb_odd vss vss nmos_rvt l=20n nfin=1 $ 1 fin: as d_odd

Cm0_b m0_b vss {0.15f*cscale}
Cminus_off minus_off vss {0.15f*cscale}
Cminus_off_mid minus_off_mid vss {0.15f*cscale}
Cnormal_mid normal_mid vss {0.15f*cscale}
Cnormal_on normal_on vss {0.15f*cscale}
Cnormal_off normal_off vss {0.15f*cscale}
Cfoot_normal_e_mid foot_normal_e_mid vss {0.15f*cscale}
Cfoot_plus_e_mid foot_plus_e_mid vss {0.15f*cscale}
Cfoot_minus_e_mid foot_minus_e_mid vss {0.15f*cscale}
Cfoot_clock_normal_e foot_clock_normal_e vss {0.15f*cscale}
Cfoot_clock_plus_e foot_clock_plus_e vss {0.15f*cscale}
Cfoot_clock_minus_e foot_clock_minus_e vss {0.15f*cscale}
Cset_e_b set_e_b vss {0.15f*cscale}
Creset_e_b reset_e_b vss {0.15f*cscale}
Cplus_e plus_e vss {0.15f*cscale}
Cminus_e minus_e vss {0.15f*cscale}
Cnormal_e normal_e vss {0.15f*cscale}
Cset_e set_e vss {0.15f*cscale}
Creset_e reset_e vss {0.15f*cscale}
Cq_even q_even vss {0.15f*cscale}
Cqb_even qb_even vss {0.15f*cscale}
Cfoot_normal_o_mid foot_normal_o_mid vss {0.15f*cscale}
Cfoot_plus_o_mid foot_plus_o_mid vss {0.15f*cscale}
Cfoot_minus_o_mid foot_minus_o_mid vss {0.15f*cscale}
Cfoot_clock_normal_o foot_clock_normal_o vss {0.15f*cscale}
Cfoot_clock_plus_o foot_clock_plus_o vss {0.15f*cscale}
Cfoot_clock_minus_o foot_clock_minus_o vss {0.15f*cscale}
Cset_o_b set_o_b vss {0.15f*cscale}
Creset_o_b reset_o_b vss {0.15f*cscale}
Cplus_o plus_o vss {0.15f*cscale}
Cminus_o minus_o vss {0.15f*cscale}
Cnormal_o normal_o vss {0.15f*cscale}
Cset_o set_o vss {0.15f*cscale}
Creset_o reset_o vss {0.15f*cscale}
Cq_odd q_odd vss {0.15f*cscale}
Cqb_odd qb_odd vss {0.15f*cscale}
Cpam3_b pam3_b vss {0.15f*cscale}
Cpam3_b_mid pam3_b_mid vss {0.15f*cscale}
Cpam3 pam3 vss {0.15f*cscale}
Clower_set_e_b lower_set_e_b vss {0.15f*cscale}
Clower_reset_e_b lower_reset_e_b vss {0.15f*cscale}
Clower_e lower_e vss {0.15f*cscale}
Clower_set_e lower_set_e vss {0.15f*cscale}
Clower_reset_e lower_reset_e vss {0.15f*cscale}
Clower_q_even lower_q_even vss {0.15f*cscale}
Clower_qb_even lower_qb_even vss {0.15f*cscale}
Clower_set_o_b lower_set_o_b vss {0.15f*cscale}
Clower_reset_o_b lower_reset_o_b vss {0.15f*cscale}
Clower_o lower_o vss {0.15f*cscale}
Clower_set_o lower_set_o vss {0.15f*cscale}
Clower_reset_o lower_reset_o vss {0.15f*cscale}
Clower_q_odd lower_q_odd vss {0.15f*cscale}
Clower_qb_odd lower_qb_odd vss {0.15f*cscale}
.ends dfe_select
