* fixed case: offset of the follower at one trim code
* ===========================================================================
* The trim bench's circuit with the code held by its sources, solved once
* at the temperature and supply that the deck is given.

* supply, bias and common mode
VDD   vdd 0 {vdd}
IBIAS ibias 0 10u
VINP  inp 0 1.2

* trim code
VTRIM0 trim0 0 {level_0}
VTRIM1 trim1 0 {level_1}
VTRIM2 trim2 0 {level_2}
VTRIM3 trim3 0 {level_3}
VTRIM4 trim4 0 {level_4}

* device under test as a follower, with load
XDUT vdd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 opamp
CL   out 0 5p

.option reltol=1e-5 vntol=1e-9
.nodeset v(out)=1.2 v(xdut.x1)=0.95 v(xdut.rz1)=0.95 v(xdut.cz)=0.95 v(xdut.da)=0.95

.control
op
if abs(v(out) - v(inp)) lt 10m
  let offset_uv = (v(out) - v(inp)) * 1e6
  print offset_uv
end
.endc

.end
