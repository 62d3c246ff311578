* strongarm: slicer resolution at 10 mV and kickback into the pad
.include circuits/slicer.sp
.include circuits/clock_buffer.sp
.include circuits/dfe_select.sp

.param mid={0.7*vddq} overdrive=10m

Vdd vdd 0 {vdd}
Vss vss 0 0

* clocks through the clock buffer
Vsource clock_source vss PULSE(0 {vdd} 100p 15p 15p 47.5p 125p)
Rsource clock_source ckd {400*rscale}
Xbuffer ckd clk_e clk_eb clk_o clk_ob vdd vss clock_buffer

* pad node held at the mid level, so that any movement on it is kickback
Vdata data_source vss {mid}
Rdata data_source inp {60*rscale}
Cpad inp vss {200f*cscale}

* the reference steps from 10 mV below the pad to 10 mV above it, given 600 ps to settle each way
Vref ref_source vss PWL(0 {mid-overdrive} 1.2n {mid-overdrive} 1.21n {mid+overdrive})
Rref ref_source ref {3k*rscale}
Cref ref vss {20f*cscale}
Vref_quiet quiet_source vss {mid}
Rref_quiet quiet_source ref_quiet {3k*rscale}
Cref_quiet ref_quiet vss {20f*cscale}

* slicer under test and its neighbours on the same pad and clocks
Xslicer inp ref clk_e outp outn vdd vss slicer
Xeven_minus inp ref_quiet clk_e em_p em_n vdd vss slicer
Xodd_plus inp ref_quiet clk_o op_p op_n vdd vss slicer
Xodd_minus inp ref_quiet clk_o om_p om_n vdd vss slicer
Vm0 m0 vss 0
Vm1 m1 vss 0
Xselect outp outn em_p em_n op_p op_n om_p om_n clk_e clk_eb clk_o clk_ob m0 m1 d_even d_odd d_even_lower d_odd_lower vdd vss dfe_select
Cd_even d_even vss 1f
Cd_odd d_odd vss 1f
Cd_even_lower d_even_lower vss 1f
Cd_odd_lower d_odd_lower vss 1f

.tran 0.25p 2.4n

.control
set num_threads=1
run
meas tran supply AVG v(vdd) FROM=0 TO=1n
let half = supply/2

* ref below the pad first, so outp resolves, then above it, so outn resolves
meas tran clock_high WHEN v(clk_e)=$&half RISE=1 TD=1.0n
meas tran high_out WHEN v(outp)=$&half RISE=1 TD=$&clock_high
meas tran clock_low WHEN v(clk_e)=$&half RISE=1 TD=2.2n
meas tran low_out WHEN v(outn)=$&half RISE=1 TD=$&clock_low
let resolve_high = high_out - clock_high
let resolve_low = low_out - clock_low
let resolve = resolve_high
if resolve_low > resolve
  let resolve = resolve_low
end

* kickback after the start-up settles
meas tran pad_max MAX v(inp) FROM=0.6n TO=2.4n
meas tran pad_min MIN v(inp) FROM=0.6n TO=2.4n
meas tran ref_max MAX v(ref_quiet) FROM=0.6n TO=2.4n
meas tran ref_min MIN v(ref_quiet) FROM=0.6n TO=2.4n
meas tran level AVG v(data_source) FROM=0 TO=1n
let kick = abs(pad_max - level)
if abs(level - pad_min) > kick
  let kick = abs(level - pad_min)
end
let ref_kick = abs(ref_max - level)
if abs(level - ref_min) > ref_kick
  let ref_kick = abs(level - ref_min)
end

let resolve_ps = resolve*1e12
let kickback_mv = kick*1e3
let ref_kickback_mv = ref_kick*1e3
echo "resolve_ps = $&resolve_ps"
echo "kickback_mv = $&kickback_mv"
echo "ref_kickback_mv = $&ref_kickback_mv"
.endc
.end
