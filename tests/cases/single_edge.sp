single edge: ${cell} ${pin} ${edge} at one point
* ---------------------------------------------------------------------------
* single_edge.sp: one input edge, long window, fine fixed step
* ---------------------------------------------------------------------------
* A second deck for the characterised tables: one edge per run, started from
* the operating point, with its own measures.

.include "${header}"
.include "${netlist}"
.temp ${temp}

vpwr  vpwr 0 ${vdd}
vin   ${pin} 0 pwl(0 ${start_level} 100p ${start_level} ${ramp_end} ${end_level})
${side_sources}
xcell ${ports} ${cell}
cload ${output} 0 ${load}

.control
tran 0.1p ${stop} 0 0.1p
meas tran delay trig v(${pin}) val=${middle} ${edge}=1 targ v(${output}) val=${middle} ${output_edge}=1
meas tran transition trig v(${output}) val=${slew_from} ${output_edge}=1 targ v(${output}) val=${slew_to} ${output_edge}=1
meas tran supply integ i(vpwr) from=0 to=${stop}
meas tran input integ i(vin) from=0 to=${stop}
meas tran settled find v(${output}) at=${stop}
.endc
.end
