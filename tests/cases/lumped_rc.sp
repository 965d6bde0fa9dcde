lumped rc: ideal ramp into one resistor and one capacitor
* ---------------------------------------------------------------------------
* lumped_rc.sp: delay measurement check on a lumped RC
* ---------------------------------------------------------------------------
* Filled by tests/test_recompute.py. Node names and the control block follow
* enfringe/rc/paper_delay.sp, so the same parser reads the result.

.param vdd         = 1.8
.param resistance  = @resistance
.param capacitance = @capacitance

.param tau    = {resistance * capacitance}
.param slew   = 1p
.param start  = 1n
.param hold   = {10 * tau}
.param t_step = {tau / 200}
.param t_stop = {start + 2 * (slew + hold)}

Vsupply vpwr      0 {vdd}
Vinput  middle_in 0 PULSE(0 {vdd} {start} {slew} {slew} {hold} {4 * hold})
Rline   middle_in middle_10 {resistance}
Cline   middle_10 0         {capacitance}

.option seed=1
.tran {t_step} {t_stop} 0 {t_step}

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
