* hot case: the op-amp with one inner net tied to a rail when hot
* ===========================================================================
* XCORE is the op-amp's own netlist with its inner nets brought out as
* ports. Above {above} C, BHOT ties one of them to a rail through 1 ohm,
* and the op-amp can no longer hold OUT at its level. Below, it draws
* nothing.

.subckt opamp VDD VSS INP INN OUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
XCORE VDD VSS INP INN OUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 {core_nets} opamp_core
BHOT  {net} {rail} I = temper > {above} ? V({net}, {rail}) : 0
.ends opamp
