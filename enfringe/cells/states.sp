states: ${cell} at ${corner}
* ---------------------------------------------------------------------------
* states.sp: output level and leakage at every input vector
* ---------------------------------------------------------------------------
* Filled by enfringe/cells/characterise.py.

.include "${header}"
.include "${netlist}"

.temp ${temp}
.option seed=1

vpwr  vpwr 0 ${vdd}
${input_sources}

xcell ${ports} ${cell}

.control
set num_threads=1
${vectors}
.endc

.end
