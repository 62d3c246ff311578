* clock_buffer: even and odd slicer clocks from the delay line output
.subckt clock_buffer ckd clk_e clk_eb clk_o clk_ob vdd vss

* split
* clk_o is the complement of clk_e. One chain starts with an inverter and the other with an
* always-on pass gate of about the same delay, and cross-coupled inverters at the next two stages
* pull the complementary edges together.
Nsplit_up even_1 ckd vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: light load on the delay line output
Nsplit_down even_1 ckd vss vss nmos_rvt l=20n nfin=2 $ 2 fins: light load on the delay line output
Npass_n odd_1 vdd ckd vss nmos_rvt l=20n nfin=2 $ 2 fins: delay close to the split inverter
Npass_p odd_1 vss ckd vdd pmos_rvt l=20n nfin=2 $ 2 fins: delay close to the split inverter

* second stage
Neven_2_up even_2 even_1 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: fan-out of three into the third stage
Neven_2_down even_2 even_1 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: fan-out of three into the third stage
Nodd_2_up odd_2 odd_1 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: fan-out of three into the third stage
Nodd_2_down odd_2 odd_1 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: fan-out of three into the third stage
Ncross_2_even_up even_2 odd_2 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: pulls the split edges together, two thirds of the stage
Ncross_2_even_down even_2 odd_2 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: pulls the split edges together, two thirds of the stage
Ncross_2_odd_up odd_2 even_2 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: pulls the split edges together, two thirds of the stage
Ncross_2_odd_down odd_2 even_2 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: pulls the split edges together, two thirds of the stage

* third stage
Neven_3_up even_3 even_2 vdd vdd pmos_rvt l=20n nfin=6 $ 6 fins: fan-out of three into the drivers
Neven_3_down even_3 even_2 vss vss nmos_rvt l=20n nfin=6 $ 6 fins: fan-out of three into the drivers
Nodd_3_up odd_3 odd_2 vdd vdd pmos_rvt l=20n nfin=6 $ 6 fins: fan-out of three into the drivers
Nodd_3_down odd_3 odd_2 vss vss nmos_rvt l=20n nfin=6 $ 6 fins: fan-out of three into the drivers
Ncross_3_even_up even_3 odd_3 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: pulls the driver inputs together
Ncross_3_even_down even_3 odd_3 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: pulls the driver inputs together
Ncross_3_odd_up odd_3 even_3 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: pulls the driver inputs together
Ncross_3_odd_down odd_3 even_3 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: pulls the driver inputs together

* drivers
Nclk_e_up clk_e even_3 vdd vdd pmos_rvt l=20n nfin=10 $ 10 fins: rising clk_o meets falling clk_e within 0.2 ps at ss
Nclk_e_down clk_e even_3 vss vss nmos_rvt l=20n nfin=12 $ 12 fins: two slicers and the precharge gates, 7 ps edges at ss
Nclk_o_up clk_o odd_3 vdd vdd pmos_rvt l=20n nfin=10 $ 10 fins: rising clk_o meets falling clk_e within 0.2 ps at ss
Nclk_o_down clk_o odd_3 vss vss nmos_rvt l=20n nfin=12 $ 12 fins: two slicers and the precharge gates, 7 ps edges at ss
Nclk_ob_up clk_ob even_3 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: three foot clock gates in dfe_select
Nclk_ob_down clk_ob even_3 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: three foot clock gates in dfe_select
Nclk_eb_up clk_eb odd_3 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: three foot clock gates in dfe_select
Nclk_eb_down clk_eb odd_3 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: three foot clock gates in dfe_select

Ceven_1 even_1 vss {0.15f*cscale}
Codd_1 odd_1 vss {0.15f*cscale}
Codd_2 odd_2 vss {0.15f*cscale}
Ceven_2 even_2 vss {0.15f*cscale}
Codd_3 odd_3 vss {0.15f*cscale}
Ceven_3 even_3 vss {0.15f*cscale}
.ends clock_buffer
