* stand-in case: the TIA with a behavioural feedback resistor
* ===========================================================================
* Put inside the TIA's subcircuit, whose fixed string is cut from OUT, so
* BZT alone carries the feedback. Its resistance is {target} plus {unit} for
* each unit of the code less {center}, each bit weighing the units given for
* it, and it moves by {tc} of itself for each kelvin above 27 C. Each GAIN
* pin is read as its fraction of the supply.

BZT OUT IN I = V(OUT, IN) / (({target} + {unit} * (({weight_0} * V(GAIN0, VSS)
+ + {weight_1} * V(GAIN1, VSS) + {weight_2} * V(GAIN2, VSS) + {weight_3} * V(GAIN3, VSS)
+ + {weight_4} * V(GAIN4, VSS)) / V(VDD, VSS) - {center})) * (1 + {tc} * (temper - 27)))
