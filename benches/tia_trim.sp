* tia trim bench: transimpedance trim as a tester makes it
* ===========================================================================
* Each reading draws 0 and 10 uA of test current out of IN, in the
* photodiode's direction, and Zt is the change of OUT over 10 uA, so the
* op-amp's offset cancels. The GAIN code is set by successive approximation
* on the measured Zt from GAIN4 down, then the least error of the code and
* its two neighbours, at the corner's own temperature and supply. The same
* search is made again at 27 C and 3.3 V, and that code is read back at the
* corner for the drift. Every reading is one DC sweep of the test current in
* the same run, changed by alter and the temp option only, so a sample's
* mismatch is never drawn again. A code read before at the same point runs
* no sweep.

* supply, bias and reference
VDD   vdd 0 {vdd}
IBIAS ibias 0 10u
VREF  vref 0 0.5

* offset trim code 16, TRIM4 at VDD
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
VTRIM4 trim4 vdd 0

* gain code, set by the search
VGAIN0 gain0 0 0
VGAIN1 gain1 0 0
VGAIN2 gain2 0 0
VGAIN3 gain3 0 0
VGAIN4 gain4 0 0

* photodiode, cathode on IN, and the test current
IPD in 0 0
CPD in 0 10p

* device under test
XDUT vdd 0 in vref out ibias trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 tia

* start near the operating point, on nets that extraction keeps
.nodeset v(out)=0.5 v(xdut.xa.x1)=0.95 v(xdut.xa.cz)=0.95 v(xdut.xa.da)=0.95 v(xdut.xa.vp)=0.65 v(xdut.xa.vn)=0.65

.control
* one thread a run, as signoff runs the decks side by side
set num_threads=1

* nets of the block, VSS being ground
* The inner nets of a resistor string lie between its two ends at DC, so
* only the ends are listed. Their names follow the records' segment counts
* and weights, and the netlist extracted from the TIA's layout keeps none
* of the op-amp's (RZ1, RD1 to RD7).
set nets = ( vdd in vref out ibias trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 xdut.tg1 xdut.tg2 xdut.tg3 xdut.tg4 xdut.tf xdut.gb0 xdut.gb1 xdut.gb2 xdut.gb3 xdut.gb4 xdut.xa.da xdut.xa.x1 xdut.xa.tail xdut.xa.cz xdut.xa.vp xdut.xa.vn xdut.xa.s0 xdut.xa.s1 xdut.xa.s2 xdut.xa.s3 xdut.xa.s4 xdut.xa.ga0 xdut.xa.ga1 xdut.xa.ga2 xdut.xa.ga3 xdut.xa.ga4 xdut.xa.gb0 xdut.xa.gb1 xdut.xa.gb2 xdut.xa.gb3 xdut.xa.gb4 xdut.xa.trimb0 xdut.xa.trimb1 xdut.xa.trimb2 xdut.xa.trimb3 xdut.xa.trimb4 )

* ---------------------------------------------------------------------------
* Schedule
* ---------------------------------------------------------------------------
* steps 1-5    successive approximation at the corner, GAIN4 down to GAIN0
* steps 6-8    the corner's code and its two neighbours
* steps 9-13   successive approximation at 27 C and 3.3 V
* steps 14-16  that code and its two neighbours
* step  17     the code of 27 C and 3.3 V at the corner
* A vector made after the first analysis belongs to that analysis's plot
* and is gone at the next, so every vector that the steps share is made
* here, in the constants plot.

let target          = 100k
let test_i          = 10u
let trim_temp       = 27
let trim_vdd        = 3.3

let steps           = 18
let step            = 1
let trial           = 16
let trial_bit       = 16
let sar_code        = 0
let chosen          = 0
let corner_code     = 0
let trim_point_code = 0
let trim_point_zt   = 0
let point_temp      = 0
let point_vdd       = 0
let corner_temp     = 0
let corner_vdd      = 0
let all_true        = 1
let readings        = vector(18) * 0
let tried           = vector(18) * 0
let solved          = vector(64) * 0
let table           = vector(64) * 0
let one_point       = 0
let slot            = 0
let reused          = 0
let level_vdd       = 0
let level           = 0
let reading         = 0

* corner's own temperature and supply
* An element's temp reads -273.15 until an analysis has set the circuit up,
* so the temperature is read from the variable that the .temp line sets.
if $?temp
  let corner_temp = $temp
else
  echo error: the deck sets no temperature
  let all_true = 0
  let steps    = 0
end
let corner_vdd = @vdd[dc]

* readings of the corner in table slots 0 to 31, of 27 C and 3.3 V in 32
* to 63; at tt the corner is the trim point, and the two share slots 0 to
* 31. The points are matched within 1 mK and 1 uV.
let one_point = abs(corner_temp - trim_temp) lt 1m and abs(corner_vdd - trim_vdd) lt 1u

save $nets

while step lt steps
  * the search at 27 C and 3.3 V starts afresh
  if step eq 9
    let sar_code  = 0
    let trial_bit = 16
  end

  * code of this step
  if (step ge 1 and step le 5) or (step ge 9 and step le 13)
    let trial = sar_code + trial_bit
  end
  if step eq 6 or step eq 14
    let trial = sar_code - 1
    if trial lt 0
      let trial = 0
    end
  end
  if step eq 7 or step eq 15
    let trial = sar_code
  end
  if step eq 8 or step eq 16
    let trial = sar_code + 1
    if trial gt 31
      let trial = 31
    end
  end
  if step eq 17
    let trial = trim_point_code
  end

  * temperature and supply of this step
  let point_temp = corner_temp
  let point_vdd  = corner_vdd
  let slot       = trial
  if step ge 9 and step le 16
    let point_temp = trim_temp
    let point_vdd  = trim_vdd
    if one_point eq 0
      let slot = trial + 32
    end
  end
  option temp = $&point_temp
  alter vdd dc = $&point_vdd

  * bits at 0 V or at the supply of the step
  let level_vdd = @vdd[dc]
  let reused = solved[slot]
  let reading = table[slot]
  if reused eq 0
    foreach k 0 1 2 3 4
      let level = level_vdd * (floor(trial / 2^$k) - 2 * floor(trial / 2^($k + 1)))
      alter vgain$k dc = $&level
    end

    * OUT at 0 and 10 uA drawn out of IN
    dc ipd 0 $&test_i $&test_i
    let in_error = vecmax(abs(v(in) - v(vref)))

    * IN held at VREF at both currents
    let true_point = in_error lt 10m
    if true_point eq 0
      echo false operating point at step $&step with IN $&in_error V away from VREF
    end

    * every net of the block within 0.1 V of the rails at both currents
    let low_v = -0.1
    let high_v = vecmax(v(vdd)) + 0.1
    foreach net $nets
      * a net missing from the plot keeps these values, so it fails too
      let net_low = 1e30
      let net_high = 1e30
      let net_low = vecmin(v($net))
      let net_high = vecmax(v($net))
      if not (net_low ge low_v and net_high le high_v)
        echo false operating point at step $&step with $net from $&net_low V to $&net_high V outside $&low_v V to $&high_v V
        let true_point = 0
      end
    end

    * no later step rests on a false point
    if true_point eq 0
      let all_true = 0
      break
    end
    let reading = (v(out)[1] - v(out)[0]) / test_i
    let table[slot]  = reading
    let solved[slot] = 1
  end
  let readings[step] = reading
  let tried[step] = trial
  echo trim step $&step at $&point_temp C and $&level_vdd V with code $&trial zt $&reading ohm

  * a bit stays set while Zt is below the target
  if (step ge 1 and step le 5) or (step ge 9 and step le 13)
    if readings[step] lt target
      let sar_code = trial
    end
    let trial_bit = trial_bit / 2
  end

  * the least error of the three, the search's own code on a tie
  if step eq 8 or step eq 16
    let chosen = tried[step - 1]
    let least = abs(readings[step - 1] - target)
    if abs(readings[step - 2] - target) lt least
      let chosen = tried[step - 2]
      let least = abs(readings[step - 2] - target)
    end
    if abs(readings[step] - target) lt least
      let chosen = tried[step]
    end
    if step eq 8
      let corner_code = chosen
    end
    if step eq 16
      let trim_point_code = chosen
      let trim_point_zt   = table[chosen + 32 * (1 - one_point)]
    end
  end

  let step = step + 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* no figures from a false operating point
if all_true
  let code = corner_code
  let trim_code = trim_point_code
  let zt_kohm = table[code] / 1k
  let zt_error_pct = abs(table[code] - target) / target * 100
  let zt_drift_pct = (readings[17] - trim_point_zt) / trim_point_zt * 100
  print code zt_kohm zt_error_pct trim_code zt_drift_pct
end
.endc

.end
