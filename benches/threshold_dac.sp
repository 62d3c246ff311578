threshold DAC bench: code map, settling and supply current
.include circuits/threshold_dac.sp

Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* code inputs
Vc0 s0 0 dc 0
Vc1 s1 0 dc 0
Vc2 s2 0 dc 0
Vc3 s3 0 dc 0
Vc4 s4 0 dc 0
Vc5 s5 0 dc 0 pwl(0 0 1n 0 1.02n {vdd} 22n {vdd} 22.02n 0)
Rc0 s0 c0 1k
Rc1 s1 c1 1k
Rc2 s2 c2 1k
Rc3 s3 c3 1k
Rc4 s4 c4 1k
Rc5 s5 c5 1k

Xdut c0 c1 c2 c3 c4 c5 ref vddq vdd 0 threshold_dac

* slicer reference gate, drain at its precharge level
Vprecharge precharge 0 {vdd}
Nload precharge ref 0 0 nmos_slvt l=20n nfin=6
Cwire ref 0 {0.15f*cscale}

.control
set num_threads=1

* Plain Newton from zero can settle on a false point with these devices, so every operating point
* goes straight to gmin stepping and the core supply current is checked afterwards.
option noopiter
op
let high = v(vdd)
set high = $&high

* code map, one operating point a code
setplot new
set store = $curplot
let levels = vector(64)
let supply = vector(64)
let core = vector(64)
let code = 0
while code < 64
  let bit = 0
  while bit < 6
    let level = $high * (floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let value = v(ref)
  let draw = -i(vvddq)
  let spill = abs(i(vvdd))
  set value = $&value
  set draw = $&draw
  set spill = $&spill
  setplot $store
  let levels[code] = $value
  let supply[code] = $draw
  let core[code] = $spill
  let code = code + 1
end

if vecmax(core) gt 1u
  echo "Error: threshold DAC operating point did not converge to a real solution"
  quit 1
end

let steps = levels[1,63] - levels[0,62]
let lsb = (levels[63] - levels[0])/63
let dnl = abs(steps/lsb - 1)
let lsb_mv = 1000*lsb
let span_low_mv = 1000*levels[0]
let span_high_mv = 1000*levels[63]
let dnl_max_lsb = vecmax(dnl)
let monotonic = vecmin(steps) gt 0
let current_ua = 1e6*vecmax(supply)
let half = lsb/2
let final_up = levels[48]
let final_down = levels[16]
set half = $&half
set final_up = $&final_up
set final_down = $&final_down

* 32-code steps, 16 to 48 at 1 ns and back at 22 ns
* Each window lasts 21 ns, so a step that never settles still reads over the 20 ns limit.
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = $high
alter vc5 dc = 0
tran 1p 43n
let late_up = (abs(v(ref) - $final_up) gt $half) * (time lt 22n) * time
let late_down = (abs(v(ref) - $final_down) gt $half) * (time gt 22n) * time
let settle_up = vecmax(late_up) - 1.01n
let settle_down = vecmax(late_down) - 22.01n
let both = vector(2)
let both[0] = settle_up
let both[1] = settle_down
let settle_ns = 1e9*vecmax(both)
set settle = $&settle_ns

setplot $store
echo "lsb_mv = $&lsb_mv"
echo "span_low_mv = $&span_low_mv"
echo "span_high_mv = $&span_high_mv"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "monotonic = $&monotonic"
echo "settle_ns = $settle"
echo "current_ua = $&current_ua"
.endc
.end
