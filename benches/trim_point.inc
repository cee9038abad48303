* One operating point of the sensor without its controller, for the trim benches, at $celsius with
* the code the deck has set. The deck defines vsup, the supply, as a vector.
* A point that fails the check on the loops that settle slowest came from a transient operating
* point that had not settled, so it is solved again along a supply ramp, each step starting from
* the last. $ramped is then 1, and the deck reads each vector at index last. The ramp's step
* divides the supply, so its last point is the supply itself.
reset
option temp=$celsius
op
let settled = abs(v(xfront.xtrim.oa) - v(xfront.xtrim.sa)) lt 2e-3 and abs(v(xfront.xtrim.ob) - v(xfront.xtrim.sb)) lt 2e-3 and abs(v(xfront.xt) - v(xfront.t)) lt 10e-3
if settled
  set ramped = 0
else
  echo "Note: trim $code at $celsius C solved again along a supply ramp"
  let step = vsup / 12
  dc vsup 0 $&vsup $&step
  let last = length(v(vdd)) - 1
  if abs(v(vdd)[last] - vsup) gt 1e-6
    echo "Error: the supply ramp ended away from the supply"
  end
  set ramped = 1
end
