* trim bench: offset trim of the follower, judged over temperature and supply
* ===========================================================================
* The op-amp is trimmed once at 27 C and 3.3 V from OUT alone, then held at
* its code and read at the corner and at -40 C and 125 C, 3.0 V and 3.6 V.
* The offset is V(OUT) - V(INP), and a higher code moves OUT up. Every step
* reads an operating point in the same run, changed by alter and the temp
* option only, so the sample's mismatch is never drawn again. A step whose
* code was solved before at the same temperature and supply reuses that
* offset and runs no op.
*
* The raw offset is the mean of the offsets at codes 15 and 16, the zero of
* the offset-binary DAC. The nominal step is the endpoint step, the change
* from code 0 to code 31 over 31, so msb_step is the 15 to 16 step in units
* of the sample's own mean step at 27 C and 3.3 V. That mean step and the
* offsets at codes 0 and 31 are printed too, and vos_ends_uv is the largest
* trimmed offset magnitude of the four ends.

* supply, bias and common mode
VDD   vdd 0 {vdd}
IBIAS ibias 0 10u
VINP  inp 0 1.2

* trim code, set by the search
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
VTRIM4 trim4 0 0

* device under test as a follower, with load
XDUT vdd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 opamp
CL   out 0 5p

* offsets of a few uV need tighter tolerances than ngspice's defaults
.option reltol=1e-5 vntol=1e-9

* start near the follower's operating point, because ngspice finds a
* false one at some temperature and supply ends without it. RZ1 is set
* too, or the first Newton step meets a singular matrix inside the
* rppd. TAIL is left free, because at the default reltol a start on it
* moved the figures at ff by up to 2 %.
.nodeset v(out)=1.2 v(xdut.x1)=0.95 v(xdut.rz1)=0.95 v(xdut.cz)=0.95 v(xdut.da)=0.95

* The trim drive's chain from VP to VN starts at one level near its own,
* because from zero every op fell back to gmin stepping and some samples
* met a singular matrix at RD2.
.nodeset v(xdut.vp)=0.65 v(xdut.rd1)=0.65 v(xdut.rd2)=0.65 v(xdut.rd3)=0.65 v(xdut.rd4)=0.65
.nodeset v(xdut.rd5)=0.65 v(xdut.rd6)=0.65 v(xdut.rd7)=0.65 v(xdut.vn)=0.65

* limit of the trimmed offset, from the corner
.csparam vos_limit = {vos_limit}

.control
* one thread a run, as signoff runs the decks side by side
set num_threads=1

* nets of the block, VSS being ground
set nets = ( vdd inp out ibias trim0 trim1 trim2 trim3 trim4 xdut.da xdut.x1 xdut.tail xdut.cz xdut.rz1 xdut.vp xdut.rd1 xdut.rd2 xdut.rd3 xdut.rd4 xdut.rd5 xdut.rd6 xdut.rd7 xdut.vn xdut.s0 xdut.s1 xdut.s2 xdut.s3 xdut.s4 xdut.ga0 xdut.ga1 xdut.ga2 xdut.ga3 xdut.ga4 xdut.gb0 xdut.gb1 xdut.gb2 xdut.gb3 xdut.gb4 xdut.trimb0 xdut.trimb1 xdut.trimb2 xdut.trimb3 xdut.trimb4 )

* ---------------------------------------------------------------------------
* Schedule
* ---------------------------------------------------------------------------
* steps 1-5    successive approximation, TRIM4 down to TRIM0
* steps 6-8    the search's code and its two neighbours
* steps 9-12   codes 15, 16, 0 and 31
* step  13     the chosen code at the corner
* steps 14-17  the chosen code at the four ends
* Steps 1 to 12 run at the trim point, and so does step 13 at a corner
* that is the trim point. There a code already solved is taken from a
* table of 32 offsets and the step runs no op, so step 10 never does. An
* end that is the corner takes step 13's offset and runs no op either.
* Every step still writes its line, so the list of steps stays whole.
* A vector made after the first analysis belongs to that analysis's plot
* and is gone at the next, so every vector that the steps share is made
* here, in the constants plot.

let trim_temp   = 27
let trim_vdd    = 3.3

* compose would read -40 -40 as one difference, so the ends are set one by one
let end_temp    = vector(4)
let end_vdd     = vector(4)
let end_temp[0] = -40
let end_vdd[0]  = 3.0
let end_temp[1] = -40
let end_vdd[1]  = 3.6
let end_temp[2] = 125
let end_vdd[2]  = 3.0
let end_temp[3] = 125
let end_vdd[3]  = 3.6

let steps       = 18
let step        = 1
let trial       = 16
let trial_bit   = 16
let sar_code    = 0
let chosen      = 0
let point_temp  = 0
let point_vdd   = 0
let corner_temp = 0
let corner_vdd  = 0
let all_true    = 1
let offsets     = vector(18) * 0
let tried       = vector(18) * 0
let solved      = vector(32) * 0
let table       = vector(32) * 0
let at_trim     = 0
let at_corner   = 0
let reused      = 0
let level_vdd   = 0
let level       = 0
let offset      = 0

* corner's own temperature and supply
* An element's temp reads -273.15 until an analysis has set the circuit up,
* so the temperature is read from the variable that the .temp line sets.
* No analysis is run for it, because a transient from zero fails at IBIAS
* and, with the sources off, takes more Newton iterations than an op.
if $?temp
  let corner_temp = $temp
else
  echo error: the deck sets no temperature
  let all_true = 0
  let steps    = 0
end
let corner_vdd  = @vdd[dc]

* Only the nets of the guard are kept. Read from a plot of every node, the
* guard took half as long as the op it checks.
save $nets

while step lt steps
  * code of this step
  if step ge 1 and step le 5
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
  if step eq 9
    let trial = 15
  end
  if step eq 10
    let trial = 16
  end
  if step eq 11
    let trial = 0
  end
  if step eq 12
    let trial = 31
  end
  if step ge 13
    let trial = chosen
  end

  * temperature and supply of this step
  if step le 12
    let point_temp = trim_temp
    let point_vdd  = trim_vdd
  end
  if step eq 13
    let point_temp = corner_temp
    let point_vdd  = corner_vdd
  end
  if step ge 14
    let point_temp = end_temp[step - 14]
    let point_vdd  = end_vdd[step - 14]
  end
  option temp = $&point_temp
  alter vdd dc = $&point_vdd

  * a code solved at the same point before runs no op
  * The points are matched within 1 mK and 1 uV to stay clear of rounding.
  let at_trim   = abs(point_temp - trim_temp) lt 1m and abs(point_vdd - trim_vdd) lt 1u
  let at_corner = step ge 14 and abs(point_temp - corner_temp) lt 1m and abs(point_vdd - corner_vdd) lt 1u
  let reused    = 0
  if at_trim
    let reused = solved[trial]
    let offset = table[trial]
  end
  if at_corner
    let reused = 1
    let offset = offsets[13]
  end

  * bits at 0 V or at the supply of the step
  let level_vdd = @vdd[dc]
  if reused eq 0
    foreach k 0 1 2 3 4
      let level = level_vdd * (floor(trial / 2^$k) - 2 * floor(trial / 2^($k + 1)))
      alter vtrim$k dc = $&level
    end

    * operating point
    op
    let out_v = v(out)
    let expected_v = v(inp)

    * OUT at its level
    let true_point = abs(out_v - expected_v) lt 10m
    if true_point eq 0
      echo false operating point at step $&step with OUT at $&out_v V instead of $&expected_v V
    end

    * every net of the block within 0.1 V of the rails
    let low_v = -0.1
    let high_v = v(vdd) + 0.1
    foreach net $nets
      * a net missing from the plot keeps this value, so it fails too
      let net_v = 1e30
      let net_v = v($net)
      if not (net_v ge low_v and net_v le high_v)
        echo false operating point at step $&step with $net at $&net_v V outside $&low_v V to $&high_v V
        let true_point = 0
      end
    end

    * no later step rests on a false point
    if true_point eq 0
      let all_true = 0
      break
    end
    let offset = out_v - expected_v
    if at_trim
      let table[trial]  = offset
      let solved[trial] = 1
    end
  end
  let offsets[step] = offset
  let tried[step] = trial
  * a reused step shows its own point, as no analysis read it back
  let at_temp = @cl[temp]
  if reused
    let at_temp = point_temp
  end
  echo trim step $&step at $&at_temp C and $&level_vdd V with code $&trial offset $&offset V

  * a bit stays set while OUT is below the input
  if step ge 1 and step le 5
    if offsets[step] lt 0
      let sar_code = trial
    end
    let trial_bit = trial_bit / 2
  end

  * the least magnitude of the three, the search's own code on a tie
  if step eq 8
    let chosen = tried[7]
    let least = abs(offsets[7])
    if abs(offsets[6]) lt least
      let chosen = tried[6]
      let least = abs(offsets[6])
    end
    if abs(offsets[8]) lt least
      let chosen = tried[8]
    end
  end

  let step = step + 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* no figures from a false operating point
if all_true
  let vos_raw_uv = (offsets[9] + offsets[10]) / 2 * 1e6
  let code = chosen
  let mean_step = (offsets[12] - offsets[11]) / 31
  let msb_step = (offsets[10] - offsets[9]) / mean_step
  let step_uv = mean_step * 1e6
  let range_low_uv = offsets[11] * 1e6
  let range_high_uv = offsets[12] * 1e6
  let vos_trimmed_uv = abs(offsets[13]) * 1e6
  let vos_within = abs(offsets[13]) le vos_limit

  * worst of the four ends
  let vos_ends_uv = 0
  let vos_within_ends = vos_within
  foreach index 14 15 16 17
    if abs(offsets[$index]) * 1e6 gt vos_ends_uv
      let vos_ends_uv = abs(offsets[$index]) * 1e6
    end
    if abs(offsets[$index]) gt vos_limit
      let vos_within_ends = 0
    end
  end
  print vos_raw_uv code msb_step vos_trimmed_uv vos_within vos_within_ends step_uv range_low_uv range_high_uv vos_ends_uv
end
.endc

.end
