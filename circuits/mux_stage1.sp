* 2:1 retiming mux stage, 2 GHz
.subckt mux_stage1 d0 d1 clk clkb q vdd vss

* latch a, transparent while clk is low
Na_in_n a_store clkb d0 vss nmos_rvt l=20n nfin=1 ; 1 fin: 250 ps to settle
Na_in_p a_store clk d0 vdd pmos_rvt l=20n nfin=1 ; 1 fin: 250 ps to settle
Na_invert_n a_store_b a_store vss vss nmos_rvt l=20n nfin=1 ; 1 fin: one gate load
Na_invert_p a_store_b a_store vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: one gate load
Na_out_n a_out a_store_b vss vss nmos_rvt l=20n nfin=1 ; 1 fin: one pass gate and the hold gate
Na_out_p a_out a_store_b vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: one pass gate and the hold gate
Na_hold_n a_store clk a_out vss nmos_rvt l=20n nfin=1 ; 1 fin: closes the loop only
Na_hold_p a_store clkb a_out vdd pmos_rvt l=20n nfin=1 ; 1 fin: closes the loop only

* latch b, transparent while clk is high
Nb_in_n b_store clk d1 vss nmos_rvt l=20n nfin=1 ; 1 fin: 250 ps to settle
Nb_in_p b_store clkb d1 vdd pmos_rvt l=20n nfin=1 ; 1 fin: 250 ps to settle
Nb_invert_n b_store_b b_store vss vss nmos_rvt l=20n nfin=1 ; 1 fin: one gate load
Nb_invert_p b_store_b b_store vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: one gate load
Nb_out_n b_out b_store_b vss vss nmos_rvt l=20n nfin=1 ; 1 fin: one pass gate and the hold gate
Nb_out_p b_out b_store_b vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: one pass gate and the hold gate
Nb_hold_n b_store clkb b_out vss nmos_rvt l=20n nfin=1 ; 1 fin: closes the loop only
Nb_hold_p b_store clk b_out vdd pmos_rvt l=20n nfin=1 ; 1 fin: closes the loop only

* select a while clk is high, b while low
Npass_a_n mux clk a_out vss nmos_rvt l=20n nfin=1 ; 1 fin: one inverter behind it
Npass_a_p mux clkb a_out vdd pmos_rvt l=20n nfin=1 ; 1 fin: one inverter behind it
Npass_b_n mux clkb b_out vss nmos_rvt l=20n nfin=1 ; 1 fin: one inverter behind it
Npass_b_p mux clk b_out vdd pmos_rvt l=20n nfin=1 ; 1 fin: one inverter behind it

* output
Nbuffer_n buffer mux vss vss nmos_rvt l=20n nfin=1 ; 1 fin: one inverter load
Nbuffer_p buffer mux vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: one inverter load
Nq_n q buffer vss vss nmos_rvt l=20n nfin=2 ; 2 fins: one stage2 latch and wire
Nq_p q buffer vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins: one stage2 latch and wire

* local wiring
Ca_store a_store vss {0.15f*cscale}
Ca_store_b a_store_b vss {0.15f*cscale}
Ca_out a_out vss {0.15f*cscale}
Cb_store b_store vss {0.15f*cscale}
Cb_store_b b_store_b vss {0.15f*cscale}
Cb_out b_out vss {0.15f*cscale}
Cmux mux vss {0.15f*cscale}
Cbuffer buffer vss {0.15f*cscale}
.ends mux_stage1
