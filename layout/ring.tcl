# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ring.tcl
# run from build/layout; writes ring_inv.mag and ring_inv.gds there

# geometry in microns on the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# one rectangle in device coordinates, mirrored in y when sign is -1
proc paint_rect {layer x1 y1 x2 y2} {
    global origin_x origin_y sign
    set ya [snap [expr {$origin_y + $sign * $y1}]]
    set yb [snap [expr {$origin_y + $sign * $y2}]]
    set xa [snap [expr {$origin_x + $x1}]]
    set xb [snap [expr {$origin_x + $x2}]]
    box [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
    paint $layer
}

proc label_rect {name layer x1 y1 x2 y2} {
    paint_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# A fingered MOS with its source rail and body tie on one side and its gate
# bar on the other. The device is drawn from its diffusion edge rather than
# centred, because the kit's generator centres the finger and rounds a width
# such as 0.375 um to 0.38 um, which is 1.3 % off the schematic.
proc draw_mos {type x y nf width length} {
    global origin_x origin_y sign
    set origin_x $x
    set origin_y $y
    if {$type eq "nmos"} {
        set sign 1
        set diff ndiff
        set diffc ndiffc
        set tie psd
        set tiec psc
    } else {
        set sign -1
        set diff pdiff
        set diffc pdiffc
        set tie nsd
        set tiec nsc
    }

    # fingers
    set pitch [expr {0.16 + 2 * 0.11 + $length}]
    set right [expr {0.07 + $nf * $pitch + 0.16 + 0.07}]
    paint_rect $diff 0 0 $right $width
    for {set finger 0} {$finger < $nf} {incr finger} {
        set gate [expr {0.34 + $finger * $pitch}]
        paint_rect poly $gate -0.18 [expr {$gate + $length}] [expr {$width + 0.44}]
    }

    # gate bar
    set bar [expr {$width + 0.44}]
    paint_rect poly 0.255 $bar [expr {0.425 + ($nf - 1) * $pitch + $length}] [expr {$bar + 0.30}]
    for {set finger 0} {$finger < $nf} {incr finger} {
        set centre [expr {0.34 + $finger * $pitch + $length / 2.0}]
        paint_rect polycont [expr {$centre - 0.08}] [expr {$bar + 0.07}] [expr {$centre + 0.08}] [expr {$bar + 0.23}]
    }
    paint_rect metal1 0.255 [expr {$bar + 0.02}] [expr {0.425 + ($nf - 1) * $pitch + $length}] [expr {$bar + 0.28}]

    # source and drain columns
    set middle [snap [expr {$width / 2.0}]]
    for {set column 0} {$column <= $nf} {incr column} {
        set left [expr {0.07 + $column * $pitch}]
        paint_rect $diffc $left 0.07 [expr {$left + 0.16}] [expr {$width - 0.07}]
        if {$column % 2 == 0} {
            paint_rect metal1 $left -0.37 [expr {$left + 0.16}] [expr {$width - 0.02}]
        } else {
            paint_rect metal1 [expr {$left - 0.025}] 0.02 [expr {$left + 0.185}] [expr {$width + 0.20}]
            paint_rect via1 [expr {$left - 0.02}] [expr {$middle - 0.10}] [expr {$left + 0.18}] [expr {$middle + 0.10}]
        }
    }
    paint_rect metal2 0.045 [expr {$middle - 0.15}] [expr {$right - 0.045}] [expr {$middle + 0.15}]

    # source rail over the body tie
    paint_rect $tie 0 -0.69 $right -0.33
    paint_rect $tiec 0.07 -0.61 [expr {$right - 0.07}] -0.41
    paint_rect metal1 0 -0.66 $right -0.36

    # well
    if {$type eq "pmos"} {
        paint_rect nwell -0.31 -1.00 [expr {$right + 0.31}] [expr {$width + 0.31}]
    }
    return [list $right [expr {$width + 0.74}]]
}

# inverter of the ring stage's fast branch
# a stale .mag would be loaded and painted over
file delete -force ring_inv.mag
load ring_inv
set nmos_size [draw_mos nmos 0 0 12 0.375 0.13]
set pmos_size [draw_mos pmos 0 4.0 12 1.05 0.13]

# input and output
set origin_x 0
set origin_y 0
set sign 1
label_rect in metal1 0.26 0.835 0.52 2.49
set right [lindex $nmos_size 0]
label_rect out metal2 [expr {$right - 0.345}] 0.035 [expr {$right - 0.045}] 3.625
label_rect vss metal1 0 -0.66 $right -0.36
label_rect vdd metal1 0 4.36 $right 4.66

select top cell
drc catchup
set errors [drc list count total]
foreach {why boxes} [drc listall why] { puts "drc: $why ([llength $boxes]) [lrange $boxes 0 1]" }
save ring_inv
gds write ring_inv

# magic exits 0 on its own errors, so a drawing error must stop make here
if {$errors > 0} {
    puts stderr "ring_inv: $errors magic drc errors"
    exit 1
}
quit -noprompt
