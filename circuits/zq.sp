* zq: the ZQ calibration cell with a slicer as its comparator
.subckt zq zq rpu0 rpu1 rpu2 rpu3 rpu4 rpu5 rpu6 rpu7 rpu_half
+ rtt0 rtt1 rtt2 rtt3 rtt4 rtt5 rtt6 rtt7 rpd0 rpd1 rpd2 rpd3 rpd4 rpd5 rpd6 rpd7 rpd_half rsl0
+ rsl1 rsl2 rsl3 rsl4 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpu7 sel0 sel1 swap clk zq_cmp vddq vdd
+ vss
+ dvt_tail=0 dvt_input=0 dvt_reference=0 dvt_latch_p=0 dvt_latch_n=0 dvt_load_p=0 dvt_load_n=0
+ dvt_reset_sense_p=0 dvt_reset_sense_n=0 dvt_reset_drain_p=0 dvt_reset_drain_n=0 dvt_buffer_up_p=0
+ dvt_buffer_down_p=0 dvt_buffer_up_n=0 dvt_buffer_down_n=0 dvt_steer_set_n=0 dvt_steer_set_p=0
+ dvt_steer_cross_set_n=0 dvt_steer_cross_set_p=0 dvt_steer_reset_n=0 dvt_steer_reset_p=0
+ dvt_steer_cross_reset_n=0 dvt_steer_cross_reset_p=0 dvt_set_n=0 dvt_set_hold_n=0 dvt_set_p=0
+ dvt_set_hold_p=0 dvt_reset_n=0 dvt_reset_hold_n=0 dvt_reset_p=0 dvt_reset_hold_p=0 dvt_out_p=0
+ dvt_out_n=0 dvt_pre_inp0=0 dvt_pre_inp1=0 dvt_pre_inp2=0 dvt_pre_inp3=0 dvt_pre_ref0=0
+ dvt_pre_ref1=0 dvt_pre_ref2=0 dvt_pre_ref3=0

Xcalibration zq rpu0 rpu1 rpu2 rpu3 rpu4 rpu5 rpu6 rpu7
+ rpu_half rtt0 rtt1 rtt2 rtt3 rtt4 rtt5 rtt6 rtt7 rpd0 rpd1 rpd2 rpd3 rpd4 rpd5 rpd6 rpd7 rpd_half
+ rsl0 rsl1 rsl2 rsl3 rsl4 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpu7 sel0 sel1 swap cmp_inp cmp_ref
+ cmp_outp cmp_outn zq_cmp vddq vdd vss zq_calibration
+ dvt_steer_set_n={dvt_steer_set_n} dvt_steer_set_p={dvt_steer_set_p}
+ dvt_steer_cross_set_n={dvt_steer_cross_set_n} dvt_steer_cross_set_p={dvt_steer_cross_set_p}
+ dvt_steer_reset_n={dvt_steer_reset_n} dvt_steer_reset_p={dvt_steer_reset_p}
+ dvt_steer_cross_reset_n={dvt_steer_cross_reset_n}
+ dvt_steer_cross_reset_p={dvt_steer_cross_reset_p} dvt_set_n={dvt_set_n}
+ dvt_set_hold_n={dvt_set_hold_n} dvt_set_p={dvt_set_p} dvt_set_hold_p={dvt_set_hold_p}
+ dvt_reset_n={dvt_reset_n} dvt_reset_hold_n={dvt_reset_hold_n} dvt_reset_p={dvt_reset_p}
+ dvt_reset_hold_p={dvt_reset_hold_p} dvt_out_p={dvt_out_p} dvt_out_n={dvt_out_n}
+ dvt_pre_inp0={dvt_pre_inp0} dvt_pre_inp1={dvt_pre_inp1} dvt_pre_inp2={dvt_pre_inp2}
+ dvt_pre_inp3={dvt_pre_inp3} dvt_pre_ref0={dvt_pre_ref0} dvt_pre_ref1={dvt_pre_ref1}
+ dvt_pre_ref2={dvt_pre_ref2} dvt_pre_ref3={dvt_pre_ref3}

* The comparator runs on the slow ZQ clock, and its outputs return to zero while clk is low.
Xcomparator cmp_inp cmp_ref clk cmp_outp cmp_outn vdd vss slicer
+ dvt_tail={dvt_tail} dvt_input={dvt_input} dvt_reference={dvt_reference} dvt_latch_p={dvt_latch_p}
+ dvt_latch_n={dvt_latch_n} dvt_load_p={dvt_load_p} dvt_load_n={dvt_load_n}
+ dvt_reset_sense_p={dvt_reset_sense_p} dvt_reset_sense_n={dvt_reset_sense_n}
+ dvt_reset_drain_p={dvt_reset_drain_p} dvt_reset_drain_n={dvt_reset_drain_n}
+ dvt_buffer_up_p={dvt_buffer_up_p} dvt_buffer_down_p={dvt_buffer_down_p}
+ dvt_buffer_up_n={dvt_buffer_up_n} dvt_buffer_down_n={dvt_buffer_down_n}

Ccmp_inp cmp_inp vss {0.15f*cscale}
Ccmp_ref cmp_ref vss {0.15f*cscale}
Ccmp_outp cmp_outp vss {0.15f*cscale}
Ccmp_outn cmp_outn vss {0.15f*cscale}
.ends zq
