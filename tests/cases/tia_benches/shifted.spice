* shifted case: the op-amp's reference moved away from VREF
* ===========================================================================
* Put inside the TIA's subcircuit, where the op-amp's INP is moved from VREF
* to VREF_SHIFTED, so the loop holds IN {shift} away from VREF.

VSHIFT VREF_SHIFTED VREF dc {shift}
