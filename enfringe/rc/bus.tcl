# ---------------------------------------------------------------------------
# bus.tcl: Magic deck drawing and extracting bus structures
# ---------------------------------------------------------------------------
# Filled by enfringe/rc/extract.py. One process draws a batch.

drc off
snap internal
extract style @style
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0

# Magic keeps its grid as a single-precision float (0.004999999888 um), whose error
# passes the check's 0.1 nm past about 4.5 mm, so it is rounded to the picometre.
set grid_um [expr {round([cif scale out] * 1e6) / 1e6}]

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

# A box that Magic would snap to its grid raises an error instead.
proc grid_box {x0 y0 x1 y1} {
    global grid_um
    box ${x0}um ${y0}um ${x1}um ${y1}um
    foreach got [box values] want [list $x0 $y0 $x1 $y1] {
        if {abs($got * $grid_um - $want) > 1e-4} {
            error "coordinate $want um is off the Magic grid of $grid_um um"
        }
    }
}

proc draw_bus {name paint width spacing count length planes margin} {
    load $name -silent
    set span [expr {$count * $width + ($count - 1) * $spacing}]

    # planes, wider than the bus by the margin on every side
    foreach plane $planes {
        grid_box [expr {-$margin}] [expr {-$margin}] [expr {$span + $margin}] [expr {$length + $margin}]
        paint $plane
        label plane_$plane c $plane
    }

    # lines
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$i * ($width + $spacing)}]
        grid_box $x 0 [expr {$x + $width}] $length
        paint $paint
        label l$i c $paint
    }

    extract all
    ext2spice -o $name.spice

    # the .ext file serves ext2spice alone, and kept it doubled the files of a build
    file delete $name.ext
}

# ---------------------------------------------------------------------------
# Batch
# ---------------------------------------------------------------------------

foreach spec {
@structures
} {
    set name [lindex $spec 0]
    if {[catch {draw_bus {*}$spec} message]} {
        puts "BUS-ERROR $name: $message"
        quit -noprompt
    }
}
puts "BUS-DONE"
quit -noprompt
