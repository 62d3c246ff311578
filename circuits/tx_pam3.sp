* tx_pam3: the four serialisers of the PAM3 transmitter and their clock buffer
.subckt tx_pam3 da0 da1 da2 da3 da4 da5 da6 da7
+ db0 db1 db2 db3 db4 db5 db6 db7
+ dpa0 dpa1 dpa2 dpa3 dpa4 dpa5 dpa6 dpa7
+ dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dpb6 dpb7
+ clk2 clk2b clk4 clk4b clk8 clk8b qa qb qpa qpb vdd vss

* clocks
Xclocks clk2 clk2b clk4 clk4b clk8 clk8b tree_clk2 tree_clk2b tree_clk4 tree_clk4b tree_clk8 tree_clk8b vdd vss
+ tx_clock_buffer

* one tree a stream: main a, main b, post a, post b
Xtree_a da0 da1 da2 da3 da4 da5 da6 da7 tree_clk2 tree_clk2b tree_clk4 tree_clk4b tree_clk8 tree_clk8b qa vdd vss mux_tree
Xtree_b db0 db1 db2 db3 db4 db5 db6 db7 tree_clk2 tree_clk2b tree_clk4 tree_clk4b tree_clk8 tree_clk8b qb vdd vss mux_tree
Xtree_post_a dpa0 dpa1 dpa2 dpa3 dpa4 dpa5 dpa6 dpa7 tree_clk2 tree_clk2b tree_clk4 tree_clk4b tree_clk8 tree_clk8b qpa vdd vss mux_tree
Xtree_post_b dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dpb6 dpb7 tree_clk2 tree_clk2b tree_clk4 tree_clk4b tree_clk8 tree_clk8b qpb vdd vss mux_tree

* post stream loads
* The post groups have 7 units of driver input against the main groups' 23, so each post output
* carries a 16-unit inverter more, which keeps the four trees' outputs within a fraction of a ps.
Nbalance_post_a_up balance_post_a qpa vdd vdd pmos_rvt l=20n nfin=16 $ 16 fins: main group input less post group input
Nbalance_post_a_down balance_post_a qpa vss vss nmos_rvt l=20n nfin=16 $ 16 fins: main group input less post group input
Nbalance_post_b_up balance_post_b qpb vdd vdd pmos_rvt l=20n nfin=16 $ 16 fins: main group input less post group input
Nbalance_post_b_down balance_post_b qpb vss vss nmos_rvt l=20n nfin=16 $ 16 fins: main group input less post group input

* local wiring
Ctree_clk2 tree_clk2 vss {0.15f*cscale}
Ctree_clk2b tree_clk2b vss {0.15f*cscale}
Ctree_clk4 tree_clk4 vss {0.15f*cscale}
Ctree_clk4b tree_clk4b vss {0.15f*cscale}
Ctree_clk8 tree_clk8 vss {0.15f*cscale}
Ctree_clk8b tree_clk8b vss {0.15f*cscale}
Cbalance_post_a balance_post_a vss {0.15f*cscale}
Cbalance_post_b balance_post_b vss {0.15f*cscale}
.ends tx_pam3
