* stand-in case: the op-amp with a behavioural offset trim
* ===========================================================================
* XCORE is the op-amp's own netlist with its inner nets brought out as
* ports and its own DAC held at code 16. BTRIM adds to INP a fixed offset
* and one step for each unit of the code less 15.5, each bit weighing the
* units given for it, so OUT rises with the code. Each TRIM pin is read as
* its fraction of the supply.

.subckt opamp VDD VSS INP INN OUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
XCORE VDD VSS SHIFTED INN OUT IBIAS VSS VSS VSS VSS VDD {core_nets} opamp_core
BTRIM SHIFTED INP V = {offset} + {step} * (({weight_0} * V(TRIM0, VSS) + {weight_1} * V(TRIM1, VSS)
+ + {weight_2} * V(TRIM2, VSS) + {weight_3} * V(TRIM3, VSS) + {weight_4} * V(TRIM4, VSS))
+ / V(VDD, VSS) - 15.5)
.ends opamp
