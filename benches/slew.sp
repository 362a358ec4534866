* slew bench: follower slew rate for a 1 V step up and back
* ===========================================================================
* The input steps from 0.5 V to 1.5 V in 1 ns and back 1 us later. The
* swing of each edge runs from the settled output before it to the settled
* output after it, and the rate is 80 % of the swing over the time from its
* 10 % to its 90 % level.

* supply, bias and input step
VDD   vdd 0 {vdd}
IBIAS ibias 0 10u
VINP  inp 0 pulse(0.5 1.5 0.2u 1n 1n 1u)

* device under test as a follower, with load
XDUT vdd 0 inp out out ibias opamp
CL   out 0 5p

* start near the follower's operating point, because ngspice finds a
* false one at some temperature and supply ends without it. RZ1 is set
* too, or the first Newton step meets a singular matrix inside the
* rppd. TAIL is left free, because at the default reltol a start on it
* moved the figures at ff by up to 2 %.
.nodeset v(out)=0.5 v(xdut.x1)=0.95 v(xdut.rz1)=0.95 v(xdut.cz)=0.95 v(xdut.da)=0.95

.control
* one thread a run, as signoff runs the decks side by side
set num_threads=1

* nets of the block, VSS being ground
set nets = ( vdd inp out ibias xdut.da xdut.x1 xdut.tail xdut.cz xdut.rz1 )

* operating point
op
let out_v = v(out)
let expected_v = v(inp)

* OUT at its level
let true_point = abs(out_v - expected_v) lt 10m
if true_point eq 0
  echo false operating point with OUT at $&out_v V instead of $&expected_v V
end

* every net of the block within 0.1 V of the rails
let low_v = -0.1
let high_v = v(vdd) + 0.1
foreach net $nets
  * a net missing from the plot keeps this value, so it fails too
  let net_v = 1e30
  let net_v = v($net)
  if not (net_v ge low_v and net_v le high_v)
    echo false operating point with $net at $&net_v V outside $&low_v V to $&high_v V
    let true_point = 0
  end
end

* no figures from a false operating point
if true_point
  * a 2 ns step limit reads the edges within 0.2 % of 1 ns on the extracted
  * netlist and takes half the time
  tran 0.5n 2.5u 0 2n

  * settled levels
  meas tran start_v find v(out) at=0.19u
  meas tran top_v find v(out) at=1.19u
  meas tran end_v find v(out) at=2.49u

  * rising edge
  let rise_swing = top_v - start_v
  let rise_low = start_v + 0.1 * rise_swing
  let rise_high = start_v + 0.9 * rise_swing
  meas tran rise_s trig v(out) val=rise_low rise=1 targ v(out) val=rise_high rise=1
  let rise_vus = 0.8 * rise_swing / rise_s / 1e6

  * falling edge
  let fall_swing = top_v - end_v
  let fall_high = end_v + 0.9 * fall_swing
  let fall_low = end_v + 0.1 * fall_swing
  meas tran fall_s trig v(out) val=fall_high fall=1 targ v(out) val=fall_low fall=1
  let fall_vus = 0.8 * fall_swing / fall_s / 1e6

  print rise_vus fall_vus
end
.endc

.end
