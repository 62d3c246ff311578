termination bench: resistance to VDDQ over the pad range
.include circuits/termination_segment.sp
.include circuits/termination.sp

Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* nominal code 96
Vz0 z0 0 0
Vz1 z1 0 0
Vz2 z2 0 0
Vz3 z3 0 0
Vz4 z4 0 0
Vz5 z5 0 {vdd}
Vz6 z6 0 {vdd}
Vz7 z7 0 0

Xdut pad z0 z1 z2 z3 z4 z5 z6 z7 vddq vdd 0 termination
Vpad pad 0 0.2

.control
set num_threads=1

* Skip the plain Newton start. At ss with code 128 it settled on a false point with megamps in the
* enable inverters, so we go straight to gmin stepping and check the currents afterwards.
option noopiter
op
let top = v(vddq)
set top = $&top
dc vpad 0.2 $top 5m

* false solution guard
let core = vecmax(abs(i(vvdd)))
let gap = vecmax(abs(i(vvddq) + i(vpad)))
if core > 1u or gap > 1u
  echo "Error: termination sweep did not converge to a real solution"
  quit 1
end

* chord resistance, then the incremental one at the VDDQ end where the chord is 0/0
let n = length(v(pad))
let vp = v(pad)[0,n-2]
let ip = i(vpad)[0,n-2]
let chord = ($top - vp)/ip
let rend = (v(pad)[n-1] - v(pad)[n-2])/(i(vpad)[n-2] - i(vpad)[n-1])
let ends = vector(2)
let ends[0] = vecmin(chord)
let ends[1] = rend
let rmin = vecmin(ends)
let ends[0] = vecmax(chord)
let rmax = vecmax(ends)
echo "r_min_ohm = $&rmin"
echo "r_max_ohm = $&rmax"
.endc
.end
