bus delay: met2 bus of @count lines, @length_um um, middle line switching
* ---------------------------------------------------------------------------
* bus_delay.sp: middle line delay with every line and every coupling
* ---------------------------------------------------------------------------
* Filled by enfringe/rc/recompute.py. Node line<i>_0 is the driver output and
* line<i>_@sections the far end of line i; the middle line is named middle.
* Every quiet line is held low by its own buf_8.

.include "@header"
.include "@netlist"

@inv_subckt

.option seed=1

* ---------------------------------------------------------------------------
* Line values
* ---------------------------------------------------------------------------

.param r_per_um     = @r_per_um
.param c_total_most = @c_total_most

.param length_um  = @length_um
.param sections   = @sections
.param section_um = {length_um / sections}
.param r_section  = {r_per_um * section_um}

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

* Every edge is held for five line time constants of the most loaded line,
* and the step is capped at 1/200 of one, as in the three-line deck.
.param tau    = {r_per_um * length_um * c_total_most * length_um * 1e-15}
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

* pins: A VGND VNB VPB VPWR X and A VGND VNB VPB VPWR Y
@drivers

* ---------------------------------------------------------------------------
* Lines, @sections sections each, capacitances in fF
* ---------------------------------------------------------------------------

@network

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
meas tran delay_rise trig v(middle_in) val=$&half rise=1 targ v(middle_@sections) val=$&half rise=1
meas tran delay_fall trig v(middle_in) val=$&half fall=1 targ v(middle_@sections) val=$&half fall=1
meas tran far_high find v(middle_@sections) when v(middle_in)=$&half fall=1
let far_low = v(middle_@sections)[length(v(middle_@sections)) - 1]
echo "supply = $&supply"
echo "delay_rise = $&delay_rise"
echo "delay_fall = $&delay_fall"
echo "far_high = $&far_high"
echo "far_low = $&far_low"
.endc

.end
