* stuck case: the op-amp with one inner net tied to a rail
* ===========================================================================
* XCORE is the op-amp's own netlist with its inner nets brought out as
* ports. RSTUCK ties one of them to a rail. At a low value the op-amp can
* no longer hold OUT at its level, and at a high value it still can.

.subckt opamp VDD VSS INP INN OUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
XCORE  VDD VSS INP INN OUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 {core_nets} opamp_core
RSTUCK {net} {rail} {ohms}
.ends opamp
