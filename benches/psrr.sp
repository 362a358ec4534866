* psrr bench: supply rejection of the follower at 1 MHz
* ===========================================================================
* The follower sits at VINP 1.2 V with 1 V of AC on VDD alone, so V(OUT) is
* the gain from the supply to the output, and the rejection is its inverse.

* supply with AC, bias and common mode
VDD   vdd 0 dc {vdd} ac 1
IBIAS ibias 0 10u
VINP  inp 0 1.2

* device under test as a follower, with load
XDUT vdd 0 inp out out ibias opamp
CL   out 0 5p

* start near the follower's operating point, because ngspice finds a
* false one at some temperature and supply ends without it. RZ1 is set
* too, or the first Newton step meets a singular matrix inside the
* rppd. TAIL is left free, because at the default reltol a start on it
* moved the figures at ff by up to 2 %.
.nodeset v(out)=1.2 v(xdut.x1)=0.95 v(xdut.rz1)=0.95 v(xdut.cz)=0.95 v(xdut.da)=0.95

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
  ac lin 1 1meg 1meg
  let psrr_1mhz_db = -db(v(out))
  print psrr_1mhz_db
end
.endc

.end
