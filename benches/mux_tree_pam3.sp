16 Gb/s PAM3 serialiser: four mux trees on one clock buffer into the driver's four groups
.include circuits/mux_stage1.sp
.include circuits/mux_stage2.sp
.include circuits/mux_stage3.sp
.include circuits/mux_tree.sp
.include circuits/tx_clock_buffer.sp
.include circuits/tx_pam3.sp
.include circuits/driver_segment.sp
.include circuits/driver.sp
.include circuits/pad.sp

* itl1 and rshunt as in the NRZ mux tree bench, for the driver's operating point at ss
.option itl1=2000 rshunt=1e10

Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* clocks from one time base, 15 ps edges behind 50 ohm
* clk2 rises at 200 ps, clk4 80 ps later, clk8 50 ps after clk4
Vclk2 clk2_source 0 pulse(0 {vdd} 192.5p 15p 15p 235p 500p)
Vclk2b clk2b_source 0 pulse({vdd} 0 192.5p 15p 15p 235p 500p)
Vclk4 clk4_source 0 pulse(0 {vdd} 22.5p 15p 15p 110p 250p)
Vclk4b clk4b_source 0 pulse({vdd} 0 22.5p 15p 15p 110p 250p)
Vclk8 clk8_source 0 pulse(0 {vdd} 72.5p 15p 15p 47.5p 125p)
Vclk8b clk8b_source 0 pulse({vdd} 0 72.5p 15p 15p 47.5p 125p)
Rclk2 clk2_source clk2 50
Rclk2b clk2b_source clk2b 50
Rclk4 clk4_source clk4 50
Rclk4b clk4b_source clk4b 50
Rclk8 clk8_source clk8 50
Rclk8b clk8b_source clk8b 50

* four PRBS7 streams 32 bits apart in the sequence, one a tree, d0 first
* words change 375 ps after each clk2 rise
* stream a
Vda0 da0_source 0 pwl(0 0 3067.5p 0 3082.5p {vdd} 3567.5p {vdd} 3582.5p 0
+ 6067.5p 0 6082.5p {vdd} 7067.5p {vdd} 7082.5p 0)
Rda0 da0_source da0 100
Vda1 da1_source 0 pwl(0 0 1067.5p 0 1082.5p {vdd} 1567.5p {vdd} 1582.5p 0
+ 2067.5p 0 2082.5p {vdd} 2567.5p {vdd} 2582.5p 0 4067.5p 0 4082.5p {vdd}
+ 6067.5p {vdd} 6082.5p 0 7067.5p 0 7082.5p {vdd} 7567.5p {vdd} 7582.5p 0)
Rda1 da1_source da1 100
Vda2 da2_source 0 pwl(0 0 1067.5p 0 1082.5p {vdd} 1567.5p {vdd} 1582.5p 0
+ 2067.5p 0 2082.5p {vdd} 3067.5p {vdd} 3082.5p 0 4067.5p 0 4082.5p {vdd}
+ 5567.5p {vdd} 5582.5p 0 6067.5p 0 6082.5p {vdd} 6567.5p {vdd} 6582.5p 0
+ 7067.5p 0 7082.5p {vdd} 7567.5p {vdd} 7582.5p 0)
Rda2 da2_source da2 100
Vda3 da3_source 0 pwl(0 0 567.5p 0 582.5p {vdd} 3067.5p {vdd} 3082.5p 0 3567.5p 0 3582.5p {vdd}
+ 4067.5p {vdd} 4082.5p 0 6067.5p 0 6082.5p {vdd} 7567.5p {vdd} 7582.5p 0)
Rda3 da3_source da3 100
Vda4 da4_source 0 pwl(0 0 1067.5p 0 1082.5p {vdd} 1567.5p {vdd} 1582.5p 0
+ 2567.5p 0 2582.5p {vdd} 3067.5p {vdd} 3082.5p 0 4067.5p 0 4082.5p {vdd}
+ 5067.5p {vdd} 5082.5p 0 5567.5p 0 5582.5p {vdd} 6567.5p {vdd} 6582.5p 0
+ 7067.5p 0 7082.5p {vdd} 7567.5p {vdd} 7582.5p 0)
Rda4 da4_source da4 100
Vda5 da5_source 0 pwl(0 {vdd} 1067.5p {vdd} 1082.5p 0 1567.5p 0 1582.5p {vdd}
+ 3567.5p {vdd} 3582.5p 0 4067.5p 0 4082.5p {vdd} 5067.5p {vdd} 5082.5p 0
+ 6567.5p 0 6582.5p {vdd} 7567.5p {vdd} 7582.5p 0)
Rda5 da5_source da5 100
Vda6 da6_source 0 pwl(0 {vdd} 567.5p {vdd} 582.5p 0 1567.5p 0 1582.5p {vdd}
+ 2067.5p {vdd} 2082.5p 0 2567.5p 0 2582.5p {vdd} 4067.5p {vdd} 4082.5p 0
+ 4567.5p 0 4582.5p {vdd} 6067.5p {vdd} 6082.5p 0 7067.5p 0 7082.5p {vdd})
Rda6 da6_source da6 100
Vda7 da7_source 0 pwl(0 0 1067.5p 0 1082.5p {vdd} 1567.5p {vdd} 1582.5p 0
+ 2067.5p 0 2082.5p {vdd} 2567.5p {vdd} 2582.5p 0 3067.5p 0 3082.5p {vdd}
+ 3567.5p {vdd} 3582.5p 0 4067.5p 0 4082.5p {vdd} 7567.5p {vdd} 7582.5p 0)
Rda7 da7_source da7 100
* stream b
Vdb0 db0_source 0 pwl(0 0 1067.5p 0 1082.5p {vdd} 1567.5p {vdd} 1582.5p 0
+ 4067.5p 0 4082.5p {vdd} 5067.5p {vdd} 5082.5p 0 7067.5p 0 7082.5p {vdd}
+ 7567.5p {vdd} 7582.5p 0)
Rdb0 db0_source db0 100
Vdb1 db1_source 0 pwl(0 {vdd} 567.5p {vdd} 582.5p 0 2067.5p 0 2082.5p {vdd}
+ 4067.5p {vdd} 4082.5p 0 5067.5p 0 5082.5p {vdd} 5567.5p {vdd} 5582.5p 0
+ 7067.5p 0 7082.5p {vdd} 7567.5p {vdd} 7582.5p 0)
Rdb1 db1_source db1 100
Vdb2 db2_source 0 pwl(0 {vdd} 1067.5p {vdd} 1082.5p 0 2067.5p 0 2082.5p {vdd}
+ 3567.5p {vdd} 3582.5p 0 4067.5p 0 4082.5p {vdd} 4567.5p {vdd} 4582.5p 0
+ 5067.5p 0 5082.5p {vdd} 5567.5p {vdd} 5582.5p 0 6567.5p 0 6582.5p {vdd})
Rdb2 db2_source db2 100
Vdb3 db3_source 0 pwl(0 {vdd} 1067.5p {vdd} 1082.5p 0 1567.5p 0 1582.5p {vdd}
+ 2067.5p {vdd} 2082.5p 0 4067.5p 0 4082.5p {vdd} 5567.5p {vdd} 5582.5p 0
+ 7067.5p 0 7082.5p {vdd} 7567.5p {vdd} 7582.5p 0)
Rdb3 db3_source db3 100
Vdb4 db4_source 0 pwl(0 0 567.5p 0 582.5p {vdd} 1067.5p {vdd} 1082.5p 0 2067.5p 0 2082.5p {vdd}
+ 3067.5p {vdd} 3082.5p 0 3567.5p 0 3582.5p {vdd} 4567.5p {vdd} 4582.5p 0
+ 5067.5p 0 5082.5p {vdd} 5567.5p {vdd} 5582.5p 0 6067.5p 0 6082.5p {vdd}
+ 7067.5p {vdd} 7082.5p 0 7567.5p 0 7582.5p {vdd})
Rdb4 db4_source db4 100
Vdb5 db5_source 0 pwl(0 {vdd} 1567.5p {vdd} 1582.5p 0 2067.5p 0 2082.5p {vdd}
+ 3067.5p {vdd} 3082.5p 0 4567.5p 0 4582.5p {vdd} 5567.5p {vdd} 5582.5p 0
+ 6067.5p 0 6082.5p {vdd} 6567.5p {vdd} 6582.5p 0 7567.5p 0 7582.5p {vdd})
Rdb5 db5_source db5 100
Vdb6 db6_source 0 pwl(0 0 567.5p 0 582.5p {vdd} 2067.5p {vdd} 2082.5p 0 2567.5p 0 2582.5p {vdd}
+ 4067.5p {vdd} 4082.5p 0 5067.5p 0 5082.5p {vdd} 6067.5p {vdd} 6082.5p 0
+ 7067.5p 0 7082.5p {vdd} 7567.5p {vdd} 7582.5p 0)
Rdb6 db6_source db6 100
Vdb7 db7_source 0 pwl(0 {vdd} 567.5p {vdd} 582.5p 0 1067.5p 0 1082.5p {vdd}
+ 1567.5p {vdd} 1582.5p 0 2067.5p 0 2082.5p {vdd} 5567.5p {vdd} 5582.5p 0)
Rdb7 db7_source db7 100
* stream post_a
Vdpa0 dpa0_source 0 pwl(0 0 2067.5p 0 2082.5p {vdd} 3067.5p {vdd} 3082.5p 0
+ 5067.5p 0 5082.5p {vdd} 5567.5p {vdd} 5582.5p 0 6067.5p 0 6082.5p {vdd}
+ 6567.5p {vdd} 6582.5p 0)
Rdpa0 dpa0_source dpa0 100
Vdpa1 dpa1_source 0 pwl(0 {vdd} 2067.5p {vdd} 2082.5p 0 3067.5p 0 3082.5p {vdd}
+ 3567.5p {vdd} 3582.5p 0 5067.5p 0 5082.5p {vdd} 5567.5p {vdd} 5582.5p 0
+ 6067.5p 0 6082.5p {vdd} 7067.5p {vdd} 7082.5p 0)
Rdpa1 dpa1_source dpa1 100
Vdpa2 dpa2_source 0 pwl(0 {vdd} 1567.5p {vdd} 1582.5p 0 2067.5p 0 2082.5p {vdd}
+ 2567.5p {vdd} 2582.5p 0 3067.5p 0 3082.5p {vdd} 3567.5p {vdd} 3582.5p 0
+ 4567.5p 0 4582.5p {vdd} 7067.5p {vdd} 7082.5p 0 7567.5p 0 7582.5p {vdd})
Rdpa2 dpa2_source dpa2 100
Vdpa3 dpa3_source 0 pwl(0 0 2067.5p 0 2082.5p {vdd} 3567.5p {vdd} 3582.5p 0
+ 5067.5p 0 5082.5p {vdd} 5567.5p {vdd} 5582.5p 0 6567.5p 0 6582.5p {vdd}
+ 7067.5p {vdd} 7082.5p 0)
Rdpa3 dpa3_source dpa3 100
Vdpa4 dpa4_source 0 pwl(0 {vdd} 1067.5p {vdd} 1082.5p 0 1567.5p 0 1582.5p {vdd}
+ 2567.5p {vdd} 2582.5p 0 3067.5p 0 3082.5p {vdd} 3567.5p {vdd} 3582.5p 0
+ 4067.5p 0 4082.5p {vdd} 5067.5p {vdd} 5082.5p 0 5567.5p 0 5582.5p {vdd}
+ 7567.5p {vdd} 7582.5p 0)
Rdpa4 dpa4_source dpa4 100
Vdpa5 dpa5_source 0 pwl(0 {vdd} 1067.5p {vdd} 1082.5p 0 2567.5p 0 2582.5p {vdd}
+ 3567.5p {vdd} 3582.5p 0 4067.5p 0 4082.5p {vdd} 4567.5p {vdd} 4582.5p 0
+ 5567.5p 0 5582.5p {vdd} 6067.5p {vdd} 6082.5p 0 6567.5p 0 6582.5p {vdd})
Rdpa5 dpa5_source dpa5 100
Vdpa6 dpa6_source 0 pwl(0 0 567.5p 0 582.5p {vdd} 2067.5p {vdd} 2082.5p 0
+ 3067.5p 0 3082.5p {vdd} 4067.5p {vdd} 4082.5p 0 5067.5p 0 5082.5p {vdd}
+ 5567.5p {vdd} 5582.5p 0 6067.5p 0 6082.5p {vdd} 6567.5p {vdd} 6582.5p 0
+ 7067.5p 0 7082.5p {vdd} 7567.5p {vdd} 7582.5p 0)
Rdpa6 dpa6_source dpa6 100
Vdpa7 dpa7_source 0 pwl(0 {vdd} 3567.5p {vdd} 3582.5p 0 6567.5p 0 6582.5p {vdd}
+ 7067.5p {vdd} 7082.5p 0)
Rdpa7 dpa7_source dpa7 100
* stream post_b
Vdpb0 dpb0_source 0 pwl(0 {vdd} 1067.5p {vdd} 1082.5p 0 3067.5p 0 3082.5p {vdd}
+ 3567.5p {vdd} 3582.5p 0 4067.5p 0 4082.5p {vdd} 4567.5p {vdd} 4582.5p 0
+ 6067.5p 0 6082.5p {vdd})
Rdpb0 dpb0_source dpb0 100
Vdpb1 dpb1_source 0 pwl(0 0 1067.5p 0 1082.5p {vdd} 1567.5p {vdd} 1582.5p 0
+ 3067.5p 0 3082.5p {vdd} 3567.5p {vdd} 3582.5p 0 4067.5p 0 4082.5p {vdd}
+ 5067.5p {vdd} 5082.5p 0 6067.5p 0 6082.5p {vdd} 7567.5p {vdd} 7582.5p 0)
Rdpb1 dpb1_source dpb1 100
Vdpb2 dpb2_source 0 pwl(0 {vdd} 567.5p {vdd} 582.5p 0 1067.5p 0 1082.5p {vdd}
+ 1567.5p {vdd} 1582.5p 0 2567.5p 0 2582.5p {vdd} 5067.5p {vdd} 5082.5p 0
+ 5567.5p 0 5582.5p {vdd} 6067.5p {vdd} 6082.5p 0)
Rdpb2 dpb2_source dpb2 100
Vdpb3 dpb3_source 0 pwl(0 {vdd} 1567.5p {vdd} 1582.5p 0 3067.5p 0 3082.5p {vdd}
+ 3567.5p {vdd} 3582.5p 0 4567.5p 0 4582.5p {vdd} 5067.5p {vdd} 5082.5p 0
+ 6067.5p 0 6082.5p {vdd} 7067.5p {vdd} 7082.5p 0 7567.5p 0 7582.5p {vdd})
Rdpb3 dpb3_source dpb3 100
Vdpb4 dpb4_source 0 pwl(0 {vdd} 567.5p {vdd} 582.5p 0 1067.5p 0 1082.5p {vdd}
+ 1567.5p {vdd} 1582.5p 0 2067.5p 0 2082.5p {vdd} 3067.5p {vdd} 3082.5p 0
+ 3567.5p 0 3582.5p {vdd} 5567.5p {vdd} 5582.5p 0 6067.5p 0 6082.5p {vdd}
+ 7067.5p {vdd} 7082.5p 0)
Rdpb4 dpb4_source dpb4 100
Vdpb5 dpb5_source 0 pwl(0 0 567.5p 0 582.5p {vdd} 1567.5p {vdd} 1582.5p 0
+ 2067.5p 0 2082.5p {vdd} 2567.5p {vdd} 2582.5p 0 3567.5p 0 3582.5p {vdd}
+ 4067.5p {vdd} 4082.5p 0 4567.5p 0 4582.5p {vdd} 6067.5p {vdd} 6082.5p 0
+ 6567.5p 0 6582.5p {vdd})
Rdpb5 dpb5_source dpb5 100
Vdpb6 dpb6_source 0 pwl(0 0 1067.5p 0 1082.5p {vdd} 2067.5p {vdd} 2082.5p 0
+ 3067.5p 0 3082.5p {vdd} 3567.5p {vdd} 3582.5p 0 4067.5p 0 4082.5p {vdd}
+ 4567.5p {vdd} 4582.5p 0 5067.5p 0 5082.5p {vdd} 5567.5p {vdd} 5582.5p 0
+ 6067.5p 0 6082.5p {vdd})
Rdpb6 dpb6_source dpb6 100
Vdpb7 dpb7_source 0 pwl(0 {vdd} 1567.5p {vdd} 1582.5p 0 4567.5p 0 4582.5p {vdd}
+ 5067.5p {vdd} 5082.5p 0 7567.5p 0 7582.5p {vdd})
Rdpb7 dpb7_source dpb7 100

Xtx da0 da1 da2 da3 da4 da5 da6 da7
+ db0 db1 db2 db3 db4 db5 db6 db7
+ dpa0 dpa1 dpa2 dpa3 dpa4 dpa5 dpa6 dpa7
+ dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dpb6 dpb7
+ clk2 clk2b clk4 clk4b clk8 clk8b qa qb qpa qpb vdd 0 tx_pam3

* driver on the four streams, 24 units a leg split for FFE weight 8/32 (9 and 9 on the main groups,
* 3 and 3 on the post groups), slew setting 1
Vcode_on code_on 0 {vdd}
Vcode_off code_off 0 0
Xdriver qa qb qpa qpb
+ code_on code_off code_off code_on code_off code_on code_off code_off code_on code_off code_on code_on code_off code_on code_on code_off
+ code_on code_off code_off code_on code_off code_on code_off code_off code_on code_off code_on code_on code_off code_on code_on code_off
+ code_on code_off pad vddq vdd 0 driver
Xpad pad 0 pad
Rtermination pad vddq {60*rscale}

.control
set num_threads=1
tran 1p 8400p

* bit k leaves on the clk8 edge at first + k ui, 330 ps behind the source clocks plus the buffer
let half = v(vdd)[0] / 2
let ui = 62.5e-12
let buffer = -1
meas tran buffer when v(xtx.tree_clk8)=$&half rise=1 td=80p
let first = 250e-12 + buffer
compose expected values 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1
let bits = 128
let crossings = vector(4*bits)*0 - 1
let dcd = vector(4)*0
let errors = 0

* crossings and DCD of each output, as in the NRZ bench
let s = 0
foreach name qa qb qpa qpb
  let sums = vector(4)*0
  let counts = vector(4)*0
  let k = 1
  while k < bits
    let index = s*bits + k
    if expected[index] ne expected[index - 1]
      let t_from = first + k*ui - 10e-12
      let t_to = t_from + ui
      let crossing = -1
      meas tran crossing when v($name)=$&half cross=1 from=$&t_from to=$&t_to
      if crossing < 0
        let errors = errors + 1
      else
        let crossings[index] = crossing
        let offset = crossing - first - k*ui
        let group = 2*(k % 2) + expected[index]
        let sums[group] = sums[group] + offset
        let counts[group] = counts[group] + 1
      end
    end
    let k = k + 1
  end

  * a group with no edge leaves the DCD unknown, which fails the row
  if counts[0]*counts[1]*counts[2]*counts[3] = 0
    let dcd[s] = 1000
    let delay = 0
  else
    let means = sums/counts
    let dcd[s] = abs(means[2] + means[3] - means[0] - means[1])*1e12
    let delay = (sums[0] + sums[1] + sums[2] + sums[3])/(counts[0] + counts[1] + counts[2] + counts[3])
  end

  * every bit at mid-UI
  let k = 0
  while k < bits
    let t_sample = first + k*ui + delay + ui/2
    meas tran level find v($name) at=$&t_sample
    if (level > half) ne expected[s*bits + k]
      let errors = errors + 1
    end
    let k = k + 1
  end
  let s = s + 1
end

* spread of the outputs that switch on the same clk8 edge
let skew = 0
let edges = 0
let k = 1
while k < bits
  let earliest = 1
  let latest = 0
  let switching = 0
  let s = 0
  while s < 4
    let crossing = crossings[s*bits + k]
    if crossing > 0
      let switching = switching + 1
      if crossing < earliest
        let earliest = crossing
      end
      if crossing > latest
        let latest = crossing
      end
    end
    let s = s + 1
  end
  if switching > 1
    let edges = edges + 1
    if latest - earliest > skew
      let skew = latest - earliest
    end
  end
  let k = k + 1
end
if edges = 0
  let skew = 1
end

let skew_ps = skew*1e12
let dcd_qa_ps = dcd[0]
let dcd_qb_ps = dcd[1]
let dcd_qpa_ps = dcd[2]
let dcd_qpb_ps = dcd[3]
echo "skew_ps = $&skew_ps"
echo "errors = $&errors"
echo "dcd_qa_ps = $&dcd_qa_ps"
echo "dcd_qb_ps = $&dcd_qb_ps"
echo "dcd_qpa_ps = $&dcd_qpa_ps"
echo "dcd_qpb_ps = $&dcd_qpb_ps"
.endc
.end
