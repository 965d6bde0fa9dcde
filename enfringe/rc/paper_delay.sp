paper delay: 10 mm three-line met2 bus, middle line switching
* ---------------------------------------------------------------------------
* paper_delay.sp: middle line delay of a three-line bus
* ---------------------------------------------------------------------------
* Filled by enfringe/rc/recompute.py. Node <line>_0 is the driver output and
* <line>_10 the far end of the lower, middle and upper lines.

.include "@header"
.include "@netlist"

@inv_subckt

.option seed=1

* ---------------------------------------------------------------------------
* Line values
* ---------------------------------------------------------------------------

* per-um extraction values (ohm/um, fF/um)
.param r_per_um        = @r_per_um
.param c_ground_lower  = @c_ground_lower
.param c_ground_middle = @c_ground_middle
.param c_ground_upper  = @c_ground_upper
.param c_couple_lower  = @c_couple_lower
.param c_couple_upper  = @c_couple_upper

.param length_um  = 10000
.param sections   = 10
.param section_um = {length_um / sections}

* section values
.param r_section      = {r_per_um * section_um}
.param c_lower        = {c_ground_lower * section_um * 1e-15}
.param c_middle       = {c_ground_middle * section_um * 1e-15}
.param c_upper        = {c_ground_upper * section_um * 1e-15}
.param c_lower_middle = {c_couple_lower * section_um * 1e-15}
.param c_middle_upper = {c_couple_upper * section_um * 1e-15}

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

* Every edge is held for five line time constants of the most loaded line,
* and the step is capped at 1/200 of one, so a run has about 2000 points.
.param c_total_lower  = {c_ground_lower + c_couple_lower}
.param c_total_middle = {c_ground_middle + c_couple_lower + c_couple_upper}
.param c_total_upper  = {c_ground_upper + c_couple_upper}
.param c_total_most   = {max(c_total_middle, max(c_total_lower, c_total_upper))}
.param tau            = {r_per_um * length_um * c_total_most * length_um * 1e-15}

.param slew   = 100p
.param start  = 1n
.param hold   = {5 * tau}
.param t_step = {tau / 200}
.param t_stop = {start + 2 * (slew + hold)}

* ---------------------------------------------------------------------------
* Drivers and loads
* ---------------------------------------------------------------------------

Vsupply vpwr      0 {vdd}
Vinput  middle_in 0 PULSE(0 {vdd} {start} {slew} {slew} {hold} {4 * hold})

* pins: A VGND VNB VPB VPWR X
Xdrive_lower  0         0 0 vpwr vpwr lower_0  sky130_fd_sc_hd__buf_8
Xdrive_middle middle_in 0 0 vpwr vpwr middle_0 sky130_fd_sc_hd__buf_8
Xdrive_upper  0         0 0 vpwr vpwr upper_0  sky130_fd_sc_hd__buf_8

* pins: A VGND VNB VPB VPWR Y
Xload_lower  lower_10  0 0 vpwr vpwr lower_out  sky130_fd_sc_hd__inv_1
Xload_middle middle_10 0 0 vpwr vpwr middle_out sky130_fd_sc_hd__inv_1
Xload_upper  upper_10  0 0 vpwr vpwr upper_out  sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Lower line
* ---------------------------------------------------------------------------

Rlower_1  lower_0 lower_1  {r_section}
Rlower_2  lower_1 lower_2  {r_section}
Rlower_3  lower_2 lower_3  {r_section}
Rlower_4  lower_3 lower_4  {r_section}
Rlower_5  lower_4 lower_5  {r_section}
Rlower_6  lower_5 lower_6  {r_section}
Rlower_7  lower_6 lower_7  {r_section}
Rlower_8  lower_7 lower_8  {r_section}
Rlower_9  lower_8 lower_9  {r_section}
Rlower_10 lower_9 lower_10 {r_section}

Clower_1  lower_1  0 {c_lower}
Clower_2  lower_2  0 {c_lower}
Clower_3  lower_3  0 {c_lower}
Clower_4  lower_4  0 {c_lower}
Clower_5  lower_5  0 {c_lower}
Clower_6  lower_6  0 {c_lower}
Clower_7  lower_7  0 {c_lower}
Clower_8  lower_8  0 {c_lower}
Clower_9  lower_9  0 {c_lower}
Clower_10 lower_10 0 {c_lower}

* ---------------------------------------------------------------------------
* Middle line
* ---------------------------------------------------------------------------

Rmiddle_1  middle_0 middle_1  {r_section}
Rmiddle_2  middle_1 middle_2  {r_section}
Rmiddle_3  middle_2 middle_3  {r_section}
Rmiddle_4  middle_3 middle_4  {r_section}
Rmiddle_5  middle_4 middle_5  {r_section}
Rmiddle_6  middle_5 middle_6  {r_section}
Rmiddle_7  middle_6 middle_7  {r_section}
Rmiddle_8  middle_7 middle_8  {r_section}
Rmiddle_9  middle_8 middle_9  {r_section}
Rmiddle_10 middle_9 middle_10 {r_section}

Cmiddle_1  middle_1  0 {c_middle}
Cmiddle_2  middle_2  0 {c_middle}
Cmiddle_3  middle_3  0 {c_middle}
Cmiddle_4  middle_4  0 {c_middle}
Cmiddle_5  middle_5  0 {c_middle}
Cmiddle_6  middle_6  0 {c_middle}
Cmiddle_7  middle_7  0 {c_middle}
Cmiddle_8  middle_8  0 {c_middle}
Cmiddle_9  middle_9  0 {c_middle}
Cmiddle_10 middle_10 0 {c_middle}

* ---------------------------------------------------------------------------
* Upper line
* ---------------------------------------------------------------------------

Rupper_1  upper_0 upper_1  {r_section}
Rupper_2  upper_1 upper_2  {r_section}
Rupper_3  upper_2 upper_3  {r_section}
Rupper_4  upper_3 upper_4  {r_section}
Rupper_5  upper_4 upper_5  {r_section}
Rupper_6  upper_5 upper_6  {r_section}
Rupper_7  upper_6 upper_7  {r_section}
Rupper_8  upper_7 upper_8  {r_section}
Rupper_9  upper_8 upper_9  {r_section}
Rupper_10 upper_9 upper_10 {r_section}

Cupper_1  upper_1  0 {c_upper}
Cupper_2  upper_2  0 {c_upper}
Cupper_3  upper_3  0 {c_upper}
Cupper_4  upper_4  0 {c_upper}
Cupper_5  upper_5  0 {c_upper}
Cupper_6  upper_6  0 {c_upper}
Cupper_7  upper_7  0 {c_upper}
Cupper_8  upper_8  0 {c_upper}
Cupper_9  upper_9  0 {c_upper}
Cupper_10 upper_10 0 {c_upper}

* ---------------------------------------------------------------------------
* Coupling
* ---------------------------------------------------------------------------

Clower_middle_1  lower_1  middle_1  {c_lower_middle}
Clower_middle_2  lower_2  middle_2  {c_lower_middle}
Clower_middle_3  lower_3  middle_3  {c_lower_middle}
Clower_middle_4  lower_4  middle_4  {c_lower_middle}
Clower_middle_5  lower_5  middle_5  {c_lower_middle}
Clower_middle_6  lower_6  middle_6  {c_lower_middle}
Clower_middle_7  lower_7  middle_7  {c_lower_middle}
Clower_middle_8  lower_8  middle_8  {c_lower_middle}
Clower_middle_9  lower_9  middle_9  {c_lower_middle}
Clower_middle_10 lower_10 middle_10 {c_lower_middle}

Cmiddle_upper_1  middle_1  upper_1  {c_middle_upper}
Cmiddle_upper_2  middle_2  upper_2  {c_middle_upper}
Cmiddle_upper_3  middle_3  upper_3  {c_middle_upper}
Cmiddle_upper_4  middle_4  upper_4  {c_middle_upper}
Cmiddle_upper_5  middle_5  upper_5  {c_middle_upper}
Cmiddle_upper_6  middle_6  upper_6  {c_middle_upper}
Cmiddle_upper_7  middle_7  upper_7  {c_middle_upper}
Cmiddle_upper_8  middle_8  upper_8  {c_middle_upper}
Cmiddle_upper_9  middle_9  upper_9  {c_middle_upper}
Cmiddle_upper_10 middle_10 upper_10 {c_middle_upper}

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.tran {t_step} {t_stop} 0 {t_step}

* Thresholds are taken from the simulated supply, which Python checks
* against the corner vdd. far_high and far_low show that both edges settled.
.control
set num_threads=1
run
let supply = v(vpwr)[0]
let half = 0.5 * supply
meas tran delay_rise trig v(middle_in) val=$&half rise=1 targ v(middle_10) val=$&half rise=1
meas tran delay_fall trig v(middle_in) val=$&half fall=1 targ v(middle_10) val=$&half fall=1
meas tran far_high find v(middle_10) when v(middle_in)=$&half fall=1
let far_low = v(middle_10)[length(v(middle_10)) - 1]
echo "supply = $&supply"
echo "delay_rise = $&delay_rise"
echo "delay_fall = $&delay_fall"
echo "far_high = $&far_high"
echo "far_low = $&far_low"
.endc

.end
