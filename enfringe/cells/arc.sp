arc: ${cell} from ${pin} to ${output} at ${corner}
* ---------------------------------------------------------------------------
* arc.sp: one arc of one cell over its grid and side states
* ---------------------------------------------------------------------------
* Filled by enfringe/cells/characterise.py. Each point drives ${pin} up and then
* down, each edge its own transient from the operating point, with the ramp that
* the Liberty header declares. The output must settle before each window ends.
* Points change the devices with alter, because a reset re-reads the whole
* model file (80 ms a point).

.include "${header}"
.include "${netlist}"

.temp ${temp}
.option seed=1

vpwr  vpwr 0 ${vdd}
vin   ${pin} 0 pwl(0 0 1n 0)
${side_sources}

xcell ${ports} ${cell}
cload ${output} 0 1f

.control
set num_threads=1
${points}
.endc

.end
