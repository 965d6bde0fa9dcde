linear driver against its cell: ${cell} output ${edge} into ${load}
* ---------------------------------------------------------------------------
* linear_driver.sp: the cell and its linear driver, each into the same load
* ---------------------------------------------------------------------------
* The cell's input takes the stage input ramp; the linear driver is a source
* ramp through its resistor. Both outputs fall or rise together, each into its
* own copy of the load, and the 20% to 80% transition of each is measured.

.include "${header}"
.include "${netlist}"
.temp ${temp}

vpwr  vpwr 0 ${vdd}
vin   in 0 pwl(0 ${in_start} 100p ${in_start} ${in_end_time} ${in_end})
xcell ${ports} ${cell}
ccell out 0 ${load}

vlin  src 0 pwl(0 ${out_start} 100p ${out_start} ${lin_end_time} ${out_end})
rlin  src lin ${r_ohm}
clin  lin 0 ${load}

.control
set num_threads=1
tran 0.1p ${stop} 0 0.1p
meas tran cell_transition trig v(out) val=${from} ${edge}=1 targ v(out) val=${to} ${edge}=1
meas tran linear_transition trig v(lin) val=${from} ${edge}=1 targ v(lin) val=${to} ${edge}=1
echo "cell_transition = $$&cell_transition"
echo "linear_transition = $$&linear_transition"
.endc
.end
