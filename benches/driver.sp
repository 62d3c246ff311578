POD driver: impedance over pad voltage and edge rate into the line
.include circuits/driver_segment.sp
.include circuits/driver.sp
.include circuits/pad.sp

* itl1 and rshunt: at ss and 0 C the operating point needs more than 100
* iterations, and at 0 C it only converges with 10 Gohm on each node
* (70 pA at VDD, far below any current that the bench measures)
* The transient runs trapezoidal with a 0.5 ps step. With gear it stopped on a
* timestep too small at several settings and corners.
.option itl1=2000 rshunt=1e10

Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* codes as unit counts, split in NRZ between the main groups (a takes the odd
* unit) with the post groups off; in each group bits 0-2 are binary and the
* 8-unit segments fill from bit 3 up
.param zpd_code=24 zpu_code=24
.param zpd_a={floor((zpd_code+1)/2)} zpd_b={zpd_code-floor((zpd_code+1)/2)}
.param zpu_a={floor((zpu_code+1)/2)} zpu_b={zpu_code-floor((zpu_code+1)/2)}
Vzpd0 zpd0 0 {vdd*(floor(zpd_a/1)%2)}
Vzpd1 zpd1 0 {vdd*(floor(zpd_a/2)%2)}
Vzpd2 zpd2 0 {vdd*(floor(zpd_a/4)%2)}
Vzpd3 zpd3 0 {vdd*(floor(zpd_a/8)>=1)}
Vzpd4 zpd4 0 {vdd*(floor(zpd_a/8)>=2)}
Vzpd5 zpd5 0 {vdd*(floor(zpd_b/1)%2)}
Vzpd6 zpd6 0 {vdd*(floor(zpd_b/2)%2)}
Vzpd7 zpd7 0 {vdd*(floor(zpd_b/4)%2)}
Vzpd8 zpd8 0 {vdd*(floor(zpd_b/8)>=1)}
Vzpd9 zpd9 0 {vdd*(floor(zpd_b/8)>=2)}
Vzpd10 zpd10 0 0
Vzpd11 zpd11 0 0
Vzpd12 zpd12 0 0
Vzpd13 zpd13 0 0
Vzpd14 zpd14 0 0
Vzpd15 zpd15 0 0
Vzpu0 zpu0 0 {vdd*(floor(zpu_a/1)%2)}
Vzpu1 zpu1 0 {vdd*(floor(zpu_a/2)%2)}
Vzpu2 zpu2 0 {vdd*(floor(zpu_a/4)%2)}
Vzpu3 zpu3 0 {vdd*(floor(zpu_a/8)>=1)}
Vzpu4 zpu4 0 {vdd*(floor(zpu_a/8)>=2)}
Vzpu5 zpu5 0 {vdd*(floor(zpu_b/1)%2)}
Vzpu6 zpu6 0 {vdd*(floor(zpu_b/2)%2)}
Vzpu7 zpu7 0 {vdd*(floor(zpu_b/4)%2)}
Vzpu8 zpu8 0 {vdd*(floor(zpu_b/8)>=1)}
Vzpu9 zpu9 0 {vdd*(floor(zpu_b/8)>=2)}
Vzpu10 zpu10 0 0
Vzpu11 zpu11 0 0
Vzpu12 zpu12 0 0
Vzpu13 zpu13 0 0
Vzpu14 zpu14 0 0
Vzpu15 zpu15 0 0

* pre-driver setting 0 to 3 (sr1 the high bit), 1 at tt
.param slew=1
Vsr0 sr0 0 {vdd*(floor(slew/1)%2)}
Vsr1 sr1 0 {vdd*(floor(slew/2)%2)}

* static driver for the impedance sweeps
Vstatic_q static_q 0 0
Vforce force 0 0.45
Xstatic static_q static_q static_q static_q
+ zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 zpd7 zpd8 zpd9 zpd10 zpd11 zpd12 zpd13 zpd14 zpd15
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpu7 zpu8 zpu9 zpu10 zpu11 zpu12 zpu13 zpu14 zpu15
+ sr0 sr1 force vddq vdd 0 driver

* switching driver into a pad, a 50 ohm line and the far-end termination
Vdata data_source 0 pulse(0 {vdd} 100p 15p 15p 785p 1600p)
Rdata data_source data 50
Xdriver data data data data
+ zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 zpd7 zpd8 zpd9 zpd10 zpd11 zpd12 zpd13 zpd14 zpd15
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpu7 zpu8 zpu9 zpu10 zpu11 zpu12 zpu13 zpu14 zpu15
+ sr0 sr1 pad vddq vdd 0 driver
Xpad pad 0 pad
Tline pad 0 far 0 z0=50 td=150p
Xfar_pad far 0 pad
Rtermination far vddq {60*rscale}

.control
set num_threads=1

* pull-down and pull-up over 0.2 V to vddq
op
let vq = v(vddq)
let top = v(vddq) - 0.005
let vhigh = v(vdd)
set vq_text = "$&vq"
set top_text = "$&top"
set vhigh_text = "$&vhigh"
alter vstatic_q dc=0
dc vforce 0.2 $vq_text 0.005
let rpd = v(force) / (-i(vforce))
let rpd_min = vecmin(rpd)
let rpd_max = vecmax(rpd)
echo "rpd_min_ohm = $&rpd_min"
echo "rpd_max_ohm = $&rpd_max"
alter vstatic_q dc=$vhigh_text
dc vforce 0.2 $top_text 0.005
let rpu = ($vq_text - v(force)) / i(vforce)
let rpu_min = vecmin(rpu)
let rpu_max = vecmax(rpu)
echo "rpu_min_ohm = $&rpu_min"
echo "rpu_max_ohm = $&rpu_max"

* edges at the pad, 20-80 % of the step that leaves the driver
tran 0.5p 2700p 0 0.5p
meas tran low_before find v(pad) at=1680p
meas tran high_after find v(pad) at=1800p
meas tran high_before find v(pad) at=2480p
meas tran low_after find v(pad) at=2600p
let rise20 = low_before + 0.2 * (high_after - low_before)
let rise80 = low_before + 0.8 * (high_after - low_before)
let fall80 = low_after + 0.8 * (high_before - low_after)
let fall20 = low_after + 0.2 * (high_before - low_after)
meas tran t_rise20 when v(pad)=$&rise20 rise=1 from=1650p to=1850p
meas tran t_rise80 when v(pad)=$&rise80 rise=1 from=1650p to=1850p
meas tran t_fall80 when v(pad)=$&fall80 fall=1 from=2450p to=2650p
meas tran t_fall20 when v(pad)=$&fall20 fall=1 from=2450p to=2650p
let rise = (t_rise80 - t_rise20) * 1e12
let fall = (t_fall20 - t_fall80) * 1e12

echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
.endc
.end
