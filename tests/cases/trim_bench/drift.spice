* drift case: the stand-in with its offset moved at the ends
* ===========================================================================
* As the stand-in case with binary weights, and BTRIM's offset moved by
* {cold} below 0 C, by {hot} above 100 C and by {supply} for each volt of
* VDD above 3.3 V. None of them moves it at 27 C and 3.3 V, where the trim
* is made.

.subckt opamp VDD VSS INP INN OUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
XCORE VDD VSS SHIFTED INN OUT IBIAS VSS VSS VSS VSS VDD {core_nets} opamp_core
BTRIM SHIFTED INP V = {offset} + (temper < 0 ? {cold} : 0) + (temper > 100 ? {hot} : 0)
+ + {supply} * (V(VDD, VSS) - 3.3)
+ + {step} * ((V(TRIM0, VSS) + 2 * V(TRIM1, VSS) + 4 * V(TRIM2, VSS) + 8 * V(TRIM3, VSS)
+ + 16 * V(TRIM4, VSS)) / V(VDD, VSS) - 15.5)
.ends opamp
