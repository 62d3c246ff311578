8:1 mux tree into the POD driver, PRBS7 at 16 Gb/s
.include circuits/mux_stage1.sp
.include circuits/mux_stage2.sp
.include circuits/mux_stage3.sp
.include circuits/mux_tree.sp
.include circuits/driver_segment.sp
.include circuits/driver.sp
.include circuits/pad.sp

* itl1 and rshunt: at ss and 0 C the operating point with the driver's pre-driver stacks failed on a
* timestep too small; 10 Gohm a node is 70 pA at VDD, far below any current here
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

* words of PRBS7, d0 first, changing 375 ps after each clk2 rise
Vd0 d0_source 0 pwl(0 {vdd} 567.5p {vdd} 582.5p 0 2067.5p 0 2082.5p {vdd} 2567.5p {vdd}
+ 2582.5p 0 3067.5p 0 3082.5p {vdd} 4067.5p {vdd} 4082.5p 0 5067.5p 0 5082.5p
+ {vdd} 6567.5p {vdd} 6582.5p 0 7067.5p 0 7082.5p {vdd} 7567.5p {vdd} 7582.5p 0)
Rd0 d0_source d0 100
Vd1 d1_source 0 pwl(0 {vdd} 567.5p {vdd} 582.5p 0 1567.5p 0 1582.5p {vdd} 4067.5p {vdd}
+ 4082.5p 0 4567.5p 0 4582.5p {vdd} 5067.5p {vdd} 5082.5p 0 7067.5p 0 7082.5p
+ {vdd})
Rd1 d1_source d1 100
Vd2 d2_source 0 pwl(0 {vdd} 567.5p {vdd} 582.5p 0 2067.5p 0 2082.5p {vdd} 2567.5p {vdd}
+ 2582.5p 0 3567.5p 0 3582.5p {vdd} 4067.5p {vdd} 4082.5p 0 5067.5p 0 5082.5p
+ {vdd} 6067.5p {vdd} 6082.5p 0 6567.5p 0 6582.5p {vdd} 7567.5p {vdd} 7582.5p 0)
Rd2 d2_source d2 100
Vd3 d3_source 0 pwl(0 {vdd} 567.5p {vdd} 582.5p 0 1067.5p 0 1082.5p {vdd} 2067.5p {vdd}
+ 2082.5p 0 2567.5p 0 2582.5p {vdd} 4567.5p {vdd} 4582.5p 0 5067.5p 0 5082.5p
+ {vdd} 6067.5p {vdd} 6082.5p 0 7567.5p 0 7582.5p {vdd})
Rd3 d3_source d3 100
Vd4 d4_source 0 pwl(0 {vdd} 567.5p {vdd} 582.5p 0 1067.5p 0 1082.5p {vdd} 1567.5p {vdd}
+ 1582.5p 0 2567.5p 0 2582.5p {vdd} 3067.5p {vdd} 3082.5p 0 3567.5p 0 3582.5p
+ {vdd} 5067.5p {vdd} 5082.5p 0 5567.5p 0 5582.5p {vdd} 7067.5p {vdd} 7082.5p 0)
Rd4 d4_source d4 100
Vd5 d5_source 0 pwl(0 {vdd} 1067.5p {vdd} 1082.5p 0 2067.5p 0 2082.5p {vdd} 2567.5p {vdd}
+ 2582.5p 0 3067.5p 0 3082.5p {vdd} 3567.5p {vdd} 3582.5p 0 4067.5p 0 4082.5p
+ {vdd} 4567.5p {vdd} 4582.5p 0 5067.5p 0 5082.5p {vdd})
Rd5 d5_source d5 100
Vd6 d6_source 0 pwl(0 {vdd} 567.5p {vdd} 582.5p 0 3567.5p 0 3582.5p {vdd} 4067.5p {vdd}
+ 4082.5p 0 6567.5p 0 6582.5p {vdd} 7567.5p {vdd} 7582.5p 0)
Rd6 d6_source d6 100
Vd7 d7_source 0 pwl(0 0 1567.5p 0 1582.5p {vdd} 2067.5p {vdd} 2082.5p 0 2567.5p 0
+ 2582.5p {vdd} 3067.5p {vdd} 3082.5p 0 4567.5p 0 4582.5p {vdd} 6567.5p {vdd} 6582.5p
+ 0 7567.5p 0 7582.5p {vdd})
Rd7 d7_source d7 100

Xtree d0 d1 d2 d3 d4 d5 d6 d7 clk2 clk2b clk4 clk4b clk8 clk8b q vdd 0 mux_tree

* driver at its nominal NRZ codes (24 units a leg, 12 on each main group) and
* the typical slew setting 1, every group on q, pad and termination
Vcode_on code_on 0 {vdd}
Vcode_off code_off 0 0
Xdriver q q q q
+ code_off code_off code_on code_on code_off code_off code_off code_on code_on code_off code_off code_off code_off code_off code_off code_off
+ code_off code_off code_on code_on code_off code_off code_off code_on code_on code_off code_off code_off code_off code_off code_off code_off
+ code_on code_off pad vddq vdd 0 driver
Xpad pad 0 pad
Rtermination pad vddq {60*rscale}

.control
set num_threads=1
tran 1p 8400p

* bit k leaves on the clk8 edge at first + k ui
let half = v(vdd)[0] / 2
let ui = 62.5e-12
let first = 330e-12
compose expected values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1
let bits = length(expected)

* crossings of q, grouped by clk8 edge and direction
let sums = vector(4) * 0
let counts = vector(4) * 0
let offset_min = 1
let offset_max = -1
let k = 1
while k < bits
  if expected[k] ne expected[k - 1]
    let t_from = first + k * ui - 10e-12
    let t_to = t_from + ui
    meas tran crossing when v(q)=$&half cross=1 from=$&t_from to=$&t_to
    let offset = crossing - first - k * ui
    let group = 2 * (k % 2) + expected[k]
    let sums[group] = sums[group] + offset
    let counts[group] = counts[group] + 1
    if offset < offset_min
      let offset_min = offset
    end
    if offset > offset_max
      let offset_max = offset
    end
  end
  let k = k + 1
end
let means = sums / counts
let delay = (sums[0] + sums[1] + sums[2] + sums[3]) / (counts[0] + counts[1] + counts[2] + counts[3])

* alternate UI widths, with rising and falling edges weighted alike
let dcd = abs(means[2] + means[3] - means[0] - means[1]) * 1e12
let eye_width = (ui - offset_max + offset_min) * 1e12
let latency = (first - 200e-12 + delay) * 1e12

* every bit at mid-UI
let errors = 0
let k = 0
while k < bits
  let t_sample = first + k * ui + delay + ui / 2
  meas tran level find v(q) at=$&t_sample
  if (level > half) ne expected[k]
    let errors = errors + 1
  end
  let k = k + 1
end

echo "eye_width_ps = $&eye_width"
echo "dcd_ps = $&dcd"
echo "errors = $&errors"
echo "latency_ps = $&latency"
.endc
.end
