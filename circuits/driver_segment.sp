* POD driver segment, one pull-down and one pull-up leg of weight w
.subckt driver_segment q pden puen sr0 sr1 pad vddq vdd vss params: w=1

* data buffer
Nq_b_p q_b q vdd vdd pmos_rvt l=20n nfin={w} ; w fins: segment input scales with its legs
Nq_b_n q_b q vss vss nmos_rvt l=20n nfin={w} ; w fins: segment input scales with its legs
Nq_buffer_p q_buffer q_b vdd vdd pmos_rvt l=20n nfin={2*w} ; 2w fins: drives both pre-drivers
Nq_buffer_n q_buffer q_b vss vss nmos_rvt l=20n nfin={2*w} ; 2w fins: drives both pre-drivers

* enables
Npden_b_p pden_b pden vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: static
Npden_b_n pden_b pden vss vss nmos_rvt l=20n nfin=1 ; 1 fin: static
Npuen_b_p puen_b puen vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: static
Npuen_b_n puen_b puen vss vss nmos_rvt l=20n nfin=1 ; 1 fin: static
Nsr0_b_p sr0_b sr0 vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: static
Nsr0_b_n sr0_b sr0 vss vss nmos_rvt l=20n nfin=1 ; 1 fin: static
Nsr1_b_p sr1_b sr1 vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: static
Nsr1_b_n sr1_b sr1 vss vss nmos_rvt l=20n nfin=1 ; 1 fin: static

* The setting widens the supply side of each pre-driver stack: the enable
* device alone at setting 0, plus a switched pair for sr0 and one for sr1. A
* pair is a setting device in series with an enable device, so that it never
* turns on a disabled leg. The data device stays w fins, so the stack saturates
* and setting 3 is only a little faster than setting 2.

* pull-down pre-driver
Npd_pre_p1 pd_stack pden_b vdd vdd pmos_rvt l=20n nfin={w} ; w fins: setting 0 alone, slow enough at ff
Npd_fast0_p1 pd_fast0_p sr0_b vdd vdd pmos_rvt l=20n nfin={w} ; w fins: pair adds about w/2 for sr0
Npd_fast0_p2 pd_stack pden_b pd_fast0_p vdd pmos_rvt l=20n nfin={w} ; w fins: pair adds about w/2 for sr0
Npd_fast1_p1 pd_fast1_p sr1_b vdd vdd pmos_rvt l=20n nfin={4*w} ; 4w fins: pair adds about 2w for sr1
Npd_fast1_p2 pd_stack pden_b pd_fast1_p vdd pmos_rvt l=20n nfin={4*w} ; 4w fins: pair adds about 2w for sr1
Npd_pre_p2 pd_gate q_buffer pd_stack vdd pmos_rvt l=20n nfin={w} ; w fins: slow turn-on sets the falling pad edge
Npd_pre_n1 pd_gate q_buffer pd_off vss nmos_rvt l=20n nfin={w} ; w fins: turn-off as slow as turn-on
Npd_pre_n2 pd_off pden vss vss nmos_rvt l=20n nfin={w} ; w fins: same stack as the turn-on side
Npd_fast0_n2 pd_off pden pd_fast0_n vss nmos_rvt l=20n nfin={w} ; w fins: as the turn-on side
Npd_fast0_n1 pd_fast0_n sr0 vss vss nmos_rvt l=20n nfin={w} ; w fins: as the turn-on side
Npd_fast1_n2 pd_off pden pd_fast1_n vss nmos_rvt l=20n nfin={4*w} ; 4w fins: as the turn-on side
Npd_fast1_n1 pd_fast1_n sr1 vss vss nmos_rvt l=20n nfin={4*w} ; 4w fins: as the turn-on side
Npd_pre_n3 pd_gate pden_b vss vss nmos_rvt l=20n nfin=1 ; 1 fin: holds a disabled leg off

* pull-up pre-driver
Npu_pre_p1 pu_off puen_b vdd vdd pmos_rvt l=20n nfin={w} ; w fins: same stack as the turn-on side
Npu_fast0_p1 pu_fast0_p sr0_b vdd vdd pmos_rvt l=20n nfin={w} ; w fins: as the turn-on side
Npu_fast0_p2 pu_off puen_b pu_fast0_p vdd pmos_rvt l=20n nfin={w} ; w fins: as the turn-on side
Npu_fast1_p1 pu_fast1_p sr1_b vdd vdd pmos_rvt l=20n nfin={4*w} ; 4w fins: as the turn-on side
Npu_fast1_p2 pu_off puen_b pu_fast1_p vdd pmos_rvt l=20n nfin={4*w} ; 4w fins: as the turn-on side
Npu_pre_p2 pu_gate q_buffer pu_off vdd pmos_rvt l=20n nfin={w} ; w fins: turn-off as slow as turn-on
Npu_pre_p3 pu_gate puen vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: holds a disabled leg off
Npu_pre_n1 pu_gate q_buffer pu_stack vss nmos_rvt l=20n nfin={w} ; w fins: slow turn-on sets the rising pad edge
Npu_pre_n2 pu_stack puen vss vss nmos_rvt l=20n nfin={w} ; w fins: setting 0 alone, slow enough at ff
Npu_fast0_n2 pu_stack puen pu_fast0_n vss nmos_rvt l=20n nfin={w} ; w fins: pair adds about w/2 for sr0
Npu_fast0_n1 pu_fast0_n sr0 vss vss nmos_rvt l=20n nfin={w} ; w fins: pair adds about w/2 for sr0
Npu_fast1_n2 pu_stack puen pu_fast1_n vss nmos_rvt l=20n nfin={4*w} ; 4w fins: pair adds about 2w for sr1
Npu_fast1_n1 pu_fast1_n sr1 vss vss nmos_rvt l=20n nfin={4*w} ; 4w fins: pair adds about 2w for sr1

* legs
Npull_down pd_mid pd_gate vss vss nmos_slvt l=20n nfin={20*w} ; 20w fins: 30 % of the leg, slvt for a flat R over pad voltage
Rpull_down pad pd_mid {680*rscale/w} ; 70 % of the leg, 28 ohm of 40 at code 24
Npull_up pu_mid pu_gate vddq vddq pmos_slvt l=20n nfin={16*w} ; 16w fins: 30 % of the leg, slvt for a flat R over pad voltage
Rpull_up pad pu_mid {1000*rscale/w} ; 70 % of the leg, 42 ohm of 60 at code 24

* local wiring
Cq_b q_b vss {0.15f*cscale}
Cq_buffer q_buffer vss {0.15f*cscale}
Cpden_b pden_b vss {0.15f*cscale}
Cpuen_b puen_b vss {0.15f*cscale}
Csr0_b sr0_b vss {0.15f*cscale}
Csr1_b sr1_b vss {0.15f*cscale}
Cpd_stack pd_stack vss {0.15f*cscale}
Cpd_fast0_p pd_fast0_p vss {0.15f*cscale}
Cpd_fast1_p pd_fast1_p vss {0.15f*cscale}
Cpd_gate pd_gate vss {0.15f*cscale}
Cpd_off pd_off vss {0.15f*cscale}
Cpd_fast0_n pd_fast0_n vss {0.15f*cscale}
Cpd_fast1_n pd_fast1_n vss {0.15f*cscale}
Cpu_stack pu_stack vss {0.15f*cscale}
Cpu_fast0_n pu_fast0_n vss {0.15f*cscale}
Cpu_fast1_n pu_fast1_n vss {0.15f*cscale}
Cpu_gate pu_gate vss {0.15f*cscale}
Cpu_off pu_off vss {0.15f*cscale}
Cpu_fast0_p pu_fast0_p vss {0.15f*cscale}
Cpu_fast1_p pu_fast1_p vss {0.15f*cscale}
Cpd_mid pd_mid vss {0.15f*cscale}
Cpu_mid pu_mid vss {0.15f*cscale}
.ends driver_segment
