* switches case: on-resistance of each gain switch in the TIA
* ===========================================================================
* 10 uA is drawn out of IN, as by the trim bench's test current. At code 31
* every switch is off and the bit's voltage over the current is its own
* segments. GAIN4's switch is read at code 15 and the others at code 16, the
* two codes of the step where the most switches change, each from its
* voltage and its own drain current.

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

* gain code, set below
VGAIN0 gain0 0 0
VGAIN1 gain1 0 0
VGAIN2 gain2 0 0
VGAIN3 gain3 0 0
VGAIN4 gain4 0 0

* test current out of IN
IPD in 0 10u

* device under test
XDUT vdd 0 in vref out ibias trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 tia

.nodeset v(out)=1.5 v(xdut.xa.x1)=0.95 v(xdut.xa.rz1)=0.95 v(xdut.xa.cz)=0.95 v(xdut.xa.da)=0.95
.nodeset v(xdut.xa.vp)=0.65 v(xdut.xa.vn)=0.65 v(xdut.xa.rd1)=0.65 v(xdut.xa.rd2)=0.65 v(xdut.xa.rd3)=0.65 v(xdut.xa.rd4)=0.65 v(xdut.xa.rd5)=0.65 v(xdut.xa.rd6)=0.65 v(xdut.xa.rd7)=0.65

.control
let level_vdd = @vdd[dc]

* code 31, the segments
foreach k 0 1 2 3 4
  alter vgain$k dc = $&level_vdd
end
op
if abs(v(in) - v(vref)) lt 10m
  let segment_0 = (v(xdut.tg1) - v(in)) / 10u
  let segment_1 = (v(xdut.tg2) - v(xdut.tg1)) / 10u
  let segment_2 = (v(xdut.tg3) - v(xdut.tg2)) / 10u
  let segment_3 = (v(xdut.tg4) - v(xdut.tg3)) / 10u
  let segment_4 = (v(xdut.tf) - v(xdut.tg4)) / 10u
  print segment_0 segment_1 segment_2 segment_3 segment_4
end

* code 15, GAIN4 clear
alter vgain4 dc = 0
op
if abs(v(in) - v(vref)) lt 10m
  let switch_4 = abs((v(xdut.tf) - v(xdut.tg4)) / @n.xdut.xgs4_1.nsg13_hv_nmos[ids])
  print switch_4
end

* code 16, GAIN0 to GAIN3 clear
foreach k 0 1 2 3
  alter vgain$k dc = 0
end
alter vgain4 dc = $&level_vdd
op
if abs(v(in) - v(vref)) lt 10m
  let switch_0 = abs((v(xdut.tg1) - v(in)) / @n.xdut.xgs0_1.nsg13_hv_nmos[ids])
  let switch_1 = abs((v(xdut.tg2) - v(xdut.tg1)) / @n.xdut.xgs1_1.nsg13_hv_nmos[ids])
  let switch_2 = abs((v(xdut.tg3) - v(xdut.tg2)) / @n.xdut.xgs2_1.nsg13_hv_nmos[ids])
  let switch_3 = abs((v(xdut.tg4) - v(xdut.tg3)) / @n.xdut.xgs3_1.nsg13_hv_nmos[ids])
  print switch_0 switch_1 switch_2 switch_3
end
.endc

.end
