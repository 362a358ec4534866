* follower case: offset of the trimmed follower over the codes
* ===========================================================================
* The follower sits at VINP 1.2 V and the code runs from {first} up in steps
* of {stride}, each bit's source set from the code, and vos_uv is printed
* once a code. The drive, the tail of one unit of bit 4, and the current
* and transconductance of a device of the input pair ({pair_units} units)
* and of that unit's pair, each the mean of its two sides, are printed at
* the last code.

* supply, bias and common mode
VDD   vdd 0 {vdd}
IBIAS ibias 0 10u
VINP  inp 0 1.2

* trim pins, set a code at a time below
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
VTRIM4 trim4 0 0

* device under test as a follower, with load
XDUT vdd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 opamp
CL   out 0 5p

* a step of about 0.2 mV needs tighter tolerances than ngspice's defaults
.option reltol=1e-5 vntol=1e-9

* start near the follower's operating point, RZ1 and the trim drive's
* nets included, because without them the first Newton step meets a
* singular matrix inside the rppd
.nodeset v(out)=1.2 v(xdut.x1)=0.95 v(xdut.rz1)=0.95 v(xdut.cz)=0.95 v(xdut.da)=0.95
.nodeset v(xdut.vp)=0.65 v(xdut.vn)=0.65 v(xdut.rd1)=0.65 v(xdut.rd2)=0.65 v(xdut.rd3)=0.65 v(xdut.rd4)=0.65 v(xdut.rd5)=0.65 v(xdut.rd6)=0.65 v(xdut.rd7)=0.65

.control
* every code from first, bit k high when the code holds 2^k
let code = {first}
let stride = {stride}
while code le 31
  let level = {vdd} * (code - 2 * floor(code / 2))
  alter vtrim0 dc = $&level
  let level = {vdd} * (floor(code / 2) - 2 * floor(code / 4))
  alter vtrim1 dc = $&level
  let level = {vdd} * (floor(code / 4) - 2 * floor(code / 8))
  alter vtrim2 dc = $&level
  let level = {vdd} * (floor(code / 8) - 2 * floor(code / 16))
  alter vtrim3 dc = $&level
  let level = {vdd} * (floor(code / 16) - 2 * floor(code / 32))
  alter vtrim4 dc = $&level
  op
  let vos_uv = (v(out) - v(inp)) * 1e6
  print vos_uv
  let code = code + stride
end

* drive, currents and transconductances at the last code
let drive_mv = (v(xdut.vp) - v(xdut.vn)) * 1e3
let m1_ua = (@n.xdut.xm1_1.nsg13_hv_pmos[ids] + @n.xdut.xm2_1.nsg13_hv_pmos[ids]) * {pair_units} * 0.5e6
let gm1_us = (@n.xdut.xm1_1.nsg13_hv_pmos[gm] + @n.xdut.xm2_1.nsg13_hv_pmos[gm]) * {pair_units} * 0.5e6
let tail_ua = @n.xdut.xtt4_1.nsg13_hv_pmos[ids] * 1e6
let unit_gm_us = (@n.xdut.xta4_1.nsg13_hv_pmos[gm] + @n.xdut.xtb4_1.nsg13_hv_pmos[gm]) * 0.5e6
print drive_mv m1_ua gm1_us tail_ua unit_gm_us
.endc

.end
