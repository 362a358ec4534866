* tia step bench: photocurrent step at the trimmed gain code
* ===========================================================================
* The GAIN code is found as in the trim bench, at the corner's own
* temperature and supply: 0 and 10 uA drawn out of IN, successive
* approximation on Zt from GAIN4 down, then the least error of the code and
* its two neighbours. The photocurrent then steps from 0 to 10 uA into the
* 10 pF diode model, and OUT is judged against its two DC levels at that
* code, read by the search in the same run.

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

* photodiode, cathode on IN, stepped 0.1 us into the transient
IPD in 0 dc 0 pulse(0 10u 0.1u 1n 1n 10u 20u)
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
* Search
* ---------------------------------------------------------------------------
* steps 1-5    successive approximation, GAIN4 down to GAIN0
* steps 6-8    the code and its two neighbours
* Every vector that the steps share is made here, in the constants plot,
* because one made after an analysis is gone at the next.

let target      = 100k
let test_i      = 10u
let steps       = 9
let step        = 1
let trial       = 16
let trial_bit   = 16
let sar_code    = 0
let chosen      = 0
let all_true    = 1
let readings    = vector(9) * 0
let tried       = vector(9) * 0
let solved      = vector(32) * 0
let table       = vector(32) * 0
let low_table   = vector(32) * 0
let high_table  = vector(32) * 0
let level_vdd   = @vdd[dc]
let level       = 0
let reading     = 0
let start_v     = 0
let final_v     = 0
let swing_v     = 0

save $nets

while step lt steps
  * code of this step
  if step le 5
    let trial = sar_code + trial_bit
  end
  if step eq 6
    let trial = sar_code - 1
    if trial lt 0
      let trial = 0
    end
  end
  if step eq 7
    let trial = sar_code
  end
  if step eq 8
    let trial = sar_code + 1
    if trial gt 31
      let trial = 31
    end
  end

  * a code read before runs no sweep
  let reading = table[trial]
  if solved[trial] eq 0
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
    let table[trial]      = reading
    let low_table[trial]  = v(out)[0]
    let high_table[trial] = v(out)[1]
    let solved[trial]     = 1
  end
  let readings[step] = reading
  let tried[step] = trial
  echo search step $&step with code $&trial zt $&reading ohm

  * a bit stays set while Zt is below the target
  if step le 5
    if readings[step] lt target
      let sar_code = trial
    end
    let trial_bit = trial_bit / 2
  end

  * the least error of the three, the search's own code on a tie
  if step eq 8
    let chosen = tried[7]
    let least = abs(readings[7] - target)
    if abs(readings[6] - target) lt least
      let chosen = tried[6]
      let least = abs(readings[6] - target)
    end
    if abs(readings[8] - target) lt least
      let chosen = tried[8]
    end
  end

  let step = step + 1
end

* ---------------------------------------------------------------------------
* Step
* ---------------------------------------------------------------------------
* no figures from a false operating point
if all_true
  foreach k 0 1 2 3 4
    let level = level_vdd * (floor(chosen / 2^$k) - 2 * floor(chosen / 2^($k + 1)))
    alter vgain$k dc = $&level
  end
  let start_v = low_table[chosen]
  let final_v = high_table[chosen]
  let swing_v = final_v - start_v

  * The window closes 1 us after the step, where OUT was within 0.14 % of
  * its DC level at the five corners, before and after extraction. With a
  * 5 ns step limit the figures read within 1e-4 % of a run at 0.5 ns
  * (schematic, tt, ss and ff_wcs).
  tran 1n 1.1u 0 5n

  * the transient's own operating point, at its first time point
  let out_start = v(out)[0]
  let true_point = abs(v(in)[0] - v(vref)[0]) lt 10m and abs(out_start - start_v) lt 10m
  if true_point eq 0
    echo false operating point of the transient with OUT at $&out_start V instead of $&start_v V
  end
  let low_v = -0.1
  let high_v = v(vdd)[0] + 0.1
  foreach net $nets
    let net_v = 1e30
    let net_v = v($net)[0]
    if not (net_v ge low_v and net_v le high_v)
      echo false operating point of the transient with $net at $&net_v V outside $&low_v V to $&high_v V
      let true_point = 0
    end
  end

  if true_point
    let code = chosen
    let peak_v = vecmax(v(out))
    let overshoot_pct = (peak_v - final_v) / swing_v * 100
    * a response that stays below its final level has none
    if overshoot_pct lt 0
      let overshoot_pct = 0
    end
    let end_v = v(out)[length(v(out)) - 1]
    let settle_error_pct = abs(end_v - final_v) / swing_v * 100
    print code overshoot_pct settle_error_pct
  end
end
.endc

.end
