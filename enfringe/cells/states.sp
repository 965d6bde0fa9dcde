states: ${cell} at ${corner}
* ---------------------------------------------------------------------------
* states.sp: output level and leakage at every input vector
* ---------------------------------------------------------------------------
* Filled by enfringe/cells/characterise.py.

.include "${header}"
.include "${netlist}"

.temp ${temp}

* gmin is lowered from 1e-12 S, whose current across each off junction is larger
* than the cell's own leakage (3.5 against 0.23 pW for inv_1 with A low at tt).
.option seed=1 gmin=1e-15

vpwr  vpwr 0 ${vdd}
${input_sources}

xcell ${ports} ${cell}

.control
set num_threads=1
${vectors}
.endc

.end
