# ---------------------------------------------------------------------------
# stage.tcl: OpenSTA timing of driver-line-receiver stages
# ---------------------------------------------------------------------------
# Filled by enfringe/prove/stage_sta.py. Each stage is its own design: the
# Liberty stays loaded and every stage is linked, annotated and timed in turn.

read_liberty {@liberty}

foreach {key verilog spef pin output} {@stages} {
    read_verilog $verilog
    link_design stage_$key
    read_spef $spef

    # without a clock and port delays write_path_spice finds no path
    create_clock -name virtual -period 1000
    set_input_delay 0 -clock virtual [get_ports in_v]
    set_output_delay 0 -clock virtual [get_ports out_v]
    set_input_transition @slew [get_ports in_v]
    set_load @load [get_ports out_v]

    foreach edge {rise fall} {
        puts "STAGE-CHECKS-BEGIN $key $edge"
        report_checks -${edge}_from [get_ports in_v] -to [get_ports out_v] -path_delay max \
            -fields {slew cap input_pins} -digits 6
        puts "STAGE-CHECKS-END"
        if {@decks} {
            write_path_spice -path_args [list -${edge}_from in_v -to out_v -path_delay max] \
                -spice_file ${key}_$edge -lib_subckt_file {@subckts} -model_file {@models} \
                -power VPWR -ground VGND -simulator ngspice
        }
    }

    if {@decks} {
        puts "STAGE-DCALC-BEGIN $key drive"
        report_dcalc -from drive/$pin -to drive/$output -max -digits 6
        puts "STAGE-DCALC-END"
        puts "STAGE-DCALC-BEGIN $key load"
        report_dcalc -from load/A -to load/Y -max -digits 6
        puts "STAGE-DCALC-END"
    }
}
