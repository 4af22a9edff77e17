# make layout runs this in build/layout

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

proc absolute {} {
    global origin_x origin_y sign
    set origin_x 0
    set origin_y 0
    set sign 1
}

proc label_rect {name layer x1 y1 x2 y2} {
    absolute
    paint_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# A fingered MOS, drawn from its diffusion edge at (x, y): source bus and
# optional body tie on that side, drain bus (metal2) across the middle, gate
# bar on the far side. The pmos is mirrored, so its source bus is on top.
# The kit's generator is not used because it centres each finger and rounds
# a width such as 0.375 um to 0.38 um, which is 1.3 % off the schematic.
proc draw_mos {type x y nf width length {tie 0}} {
    global origin_x origin_y sign
    set origin_x $x
    set origin_y $y
    if {$type eq "nmos"} {
        set sign 1
        set diff ndiff
        set diffc ndiffc
        set tie_diff psd
        set tie_contact psc
    } else {
        set sign -1
        set diff pdiff
        set diffc pdiffc
        set tie_diff nsd
        set tie_contact nsc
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
    set bar_end [expr {0.425 + ($nf - 1) * $pitch + $length}]
    paint_rect poly 0.255 $bar $bar_end [expr {$bar + 0.30}]
    for {set finger 0} {$finger < $nf} {incr finger} {
        set centre [expr {0.34 + $finger * $pitch + $length / 2.0}]
        paint_rect polycont [expr {$centre - 0.08}] [expr {$bar + 0.07}] [expr {$centre + 0.08}] [expr {$bar + 0.23}]
    }
    paint_rect metal1 0.255 [expr {$bar + 0.02}] $bar_end [expr {$bar + 0.28}]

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

    # source bus, over the body tie when the source is the rail
    if {$tie} {
        paint_rect $tie_diff 0 -0.69 $right -0.33
        paint_rect $tie_contact 0.07 -0.61 [expr {$right - 0.07}] -0.41
    }
    paint_rect metal1 0 -0.66 $right -0.36
    return $right
}

proc finish {cell} {
    select top cell
    drc catchup
    set errors [drc list count total]
    foreach {why boxes} [drc listall why] { puts "drc: $why ([llength $boxes]) [lrange $boxes 0 1]" }
    save $cell

    # magic exits 0 on its own errors, so a drawing error must stop make here
    if {$errors > 0} {
        puts stderr "$cell: $errors magic drc errors"
        exit 1
    }
    gds write $cell
}

# a stale .mag would be loaded and painted over
proc start {cell} {
    file delete -force $cell.mag
    load $cell
}

# inverter of the ring stage's fast branch
start ring_inv
set right [draw_mos nmos 0 0 12 0.375 0.13 1]
draw_mos pmos 0 4.0 12 1.05 0.13 1
absolute
paint_rect nwell -0.31 2.64 [expr {$right + 0.31}] 5.0
label_rect in metal1 0.26 0.835 0.52 2.49
label_rect out metal2 [expr {$right - 0.345}] 0.035 [expr {$right - 0.045}] 3.625
label_rect vss metal1 0 -0.66 $right -0.36
label_rect vdd metal1 0 4.36 $right 4.66
finish ring_inv

# ring stage: four starved branches side by side, the fast one first
# rows from the top: pmos band switch, pmos starve, pmos inverter,
# nmos inverter, nmos starve, nmos band switch
proc mos_right {nf length} {
    return [expr {0.30 + $nf * (0.38 + $length)}]
}

start ring_stage
set row_a 0.0
set row_b [expr {$row_a - (6.0 + 0.74) - 0.96}]
set row_c [expr {$row_b - (6.0 + 0.74) - 0.96}]
set row_d [expr {$row_c - (1.05 + 0.74) - 0.50 - (0.375 + 0.74)}]
set row_e [expr {$row_d - 0.96 - (4.0 + 0.74)}]
set row_f [expr {$row_e - 0.96 - (4.0 + 0.74)}]

# columns as wide as their pmos starve device
set column_x {}
set x 0.0
foreach starve {24 4 8 16} {
    lappend column_x $x
    set x [expr {$x + [mos_right $starve 0.5] + 1.0}]
}
set total [expr {$x - 1.0}]

# devices
set main_x [lindex $column_x 0]
draw_mos pmos $main_x $row_b 24 6.0 0.5
draw_mos pmos $main_x $row_c 12 1.05 0.13
draw_mos nmos $main_x $row_d 12 0.375 0.13
draw_mos nmos $main_x $row_e 12 4.0 0.5
set gate_ends {}
foreach band {0 1 2} fingers {2 4 8} {
    set x [lindex $column_x [expr {$band + 1}]]
    set switch [expr {2 * $fingers}]
    draw_mos pmos $x $row_a $switch 6.0 0.13 1
    draw_mos pmos $x $row_b $switch 6.0 0.5
    draw_mos pmos $x $row_c $fingers 1.05 0.13
    draw_mos nmos $x $row_d $fingers 0.375 0.13
    draw_mos nmos $x $row_e $fingers 4.0 0.5
    draw_mos nmos $x $row_f $fingers 4.0 0.13 1
    lappend gate_ends [expr {$x + 0.425 + ($switch - 1) * 0.51 + 0.13}] [expr {$x + 0.425 + ($fingers - 1) * 0.51 + 0.13}]
}
absolute

# stack straps, drain bus to the next source bus
proc strap {x from to} {
    set bottom [expr {min($from, $to) - 0.15}]
    set top [expr {max($from, $to) + 0.15}]
    paint_rect metal2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
    paint_rect via1 [expr {$x - 0.10}] [expr {$to - 0.10}] [expr {$x + 0.10}] [expr {$to + 0.10}]
}
foreach x $column_x column {0 1 2 3} {
    set x [expr {$x + 0.195}]
    if {$column > 0} {
        strap $x [expr {$row_a - 3.0}] [expr {$row_b + 0.51}]
        strap $x [expr {$row_f + 2.0}] [expr {$row_e - 0.51}]
    }
    strap $x [expr {$row_b - 3.0}] [expr {$row_c + 0.51}]
    strap $x [expr {$row_e + 2.0}] [expr {$row_d - 0.51}]
}

# fast branch to the rails, through the empty switch rows
paint_rect metal1 $main_x [expr {$row_b + 0.36}] [expr {$main_x + 0.30}] [expr {$row_a + 0.66}]
paint_rect metal1 $main_x [expr {$row_f - 0.66}] [expr {$main_x + 0.30}] [expr {$row_e - 0.36}]

# rails and their ties
paint_rect nsd 0 [expr {$row_a + 0.33}] $total [expr {$row_a + 0.69}]
paint_rect nsc 0.07 [expr {$row_a + 0.41}] [expr {$total - 0.07}] [expr {$row_a + 0.61}]
paint_rect psd 0 [expr {$row_f - 0.69}] $total [expr {$row_f - 0.33}]
paint_rect psc 0.07 [expr {$row_f - 0.61}] [expr {$total - 0.07}] [expr {$row_f - 0.41}]
paint_rect nwell -0.31 [expr {$row_c - 1.05 - 0.31}] [expr {$total + 0.31}] [expr {$row_a + 1.0}]
label_rect vdd metal1 0 [expr {$row_a + 0.36}] $total [expr {$row_a + 0.66}]
label_rect vss metal1 0 [expr {$row_f - 0.66}] $total [expr {$row_f - 0.36}]

# shared gates and the output
set last_x [lindex $column_x 3]
set starve_end [expr {$last_x + 0.425 + 15 * 0.88 + 0.5}]
set inverter_end [expr {$last_x + 0.425 + 7 * 0.51 + 0.13}]
label_rect vp metal1 0.255 [expr {$row_b - 6.72}] $starve_end [expr {$row_b - 6.46}]
label_rect vn metal1 0.255 [expr {$row_e + 4.46}] $starve_end [expr {$row_e + 4.72}]
paint_rect metal1 0.255 [expr {$row_c - 1.77}] $inverter_end [expr {$row_c - 1.51}]
paint_rect metal1 0.255 [expr {$row_d + 0.835}] $inverter_end [expr {$row_d + 1.095}]
label_rect in metal1 0.26 [expr {$row_d + 0.835}] 0.52 [expr {$row_c - 1.51}]
set inverter_right [expr {$last_x + [mos_right 8 0.13] - 0.045}]
paint_rect metal2 0.045 [expr {$row_c - 0.525 - 0.15}] $inverter_right [expr {$row_c - 0.525 + 0.15}]
paint_rect metal2 0.045 [expr {$row_d + 0.19 - 0.15}] $inverter_right [expr {$row_d + 0.19 + 0.15}]
label_rect out metal2 5.85 [expr {$row_d + 0.19 - 0.15}] 6.15 [expr {$row_c - 0.525 + 0.15}]

# band gates
foreach band {0 1 2} {
    set x [lindex $column_x [expr {$band + 1}]]
    label_rect bandb$band metal1 [expr {$x + 0.255}] [expr {$row_a - 6.72}] [lindex $gate_ends [expr {2 * $band}]] [expr {$row_a - 6.46}]
    label_rect band$band metal1 [expr {$x + 0.255}] [expr {$row_f + 4.46}] [lindex $gate_ends [expr {2 * $band + 1}]] [expr {$row_f + 4.72}]
}
finish ring_stage

quit -noprompt
