# make layout runs this in build/layout

# device sizes: cell, device, type, total width and length in um, fingers
set device_table {
    ring_stage     XM1   pmos  720   0.5   120
    ring_stage     XM2   pmos  63    0.13  30
    ring_stage     XM3   nmos  22.5  0.13  30
    ring_stage     XM4   nmos  240   0.5   60
    ring_stage     XM5   pmos  120   0.13  20
    ring_stage     XM6   pmos  120   0.5   20
    ring_stage     XM7   pmos  10.5  0.13  5
    ring_stage     XM8   nmos  3.75  0.13  5
    ring_stage     XM9   nmos  40    0.5   10
    ring_stage     XM10  nmos  40    0.13  10
    ring_stage     XM11  pmos  240   0.13  40
    ring_stage     XM12  pmos  240   0.5   40
    ring_stage     XM13  pmos  21    0.13  10
    ring_stage     XM14  nmos  7.5   0.13  10
    ring_stage     XM15  nmos  80    0.5   20
    ring_stage     XM16  nmos  80    0.13  20
    ring_stage     XM17  pmos  480   0.13  80
    ring_stage     XM18  pmos  480   0.5   80
    ring_stage     XM19  pmos  42    0.13  20
    ring_stage     XM20  nmos  15    0.13  20
    ring_stage     XM21  nmos  160   0.5   40
    ring_stage     XM22  nmos  160   0.13  40
    tap_buf        XM1   pmos  5.5   0.13  5
    tap_buf        XM2   nmos  2.8   0.2   5
    tap_buf        XM3   pmos  12    0.13  10
    tap_buf        XM4   nmos  6.1   0.2   10
    tap_dummy_div  XM1   pmos  5     0.13  5
    tap_dummy_div  XM2   nmos  2.5   0.13  5
    tap_dummy_div  XM3   pmos  2     0.13  1
    tap_dummy_div  XM4   nmos  1     0.13  1
    tap_dummy_out  XM1   pmos  5     0.13  5
    tap_dummy_out  XM2   nmos  3     0.13  5
    tap_dummy_out  XM3   pmos  3     0.13  1
    tap_dummy_out  XM4   nmos  1.5   0.13  1
}

# tap buffer's coupling mim (side) and feedback rhigh, in um
set tap_mim_side 4.5
set tap_r_length 12.6
set tap_r_width 0.5

# geometry in microns on the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# type, finger width, length and fingers of one device
proc size {cell device} {
    global device_table
    foreach {name instance type width length fingers} $device_table {
        if {$name eq $cell && $instance eq $device} {
            return [list $type [snap [expr {double($width) / $fingers}]] $length $fingers]
        }
    }
    error "no size for $device of $cell"
}

proc finger_width {cell device} {
    return [lindex [size $cell $device] 1]
}

proc mos_right {nf length} {
    return [expr {0.30 + $nf * (0.38 + $length)}]
}

proc device_right {cell device} {
    lassign [size $cell $device] type width length fingers
    return [mos_right $fingers $length]
}

# end of a device's gate bar, from its diffusion edge
proc bar_end {cell device} {
    lassign [size $cell $device] type width length fingers
    return [expr {0.425 + ($fingers - 1) * (0.38 + $length) + $length}]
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
            paint_rect metal1 [expr {$left - 0.025}] [expr {min(0.02, $middle - 0.15)}] [expr {$left + 0.185}] [expr {$width + 0.20}]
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

proc place_mos {cell device x y {tie 0}} {
    lassign [size $cell $device] type width length fingers
    return [draw_mos $type $x $y $fingers $width $length $tie]
}

# vias from metal$from up to metal$to centred at (x, y), with pads of the
# minimum area on the layers between, upright or lying
proc via_stack {x y from to {lying 0}} {
    absolute
    set half_x [expr {$lying ? 0.25 : 0.15}]
    set half_y [expr {$lying ? 0.15 : 0.25}]
    for {set layer $from} {$layer < $to} {incr layer} {
        if {$layer > $from} {
            paint_rect metal$layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
        }
        paint_rect via$layer [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    }
}

# Magic leaves an rhigh's nSD and EXTBlock out of its GDS, and its pSD as
# well when it writes the cell a second time, so finish adds all three to
# every written cell that holds one
set implants {}
proc add_implant {cell x1 y1 x2 y2} {
    global implants
    dict lappend implants $cell [list $x1 $y1 $x2 $y2]
}

proc gds_boundary {layer box} {
    set xy {}
    foreach {x y} [list 0 1 2 1 2 3 0 3 0 1] {
        lappend xy [expr {round([lindex $box $x] * 1000)}] [expr {round([lindex $box $y] * 1000)}]
    }
    return [binary format SccSccSSccSSccI10Scc 4 8 0 6 13 2 $layer 6 14 2 0 44 16 3 $xy 4 17 0]
}

proc add_implants {file} {
    global implants
    set stream [open $file rb]
    set data [read $stream]
    close $stream
    set out ""
    set offset 0
    set name ""
    while {$offset < [string length $data]} {
        binary scan $data "@${offset}Sucu" length type
        set record [string range $data $offset [expr {$offset + $length - 1}]]
        if {$type == 3 && [binary encode hex [string range $record 12 19]] ne "3944b82fa09b5a54"} {
            error "$file: database unit is not 1 nm"
        }
        if {$type == 6} { set name [string trimright [string range $record 4 end] "\0"] }
        if {$type == 7 && [dict exists $implants $name]} {
            foreach box [dict get $implants $name] {
                foreach layer {14 7 111} { append out [gds_boundary $layer $box] }
            }
        }
        append out $record
        incr offset $length
        if {$type == 4} break
    }
    set stream [open $file wb]
    puts -nonewline $stream $out[string range $data $offset end]
    close $stream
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
    add_implants $cell.gds
}

# a stale .mag would be loaded and painted over
proc start {cell} {
    file delete -force $cell.mag
    load $cell
}

# tap buffer and tap loads: two inverters from the rails, the first one's
# input on the left, all three cells with the same rows so that they abut
set small_cells {tap_buf tap_dummy_div tap_dummy_out}
set small_n 0.0
set small_p 0.0
foreach cell $small_cells {
    foreach device {XM2 XM4} { set small_n [expr {max($small_n, [finger_width $cell $device])}] }
    foreach device {XM1 XM3} { set small_p [expr {max($small_p, [finger_width $cell $device])}] }
}
set small_row_p [snap [expr {$small_n + 0.74 + 1.2 + 0.74 + $small_p}]]
set small_middle [snap [expr {($small_n + $small_row_p - $small_p) / 2.0}]]
set small_in_y [snap [expr {$small_middle + 0.8}]]
set small_in_x 0.39

# The tap buffer's mim stands between its input and its input cell. The
# ring's two outer channel tracks pass over the first 3.1 um of the cell,
# so its metal5 begins beyond them (checked at the ring level).
set tap_metal5_left 3.45
set tap_plate_left [expr {$tap_metal5_left + 0.75}]
set tap_plate [expr {$tap_mim_side + 1.2}]
set tap_input_left [expr {$tap_plate_left + $tap_plate + 0.3}]

# in to the mim's bottom plate, its top plate (g) to the input cell's gate
# strap, and the rhigh from g to mid folded once below the vss rail
proc draw_coupling {} {
    global tap_mim_side tap_r_length tap_r_width tap_plate_left tap_plate tap_input_left small_in_x small_in_y
    absolute
    set wn [finger_width tap_buf XM2]
    set gate_x [expr {$tap_input_left + 0.39}]
    set gate_y [snap [expr {max($wn + 0.61, $small_in_y + 0.45 - $tap_plate / 2.0)}]]

    # mim round its via stack, as low on the gate strap as the in tab allows
    set plate_right [expr {$tap_plate_left + $tap_plate}]
    set left [expr {$tap_plate_left + 0.6}]
    set bottom [snap [expr {$gate_y - $tap_mim_side / 2.0}]]
    set right [expr {$left + $tap_mim_side}]
    set top [expr {$bottom + $tap_mim_side}]
    paint_rect metal5 $tap_plate_left [expr {$bottom - 0.6}] $plate_right [expr {$top + 0.6}]
    paint_rect mimcap $left $bottom $right $top
    paint_rect mimcc [expr {$left + 0.2}] [expr {$bottom + 0.2}] [expr {$right - 0.2}] [expr {$top - 0.2}]

    # in under the channel's tracks in metal3, up to a tab of the bottom plate
    set in_x [expr {$tap_plate_left - 0.45}]
    label_rect in metal3 [expr {$small_in_x - 0.15}] [expr {$small_in_y - 0.15}] [expr {$in_x + 0.15}] [expr {$small_in_y + 0.15}]
    via_stack $in_x $small_in_y 3 5
    paint_rect metal5 [expr {$in_x - 0.3}] [expr {$small_in_y - 0.4}] $tap_plate_left [expr {$small_in_y + 0.4}]

    # top plate down to the gate strap
    via_stack $gate_x $gate_y 1 5
    paint_rect metal5 [expr {$gate_x - 0.31}] [expr {$gate_y - 0.31}] [expr {$gate_x + 0.31}] [expr {$gate_y + 0.31}]
    paint_rect via5 [expr {$gate_x - 0.31}] [expr {$gate_y - 0.31}] [expr {$gate_x + 0.31}] [expr {$gate_y + 0.31}]
    paint_rect metal6 [expr {$plate_right - 1.6}] [expr {$gate_y - 0.82}] [expr {$gate_x + 0.82}] [expr {$gate_y + 0.82}]

    # The rhigh's legs run from heads under the gate strap, g above mid.
    # Magic takes l as the body's area over w, bend included, so the bend
    # is placed to give exactly tap_r_length. Its corners count as whole
    # squares there, so the drawn resistor is about 3 % below its l. The
    # implants must clear the row's substrate tie, or pSD and nSD differ.
    set w $tap_r_width
    set gap 0.5
    set mid_x [expr {$gate_x + 1.8}]
    set upper_top -1.6
    set upper [expr {$upper_top - $w}]
    set lower [expr {$upper - $gap - $w}]
    set end [snap [expr {$gate_x + 0.28 + ($tap_r_length - 2 * $w - $gap) / 2.0}]]
    paint_rect xres [expr {$gate_x + 0.28}] $lower $end [expr {$lower + $w}]
    paint_rect xres [expr {$gate_x + 0.28}] $upper $end $upper_top
    paint_rect xres $end $lower [expr {$end + $w}] $upper_top
    foreach y [list $lower $upper] {
        set centre [expr {$y + $w / 2.0}]
        paint_rect poly [expr {$gate_x - 0.15}] $y [expr {$gate_x + 0.28}] [expr {$y + $w}]
        paint_rect polycont [expr {$gate_x - 0.08}] [expr {$centre - 0.08}] [expr {$gate_x + 0.08}] [expr {$centre + 0.08}]
        paint_rect metal1 [expr {$gate_x - 0.15}] [expr {$centre - 0.2}] [expr {$gate_x + 0.15}] [expr {$centre + 0.2}]
    }
    add_implant tap_buf [expr {$gate_x - 0.33}] [expr {$lower - 0.18}] [expr {$end + $w + 0.18}] [expr {$upper_top + 0.18}]

    # g's head straight up to the gate strap, mid's to the nmos drain bus
    set g_y [expr {$upper + $w / 2.0}]
    set mid_y [expr {$lower + $w / 2.0}]
    set drain [snap [expr {$wn / 2.0}]]
    via_stack $gate_x $g_y 1 3
    paint_rect metal3 [expr {$gate_x - 0.15}] [expr {$g_y - 0.25}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.25}]
    paint_rect metal1 [expr {$gate_x - 0.15}] [expr {$mid_y - 0.15}] [expr {$mid_x + 0.15}] [expr {$mid_y + 0.15}]
    via_stack $mid_x $mid_y 1 3
    paint_rect metal3 [expr {$mid_x - 0.15}] [expr {$mid_y - 0.25}] [expr {$mid_x + 0.15}] [expr {$drain + 0.15}]
    paint_rect via2 [expr {$mid_x - 0.10}] [expr {$drain - 0.10}] [expr {$mid_x + 0.10}] [expr {$drain + 0.10}]
}

proc draw_small {cell} {
    global small_row_p small_middle small_in_y small_p tap_input_left
    start $cell

    # first inverter, then the second one 1 um to its right
    set start_x [expr {$cell eq "tap_buf" ? $tap_input_left : 0.0}]
    set x $start_x
    set lefts {}
    set rights {}
    foreach {n p} {XM2 XM1 XM4 XM3} {
        lappend lefts $x
        set right [expr {max([device_right $cell $n], [device_right $cell $p])}]
        place_mos $cell $n $x 0.0 1
        place_mos $cell $p $x $small_row_p 1
        absolute
        set wn [finger_width $cell $n]
        set wp [finger_width $cell $p]
        paint_rect metal1 [expr {$x + 0.26}] [expr {$wn + 0.46}] [expr {$x + 0.52}] [expr {$small_row_p - $wp - 0.46}]

        # a one-finger drain is too close to the input's via, so the output
        # strap sits past the device with the drain buses extended to it
        set n_drain [snap [expr {$wn / 2.0}]]
        set p_drain [expr {$small_row_p - [snap [expr {$wp / 2.0}]]}]
        set out_left [expr {max($right - 0.345, 0.75)}]
        set right [expr {$out_left + 0.345}]
        paint_rect metal2 [expr {$x + $out_left}] [expr {$n_drain - 0.15}] [expr {$x + $right - 0.045}] [expr {$p_drain + 0.15}]
        foreach y [list $n_drain $p_drain] {
            paint_rect metal2 [expr {$x + 0.045}] [expr {$y - 0.15}] [expr {$x + $right - 0.045}] [expr {$y + 0.15}]
        }
        lappend rights [expr {$x + $right}]
        set x [expr {$x + $right + 1.0}]
    }
    set total [expr {$x - 1.0}]

    # first output to second input
    set out_x [expr {[lindex $rights 0] - 0.345}]
    set second_x [lindex $lefts 1]
    paint_rect metal2 $out_x [expr {$small_middle - 0.15}] [expr {$second_x + 0.54}] [expr {$small_middle + 0.15}]
    paint_rect via1 [expr {$second_x + 0.29}] [expr {$small_middle - 0.10}] [expr {$second_x + 0.49}] [expr {$small_middle + 0.10}]

    # rails, ties and well
    paint_rect psd $start_x -0.69 $total -0.33
    paint_rect psc [expr {$start_x + 0.07}] -0.61 [expr {$total - 0.07}] -0.41
    paint_rect nsd $start_x [expr {$small_row_p + 0.33}] $total [expr {$small_row_p + 0.69}]
    paint_rect nsc [expr {$start_x + 0.07}] [expr {$small_row_p + 0.41}] [expr {$total - 0.07}] [expr {$small_row_p + 0.61}]
    paint_rect nwell [expr {$start_x - 0.31}] [expr {$small_row_p - $small_p - 0.31}] [expr {$total + 0.31}] [expr {$small_row_p + 1.0}]

    if {$cell eq "tap_buf"} {
        draw_coupling
        set right [lindex $rights 1]
        label_rect out metal2 [expr {$right - 0.345}] [expr {$small_middle - 0.3}] [expr {$right - 0.045}] [expr {$small_middle + 0.3}]
    } else {
        label_rect in metal1 0.26 [expr {$small_in_y - 0.3}] 0.52 [expr {$small_in_y + 0.3}]
    }
    label_rect vdd metal1 $start_x [expr {$small_row_p + 0.36}] $total [expr {$small_row_p + 0.66}]
    label_rect vss metal1 $start_x -0.66 $total -0.36
    finish $cell
    return [list $total [expr {[lindex $rights 1] - 0.195}]]
}

foreach cell $small_cells {
    lassign [draw_small $cell] small_width($cell) small_out_x($cell)
}

# Ring stage: four starved branches side by side (band 2, band 0, band 1 and
# the fast one). Rows from the top: pmos band switch, pmos starve, pmos
# inverter, nmos inverter, nmos starve, nmos band switch. The inverters sit
# together at the left edge, where the ring level's stubs come in, so that
# the in and out buses are short.
set stage_columns {band2 band0 band1 fast}
array set stage_devices {
    fast  {{} XM1 XM2 XM3 XM4 {}}
    band0 {XM5 XM6 XM7 XM8 XM9 XM10}
    band1 {XM11 XM12 XM13 XM14 XM15 XM16}
    band2 {XM17 XM18 XM19 XM20 XM21 XM22}
}

# a row needs one finger width to share its gate line
for {set row 0} {$row < 6} {incr row} {
    set row_width($row) {}
    foreach column $stage_columns {
        set device [lindex $stage_devices($column) $row]
        if {$device eq ""} continue
        set width [finger_width ring_stage $device]
        if {$row_width($row) ne "" && $row_width($row) != $width} {
            error "row $row of ring_stage mixes finger widths"
        }
        set row_width($row) $width
    }
}
set row_y(0) 0.0
set row_y(1) [expr {$row_y(0) - ($row_width(0) + 0.74) - 0.96}]
set row_y(2) [expr {$row_y(1) - ($row_width(1) + 0.74) - 0.96}]
set row_y(3) [expr {$row_y(2) - ($row_width(2) + 0.74) - 0.50 - ($row_width(3) + 0.74)}]
set row_y(4) [expr {$row_y(3) - 0.96 - ($row_width(4) + 0.74)}]
set row_y(5) [expr {$row_y(4) - 0.96 - ($row_width(5) + 0.74)}]

# columns as wide as their widest device
set x 0.0
foreach column $stage_columns {
    set column_x($column) $x
    set width 0.0
    foreach device $stage_devices($column) {
        if {$device ne ""} { set width [expr {max($width, [device_right ring_stage $device])}] }
    }
    set column_w($column) $width
    set x [expr {$x + $width + 1.0}]
}
set stage_total [expr {$x - 1.0}]
foreach column $stage_columns {
    lassign [lrange $stage_devices($column) 2 3] p n
    set inverter_w($column) [expr {max([device_right ring_stage $p], [device_right ring_stage $n])}]
}
set first [lindex $stage_columns 0]
set last [lindex $stage_columns end]

# inverters packed 1 um apart from the stage's left edge, each gap holding a tie
set x $column_x($first)
foreach column $stage_columns {
    set inverter_x($column) $x
    set x [expr {$x + $inverter_w($column) + 1.0}]
}

start ring_stage

# devices
foreach column $stage_columns {
    for {set row 0} {$row < 6} {incr row} {
        set device [lindex $stage_devices($column) $row]
        if {$device eq ""} continue
        set x [expr {$row == 2 || $row == 3 ? $inverter_x($column) : $column_x($column)}]
        place_mos ring_stage $device $x $row_y($row) [expr {$row == 0 || $row == 5}]
    }
}
absolute

# stack straps, drain bus to the next source bus
set routes 0
proc strap {x from to} {
    set bottom [expr {min($from, $to) - 0.15}]
    set top [expr {max($from, $to) + 0.15}]
    paint_rect metal2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
    paint_rect via1 [expr {$x - 0.10}] [expr {$to - 0.10}] [expr {$x + 0.10}] [expr {$to + 0.10}]
}
foreach column $stage_columns {
    set x [expr {$column_x($column) + 0.195}]
    set xi [expr {$inverter_x($column) + 0.195}]
    if {$column ne "fast"} {
        strap $x [expr {$row_y(0) - [snap [expr {$row_width(0) / 2.0}]]}] [expr {$row_y(1) + 0.51}]
        strap $x [expr {$row_y(5) + [snap [expr {$row_width(5) / 2.0}]]}] [expr {$row_y(4) - 0.51}]
    }
    set p_drain [expr {$row_y(1) - [snap [expr {$row_width(1) / 2.0}]]}]
    set n_drain [expr {$row_y(4) + [snap [expr {$row_width(4) / 2.0}]]}]
    lassign [lrange $stage_devices($column) 1 4] p_starve - - n_starve
    set p_right [expr {$column_x($column) + [device_right ring_stage $p_starve] - 0.195}]
    set n_right [expr {$column_x($column) + [device_right ring_stage $n_starve] - 0.195}]
    if {$xi >= $x && $xi <= min($p_right, $n_right)} {
        strap $xi $p_drain [expr {$row_y(2) + 0.51}]
        strap $xi $n_drain [expr {$row_y(3) - 0.51}]
        continue
    }

    # An inverter away from its starve devices is reached along metal2 below
    # the pmos drain bus and above the nmos one. The route of a column further
    # left runs nearer the drain bus, so that no route crosses another's strap.
    set p_route [expr {$p_drain - 0.9 - $routes * 0.7}]
    set n_route [expr {$n_drain + 0.6 + $routes * 0.51}]
    incr routes
    foreach drain [list $p_drain $n_drain] route [list $p_route $n_route] {
        set bottom [expr {min($drain, $route) - 0.15}]
        set top [expr {max($drain, $route) + 0.15}]
        paint_rect metal2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
        paint_rect metal2 [expr {min($x, $xi) - 0.15}] [expr {$route - 0.15}] [expr {max($x, $xi) + 0.15}] [expr {$route + 0.15}]
    }
    strap $xi $p_route [expr {$row_y(2) + 0.51}]
    strap $xi $n_route [expr {$row_y(3) - 0.51}]
}

# fast branch to the rails, through the empty switch rows
set x $column_x(fast)
paint_rect metal1 $x [expr {$row_y(1) + 0.36}] [expr {$x + 0.30}] [expr {$row_y(0) + 0.66}]
paint_rect metal1 $x [expr {$row_y(5) - 0.66}] [expr {$x + 0.30}] [expr {$row_y(4) - 0.36}]

# rails and their ties
paint_rect nsd 0 [expr {$row_y(0) + 0.33}] $stage_total [expr {$row_y(0) + 0.69}]
paint_rect nsc 0.07 [expr {$row_y(0) + 0.41}] [expr {$stage_total - 0.07}] [expr {$row_y(0) + 0.61}]
paint_rect psd 0 [expr {$row_y(5) - 0.69}] $stage_total [expr {$row_y(5) - 0.33}]
paint_rect psc 0.07 [expr {$row_y(5) - 0.61}] [expr {$stage_total - 0.07}] [expr {$row_y(5) - 0.41}]
paint_rect nwell -0.31 [expr {$row_y(2) - $row_width(2) - 0.31}] [expr {$stage_total + 0.31}] [expr {$row_y(0) + 1.0}]

# well and substrate ties beside every inverter, strapped in metal3 to the rails
set tie_centres {}
foreach column $stage_columns {
    set x [expr {$inverter_x($column) + $inverter_w($column) + 0.32}]
    set centre [expr {$x + 0.18}]
    lappend tie_centres $centre
    set top $row_y(2)
    paint_rect nsd $x [expr {$top - $row_width(2)}] [expr {$x + 0.36}] [expr {$top + 0.69}]
    paint_rect nsc [expr {$x + 0.08}] [expr {$top - $row_width(2) + 0.08}] [expr {$x + 0.28}] [expr {$top + 0.61}]
    paint_rect metal1 $x [expr {$top - $row_width(2) + 0.02}] [expr {$x + 0.36}] [expr {$top + 0.78}]
    via_stack $centre [expr {$top + 0.55}] 1 3
    paint_rect metal3 [expr {$centre - 0.15}] [expr {$top + 0.40}] [expr {$centre + 0.15}] [expr {$row_y(0) + 0.66}]
    via_stack $centre [expr {$row_y(0) + 0.51}] 1 3
    set bottom $row_y(3)
    paint_rect psd $x [expr {$bottom - 0.69}] [expr {$x + 0.36}] [expr {$bottom + $row_width(3)}]
    paint_rect psc [expr {$x + 0.08}] [expr {$bottom - 0.61}] [expr {$x + 0.28}] [expr {$bottom + $row_width(3) - 0.08}]
    paint_rect metal1 $x [expr {$bottom - 0.78}] [expr {$x + 0.36}] [expr {$bottom + $row_width(3) - 0.02}]
    via_stack $centre [expr {$bottom - 0.55}] 1 3 1
    paint_rect metal3 [expr {$centre - 0.15}] [expr {$row_y(5) - 0.66}] [expr {$centre + 0.15}] [expr {$bottom - 0.40}]
    via_stack $centre [expr {$row_y(5) - 0.51}] 1 3
}
label_rect vdd metal1 0 [expr {$row_y(0) + 0.36}] $stage_total [expr {$row_y(0) + 0.66}]
label_rect vss metal1 0 [expr {$row_y(5) - 0.66}] $stage_total [expr {$row_y(5) - 0.36}]

# bias gate lines across every column
set starve_end [expr {$column_x($last) + [bar_end ring_stage [lindex $stage_devices($last) 1]]}]
set stage_vp_y [expr {$row_y(1) - $row_width(1) - 0.59}]
set stage_vn_y [expr {$row_y(4) + $row_width(4) + 0.59}]
label_rect vp metal1 0.255 [expr {$stage_vp_y - 0.13}] $starve_end [expr {$stage_vp_y + 0.13}]
label_rect vn metal1 0.255 [expr {$stage_vn_y - 0.13}] $starve_end [expr {$stage_vn_y + 0.13}]

# in and out buses over the inverters only
set x0 $inverter_x($first)
set inverter_end [expr {$inverter_x($last) + [bar_end ring_stage [lindex $stage_devices($last) 2]]}]
set inverter_right [expr {$inverter_x($last) + $inverter_w($last)}]
set p_bar [expr {$row_y(2) - $row_width(2) - 0.59}]
set n_bar [expr {$row_y(3) + $row_width(3) + 0.59}]
paint_rect metal1 [expr {$x0 + 0.255}] [expr {$p_bar - 0.13}] $inverter_end [expr {$p_bar + 0.13}]
paint_rect metal1 [expr {$x0 + 0.255}] [expr {$n_bar - 0.13}] $inverter_end [expr {$n_bar + 0.13}]
set p_drain [expr {$row_y(2) - [snap [expr {$row_width(2) / 2.0}]]}]
set n_drain [expr {$row_y(3) + [snap [expr {$row_width(3) / 2.0}]]}]
paint_rect metal2 [expr {$x0 + 0.045}] [expr {$p_drain - 0.15}] [expr {$inverter_right - 0.045}] [expr {$p_drain + 0.15}]
paint_rect metal2 [expr {$x0 + 0.045}] [expr {$n_drain - 0.15}] [expr {$inverter_right - 0.045}] [expr {$n_drain + 0.15}]
label_rect in metal1 [expr {$x0 + 0.26}] [expr {$n_bar - 0.13}] [expr {$x0 + 0.52}] [expr {$p_bar + 0.13}]
label_rect out metal2 [expr {$x0 + 0.90}] [expr {$n_drain - 0.15}] [expr {$x0 + 1.20}] [expr {$p_drain + 0.15}]
set stage_in_x [expr {$x0 + 0.39}]
set stage_in_y [snap [expr {($p_bar + $n_bar) / 2.0}]]
set stage_out_x [expr {$x0 + 1.05}]
set stage_out_y $p_drain

# first place on a band line's bar for the ring level's via stack, clear of
# the switch strap, the tie straps and the other band line's via
proc gate_via {from to others} {
    global tie_centres
    for {set x $from} {$x <= $to} {set x [expr {$x + 0.05}]} {
        set clear 1
        foreach centre $tie_centres { if {abs($x - $centre) < 0.51} { set clear 0 } }
        foreach other $others { if {abs($x - $other) < 0.41} { set clear 0 } }
        if {$clear} { return [snap $x] }
    }
    error "no place for a band line's via between $from and $to"
}

# band gates
foreach band {0 1 2} {
    set column band$band
    set x $column_x($column)
    lassign $stage_devices($column) switch_p - - - - switch_n
    set y [expr {$row_y(5) + $row_width(5) + 0.59}]
    set end [expr {$x + [bar_end ring_stage $switch_n]}]
    label_rect band$band metal1 [expr {$x + 0.255}] [expr {$y - 0.13}] $end [expr {$y + 0.13}]
    set band_x [gate_via [expr {$x + 0.705}] [expr {$end - 0.15}] {}]
    set stage_gate(band$band) [list $band_x $y]
    set y [expr {$row_y(0) - $row_width(0) - 0.59}]
    set end [expr {$x + [bar_end ring_stage $switch_p]}]
    label_rect bandb$band metal1 [expr {$x + 0.255}] [expr {$y - 0.13}] $end [expr {$y + 0.13}]
    set stage_gate(bandb$band) [list [gate_via [expr {$x + 0.705}] [expr {$end - 0.15}] [list $band_x]] $y]
}
set stage_top [expr {$row_y(0) + 1.0}]
set stage_bottom [expr {$row_y(5) - 0.69}]
set stage_vdd_y [expr {$row_y(0) + 0.51}]
set stage_vss_y [expr {$row_y(5) - 0.51}]
finish ring_stage

# Ring: the stages in one column in the order 0 4 1 3 2, so that no node
# spans more than two stage pitches. Every node is an out stub and an in
# stub in metal3 across the whole channel and a metal4 track of one length
# between vss shields. Each tap buffer sits at the channel's far side on its
# own stage's out stub, with the divider and output loads beyond it.
start ring
set order {0 4 1 3 2}
set stage_pitch [expr {$stage_top - $stage_bottom + 0.8}]
foreach stage {0 1 2 3 4} {
    set stage_y($stage) [expr {-[lsearch $order $stage] * $stage_pitch}]
    box 0 $stage_y($stage) 0 $stage_y($stage)
    getcell ring_stage child 0 0 parent 0 $stage_y($stage)
    identify xstage$stage
}
set column_top $stage_top
set column_bottom [expr {-4 * $stage_pitch + $stage_bottom}]
set column_middle [expr {($column_top + $column_bottom) / 2.0}]

# channel lines from the stage outwards: shield, node, shield, ...
set line_pitch 2.5
set channel_right -1.5
for {set line 0} {$line <= 10} {incr line} {
    set line_x($line) [expr {$channel_right - 0.15 - $line * $line_pitch}]
}
set tap_x $line_x(9)

# node ends, and the longest span that every track is drawn to
set span 0.0
foreach node {0 1 2 3 4} {
    set next [expr {($node + 1) % 5}]
    set out_y($node) [expr {$stage_y($node) + $stage_out_y}]
    set in_y($node) [expr {$stage_y($next) + $stage_in_y}]
    set span [expr {max($span, abs($out_y($node) - $in_y($node)))}]
}
set track_top $column_bottom
foreach node {0 1 2 3 4} {
    set x $line_x([expr {2 * $node + 1}])
    via_stack $stage_out_x $out_y($node) 2 3
    via_stack $stage_in_x $in_y($node) 1 3
    foreach y [list $out_y($node) $in_y($node)] {
        absolute
        paint_rect metal3 [expr {$tap_x - 0.15}] [expr {$y - 0.15}] [expr {$stage_out_x + 0.15}] [expr {$y + 0.15}]
        via_stack $x $y 3 5
    }

    # a short node runs on towards the middle of the column, to the same length
    set top [expr {max($out_y($node), $in_y($node))}]
    set bottom [expr {min($out_y($node), $in_y($node))}]
    set extra [expr {$span - ($top - $bottom)}]
    if {($top + $bottom) / 2.0 > $column_middle} {
        set bottom [expr {$bottom - $extra}]
    } else {
        set top [expr {$top + $extra}]
    }
    paint_rect metal5 [expr {$x - 0.15}] [expr {$bottom - 0.15}] [expr {$x + 0.15}] [expr {$top + 0.15}]
    set track_top [expr {max($track_top, $top + 0.15)}]
}

# tap rows: buffer, divider load slot, output load slot, all mirrored so
# that their inputs face the channel
set origin [expr {$tap_x + $small_in_x}]
foreach cell $small_cells {
    set slot_x($cell) $origin
    set origin [expr {$origin - $small_width($cell) - 1.5}]
}
set tap_row_left [expr {$origin + 1.5}]
if {$slot_x(tap_buf) - $tap_metal5_left > $line_x(10) - 0.15 - 0.21} {
    error "tap_buf's metal5 reaches the channel's outer shield"
}
set loads {0 {out} 1 {div out} 2 {div} 3 {div out} 4 {div out}}
foreach node {0 1 2 3 4} {
    set y $out_y($node)
    set cell_y [expr {$y - $small_in_y}]
    foreach cell $small_cells name [list xtap$node xdummydiv$node xdummyout$node] kind {buf div out} {
        if {$kind ne "buf" && [lsearch [dict get $loads $node] $kind] < 0} continue
        set origin $slot_x($cell)
        box $origin $cell_y $origin $cell_y
        getcell $cell h child 0 0 parent $origin $cell_y
        identify $name

        # the buffer meets its out stub in metal3, a load its tap on metal1
        if {$kind ne "buf"} { via_stack [expr {$origin - $small_in_x}] $y 1 3 }
    }
    set tap_out_x [expr {$tap_x + $small_in_x - $small_out_x(tap_buf)}]
    via_stack $tap_out_x $y 2 3
    set tap_row_vdd($node) [expr {$cell_y + $small_row_p + 0.51}]
    set tap_row_vss($node) [expr {$cell_y - 0.51}]
}

# supply and bias trunks in metal2, left of the tap rows and right of the stages
set vss_left_x [expr {$tap_row_left - 1.5}]
set vdd_left_x [expr {$vss_left_x - 1.5}]
set vp_x [expr {$stage_total + 1.5}]
set vn_x [expr {$stage_total + 2.5}]
set vdd_right_x [expr {$stage_total + 3.5}]
set vss_right_x [expr {$stage_total + 4.5}]
set mim_size 30.0
set mim_left [expr {$vss_right_x + 2.0}]
set left_edge [expr {$vdd_left_x - 0.2}]
set right_edge [expr {$mim_left + $mim_size + 1.2}]
set vdd_bar [expr {$column_top + 1.2}]
set vss_bar [expr {$column_bottom - 1.2}]
set ptap_gap 1.5
set ptap_top [expr {$vdd_bar + 0.2 + $ptap_gap + 0.28}]
set ptap_bottom [expr {$vss_bar - 0.2 - $ptap_gap - 0.28}]
set ptap_left [expr {$left_edge - $ptap_gap - 0.28}]
set ptap_right [expr {$right_edge + $ptap_gap + 0.28}]
set ntap_top [expr {$ptap_top + 2.5}]
set ntap_bottom [expr {$ptap_bottom - 2.5}]
set ntap_left [expr {$ptap_left - 2.5}]
set ntap_right [expr {$ptap_right + 2.5}]
set block_top [expr {$ntap_top + 1.5}]
set block_left [expr {$ntap_left - 1.5}]

absolute
foreach node {0 1 2 3 4} {
    paint_rect metal1 [expr {$vdd_left_x - 0.2}] [expr {$tap_row_vdd($node) - 0.15}] [expr {$tap_x + $small_in_x}] [expr {$tap_row_vdd($node) + 0.15}]
    paint_rect metal1 [expr {$vss_left_x - 0.2}] [expr {$tap_row_vss($node) - 0.15}] [expr {$tap_x + $small_in_x}] [expr {$tap_row_vss($node) + 0.15}]
    via_stack $vdd_left_x $tap_row_vdd($node) 1 2
    via_stack $vss_left_x $tap_row_vss($node) 1 2
}
foreach stage {0 1 2 3 4} {
    set y $stage_y($stage)
    foreach {line_y line_end trunk_x} [list $stage_vp_y $starve_end $vp_x $stage_vn_y $starve_end $vn_x \
                                          $stage_vdd_y $stage_total $vdd_right_x $stage_vss_y $stage_total $vss_right_x] {
        paint_rect metal1 [expr {$line_end - 0.1}] [expr {$y + $line_y - 0.13}] [expr {$trunk_x + 0.2}] [expr {$y + $line_y + 0.13}]
        via_stack $trunk_x [expr {$y + $line_y}] 1 2
    }
}
set lowest [expr {$stage_y(2)}]
set highest [expr {$stage_y(0)}]
paint_rect metal2 [expr {$vdd_left_x - 0.2}] [expr {$tap_row_vdd(2) - 0.25}] [expr {$vdd_left_x + 0.2}] $ntap_top
paint_rect metal2 [expr {$vss_left_x - 0.2}] $ptap_bottom [expr {$vss_left_x + 0.2}] [expr {$tap_row_vss(0) + 0.25}]
paint_rect metal2 [expr {$vp_x - 0.2}] [expr {$lowest + $stage_vp_y - 0.25}] [expr {$vp_x + 0.2}] $block_top
paint_rect metal2 [expr {$vn_x - 0.2}] [expr {$lowest + $stage_vn_y - 0.25}] [expr {$vn_x + 0.2}] $block_top
paint_rect metal2 [expr {$vdd_right_x - 0.2}] [expr {$lowest + $stage_vdd_y - 0.25}] [expr {$vdd_right_x + 0.2}] $ntap_top
paint_rect metal2 [expr {$vss_right_x - 0.2}] $ptap_bottom [expr {$vss_right_x + 0.2}] [expr {$highest + $stage_vss_y + 0.25}]

# supply bars in metal3, the shields ending on the vss bar
paint_rect metal3 $left_edge [expr {$vdd_bar - 0.2}] $right_edge [expr {$vdd_bar + 0.2}]
paint_rect metal3 $left_edge [expr {$vss_bar - 0.2}] $right_edge [expr {$vss_bar + 0.2}]
foreach x [list $vdd_left_x $vdd_right_x] { via_stack $x $vdd_bar 2 3 }
foreach x [list $vss_left_x $vss_right_x] { via_stack $x $vss_bar 2 3 }
foreach line {0 2 4 6 8 10} {
    set x $line_x($line)
    paint_rect metal5 [expr {$x - 0.15}] [expr {$vss_bar - 0.2}] [expr {$x + 0.15}] $track_top
    via_stack $x $vss_bar 3 5
}

# MIM decoupling, vp to vdd and vn to vss, each plate reached from its trunk
proc draw_mim {left bottom size bottom_x top_x} {
    absolute
    set right [expr {$left + $size + 1.2}]
    set top [expr {$bottom + $size + 1.2}]
    paint_rect metal5 $left $bottom $right $top
    paint_rect mimcap [expr {$left + 0.6}] [expr {$bottom + 0.6}] [expr {$right - 0.6}] [expr {$top - 0.6}]
    paint_rect mimcc [expr {$left + 0.8}] [expr {$bottom + 0.8}] [expr {$right - 0.8}] [expr {$top - 0.8}]
    paint_rect metal5 [expr {$bottom_x - 0.3}] [expr {$bottom + 0.6}] $left [expr {$bottom + 1.4}]
    via_stack $bottom_x [expr {$bottom + 1.0}] 2 5
    set y [expr {$top - 2.0}]
    paint_rect metal6 [expr {$top_x - 0.82}] [expr {$y - 0.82}] [expr {$left + 2.0}] [expr {$y + 0.82}]
    paint_rect metal5 [expr {$top_x - 0.31}] [expr {$y - 0.31}] [expr {$top_x + 0.31}] [expr {$y + 0.31}]
    paint_rect via5 [expr {$top_x - 0.31}] [expr {$y - 0.31}] [expr {$top_x + 0.31}] [expr {$y + 0.31}]
    via_stack $top_x $y 2 5
}
set mim_pitch [expr {$mim_size + 1.2 + 2.0}]
foreach slot {0 1 2 3} net {vp vp vn vn} {
    set bottom [expr {$column_top - ($slot + 1) * $mim_pitch + 2.0}]
    if {$net eq "vp"} {
        draw_mim $mim_left $bottom $mim_size $vdd_right_x $vp_x
    } else {
        draw_mim $mim_left $bottom $mim_size $vss_right_x $vn_x
    }
}

# band lines in metal4 over the stages
foreach gate {band2 band1 band0 bandb2 bandb1 bandb0} {
    lassign $stage_gate($gate) x gate_y
    foreach stage {0 1 2 3 4} { via_stack $x [expr {$stage_y($stage) + $gate_y}] 1 4 }
    paint_rect metal4 [expr {$x - 0.1}] [expr {$lowest + $gate_y - 0.25}] [expr {$x + 0.1}] $block_top
}

# substrate ring inside, n-well ring outside, each on its own supply
proc tie_ring {left bottom right top diff contact} {
    foreach {x1 y1 x2 y2} [list $left $bottom $right [expr {$bottom + 0.56}] \
                               $left [expr {$top - 0.56}] $right $top \
                               $left $bottom [expr {$left + 0.56}] $top \
                               [expr {$right - 0.56}] $bottom $right $top] {
        paint_rect $diff $x1 $y1 $x2 $y2
        paint_rect metal1 [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
        paint_rect $contact [expr {$x1 + 0.18}] [expr {$y1 + 0.18}] [expr {$x2 - 0.18}] [expr {$y2 - 0.18}]
    }
}
tie_ring $ptap_left $ptap_bottom $ptap_right $ptap_top psd psc
tie_ring $ntap_left $ntap_bottom $ntap_right $ntap_top nsd nsc
foreach {x1 y1 x2 y2} [list $ntap_left $ntap_bottom $ntap_right [expr {$ntap_bottom + 0.56}] \
                           $ntap_left [expr {$ntap_top - 0.56}] $ntap_right $ntap_top \
                           $ntap_left $ntap_bottom [expr {$ntap_left + 0.56}] $ntap_top \
                           [expr {$ntap_right - 0.56}] $ntap_bottom $ntap_right $ntap_top] {
    paint_rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
}
foreach x [list $vss_left_x $vss_right_x] { via_stack $x [expr {$ptap_bottom + 0.28}] 1 2 }
foreach x [list $vdd_left_x $vdd_right_x] { via_stack $x [expr {$ntap_top - 0.28}] 1 2 }

# ports, in the schematic's order
label_rect vn metal2 [expr {$vn_x - 0.2}] [expr {$block_top - 0.6}] [expr {$vn_x + 0.2}] $block_top
label_rect vp metal2 [expr {$vp_x - 0.2}] [expr {$block_top - 0.6}] [expr {$vp_x + 0.2}] $block_top
foreach gate {band2 band1 band0 bandb2 bandb1 bandb0} {
    set x [lindex $stage_gate($gate) 0]
    label_rect $gate metal4 [expr {$x - 0.1}] [expr {$block_top - 0.6}] [expr {$x + 0.1}] $block_top
}
foreach node {0 1 2 3 4} {
    set y $out_y($node)
    absolute
    paint_rect metal3 $block_left [expr {$y - 0.15}] [expr {$tap_x + $small_in_x - $small_out_x(tap_buf) + 0.15}] [expr {$y + 0.15}]
    label_rect tap$node metal3 $block_left [expr {$y - 0.15}] [expr {$block_left + 0.6}] [expr {$y + 0.15}]
}
label_rect vdd metal3 [expr {$right_edge - 0.6}] [expr {$vdd_bar - 0.2}] $right_edge [expr {$vdd_bar + 0.2}]
label_rect vss metal3 [expr {$right_edge - 0.6}] [expr {$vss_bar - 0.2}] $right_edge [expr {$vss_bar + 0.2}]
finish ring

quit -noprompt
