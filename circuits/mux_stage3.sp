* 2:1 retiming mux stage, 8 GHz, full-rate output
.subckt mux_stage3 d0 d1 clk clkb q vdd vss

* latch a, transparent while clk is low
Na_in_n a_store clkb d0 vss nmos_rvt l=20n nfin=2 ; 2 fins: settles in 20 ps of the 62.5 ps phase
Na_in_p a_store clk d0 vdd pmos_rvt l=20n nfin=2 ; 2 fins: settles in 20 ps of the 62.5 ps phase
Na_invert_n a_store_b a_store vss vss nmos_rvt l=20n nfin=2 ; 2 fins: quick edge into the output inverter
Na_invert_p a_store_b a_store vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins: quick edge into the output inverter
Na_out_n a_out a_store_b vss vss nmos_rvt l=20n nfin=3 ; 3 fins: drives the output buffer through a pass gate
Na_out_p a_out a_store_b vdd vdd pmos_rvt l=20n nfin=3 ; 3 fins: drives the output buffer through a pass gate
Na_hold_n a_store clk a_out vss nmos_rvt l=20n nfin=1 ; 1 fin: closes the loop only
Na_hold_p a_store clkb a_out vdd pmos_rvt l=20n nfin=1 ; 1 fin: closes the loop only

* latch b, transparent while clk is high
Nb_in_n b_store clk d1 vss nmos_rvt l=20n nfin=2 ; 2 fins: settles in 20 ps of the 62.5 ps phase
Nb_in_p b_store clkb d1 vdd pmos_rvt l=20n nfin=2 ; 2 fins: settles in 20 ps of the 62.5 ps phase
Nb_invert_n b_store_b b_store vss vss nmos_rvt l=20n nfin=2 ; 2 fins: quick edge into the output inverter
Nb_invert_p b_store_b b_store vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins: quick edge into the output inverter
Nb_out_n b_out b_store_b vss vss nmos_rvt l=20n nfin=3 ; 3 fins: drives the output buffer through a pass gate
Nb_out_p b_out b_store_b vdd vdd pmos_rvt l=20n nfin=3 ; 3 fins: drives the output buffer through a pass gate
Nb_hold_n b_store clkb b_out vss nmos_rvt l=20n nfin=1 ; 1 fin: closes the loop only
Nb_hold_p b_store clk b_out vdd pmos_rvt l=20n nfin=1 ; 1 fin: closes the loop only

* select a while clk is high, b while low
Npass_a_n mux clk a_out vss nmos_rvt l=20n nfin=3 ; 3 fins: pass gate, edge set by clk8 alone
Npass_a_p mux clkb a_out vdd pmos_rvt l=20n nfin=3 ; 3 fins: pass gate, edge set by clk8 alone
Npass_b_n mux clkb b_out vss nmos_rvt l=20n nfin=3 ; 3 fins: pass gate, edge set by clk8 alone
Npass_b_p mux clk b_out vdd pmos_rvt l=20n nfin=3 ; 3 fins: pass gate, edge set by clk8 alone

* output buffer into eight driver segments
Nbuffer_n buffer mux vss vss nmos_rvt l=20n nfin=4 ; 4 fins: light load behind the pass gates
Nbuffer_p buffer mux vdd vdd pmos_rvt l=20n nfin=4 ; 4 fins: light load behind the pass gates
Nq_n q buffer vss vss nmos_rvt l=20n nfin=14 ; 14 fins: 47 segment units, about 4.5 fF
Nq_p q buffer vdd vdd pmos_rvt l=20n nfin=14 ; 14 fins: 47 segment units, about 4.5 fF

* local wiring
Ca_store a_store vss {0.15f*cscale}
Ca_store_b a_store_b vss {0.15f*cscale}
Ca_out a_out vss {0.15f*cscale}
Cb_store b_store vss {0.15f*cscale}
Cb_store_b b_store_b vss {0.15f*cscale}
Cb_out b_out vss {0.15f*cscale}
Cmux mux vss {0.15f*cscale}
Cbuffer buffer vss {0.15f*cscale}
.ends mux_stage3
