* tx_clock_buffer: serialiser clocks for the four PAM3 mux trees
.subckt tx_clock_buffer clk2_in clk2b_in clk4_in clk4b_in clk8_in clk8b_in clk2 clk2b clk4 clk4b clk8 clk8b vdd vss

* Each clock and its complement pass two inverters, and cross-coupled inverters on the middle
* nodes pull the complementary edges together, so clkb stays coincident with clk as the trees need.
* A tree puts 24 fins of gate on clk2, 20 on clk4 and 12 on clk8, and as many on each complement.

* clk2 pair, 96 fins of gate each
Nclk2_first_up clk2_mid clk2_in vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: fan-out of four into the output stage
Nclk2_first_down clk2_mid clk2_in vss vss nmos_rvt l=20n nfin=3 $ 3 fins: fan-out of four into the output stage
Nclk2b_first_up clk2b_mid clk2b_in vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: fan-out of four into the output stage
Nclk2b_first_down clk2b_mid clk2b_in vss vss nmos_rvt l=20n nfin=3 $ 3 fins: fan-out of four into the output stage
Nclk2_cross_up clk2_mid clk2b_mid vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: pulls the pair together, two thirds of the first stage
Nclk2_cross_down clk2_mid clk2b_mid vss vss nmos_rvt l=20n nfin=2 $ 2 fins: pulls the pair together, two thirds of the first stage
Nclk2b_cross_up clk2b_mid clk2_mid vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: pulls the pair together, two thirds of the first stage
Nclk2b_cross_down clk2b_mid clk2_mid vss vss nmos_rvt l=20n nfin=2 $ 2 fins: pulls the pair together, two thirds of the first stage
Nclk2_up clk2 clk2_mid vdd vdd pmos_rvt l=20n nfin=12 $ 12 fins: four trees, fan-out of four
Nclk2_down clk2 clk2_mid vss vss nmos_rvt l=20n nfin=12 $ 12 fins: four trees, fan-out of four
Nclk2b_up clk2b clk2b_mid vdd vdd pmos_rvt l=20n nfin=12 $ 12 fins: four trees, fan-out of four
Nclk2b_down clk2b clk2b_mid vss vss nmos_rvt l=20n nfin=12 $ 12 fins: four trees, fan-out of four

* clk4 pair, 80 fins of gate each
Nclk4_first_up clk4_mid clk4_in vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: fan-out of four into the output stage
Nclk4_first_down clk4_mid clk4_in vss vss nmos_rvt l=20n nfin=3 $ 3 fins: fan-out of four into the output stage
Nclk4b_first_up clk4b_mid clk4b_in vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: fan-out of four into the output stage
Nclk4b_first_down clk4b_mid clk4b_in vss vss nmos_rvt l=20n nfin=3 $ 3 fins: fan-out of four into the output stage
Nclk4_cross_up clk4_mid clk4b_mid vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: pulls the pair together, two thirds of the first stage
Nclk4_cross_down clk4_mid clk4b_mid vss vss nmos_rvt l=20n nfin=2 $ 2 fins: pulls the pair together, two thirds of the first stage
Nclk4b_cross_up clk4b_mid clk4_mid vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: pulls the pair together, two thirds of the first stage
Nclk4b_cross_down clk4b_mid clk4_mid vss vss nmos_rvt l=20n nfin=2 $ 2 fins: pulls the pair together, two thirds of the first stage
Nclk4_up clk4 clk4_mid vdd vdd pmos_rvt l=20n nfin=10 $ 10 fins: four trees, fan-out of four
Nclk4_down clk4 clk4_mid vss vss nmos_rvt l=20n nfin=10 $ 10 fins: four trees, fan-out of four
Nclk4b_up clk4b clk4b_mid vdd vdd pmos_rvt l=20n nfin=10 $ 10 fins: four trees, fan-out of four
Nclk4b_down clk4b clk4b_mid vss vss nmos_rvt l=20n nfin=10 $ 10 fins: four trees, fan-out of four

* clk8 pair, 48 fins of gate each
* clk8 sets every output edge. The trees' pass gates kick charge into clk8 and clk8b through
* their overlap when the data switch, by an amount that depends on the data. We size the output
* stage at fan-out two and cross-couple the outputs as well, to keep the pair's edges coincident.
Nclk8_first_up clk8_mid clk8_in vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: fan-out of four into the output stage
Nclk8_first_down clk8_mid clk8_in vss vss nmos_rvt l=20n nfin=3 $ 3 fins: fan-out of four into the output stage
Nclk8b_first_up clk8b_mid clk8b_in vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: fan-out of four into the output stage
Nclk8b_first_down clk8b_mid clk8b_in vss vss nmos_rvt l=20n nfin=3 $ 3 fins: fan-out of four into the output stage
Nclk8_cross_up clk8_mid clk8b_mid vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: pulls the pair together, two thirds of the first stage
Nclk8_cross_down clk8_mid clk8b_mid vss vss nmos_rvt l=20n nfin=2 $ 2 fins: pulls the pair together, two thirds of the first stage
Nclk8b_cross_up clk8b_mid clk8_mid vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: pulls the pair together, two thirds of the first stage
Nclk8b_cross_down clk8b_mid clk8_mid vss vss nmos_rvt l=20n nfin=2 $ 2 fins: pulls the pair together, two thirds of the first stage
Nclk8_up clk8 clk8_mid vdd vdd pmos_rvt l=20n nfin=12 $ 12 fins: four trees at fan-out two, against the data kick
Nclk8_down clk8 clk8_mid vss vss nmos_rvt l=20n nfin=12 $ 12 fins: four trees at fan-out two, against the data kick
Nclk8b_up clk8b clk8b_mid vdd vdd pmos_rvt l=20n nfin=12 $ 12 fins: four trees at fan-out two, against the data kick
Nclk8b_down clk8b clk8b_mid vss vss nmos_rvt l=20n nfin=12 $ 12 fins: four trees at fan-out two, against the data kick
Nclk8_hold_up clk8 clk8b vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: a quarter of the output stage, aligns the pair at the trees
Nclk8_hold_down clk8 clk8b vss vss nmos_rvt l=20n nfin=3 $ 3 fins: a quarter of the output stage, aligns the pair at the trees
Nclk8b_hold_up clk8b clk8 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: a quarter of the output stage, aligns the pair at the trees
Nclk8b_hold_down clk8b clk8 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: a quarter of the output stage, aligns the pair at the trees

* local wiring
Cclk2_mid clk2_mid vss {0.15f*cscale}
Cclk2b_mid clk2b_mid vss {0.15f*cscale}
Cclk4_mid clk4_mid vss {0.15f*cscale}
Cclk4b_mid clk4b_mid vss {0.15f*cscale}
Cclk8_mid clk8_mid vss {0.15f*cscale}
Cclk8b_mid clk8b_mid vss {0.15f*cscale}
.ends tx_clock_buffer
