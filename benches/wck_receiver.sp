wckrx bench: WCK receiver through the channel
.include circuits/pad.sp
.include circuits/wck_receiver.sp
.include circuits/channel.sp

Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* WCK drivers, 40 ohm with 15 ps edges
* Both start at mid-level, so the operating point leaves the receiver's coupling capacitors balanced.
Vwckt wckt_src 0 PWL(0 {vddq/2} 20p {vddq/2} 27.5p {vddq} 75p {vddq} 90p 0 137.5p 0 152.5p {vddq}) r=27.5p
Vwckc wckc_src 0 PWL(0 {vddq/2} 20p {vddq/2} 27.5p 0 75p 0 90p {vddq} 137.5p {vddq} 152.5p 0) r=27.5p
Rwckt wckt_src wckt_tx 40
Rwckc wckc_src wckc_tx 40
Xpad_wckt_tx wckt_tx 0 pad
Xpad_wckc_tx wckc_tx 0 pad

* quiet lines of the bundle
Rdq_tx dq_tx 0 40
Ragg1_tx agg1_tx 0 40
Ragg2_tx agg2_tx 0 40
Rdq_rx dq_rx vddq 60
Ragg1_rx agg1_rx vddq 60
Ragg2_rx agg2_rx vddq 60

Xchannel dq_tx agg1_tx agg2_tx wckt_tx wckc_tx dq_rx agg1_rx agg2_rx wckt_rx wckc_rx 0 channel

* receiver end
Xpad_wckt_rx wckt_rx 0 pad
Xpad_wckc_rx wckc_rx 0 pad
Rterm_wckt wckt_rx vddq {60*rscale}
Rterm_wckc wckc_rx vddq {60*rscale}
Xdut wckt_rx wckc_rx ck vdd 0 wck_receiver

* delay line input buffer as the load
Nload_n load ck 0 0 nmos_lvt l=20n nfin=6
Nload_p load ck vdd vdd pmos_lvt l=20n nfin=7
Cload load 0 {3f*cscale}

.tran 0.5p 3n 0 1p

.control
set num_threads=1
run

* swing of one CML output over the last nanosecond
meas tran out_max max v(xdut.outp) from=2n to=3n
meas tran out_min min v(xdut.outp) from=2n to=3n
let swing = out_max - out_min
echo "swing_v = $&swing"

* Duty cycle at ck over four periods. dcd is |high time - low time|/2, which is also
* |duty - 50 %| times the period.
let half = v(vdd)[0]/2
meas tran rise1 when v(ck)=$&half rise=1 from=2n
let after = rise1 + 1p
meas tran fall1 when v(ck)=$&half fall=1 from=$&after
meas tran fall2 when v(ck)=$&half fall=2 from=$&after
meas tran fall3 when v(ck)=$&half fall=3 from=$&after
meas tran fall4 when v(ck)=$&half fall=4 from=$&after
meas tran rise2 when v(ck)=$&half rise=1 from=$&after
meas tran rise3 when v(ck)=$&half rise=2 from=$&after
meas tran rise4 when v(ck)=$&half rise=3 from=$&after
meas tran rise5 when v(ck)=$&half rise=4 from=$&after
let high = (fall1 - rise1) + (fall2 - rise2) + (fall3 - rise3) + (fall4 - rise4)
let span = rise5 - rise1
let dcd = abs(2*high - span)/8*1e12
echo "dcd_ps = $&dcd"
.endc
.end
