# SETUP
set out_dir build/layout
file mkdir $out_dir
drc off

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Horizontal and vertical wires by their centre line
proc hwire {layer y x1 x2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Tie strip: metal, diffusion, then the contact area inset by the diffusion's surround
proc tie {diffusion contact x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc ring {diffusion contact x1 y1 x2 y2 {width 0.5}} {
    tie $diffusion $contact $x1 $y1 $x2 [expr {$y1 + $width}]
    tie $diffusion $contact $x1 [expr {$y2 - $width}] $x2 $y2
    tie $diffusion $contact $x1 $y1 [expr {$x1 + $width}] $y2
    tie $diffusion $contact [expr {$x2 - $width}] $y1 $x2 $y2
}

# One kit device from Magic's sg13g2 generator, its origin placed at x y.
# Cells are made once for each set of parameters and reused.
proc device {name kind parameters x y {orient 0}} {
    global device_cells
    set key [list $kind {*}$parameters]
    if {![info exists device_cells($key)]} {
        set device_cells($key) [magic::gencell_makecell sg13g2::$kind {*}$parameters]
    }
    getcell $device_cells($key) $orient child 0 0 parent $x $y
    identify $name
}

# A MOS device with its gate contact on top (below when flipped) and Metal1 only
proc mos {name kind w l x y {orient 0}} {
    device $name $kind [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0] $x $y $orient
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Draws cell into the build folder, flattened so that implants and cuts are made once
proc finish {cell} {
    global out_dir
    load ${cell}_drawn
    select top cell
    flatten $cell
    load $cell
    gds write $out_dir/$cell.gds
}

# TRIM DAC
# Unit PMOS 1 um by 2 um. Its strips (left D, right S) span -0.525 to 0.335 about the origin,
# the gate contact 0.545 to 0.705; flipped rows mirror these about the origin.
proc trim_dac {} {
    load trim_dac_drawn -silent
    box values 0 0 0 0

    # unit array: bit of each unit by row (bottom up) and column, D a dummy
    set array {
        {3 2 2 3}
        {3 0 1 3}
        {3 1 D 3}
        {3 2 2 3}
    }
    set pitch 3.4
    set x0 3.4
    set rows {5.6 7.6 10.85 12.7 15.95 17.95}
    set flipped {1 1 0 1 0 0}
    set x_left [expr {$x0 - 0.98}]
    set x_right [expr {$x0 + 5 * $pitch + 0.98}]

    # channel tracks: bottom row's source track, drain tracks, top row's source track
    set channel_a [expr {[lindex $rows 1] + 0.375}]
    set channel_b [expr {[lindex $rows 3] + 0.375}]
    set slot_a {p2 1 p3 2 p0 3 p1 4}
    set slot_b {p1 1 p2 2 p3 3}

    # p verticals right of the array, switch and inverter columns
    set x_p {p0 22.35 p1 22.9 p2 23.45 p3 24.0}
    set x_bit {25.5 28.5 31.5 34.5}
    set widths {1 1 2 4}
    set y_nmos 1.5
    set y_pmos 5.5
    set y_gate 7.0
    set line_base [expr {$y_gate + 4.6}]
    set line_slot {vss 0 iout 1 p0 2 p1 3 p2 4 p3 5}
    set x_vss 36.45
    set x_vpd 1.55

    # WELL AND TIES
    rect nwell 0 3.5 37.8 20.1
    ring nsd nsc 0.3 3.8 37.5 19.8
    ring psd psc 23.9 0 36.7 3.1

    # UNIT ARRAY
    for {set row 0} {$row < 6} {incr row} {
        set y [lindex $rows $row]
        set orient [expr {[lindex $flipped $row] ? "v" : "0"}]
        for {set col 0} {$col < 6} {incr col} {
            mos xu_${row}_$col sg13_lv_pmos 1 2 [expr {$x0 + $col * $pitch}] $y $orient
        }
    }

    # gate lines: outer dummy rows to vdd at the ring, inner rows to vpd
    set y0 [lindex $rows 0]
    set y5 [lindex $rows 5]
    hwire m1 [expr {$y0 - 0.625}] $x_left $x_right 0.16
    hwire m1 [expr {$y5 + 0.625}] $x_left $x_right 0.16
    for {set col 0} {$col < 6} {incr col} {
        set x [expr {$x0 + $col * $pitch}]
        vwire m1 $x 4.3 [expr {$y0 - 0.545}]
        vwire m1 $x [expr {$y5 + 0.545}] 19.3
    }
    # A dummy's gate joins its own strip, since the LVS drops only dummies shorted to one net
    set y1 [lindex $rows 1]
    set y2 [lindex $rows 2]
    set y3 [lindex $rows 3]
    set y4 [lindex $rows 4]
    set x1 [expr {$x0 + $pitch}]
    set x4 [expr {$x0 + 4 * $pitch}]
    for {set row 1} {$row <= 4} {incr row} {
        set y [lindex $rows $row]
        set gate [expr {[lindex $flipped $row] ? $y - 0.625 : $y + 0.625}]
        set to_strip [expr {[lindex $flipped $row] ? $y - 0.3 : $y + 0.3}]
        for {set col 0} {$col < 6} {incr col} {
            set x [expr {$x0 + $col * $pitch}]
            if {$col == 0} {
                rect m1 [expr {$x - 1.32}] [expr {min($gate, $to_strip) - 0.08}] [expr {$x - 0.9}] [expr {max($gate, $to_strip) + 0.08}]
            } elseif {$col == 5 || ($row == 3 && [lindex $array 2 [expr {$col - 1}]] eq "D")} {
                rect m1 [expr {$x + 0.9}] [expr {min($gate, $to_strip) - 0.08}] [expr {$x + 1.32}] [expr {max($gate, $to_strip) + 0.08}]
            } else {
                hwire m1 $gate [expr {$x - 0.98}] [expr {$x + 0.98}] 0.16
                if {$col < 4 && !($row == 3 && [lindex $array 2 $col] eq "D")} {
                    hwire m1 $gate [expr {$x + 0.98}] [expr {$x + $pitch - 0.98}] 0.16
                }
            }
        }
    }

    # vpd: a Metal1 bus left of the array, stubs on Metal2 over the dummy column
    rect m1 [expr {$x1 - 0.15}] [expr {$y1 - 0.85}] [expr {$x1 + 0.15}] [expr {$y1 - 0.545}]
    rect m1 [expr {$x1 - 0.15}] [expr {$y4 + 0.545}] [expr {$x1 + 0.15}] [expr {$y4 + 0.85}]
    rect m1 [expr {$x1 - 0.15}] [expr {$y2 + 0.545}] [expr {$x1 + 0.15}] [expr {$y3 - 0.545}]
    rect m1 [expr {$x4 - 0.15}] [expr {$y2 + 0.545}] [expr {$x4 + 0.15}] [expr {$y3 - 0.545}]
    foreach stub [list [expr {$y1 - 0.7}] [expr {($y2 + $y3) / 2.0}] [expr {$y4 + 0.7}]] {
        hwire m2 $stub [expr {$x_vpd - 0.15}] [expr {$x1 + 0.15}] 0.3
        via1 $x_vpd $stub
        via1 $x1 $stub
    }
    vwire m1 $x_vpd [expr {$y1 - 0.85}] [expr {$y4 + 0.85}]

    # dummy rows: every strip to a vdd track over the row
    foreach {y centre} [list $y0 [expr {$y0 + 0.095}] $y5 [expr {$y5 - 0.095}]] {
        hwire m2 $centre 0.4 [expr {$x_right + 0.5}]
        via1 0.55 $centre
        for {set col 0} {$col < 6} {incr col} {
            set x [expr {$x0 + $col * $pitch}]
            via1 [expr {$x - 1.19}] $centre
            via1 [expr {$x + 1.19}] $centre
        }
    }

    # channels: the lower row of each pair reaches up, the upper row down
    foreach {base lower upper slots} [list $channel_a 0 1 $slot_a $channel_b 2 3 $slot_b] {
        set track_low $base
        set track_high [expr {$base + 2.5}]
        foreach track [list $track_low $track_high] {
            hwire m2 $track 0.4 [expr {$x0 + 5 * $pitch + 1.34}]
            via1 0.55 $track
        }
        foreach {net slot} $slots {
            set track [expr {$base + 0.5 * $slot}]
            set x_end [dict get $x_p $net]
            hwire m2 $track [expr {$x0 + $pitch - 1.34}] [expr {$x_end + 0.15}]
            via1 $x_end $track
        }
        foreach {array_row strip_row} [list $lower [expr {$lower + 1}] $upper [expr {$upper + 1}]] {
            set y [lindex $rows $strip_row]
            set up [expr {$array_row == $lower}]
            set source_track [expr {$up ? $track_low : $track_high}]
            for {set col 0} {$col < 6} {incr col} {
                set x [expr {$x0 + $col * $pitch}]
                set bit D
                if {$col >= 1 && $col <= 4} {
                    set bit [lindex $array $array_row [expr {$col - 1}]]
                }
                via1 [expr {$x + 1.19}] $source_track
                if {$bit eq "D"} {
                    via1 [expr {$x - 1.19}] $source_track
                    continue
                }
                set track [expr {$base + 0.5 * [dict get $slots p$bit]}]
                if {$up} {
                    vwire m1 [expr {$x - 1.19}] [expr {$y + 0.4}] [expr {$track + 0.15}] 0.26
                } else {
                    vwire m1 [expr {$x - 1.19}] [expr {$track - 0.15}] [expr {$y - 0.4}] 0.26
                }
                via1 [expr {$x - 1.19}] $track
            }
        }
    }

    # p verticals: channel tracks to the switch lines
    foreach {net x} $x_p {
        set ys [list [expr {$line_base + 0.5 * [dict get $line_slot $net]}]]
        if {[dict exists $slot_a $net]} {lappend ys [expr {$channel_a + 0.5 * [dict get $slot_a $net]}]}
        if {[dict exists $slot_b $net]} {lappend ys [expr {$channel_b + 0.5 * [dict get $slot_b $net]}]}
        set ys [lsort -real $ys]
        vwire m1 $x [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}]
    }

    # SWITCHES AND INVERTERS
    hwire m2 [expr {$line_base + 0.5 * [dict get $line_slot vss]}] \
        [expr {[lindex $x_bit 0] - 1.0}] [expr {$x_vss + 0.15}]
    hwire m2 [expr {$line_base + 0.5 * [dict get $line_slot iout]}] \
        [expr {[lindex $x_bit 0] + 0.6}] 38.2
    vwire m2 $x_vss 2.7 [expr {$line_base + 0.15}]
    via1 $x_vss 2.85

    for {set bit 0} {$bit < 4} {incr bit} {
        set x [lindex $x_bit $bit]
        set w [lindex $widths $bit]
        set x_off [expr {$x - 0.45}]
        set x_on [expr {$x + 0.75}]
        set y_switch [expr {$y_gate + $w / 2.0 + 0.205}]
        set strip_bottom [expr {$y_gate + 0.37}]

        # off switch dumps to vss, on switch steers to iout; both flipped, gate contacts at y_gate
        mos xoff$bit sg13_lv_pmos $w 0.13 $x_off $y_switch v
        mos xon$bit sg13_lv_pmos $w 0.13 $x_on $y_switch v
        set p_line [expr {$line_base + 0.5 * [dict get $line_slot p$bit]}]
        set vss_line [expr {$line_base + 0.5 * [dict get $line_slot vss]}]
        set iout_line [expr {$line_base + 0.5 * [dict get $line_slot iout]}]
        foreach {strip_x line} [list [expr {$x_off - 0.255}] $vss_line [expr {$x_off + 0.255}] $p_line \
                [expr {$x_on - 0.255}] $p_line [expr {$x_on + 0.255}] $iout_line] {
            vwire m1 $strip_x $strip_bottom [expr {$line + 0.15}] 0.26
            via1 $strip_x $line
        }
        hwire m2 $p_line [expr {[dict get $x_p p$bit] - 0.15}] [expr {$x_on - 0.1}]
        via1 [dict get $x_p p$bit] $p_line

        # switch gate pads, reached from the inverter below on Metal2
        rect m1 [expr {$x_off - 0.15}] [expr {$y_gate - 0.35}] [expr {$x_off + 0.15}] [expr {$y_gate + 0.16}]
        via1 $x_off [expr {$y_gate - 0.2}]
        rect m1 [expr {$x + 0.105}] [expr {$y_gate - 0.35}] [expr {$x_on + 0.15}] [expr {$y_gate + 0.16}]
        via1 [expr {$x + 0.255}] [expr {$y_gate - 0.2}]

        # inverter: PMOS in the well, NMOS in the substrate ring, sources to the rings
        mos xinvp$bit sg13_lv_pmos 1 0.13 $x $y_pmos
        mos xinvn$bit sg13_lv_nmos 0.5 0.13 $x $y_nmos
        vwire m1 [expr {$x - 0.255}] 4.3 [expr {$y_pmos - 0.4}] 0.26
        vwire m1 [expr {$x - 0.255}] 0.5 [expr {$y_nmos - 0.2}] 0.26
        rect m1 [expr {$x - 0.6}] [expr {$y_pmos + 0.545}] [expr {$x + 0.13}] [expr {$y_pmos + 0.85}]
        rect m1 [expr {$x - 0.6}] [expr {$y_nmos + 0.295}] [expr {$x + 0.13}] [expr {$y_nmos + 0.6}]
        via1 [expr {$x - 0.45}] [expr {$y_pmos + 0.7}]
        via1 [expr {$x - 0.45}] [expr {$y_nmos + 0.45}]
        via1 [expr {$x + 0.255}] [expr {$y_pmos - 0.095}]
        via1 [expr {$x + 0.255}] [expr {$y_nmos - 0.095}]

        # trim input and its complement on Metal2, the trim pin on Metal3 at the lower edge
        vwire m2 [expr {$x - 0.45}] [expr {$y_nmos + 0.3}] [expr {$y_gate - 0.05}]
        vwire m2 [expr {$x + 0.255}] [expr {$y_nmos - 0.245}] [expr {$y_gate - 0.05}]
        via2 [expr {$x - 0.45}] [expr {$y_nmos + 0.9}]
        vwire m3 [expr {$x - 0.45}] 0 [expr {$y_nmos + 1.05}]
        pin trim$bit m3 [expr {$x - 0.6}] 0 [expr {$x - 0.3}] 0.3
    }

    # PINS
    pin vdd m1 0.3 3.8 0.8 4.3
    pin vss m1 23.9 0 24.4 0.5
    pin vpd m1 [expr {$x_vpd - 0.15}] 10.0 [expr {$x_vpd + 0.15}] 10.3
    pin iout m2 37.9 [expr {$line_base + 0.37}] 38.2 [expr {$line_base + 0.63}]

    finish trim_dac
}

# COMMON CENTROID
# Places two groups and spare dummies point-symmetrically on the smallest grid that allows it,
# group 1 nearest the centre and the spares at the corners. Returns rows, columns and the
# kind (1, 2 or D) of each place, bottom row first.
proc centroid_grid {count1 count2} {
    set total [expr {$count1 + $count2}]
    set best {}
    for {set cols 1} {$cols <= $total} {incr cols} {
        set least [expr {($total + $cols - 1) / $cols}]
        foreach rows [list $least [expr {$least + 1}]] {
            set spare [expr {$rows * $cols - $total}]
            set centre [expr {($rows % 2) && ($cols % 2)}]
            if {$count1 % 2 + $count2 % 2 + $spare % 2 != $centre} continue
            if {$cols > 2 * $rows || $rows > 2 * $cols} continue
            set score [expr {$rows * $cols * 1000 + 2 * abs($rows - $cols) + ($rows > $cols)}]
            if {$best eq {} || $score < [lindex $best 0]} {
                set best [list $score $rows $cols]
            }
        }
    }
    if {$best eq {}} {
        error "no common-centroid grid for $count1 and $count2 units"
    }
    lassign $best score rows cols
    set area [expr {$rows * $cols}]
    set spare [expr {$area - $total}]

    # places in symmetric slots, nearest the centre first
    set places {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set distance [expr {(2 * $row - $rows + 1) ** 2 + (2 * $col - $cols + 1) ** 2}]
            lappend places [list $distance $row $col]
        }
    }
    set slots {}
    array set taken {}
    foreach place [lsort -integer -index 0 $places] {
        lassign $place distance row col
        if {[info exists taken($row,$col)]} continue
        set mirror [list [expr {$rows - 1 - $row}] [expr {$cols - 1 - $col}]]
        set taken($row,$col) 1
        set taken([join $mirror ,]) 1
        if {$mirror eq [list $row $col]} {
            lappend slots [list [list $row $col]]
        } else {
            lappend slots [list [list $row $col] $mirror]
        }
    }

    foreach slot $slots {set kind([lindex $slot 0]) 2}
    set left1 $count1
    foreach slot $slots {
        if {[llength $slot] <= $left1 && ([llength $slot] == 2 || $count1 % 2)} {
            foreach place $slot {set kind($place) 1}
            incr left1 -[llength $slot]
        }
    }
    set left_spare $spare
    foreach slot [lreverse $slots] {
        if {$kind([lindex $slot 0]) == 1} continue
        if {[llength $slot] <= $left_spare && ([llength $slot] == 2 || $spare % 2)} {
            foreach place $slot {set kind($place) D}
            incr left_spare -[llength $slot]
        }
    }
    foreach slot $slots {
        foreach place $slot {
            if {![info exists kind($place)]} {set kind($place) $kind([lindex $slot 0])}
        }
    }
    if {$left1 || $left_spare} {
        error "no common-centroid grid for $count1 and $count2 units"
    }
    set grid {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set col 0} {$col < $cols} {incr col} {lappend line $kind([list $row $col])}
        lappend grid $line
    }
    return [list $rows $cols $grid]
}

# SUPPRESSION DIVIDER
# Top plates (TopMetal1) are all node a. Cf2's bottom plates (Metal5) join each other and leave
# for x on Metal4 to the left, Cf1's leave for y on Metal4 downwards. Dummies ring the array with
# both plates on a, tied through TopVia1 on a tab outside the ring.
proc suppression_divider {} {
    set cf1_units 2
    set cf2_units 40

    set pitch 11.0
    set plate 5.05
    load suppression_divider_drawn -silent
    box values 0 0 0 0

    lassign [centroid_grid $cf1_units $cf2_units] rows cols grid
    set total_rows [expr {$rows + 2}]
    set total_cols [expr {$cols + 2}]
    set origin 8.0
    for {set row 0} {$row < $total_rows} {incr row} {
        for {set col 0} {$col < $total_cols} {incr col} {
            set kind D
            if {$row >= 1 && $row <= $rows && $col >= 1 && $col <= $cols} {
                set kind [lindex $grid [expr {$row - 1}] [expr {$col - 1}]]
            }
            set kinds($row,$col) $kind
            set x($col) [expr {$origin + $col * $pitch}]
            set y($row) [expr {$origin + $row * $pitch}]
        }
    }
    for {set row 1} {$row <= $rows} {incr row} {
        if {$kinds($row,1) eq "1"} {
            error "a Cf1 unit in the first column would cross the x lines"
        }
    }

    # UNITS
    for {set row 0} {$row < $total_rows} {incr row} {
        for {set col 0} {$col < $total_cols} {incr col} {
            device xc_${row}_$col cap_cmim {w 8.9 l 8.9 nx 1 ny 1 doports 0} $x($col) $y($row)
        }
    }

    # top plates: a strap along every row, joined at both ends
    set x_first $x(0)
    set x_last $x([expr {$total_cols - 1}])
    set y_first $y(0)
    set y_last $y([expr {$total_rows - 1}])
    for {set row 0} {$row < $total_rows} {incr row} {
        hwire m6 $y($row) $x_first $x_last 2.0
    }
    vwire m6 $x_first $y_first $y_last 2.0
    vwire m6 $x_last $y_first $y_last 2.0

    # bottom plates: neighbours on the same node joined by Metal5 straps
    for {set row 0} {$row < $total_rows} {incr row} {
        for {set col 0} {$col < $total_cols} {incr col} {
            if {$col + 1 < $total_cols && $kinds($row,$col) eq $kinds($row,[expr {$col + 1}])} {
                hwire m5 $y($row) $x($col) $x([expr {$col + 1}]) 3.0
            }
            if {$row + 1 < $total_rows && $kinds($row,$col) eq $kinds([expr {$row + 1}],$col)} {
                vwire m5 $x($col) $y($row) $y([expr {$row + 1}]) 3.0
            }
        }
    }

    # dummy ties: Metal5 tab, TopVia1, TopMetal1 back to the top plate, on the ring's outer side
    set reach 5.92
    for {set row 0} {$row < $total_rows} {incr row} {
        for {set col 0} {$col < $total_cols} {incr col} {
            if {$col == 0} {
                set dx -1; set dy 0
            } elseif {$col == $total_cols - 1} {
                set dx 1; set dy 0
            } elseif {$row == 0} {
                set dx 0; set dy -1
            } elseif {$row == $total_rows - 1} {
                set dx 0; set dy 1
            } else {
                continue
            }
            set via_x [expr {$x($col) + $dx * $reach}]
            set via_y [expr {$y($row) + $dy * $reach}]
            rect m5 [expr {min($x($col), $via_x) - 0.31}] [expr {min($y($row), $via_y) - 0.31}] \
                [expr {max($x($col), $via_x) + 0.31}] [expr {max($y($row), $via_y) + 0.31}]
            rect m6 [expr {min($x($col), $via_x + 0.82 * $dx) - 1.0}] [expr {min($y($row), $via_y + 0.82 * $dy) - 1.0}] \
                [expr {max($x($col), $via_x + 0.82 * $dx) + 1.0}] [expr {max($y($row), $via_y + 0.82 * $dy) + 1.0}]
            rect via5 [expr {$via_x - 0.31}] [expr {$via_y - 0.31}] [expr {$via_x + 0.31}] [expr {$via_y + 0.31}]
        }
    }

    # x: Cf2 plates of the first column down to a Metal4 bus on the left
    set x_bus [expr {$x_first - 8.0}]
    set x_rows {}
    for {set row 1} {$row <= $rows} {incr row} {
        if {$kinds($row,1) ne "2"} continue
        lappend x_rows $y($row)
        rect via4 [expr {$x(1) - 0.8}] [expr {$y($row) - 0.8}] [expr {$x(1) + 0.8}] [expr {$y($row) + 0.8}]
        hwire m4 $y($row) [expr {$x_bus - 1.0}] [expr {$x(1) + 0.8}] 2.0
    }
    vwire m4 $x_bus [expr {[lindex $x_rows 0] - 1.0}] [expr {[lindex $x_rows end] + 1.0}] 2.0

    # y: each Cf1 plate down a Metal4 line under the array to a bus below it
    set y_bus [expr {$y_first - 8.0}]
    set y_cols {}
    for {set row 1} {$row <= $rows} {incr row} {
        for {set col 1} {$col <= $cols} {incr col} {
            if {$kinds($row,$col) ne "1"} continue
            lappend y_cols $x($col)
            rect via4 [expr {$x($col) - 0.5}] [expr {$y($row) - 0.5}] [expr {$x($col) + 0.5}] [expr {$y($row) + 0.5}]
            vwire m4 $x($col) [expr {$y_bus - 1.0}] [expr {$y($row) + 0.5}] 1.0
        }
    }
    set y_cols [lsort -real $y_cols]
    hwire m4 $y_bus [expr {[lindex $y_cols 0] - 0.5}] [expr {[lindex $y_cols end] + 0.5}] 2.0

    # PINS
    pin x m4 [expr {$x_bus - 1.0}] [expr {[lindex $x_rows 0] - 1.0}] [expr {$x_bus + 1.0}] [expr {[lindex $x_rows 0] + 1.0}]
    pin y m4 [expr {[lindex $y_cols 0] - 0.5}] [expr {$y_bus - 1.0}] [expr {[lindex $y_cols 0] + 0.5}] [expr {$y_bus + 1.0}]
    pin a m6 [expr {$x(1) - 1.0}] [expr {$y_last + $reach - 0.5}] [expr {$x(1) + 1.0}] [expr {$y_last + $reach + 0.5}]

    finish suppression_divider
}

# CELLS
if {[catch {
    trim_dac
    suppression_divider
} error]} {
    puts stderr "layout failed: $error"
    exit 1
}
quit -noprompt
