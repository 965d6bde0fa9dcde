stage of inv_1 into 1 mm of line and an inv_1 receiver, written by hand
* ---------------------------------------------------------------------------
* stage_inv_1_hand.sp: hand-built stage deck for tests/test_stage.py
* ---------------------------------------------------------------------------
* The test fills @models (the tt corner header) and @cells (the kit's inv_1),
* @first and @last (the input edge's levels) and @edge (the line's edge, the
* opposite of the input's). The line is 893 ohm and 200 fF over 20 pi sections;
* the receiver drives 5 fF.

.include "@models"
.include "@cells"
.temp 25
.option seed=1

.subckt section a b
Rsection a b 44.65
Cnear a 0 5f
Cfar b 0 5f
.ends

* input: 0.1 ns transition between 20% and 80%, so 166.67 ps from rail to rail
Vin in 0 pwl(0 @first 166.667p @last 10n @last)
Vpwr vpwr 0 1.8

Xdriver in 0 0 vpwr vpwr near sky130_fd_sc_hd__inv_1
X1 near n1 section
X2 n1 n2 section
X3 n2 n3 section
X4 n3 n4 section
X5 n4 n5 section
X6 n5 n6 section
X7 n6 n7 section
X8 n7 n8 section
X9 n8 n9 section
X10 n9 n10 section
X11 n10 n11 section
X12 n11 n12 section
X13 n12 n13 section
X14 n13 n14 section
X15 n14 n15 section
X16 n15 n16 section
X17 n16 n17 section
X18 n17 n18 section
X19 n18 n19 section
X20 n19 far section
Xreceiver far 0 0 vpwr vpwr out sky130_fd_sc_hd__inv_1
Cload out 0 5f

.control
set num_threads=1
tran 0.5p 3n 0 0.5p
meas tran arrival trig v(in) val=0.9 cross=1 targ v(out) val=0.9 cross=1
meas tran near_slew trig v(near) val=@from @edge=1 targ v(near) val=@to @edge=1
meas tran far_slew trig v(far) val=@from @edge=1 targ v(far) val=@to @edge=1
echo "arrival = $&arrival"
echo "near_slew = $&near_slew"
echo "far_slew = $&far_slew"
.endc

.end
