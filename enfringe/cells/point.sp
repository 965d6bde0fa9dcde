echo "point ${number}"
alter cload = ${load}
${side_levels}
alter @vin[pwl] = [ 0 0 ${start} 0 ${top} ${vdd} ]
tran ${step_first} ${end_first} 0 ${step_first}
meas tran delay_first trig v(${pin}) val=${middle} rise=1 targ v(${output}) val=${middle} ${first}=1
meas tran slew_first trig v(${output}) val=${first_from} ${first}=1 targ v(${output}) val=${first_to} ${first}=1
meas tran supply_first integ i(vpwr) from=${start} to=${stop_first}
meas tran input_first integ i(vin) from=${start} to=${stop_first}
meas tran level_first find v(${output}) at=${stop_first}
destroy all
alter @vin[pwl] = [ 0 ${vdd} ${start} ${vdd} ${top} 0 ]
tran ${step_second} ${end_second} 0 ${step_second}
meas tran delay_second trig v(${pin}) val=${middle} fall=1 targ v(${output}) val=${middle} ${second}=1
meas tran slew_second trig v(${output}) val=${second_from} ${second}=1 targ v(${output}) val=${second_to} ${second}=1
meas tran supply_second integ i(vpwr) from=${start} to=${stop_second}
meas tran input_second integ i(vin) from=${start} to=${stop_second}
meas tran level_second find v(${output}) at=${stop_second}
destroy all
