* 8:1 mux tree, 2 GHz words to 16 Gb/s
.subckt mux_tree d0 d1 d2 d3 d4 d5 d6 d7 clk2 clk2b clk4 clk4b clk8 clk8b q vdd vss

* Clock and data timing, which every deck must copy. The clocks come from one
* time base, and clk2b, clk4b and clk8b are inverted copies with coincident
* edges. Taking a clk2 rising edge at 0 ps, clk4 rises at 80 ps and clk8 rises
* 50 ps after each clk4 rise. d[7:0] change at 375 ps (anywhere from 300 to
* 450 ps works) and are captured by the clk2 rise at 500 ps. d0 of that word
* leaves on the clk8 rise at 630 ps and crosses mid-supply at q about 23 ps
* later, 653 ps at tt. d1 to d7 follow every 62.5 ps, the odd bits on clk8
* falling edges, so a clk8 high phase off 62.5 ps by x shows as 2x of DCD.

* first stage, 2 GHz
Xfirst04 d0 d4 clk2 clk2b bits04 vdd vss mux_stage1
Xfirst26 d2 d6 clk2 clk2b bits26 vdd vss mux_stage1
Xfirst15 d1 d5 clk2 clk2b bits15 vdd vss mux_stage1
Xfirst37 d3 d7 clk2 clk2b bits37 vdd vss mux_stage1

* second stage, 4 GHz
Xsecond_even bits04 bits26 clk4 clk4b bits_even vdd vss mux_stage2
Xsecond_odd bits15 bits37 clk4 clk4b bits_odd vdd vss mux_stage2

* last stage, 8 GHz
Xthird bits_even bits_odd clk8 clk8b q vdd vss mux_stage3

* local wiring
Cbits04 bits04 vss {0.15f*cscale}
Cbits26 bits26 vss {0.15f*cscale}
Cbits15 bits15 vss {0.15f*cscale}
Cbits37 bits37 vss {0.15f*cscale}
Cbits_even bits_even vss {0.15f*cscale}
Cbits_odd bits_odd vss {0.15f*cscale}
.ends mux_tree
