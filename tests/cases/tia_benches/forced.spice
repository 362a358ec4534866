* forced case: one net of the TIA held by a source
* ===========================================================================
* Put inside the TIA's subcircuit, where every element keeps the forced
* net's node under the name {net}_CORE, so the circuit works as before and
* VFORCE alone sets {net}.

VFORCE {net} VSS {source}
