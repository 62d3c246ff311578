* clkbuf: even-odd skew and edge rate of the slicer clocks
.include circuits/clock_buffer.sp
.include circuits/slicer.sp
.include circuits/dfe_select.sp

.param mid={0.7*vddq}

Vdd vdd 0 {vdd}
Vss vss 0 0

* delay line output stand-in: 50 % duty at 8 GHz behind a resistor, so that rise and fall match
Vsource clock_source vss PULSE(0 {vdd} 100p 15p 15p 47.5p 125p)
Rsource clock_source ckd {400*rscale}
Cckd ckd vss {0.15f*cscale}

Xbuffer ckd clk_e clk_eb clk_o clk_ob vdd vss clock_buffer

* receiver loads: four slicers and dfe_select
Vdata data_source vss {mid+10m}
Rdata data_source inp {60*rscale}
Cpad inp vss {200f*cscale}
Vref_plus ref_plus_source vss {mid+40m}
Rref_plus ref_plus_source ref_plus {3k*rscale}
Cref_plus ref_plus vss {20f*cscale}
Vref_minus ref_minus_source vss {mid-40m}
Rref_minus ref_minus_source ref_minus {3k*rscale}
Cref_minus ref_minus vss {20f*cscale}
Xeven_plus inp ref_plus clk_e ep_p ep_n vdd vss slicer
Xeven_minus inp ref_minus clk_e em_p em_n vdd vss slicer
Xodd_plus inp ref_plus clk_o op_p op_n vdd vss slicer
Xodd_minus inp ref_minus clk_o om_p om_n vdd vss slicer
Vm0 m0 vss 0
Vm1 m1 vss 0
Xselect ep_p ep_n em_p em_n op_p op_n om_p om_n clk_e clk_eb clk_o clk_ob m0 m1 d_even d_odd d_even_lower d_odd_lower vdd vss dfe_select
Cd_even d_even vss 1f
Cd_odd d_odd vss 1f
Cd_even_lower d_even_lower vss 1f
Cd_odd_lower d_odd_lower vss 1f

.tran 0.25p 1.4n

.control
set num_threads=1
run
meas tran supply AVG v(vdd) FROM=0 TO=1n
let half = supply/2

* two cycles after the start-up settles
let skew = 0
let rise = 0
let cycle = 0
while cycle < 2
  let start = 1n + cycle*125p
  meas tran even_rise WHEN v(clk_e)=$&half RISE=1 TD=$&start
  let mark = even_rise + 31p
  meas tran even_fall WHEN v(clk_e)=$&half FALL=1 TD=$&mark
  let mark = even_rise - 31p
  meas tran odd_fall WHEN v(clk_o)=$&half FALL=1 TD=$&mark
  let mark = even_fall - 31p
  meas tran odd_rise WHEN v(clk_o)=$&half RISE=1 TD=$&mark
  let gap = abs(odd_rise - even_fall)
  if gap > skew
    let skew = gap
  end
  let gap = abs(even_rise - odd_fall)
  if gap > skew
    let skew = gap
  end
  let gap = abs(odd_rise - even_rise - 62.5p)
  if gap > skew
    let skew = gap
  end
  let low = 0.2*supply
  let high = 0.8*supply
  let mark = even_rise - 31p
  meas tran even_edge TRIG v(clk_e) VAL=$&low RISE=1 TD=$&mark TARG v(clk_e) VAL=$&high RISE=1 TD=$&mark
  let mark = odd_rise - 31p
  meas tran odd_edge TRIG v(clk_o) VAL=$&low RISE=1 TD=$&mark TARG v(clk_o) VAL=$&high RISE=1 TD=$&mark
  if even_edge > rise
    let rise = even_edge
  end
  if odd_edge > rise
    let rise = odd_edge
  end
  let cycle = cycle + 1
end
meas tran ckd_rise WHEN v(ckd)=$&half RISE=1 TD=1n
meas tran latency_even WHEN v(clk_e)=$&half RISE=1 TD=$&ckd_rise

let skew_ps = skew*1e12
let rise_ps = rise*1e12
let latency_ps = (latency_even - ckd_rise)*1e12
echo "skew_ps = $&skew_ps"
echo "rise_ps = $&rise_ps"
echo "latency_ps = $&latency_ps"
.endc
.end
