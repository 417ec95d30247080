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
# Cells are made once for each size and reused.
proc device {name kind w l x y {orient 0}} {
    global device_cells
    set key $kind/$w/$l
    if {![info exists device_cells($key)]} {
        set device_cells($key) [magic::gencell_makecell sg13g2::$kind w $w l $l nf 1 m 1 \
            guard 0 topc 1 botc 0 full_metal 1 viasrc 0 viadrn 0 viagate 0 doports 0]
    }
    getcell $device_cells($key) $orient child 0 0 parent $x $y
    identify $name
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
            device xu_${row}_$col sg13_lv_pmos 1 2 [expr {$x0 + $col * $pitch}] $y $orient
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
        device xoff$bit sg13_lv_pmos $w 0.13 $x_off $y_switch v
        device xon$bit sg13_lv_pmos $w 0.13 $x_on $y_switch v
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
        device xinvp$bit sg13_lv_pmos 1 0.13 $x $y_pmos
        device xinvn$bit sg13_lv_nmos 0.5 0.13 $x $y_nmos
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

# CELLS
if {[catch {
    trim_dac
} error]} {
    puts stderr "layout failed: $error"
    exit 1
}
quit -noprompt
