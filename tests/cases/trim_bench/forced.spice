* forced case: the op-amp with one inner net held by a source
* ===========================================================================
* XCORE is the op-amp's own netlist with its inner nets brought out as
* ports. The forced net is cut from the core, which keeps its own node under
* another name, and VFORCE holds it at an offset from a rail. OUT and every
* other net stay where the op-amp puts them.

.subckt opamp VDD VSS INP INN OUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
XCORE  VDD VSS INP INN OUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 {core_nets} opamp_core
VFORCE {net} {rail} dc {offset}
.ends opamp
