# SETUP
set out_dir build/layout
file mkdir $out_dir
drc off
set isolboxes {}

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

# A MOS device placed by the centre of its diffusion, with fingers of width w and its gate
# contacts above it (n) or below it (s). The generator centres its cell on the diffusion and
# the gate contacts together, 0.095 um off the diffusion's centre. Coverage below 100 contacts
# only the middle of each strip, which keeps the strips' Metal1 short where drain and source
# would otherwise couple along the whole finger.
proc fet {name kind w l nf x y {gate n} {coverage 100}} {
    set top [expr {$gate eq "n"}]
    set parameters [list w $w l $l nf $nf m 1 guard 0 topc $top botc [expr {!$top}] full_metal 1 \
        diffcov $coverage viasrc 0 viadrn 0 viagate 0 doports 0]
    device $name $kind $parameters $x [expr {$top ? $y + 0.095 : $y - 0.095}]
}

# Centre of source or drain strip k (0 to nf, left to right) of a fet
proc strip {x l nf k} {
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}

# Metal1 bar over a fet's gate contacts, reaching height away from the diffusion
proc gate_bar {x y w l nf gate {height 0.3}} {
    set half [expr {max(0.13, ($l - 0.04) / 2.0)}]
    set pitch [expr {$l + 0.38}]
    set x1 [expr {[strip $x $l $nf 0] + $pitch / 2.0 - $half}]
    set x2 [expr {[strip $x $l $nf $nf] - $pitch / 2.0 + $half}]
    if {$gate eq "n"} {
        set edge [expr {$y + $w / 2.0 + 0.14}]
        rect m1 $x1 $edge $x2 [expr {$edge + $height}]
    } else {
        set edge [expr {$y - $w / 2.0 - 0.14}]
        rect m1 $x1 [expr {$edge - $height}] $x2 $edge
    }
}

# Via1 over every strip of one parity (0 sources, 1 drains) of a fet, from y1 to y2
proc strip_vias {x l nf parity y1 y2} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set centre [strip $x $l $nf $k]
        rect via1 [expr {$centre - 0.1}] $y1 [expr {$centre + 0.1}] $y2
    }
}

# Metal1 from the middle of every strip of one parity down or up to a tie at y
proc strips_to {x l nf parity w y_fet y} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set centre [strip $x $l $nf $k]
        rect m1 [expr {$centre - 0.13}] [expr {min($y, $y_fet)}] [expr {$centre + 0.13}] [expr {max($y, $y_fet)}]
    }
}

# Via stack from metal lo up to metal hi with square pads of side size
proc vias {x y lo hi {size 0.4}} {
    set half [expr {$size / 2.0}]
    for {set level $lo} {$level < $hi} {incr level} {
        set upper [expr {$level + 1}]
        if {$level == 6} {
            set pad [expr {max($half, 1.0)}]
            rect m6 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
            rect m7 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
            rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
        } elseif {$level < 5} {
            set cut [expr {$half - 0.05}]
            rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            rect m$upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            rect via$level [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
        } else {
            set low [expr {max($half, 0.41)}]
            set high [expr {max($half, 1.0)}]
            rect m5 [expr {$x - $low}] [expr {$y - $low}] [expr {$x + $low}] [expr {$y + $low}]
            rect m6 [expr {$x - $high}] [expr {$y - $high}] [expr {$x + $high}] [expr {$y + $high}]
            rect via5 [expr {$x - $low + 0.1}] [expr {$y - $low + 0.1}] [expr {$x + $low - 0.1}] [expr {$y + $low - 0.1}]
        }
    }
}

# The kit's isolbox drawn by its outer edge: an NWell ring 1.05 um wide with its N+ tie, over
# nBuLay 0.4 um inside the edge. Magic extracts no device for it, so each one drawn is listed
# with its size and the nets of its P-well and NWell for the extracted netlist (scripts/isolbox.py).
# The caller wires the ring to nwell.
proc isolbox {name isosub nwell x1 y1 x2 y2} {
    global isolboxes
    rect dnwell [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
    rect nwell $x1 $y1 $x2 [expr {$y1 + 1.05}]
    rect nwell $x1 [expr {$y2 - 1.05}] $x2 $y2
    rect nwell $x1 $y1 [expr {$x1 + 1.05}] $y2
    rect nwell [expr {$x2 - 1.05}] $y1 $x2 $y2
    ring nsd nsc [expr {$x1 + 0.24}] [expr {$y1 + 0.24}] [expr {$x2 - 0.24}] [expr {$y2 - 0.24}] 0.57
    lappend isolboxes [list $name $isosub $nwell [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc pin {name layer x1 y1 x2 y2} {
    global pins
    set pins($name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Draws cell into the build folder, flattened so that implants and cuts are made once
proc finish {cell} {
    global out_dir isolboxes pins pin_places
    foreach name [array names pins] {
        set pin_places($cell,$name) $pins($name)
    }
    array unset pins
    load ${cell}_drawn
    select top cell
    flatten $cell
    load $cell
    gds write $out_dir/$cell.gds
    write_isolboxes $cell
}

# One line for each isolbox drawn in cell: name, isosub net, NWell net, l and w in um
proc write_isolboxes {cell} {
    global out_dir isolboxes
    set file [open $out_dir/$cell.isolbox w]
    foreach box $isolboxes {
        lassign $box name isosub nwell l w
        puts $file [format "%s %s %s %.3f %.3f" $name $isosub $nwell $l $w]
    }
    close $file
    set isolboxes {}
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
    set line_slot {ioff 0 iout 1 p0 2 p1 3 p2 4 p3 5}
    set x_ioff 36.45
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
    set ioff_line [expr {$line_base + 0.5 * [dict get $line_slot ioff]}]
    hwire m2 $ioff_line [expr {[lindex $x_bit 0] - 1.0}] [expr {$x_ioff + 0.15}]
    via2 $x_ioff $ioff_line
    hwire m2 [expr {$line_base + 0.5 * [dict get $line_slot iout]}] \
        [expr {[lindex $x_bit 0] + 0.6}] 38.2

    for {set bit 0} {$bit < 4} {incr bit} {
        set x [lindex $x_bit $bit]
        set w [lindex $widths $bit]
        set x_off [expr {$x - 0.45}]
        set x_on [expr {$x + 0.75}]
        set y_switch [expr {$y_gate + $w / 2.0 + 0.205}]
        set strip_bottom [expr {$y_gate + 0.37}]

        # off switch steers to ioff, on switch to iout; both flipped, gate contacts at y_gate
        mos xoff$bit sg13_lv_pmos $w 0.13 $x_off $y_switch v
        mos xon$bit sg13_lv_pmos $w 0.13 $x_on $y_switch v
        set p_line [expr {$line_base + 0.5 * [dict get $line_slot p$bit]}]
        set iout_line [expr {$line_base + 0.5 * [dict get $line_slot iout]}]
        foreach {strip_x line} [list [expr {$x_off - 0.255}] $ioff_line [expr {$x_off + 0.255}] $p_line \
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
    pin ioff m3 [expr {$x_ioff - 0.2}] [expr {$ioff_line - 0.2}] [expr {$x_ioff + 0.2}] [expr {$ioff_line + 0.2}]

    finish trim_dac
}

# SUPPRESSION DIVIDER
# Bottom plates (Metal5) are all node a, joined to their neighbours, so that their load on the
# substrate sits on a and not on x. Cf2's top plates (TopMetal1) are x, strapped along the rows
# into a bar on the left. Cf1 takes the top right corner with its top plate on y, which leaves
# upwards. The other corners and the place left of Cf1 stay empty. a leaves at the right edge on
# a Metal5 strap up to TopMetal1, in the second row from the bottom.
proc suppression_divider {} {
    set cf2_units 30
    set rows 5
    set cols 7

    set pitch 11.0
    load suppression_divider_drawn -silent
    box values 0 0 0 0

    set origin 12.0
    set last_row [expr {$rows - 1}]
    set last_col [expr {$cols - 1}]
    set spare [list [list 0 0] [list 0 $last_col] [list $last_row 0] [list $last_row [expr {$last_col - 1}]]]
    set count 0
    for {set row 0} {$row < $rows} {incr row} {
        set y($row) [expr {$origin + $row * $pitch}]
        for {set col 0} {$col < $cols} {incr col} {
            set x($col) [expr {$origin + $col * $pitch}]
            if {[lsearch $spare [list $row $col]] >= 0} {
                set kinds($row,$col) none
            } elseif {$row == $last_row && $col == $last_col} {
                set kinds($row,$col) 1
            } else {
                set kinds($row,$col) 2
                incr count
            }
        }
    }
    if {$count != $cf2_units} {
        error "the grid holds $count Cf2 units, not $cf2_units"
    }

    # UNITS
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            if {$kinds($row,$col) eq "none"} continue
            device xc_${row}_$col cap_cmim {w 8.9 l 8.9 nx 1 ny 1 doports 0} $x($col) $y($row)
        }
    }

    # bottom plates: every pair of neighbours joined on Metal5
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            if {$kinds($row,$col) eq "none"} continue
            if {$col < $last_col && $kinds($row,[expr {$col + 1}]) ne "none"} {
                hwire m5 $y($row) $x($col) $x([expr {$col + 1}]) 3.0
            }
            if {$row < $last_row && $kinds([expr {$row + 1}],$col) ne "none"} {
                vwire m5 $x($col) $y($row) $y([expr {$row + 1}]) 3.0
            }
        }
    }

    # x: a TopMetal1 strap along every row over its Cf2 units, into a bar left of the array
    set x_bar [expr {$x(0) - 7.95}]
    set bus_low [expr {$y(0) - 5.05}]
    set bus_high [expr {$y($last_row) + 5.05}]
    vwire m6 $x_bar $bus_low $bus_high 2.0
    for {set row 0} {$row < $rows} {incr row} {
        set final $last_col
        while {$kinds($row,$final) ne "2"} {incr final -1}
        hwire m6 $y($row) [expr {$x_bar - 1.0}] $x($final) 2.0
    }

    # y: Cf1's top plate up on TopMetal1 past the array, down to Metal4 at the upper edge
    set top_edge [expr {$y($last_row) + 8.42}]
    set y_col $x($last_col)
    vwire m6 $y_col $y($last_row) [expr {$top_edge - 0.2}] 2.0
    vias $y_col [expr {$top_edge - 0.7}] 4 6

    # a: the bottom plates' strap of row a_row out past the right edge, up to TopMetal1
    set a_row 1
    set right_edge [expr {$x($last_col) + 9.05}]
    hwire m5 $y($a_row) $x($last_col) $right_edge 3.0
    vias [expr {$right_edge - 1.0}] $y($a_row) 5 6

    # PINS
    pin x m6 [expr {$x_bar - 1.0}] [expr {$y(0) - 1.0}] [expr {$x_bar + 1.0}] [expr {$y(0) + 1.0}]
    pin y m4 [expr {$y_col - 0.5}] [expr {$top_edge - 1.0}] [expr {$y_col + 0.5}] $top_edge
    pin a m6 [expr {$right_edge - 2.0}] [expr {$y($a_row) - 1.0}] $right_edge [expr {$y($a_row) + 1.0}]

    finish suppression_divider
}

# MATCHING STAGE
# Cin's units fill a grid of two columns, bottom plates (Metal5) on rf_in and top plates (TopMetal1)
# on x, each joined across the gaps. Mi, Rf and Mp stand right of the grid near its top, with x on
# a TopMetal1 line from the grid to Mi's gate and Rf's head. vss, vbp and vdd leave on Metal3 to the
# left, y on Metal4 downwards.
proc matching_stage {} {
    set cin_units 4
    set cin_side 70.0
    set cin_places 3
    set mi_w 150.0
    set mi_fingers 30
    set mi_l 0.13
    set mp_w 144.0
    set mp_fingers 48
    set mp_l 0.3
    set rf_w 2.0
    set rf_l 3.34
    set coverage 50

    load matching_stage_drawn -silent
    box values 0 0 0 0

    # CIN
    # The units take the upper rows of a grid of cin_places rows, which keeps the amplifier's place
    set pitch [expr {$cin_side + 2.0}]
    set rows $cin_places
    set half [expr {$cin_side / 2.0}]
    set places {}
    for {set row [expr {$rows - ($cin_units + 1) / 2}]} {$row < $rows} {incr row} {
        for {set col 0} {$col < 2} {incr col} {
            if {[llength $places] < $cin_units} {
                lappend places [list $col $row]
            }
        }
    }
    foreach place $places {
        lassign $place col row
        set x [expr {$pitch * ($col + 0.5)}]
        set y [expr {$pitch * ($row + 0.5)}]
        device xcin_${col}_$row cap_cmim [list w $cin_side l $cin_side nx 1 ny 1 doports 0] $x $y
        foreach {dx dy} {1 0 0 1} {
            if {[lsearch $places [list [expr {$col + $dx}] [expr {$row + $dy}]]] < 0} continue
            set x2 [expr {$x + $dx * $pitch}]
            set y2 [expr {$y + $dy * $pitch}]
            rect m5 [expr {$x - $dy * ($half + 0.6)}] [expr {$y - $dx * ($half + 0.6)}] \
                [expr {$x2 + $dy * ($half + 0.6)}] [expr {$y2 + $dx * ($half + 0.6)}]
            rect m6 [expr {$x - $dy * 10.0}] [expr {$y - $dx * 10.0}] [expr {$x2 + $dy * 10.0}] [expr {$y2 + $dx * 10.0}]
        }
    }

    # AMPLIFIER
    set right [expr {2 * $pitch}]
    set top [expr {$rows * $pitch}]
    set left [expr {$right + 4.0}]
    set mi_finger [expr {$mi_w / $mi_fingers}]
    set mp_finger [expr {$mp_w / $mp_fingers}]
    set mi_half [expr {$mi_fingers * ($mi_l + 0.38) / 2.0 + 0.15}]
    set mp_half [expr {$mp_fingers * ($mp_l + 0.38) / 2.0 + 0.15}]

    # Mi: sources down to a tie below, drains up to the y bus over it, gate bar x on top
    set xi [expr {$left + 7.0 + $mi_half}]
    set yi [expr {$top - 36.0}]
    set mi_bottom [expr {$yi - $mi_finger / 2.0}]
    set mi_top [expr {$yi + $mi_finger / 2.0}]
    fet xmi sg13_lv_nmos $mi_finger $mi_l $mi_fingers $xi $yi n $coverage
    gate_bar $xi $yi $mi_finger $mi_l $mi_fingers n 0.4
    set tie_top [expr {$mi_bottom - 0.55}]
    tie psd psc [expr {$xi - $mi_half - 0.3}] [expr {$tie_top - 0.6}] [expr {$xi + $mi_half + 0.3}] $tie_top
    strips_to $xi $mi_l $mi_fingers 0 $mi_finger $yi [expr {$tie_top - 0.3}]
    set y_bus [expr {$yi + 0.6}]
    strip_vias $xi $mi_l $mi_fingers 1 [expr {$y_bus - 0.5}] [expr {$y_bus + 0.5}]
    set x_y [expr {$xi + $mi_half + 0.9}]
    rect m2 [expr {$xi - $mi_half}] [expr {$y_bus - 0.7}] [expr {$x_y + 0.25}] [expr {$y_bus + 0.7}]
    set x_gate [expr {$mi_top + 0.34}]

    # Rf: its guard ring joins the tie, its lower end is y and its head x
    set xr [expr {$x_y + 3.5}]
    set rf_end [expr {$rf_l / 2.0 + 0.24}]
    device xrf rppd [list w $rf_w l $rf_l m 1 nx 1 bar 0 doports 0] $xr $yi
    rect m1 [expr {$xi + $mi_half - 0.4}] [expr {$tie_top - 0.65}] [expr {$xr - 1.4}] [expr {$tie_top + 0.05}]
    via1 $xr [expr {$yi - $rf_end}]
    rect m2 [expr {$x_y - 0.25}] [expr {$yi - $rf_end - 0.15}] [expr {$xr + 0.3}] [expr {$yi - $rf_end + 0.15}]

    # Mp: in its well under a vdd tie, gate bar vbp below, drains down to the y bus
    set xp [expr {$left + 2.5 + $mp_half}]
    set yp [expr {$yi + 14.0}]
    set mp_bottom [expr {$yp - $mp_finger / 2.0}]
    set mp_top [expr {$yp + $mp_finger / 2.0}]
    fet xmp sg13_lv_pmos $mp_finger $mp_l $mp_fingers $xp $yp s $coverage
    gate_bar $xp $yp $mp_finger $mp_l $mp_fingers s 0.4
    set well_tie [expr {$mp_top + 0.6}]
    tie nsd nsc [expr {$xp - $mp_half - 0.4}] $well_tie [expr {$xp + $mp_half + 0.4}] [expr {$well_tie + 0.6}]
    rect nwell [expr {$xp - $mp_half - 1.0}] [expr {$mp_bottom - 0.9}] [expr {$xp + $mp_half + 1.0}] [expr {$well_tie + 1.2}]
    strips_to $xp $mp_l $mp_fingers 0 $mp_finger $yp [expr {$well_tie + 0.3}]
    set mp_bus [expr {$yp - 0.3}]
    strip_vias $xp $mp_l $mp_fingers 1 [expr {$mp_bus - 0.3}] [expr {$mp_bus + 0.3}]
    rect m2 [expr {$xp - $mp_half}] [expr {$mp_bus - 0.4}] [expr {$xp + $mp_half}] [expr {$mp_bus + 0.4}]
    vwire m2 $x_y [expr {$yi - $rf_end - 0.15}] [expr {$mp_bus + 0.4}] 0.5

    # x: Mi's gate bar and Rf's head up to a TopMetal1 line into Cin's top plates, clear of the y bus
    set x_line [expr {$x_gate + 0.66}]
    vias [expr {$xi - $mi_half + 1.6}] $x_gate 1 6
    vias $xr [expr {$yi + $rf_end}] 1 6
    hwire m6 $x_line [expr {$right - 3.0}] [expr {$xr + 1.0}] 2.0

    # ROUTES TO THE LEFT
    set vbp_line [expr {$mp_bottom - 0.34}]
    vias [expr {$xp - $mp_half + 0.6}] $vbp_line 1 3
    hwire m3 $vbp_line $left [expr {$xp - $mp_half + 0.8}] 0.4

    set vdd_line [expr {$well_tie + 0.3}]
    vias [expr {$xp - $mp_half - 0.1}] $vdd_line 1 3
    hwire m3 $vdd_line $left [expr {$xp - $mp_half + 0.1}] 0.4

    set vss_line [expr {$tie_top - 0.3}]
    vias [expr {$xi - $mi_half}] $vss_line 1 3
    hwire m3 $vss_line $left [expr {$xi - $mi_half + 0.2}] 0.4

    # y: down from Rf's lower end on Metal4
    set y_low [expr {$tie_top - 4.0}]
    set y_via [expr {$yi - $rf_end}]
    vias $x_y $y_via 2 4
    vwire m4 $x_y $y_low [expr {$y_via + 0.2}] 0.8

    # PINS
    set centre [expr {$top / 2.0}]
    pin rf_in m5 0.4 [expr {$centre - 1.0}] 2.4 [expr {$centre + 1.0}]
    pin x m6 [expr {$right - 3.0}] [expr {$x_line - 1.0}] [expr {$right - 1.0}] [expr {$x_line + 1.0}]
    pin y m4 [expr {$x_y - 0.4}] $y_low [expr {$x_y + 0.4}] [expr {$y_low + 0.8}]
    pin vbp m3 $left [expr {$vbp_line - 0.2}] [expr {$left + 0.4}] [expr {$vbp_line + 0.2}]
    pin vdd m3 $left [expr {$vdd_line - 0.2}] [expr {$left + 0.4}] [expr {$vdd_line + 0.2}]
    pin vss m3 $left [expr {$vss_line - 0.2}] [expr {$left + 0.4}] [expr {$vss_line + 0.2}]

    finish matching_stage
}

# M2 REPLICA
# The cascoded replica of M2 for the bias generator: two fingers of M2's width under one finger of
# the cascode, contacted like M2 and M2c, placed by the centre of the lower device's diffusion.
# The cascode's top is where M2c's is over M2, so that its gate bar meets M2c's vbc bar beside M2.
# It leaves stubs for its neighbours: vss on Metal2 and vbc on Metal1 to the left, vb2 on Metal2
# down to y - 6. Returns the height of the vbc bar.
proc m2_replica {x y} {
    set replica_w 10.0
    set replica_fingers 2
    set cascode_w 4.286
    set l 0.13

    set finger [expr {$replica_w / $replica_fingers}]
    set pitch [expr {$l + 0.38}]
    set half [expr {$replica_fingers * $pitch / 2.0 + 0.15}]
    set x_cascode [expr {$x + $pitch / 2.0}]
    set y_cascode [expr {$y + $finger * 1.5 + 0.8 - $cascode_w / 2.0}]
    fet xm2r sg13_lv_nmos $finger $l $replica_fingers $x $y s 50
    fet xm2cr sg13_lv_nmos $cascode_w $l 1 $x_cascode $y_cascode n 30
    gate_bar $x $y $finger $l $replica_fingers s 0.5
    gate_bar $x_cascode $y_cascode $cascode_w $l 1 n 0.4

    # d2r: M2r's drain straight up into the cascode's source
    set join [strip $x $l $replica_fingers 1]
    rect m1 [expr {$join - 0.13}] [expr {$y + 1.0}] [expr {$join + 0.13}] $y_cascode

    # vss: sources on a Metal2 bus reaching left
    set source [expr {$y - 0.75}]
    strip_vias $x $l $replica_fingers 0 [expr {$source - 0.3}] [expr {$source + 0.3}]
    rect m2 [expr {$x - 1.8}] [expr {$source - 0.6}] [expr {$x + $half}] [expr {$source + 0.6}]

    # vb2: the cascode's drain and M2r's gate
    set gate [expr {$y - $finger / 2.0 - 0.39}]
    set drain [expr {$y_cascode + 0.4}]
    set x_drain [strip $x_cascode $l 1 1]
    via1 $x_drain $drain
    hwire m2 $drain [expr {$x_drain - 0.15}] [expr {$x + 2.15}] 0.3
    vwire m2 [expr {$x + 2.0}] [expr {$y - 6.15}] [expr {$drain + 0.15}]
    via1 $x $gate
    vwire m2 $x [expr {$y - 6.15}] [expr {$gate + 0.15}]
    hwire m2 [expr {$y - 6.0}] [expr {$x - 0.15}] [expr {$x + 2.15}] 0.3

    # vbc: the cascode's gate bar reaches left
    set bar [expr {$y_cascode + $cascode_w / 2.0 + 0.34}]
    hwire m1 $bar [expr {$x - 1.35}] $x_cascode 0.4
    return $bar
}

# BIAS GENERATOR
# Four bypass capacitors in a row with their top plates taken up on TopMetal1 tabs; the transistors
# above them. The iref mirror is one row of unit fingers with a common gate, its drains ordered
# vpd, vbp, iref, iref, vbp from the left so that vbp and iref share a centre. With replica 0 the
# block is drawn without M2's replica, which the core then draws beside M2.
proc bias_generator {{replica 1}} {
    set mirror_w 1.0
    set mirror_l 1.0
    set mirror_drains {vpd vbp iref iref vbp}
    set p0_w 3.0
    set pb2_w 3.86
    set pc_w 1.5
    set p_l 0.3
    set pd_w 1.0
    set pd_l 1.86
    set pd_units 3
    set nc_w 1.5
    set nt_w 1.0
    set nt_l 2.6
    set cbp_side 50.0
    set cbinj_side 50.0
    set cbc_side 20.0
    set cpd_side 20.0

    set cell [expr {$replica ? "bias_generator" : "bias_generator_core"}]
    load ${cell}_drawn -silent
    box values 0 0 0 0

    # CAPACITORS
    # cbc (bottom plate vss), then cbp, cbinj and cpd, whose bottom plates join on vdd
    set plate_top 51.6
    set x 0.4
    foreach {name side} [list cbc $cbc_side cbp $cbp_side cbinj $cbinj_side cpd $cpd_side] {
        set half [expr {$side / 2.0}]
        set centre($name) [expr {$x + $half + 0.6}]
        set top($name) [expr {$plate_top - 0.6 - 0.2}]
        device x$name cap_cmim [list w $side l $side nx 1 ny 1 doports 0] $centre($name) [expr {$plate_top - 0.6 - $half}]
        set left($name) $x
        set x [expr {$x + $side + 1.2 + 0.8}]
    }
    set right [expr {$x - 0.8}]
    rect m5 [expr {$left(cbinj) - 1.0}] [expr {$plate_top - 10.0}] [expr {$left(cbinj) + 0.2}] $plate_top
    rect m5 [expr {$left(cpd) - 1.0}] [expr {$plate_top - 10.0}] [expr {$left(cpd) + 0.2}] $plate_top

    # top plates: a tab up to a via stack at y_tab, then Metal4 up to the plate's track
    set y_tab 53.6
    set t_vbp 62.0
    set t_vpd 63.0
    set t_vbc 64.0
    set top_edge 70.0
    foreach {name x_tab track} [list cbc $centre(cbc) $t_vbc cbp [expr {$left(cbp) + 7.6}] $t_vbp \
            cbinj $centre(cbinj) $top_edge cpd $centre(cpd) $t_vpd] {
        rect m6 [expr {$x_tab - 1.0}] [expr {$top($name) - 1.0}] [expr {$x_tab + 1.0}] [expr {$y_tab + 1.0}]
        vias $x_tab $y_tab 4 6
        vwire m4 $x_tab $y_tab $track 0.4
        if {$track < $top_edge} {
            vias $x_tab $track 3 4
        }
    }

    # NMOS
    set tie_low 55.0
    set tie_high 55.6
    set bottom 56.2
    tie psd psc 2.0 $tie_low 45.0 $tie_high
    set y_tie [expr {($tie_low + $tie_high) / 2.0}]
    set x_mirror 10.0
    set mirror_fingers [expr {2 * [llength $mirror_drains] - 1}]
    set y_mirror [expr {$bottom + $mirror_w / 2.0}]
    fet xn sg13_lv_nmos $mirror_w $mirror_l $mirror_fingers $x_mirror $y_mirror n
    gate_bar $x_mirror $y_mirror $mirror_w $mirror_l $mirror_fingers n 0.4
    set y_iref [expr {$bottom + $mirror_w + 0.34}]
    for {set k 1} {$k <= $mirror_fingers} {incr k 2} {
        strips_to $x_mirror $mirror_l $mirror_fingers $k $mirror_w $y_mirror $y_tie
    }
    set strip_via [expr {$bottom + $mirror_w / 2.0}]
    set k 0
    foreach net $mirror_drains {
        set x [strip $x_mirror $mirror_l $mirror_fingers $k]
        incr k 2
        via1 $x $strip_via
        switch $net {
            vpd {vwire m2 $x [expr {$strip_via - 0.15}] $t_vpd 0.3; via2 $x $t_vpd}
            vbp {vwire m2 $x [expr {$strip_via - 0.15}] $t_vbp 0.3; via2 $x $t_vbp}
            iref {
                vwire m2 $x [expr {$strip_via - 0.15}] [expr {$y_iref + 0.15}] 0.3
                via1 $x $y_iref
            }
        }
    }
    set x_iref [strip $x_mirror $mirror_l $mirror_fingers [expr {2 * [lsearch $mirror_drains iref]}]]
    vwire m2 $x_iref $y_iref $top_edge 0.3

    # cascode bias: xnt (triode) under xnc (diode), joined at nc on Metal2
    set x_nt 22.0
    set x_nc 27.0
    set y_nt [expr {$bottom + $nt_w / 2.0}]
    set y_nc [expr {$bottom + $nc_w / 2.0}]
    fet xnt sg13_lv_nmos $nt_w $nt_l 1 $x_nt $y_nt n
    fet xnc sg13_lv_nmos $nc_w 0.13 1 $x_nc $y_nc n
    gate_bar $x_nt $y_nt $nt_w $nt_l 1 n [expr {0.4 + $nc_w - $nt_w}]
    gate_bar $x_nc $y_nc $nc_w 0.13 1 n 0.4
    set y_vbc_bar [expr {$bottom + $nc_w + 0.34}]
    hwire m1 $y_vbc_bar [expr {$x_nt + 1.0}] [expr {$x_nc + 0.13}] 0.4
    strips_to $x_nt $nt_l 1 1 $nt_w $y_nt $y_tie
    set x_nc_drain [strip $x_nc 0.13 1 0]
    rect m1 [expr {$x_nc_drain - 0.13}] [expr {$bottom + $nc_w - 0.2}] [expr {$x_nc_drain + 0.13}] [expr {$y_vbc_bar + 0.2}]
    set y_nc_node [expr {$bottom + 0.6}]
    via1 [strip $x_nt $nt_l 1 0] $y_nc_node
    via1 [strip $x_nc 0.13 1 1] $y_nc_node
    hwire m2 $y_nc_node [expr {[strip $x_nt $nt_l 1 0] - 0.15}] [expr {[strip $x_nc 0.13 1 1] + 0.15}] 0.3
    set x_vbc_device 25.0
    via1 $x_vbc_device $y_vbc_bar
    vwire m2 $x_vbc_device [expr {$y_vbc_bar - 0.15}] $t_vbc 0.3
    via2 $x_vbc_device $t_vbc

    # PMOS: p0, pb2 and pc under one vbp gate bar, the vpd diode beside, sources to an N+ tie
    set well_low [expr {$tie_low - 0.6}]
    set p_top [expr {$bottom + max($p0_w, $pb2_w, $pc_w, $pd_w)}]
    set x_p0 54.0
    set x_pb2 56.5
    set x_pc 59.0
    set x_pd [expr {62.0 + $pd_units * ($pd_l + 0.38) / 2.0}]
    set pd_right [expr {$x_pd + $pd_units * ($pd_l + 0.38) / 2.0 + 0.15}]
    tie nsd nsc [expr {$x_p0 - 1.2}] $tie_low [expr {$pd_right + 1.0}] $tie_high
    rect nwell [expr {$x_p0 - 1.5}] $well_low [expr {$pd_right + 1.3}] [expr {$p_top + 1.2}]
    foreach {name w l nf x} [list xp0 $p0_w $p_l 1 $x_p0 xpb2 $pb2_w $p_l 1 $x_pb2 xpc $pc_w $p_l 1 $x_pc xpd $pd_w $pd_l $pd_units $x_pd] {
        set y [expr {$p_top - $w / 2.0}]
        fet $name sg13_lv_pmos $w $l $nf $x $y n
        for {set k 0} {$k <= $nf} {incr k 2} {
            strips_to $x $l $nf $k $w $y $y_tie
        }
        set geometry($name) [list $w $l $nf $x $y]
    }
    set y_gates [expr {$p_top + 0.34}]
    hwire m1 $y_gates [expr {$x_p0 - 0.13}] [expr {$x_pc + 0.13}] 0.4
    hwire m1 $y_gates [expr {[strip $x_pd $pd_l $pd_units 0] - 0.13}] [expr {[strip $x_pd $pd_l $pd_units $pd_units] + 0.13}] 0.4
    set x_p0_drain [strip $x_p0 $p_l 1 1]
    rect m1 [expr {$x_p0_drain - 0.13}] [expr {$p_top - 0.2}] [expr {$x_p0_drain + 0.13}] [expr {$y_gates + 0.2}]
    for {set k 1} {$k <= $pd_units} {incr k 2} {
        set x [strip $x_pd $pd_l $pd_units $k]
        rect m1 [expr {$x - 0.13}] [expr {$p_top - 0.2}] [expr {$x + 0.13}] [expr {$y_gates + 0.2}]
    }
    set x_vbp_stack [expr {$x_p0 + 1.25}]
    vias $x_vbp_stack $y_gates 1 3
    vwire m3 $x_vbp_stack $y_gates $t_vbp 0.4
    set x_vpd_stack $x_pd
    vias $x_vpd_stack $y_gates 1 3
    vwire m3 $x_vpd_stack $y_gates $t_vpd 0.4

    # pc's drain to vbc, pb2's drain to vb2 under the devices
    set x_pc_drain [strip $x_pc $p_l 1 1]
    set y_pc_via [expr {$p_top - 0.6}]
    via1 $x_pc_drain $y_pc_via
    vwire m2 $x_pc_drain [expr {$y_pc_via - 0.15}] $t_vbc 0.3
    via2 $x_pc_drain $t_vbc
    set x_pb2_drain [strip $x_pb2 $p_l 1 1]
    set y_vb2 54.0
    set x_vb2 47.0
    via1 $x_pb2_drain [expr {$bottom + 0.8}]
    vwire m2 $x_pb2_drain $y_vb2 [expr {$bottom + 0.95}] 0.3
    hwire m2 $y_vb2 [expr {$replica ? $x_vb2 - 5.15 : $x_vb2 - 0.2}] [expr {$x_pb2_drain + 0.15}] 0.3
    vias $x_vb2 $y_vb2 2 4
    vwire m4 $x_vb2 $y_vb2 $top_edge 0.4

    # POWER-DOWN
    # NMOS in the gap right of xnc on the vss tie, PMOS right of xpd in a widened well. iref, pdn and pdb
    # cross on Metal2 tracks above the tracks of the capacitors, each drop placed so that no drop crosses a
    # lower track.
    set t_pdb 67.6
    set t_pdn 68.4
    set t_iref 69.2
    set x_pdn 30.0
    set x_pds 32.5
    set x_pdi 35.0
    set y_n1 [expr {$bottom + 0.5}]
    set y_n2 [expr {$bottom + 1.0}]
    fet xpdn sg13_lv_nmos 1.0 0.5 1 $x_pdn $y_n1 n
    fet xpds sg13_lv_nmos 2.0 0.13 1 $x_pds $y_n2 n
    fet xpdi sg13_lv_nmos 1.0 0.13 1 $x_pdi $y_n1 n
    gate_bar $x_pdn $y_n1 1.0 0.5 1 n 0.4
    gate_bar $x_pds $y_n2 2.0 0.13 1 n 0.4
    gate_bar $x_pdi $y_n1 1.0 0.13 1 n 0.4
    strips_to $x_pdn 0.5 1 0 1.0 $y_n1 $y_tie
    strips_to $x_pds 0.13 1 0 2.0 $y_n2 $y_tie
    strips_to $x_pdi 0.13 1 0 1.0 $y_n1 $y_tie
    set y_gate1 [expr {$bottom + 1.34}]
    set y_gate2 [expr {$bottom + 2.34}]

    # iref and pdn from xpdn, pdn into xpds and xpdi, pdb from xpdi
    via1 $x_pdn $y_gate1
    vwire m2 $x_pdn [expr {$y_gate1 - 0.15}] [expr {$t_iref + 0.15}] 0.3
    set x_drain [strip $x_pdn 0.5 1 1]
    via1 $x_drain $y_n1
    hwire m2 $y_n1 [expr {$x_drain - 0.15}] [expr {$x_pdn + 1.45}] 0.3
    vwire m2 [expr {$x_pdn + 1.3}] [expr {$y_n1 - 0.15}] [expr {$t_pdn + 0.15}] 0.3
    via1 $x_pds $y_gate2
    vwire m2 $x_pds [expr {$y_gate2 - 0.15}] [expr {$t_pdn + 0.15}] 0.3
    via1 $x_pdi $y_gate1
    vwire m2 $x_pdi [expr {$y_gate1 - 0.15}] [expr {$t_pdn + 0.15}] 0.3
    set x_drain [strip $x_pdi 0.13 1 1]
    via1 $x_drain $y_n1
    hwire m2 $y_n1 [expr {$x_drain - 0.15}] [expr {$x_pdi + 1.25}] 0.3
    vwire m2 [expr {$x_pdi + 1.1}] [expr {$y_n1 - 0.15}] [expr {$t_pdb + 0.15}] 0.3

    # xpds's drain down to vb2's Metal2 under the devices
    set x_drain [strip $x_pds 0.13 1 1]
    via1 $x_drain $y_n2
    vwire m2 $x_drain $y_vb2 [expr {$y_n2 + 0.15}] 0.3
    hwire m2 $y_vb2 [expr {$x_drain - 0.15}] [expr {$x_vb2 + 0.2}] 0.3

    # PMOS: xpdv, xpdj and xpdp, sources on the right strip down to the tie
    set p_bottom [expr {$bottom + 0.2}]
    set x_pdv 73.0
    set x_pdj 76.0
    set x_pdp 82.0
    set pd_edge [expr {$x_pdp + 5.2}]
    rect nwell [expr {$pd_right + 1.0}] $well_low [expr {$pd_edge + 0.3}] [expr {$p_top + 1.2}]
    tie nsd nsc [expr {$pd_right + 0.8}] $tie_low $pd_edge $tie_high
    set y_v [expr {$p_bottom + 1.0}]
    set y_j [expr {$p_bottom + 0.5}]
    set y_p [expr {$p_bottom + 0.15}]
    fet xpdv sg13_lv_pmos 2.0 0.13 1 $x_pdv $y_v n
    fet xpdj sg13_lv_pmos 1.0 0.13 1 $x_pdj $y_j n
    fet xpdp sg13_lv_pmos 0.3 8.0 1 $x_pdp $y_p n
    gate_bar $x_pdv $y_v 2.0 0.13 1 n 0.4
    gate_bar $x_pdj $y_j 1.0 0.13 1 n 0.4
    gate_bar $x_pdp $y_p 0.3 8.0 1 n 0.4
    strips_to $x_pdv 0.13 1 1 2.0 $y_v $y_tie
    strips_to $x_pdj 0.13 1 1 1.0 $y_j $y_tie
    strips_to $x_pdp 8.0 1 1 0.3 $y_p $y_tie

    # vbp from xpdv's drain up to Metal4 and across to vbp's stack
    set x_drain [strip $x_pdv 0.13 1 0]
    via1 $x_drain $y_v
    hwire m2 $y_v [expr {$x_pdv - 1.05}] [expr {$x_drain + 0.15}] 0.3
    vwire m2 [expr {$x_pdv - 0.9}] [expr {$y_v - 0.15}] $t_vbp 0.3
    vias [expr {$x_pdv - 0.9}] $t_vbp 2 4
    vias $x_vbp_stack $t_vbp 3 4
    hwire m4 $t_vbp $x_vbp_stack [expr {$x_pdv - 0.9}] 0.4

    # pdb into xpdv, pdb from xpdj, pdn into xpdj, pdn from xpdp, iref into xpdp
    set y_gate [expr {$p_bottom + 2.34}]
    via1 $x_pdv $y_gate
    vwire m2 $x_pdv [expr {$y_gate - 0.15}] [expr {$t_pdb + 0.15}] 0.3
    set x_drain [strip $x_pdj 0.13 1 0]
    via1 $x_drain $y_j
    hwire m2 $y_j [expr {$x_pdj - 1.05}] [expr {$x_drain + 0.15}] 0.3
    vwire m2 [expr {$x_pdj - 0.9}] [expr {$y_j - 0.15}] [expr {$t_pdb + 0.15}] 0.3
    set y_gate [expr {$p_bottom + 1.34}]
    via1 $x_pdj $y_gate
    vwire m2 $x_pdj [expr {$y_gate - 0.15}] [expr {$t_pdn + 0.15}] 0.3
    set x_drain [strip $x_pdp 8.0 1 0]
    set y_drain [expr {$p_bottom - 0.3}]
    rect m1 [expr {$x_drain - 0.13}] [expr {$y_drain - 0.15}] [expr {$x_drain + 0.13}] [expr {$p_bottom + 0.15}]
    via1 $x_drain $y_drain
    hwire m2 $y_drain [expr {$x_pdp - 5.15}] [expr {$x_drain + 0.15}] 0.3
    vwire m2 [expr {$x_pdp - 5.0}] [expr {$y_drain - 0.15}] [expr {$t_pdn + 0.15}] 0.3
    set y_gate [expr {$p_bottom + 0.64}]
    via1 $x_pdp $y_gate
    vwire m2 $x_pdp [expr {$y_gate - 0.15}] [expr {$t_iref + 0.15}] 0.3

    # tracks
    hwire m2 $t_iref [expr {$x_iref - 0.15}] [expr {$x_pdp + 0.15}] 0.3
    hwire m2 $t_pdn [expr {$x_pdn + 1.15}] [expr {$x_pdp - 4.85}] 0.3
    hwire m2 $t_pdb [expr {$x_pdi + 0.95}] [expr {$x_pdj - 0.75}] 0.3

    # pdb up to its pin on Metal3, between the vb2 line and the PMOS
    set x_pdb_pin 60.0
    via2 $x_pdb_pin $t_pdb
    vwire m3 $x_pdb_pin [expr {$t_pdb - 0.15}] $top_edge 0.3

    # TRACKS
    hwire m3 $t_vbp 0 [expr {$x_vbp_stack + 0.2}] 0.4
    hwire m3 $t_vpd [expr {[strip $x_mirror $mirror_l $mirror_fingers 0] - 0.3}] $right 0.4
    hwire m3 $t_vbc $centre(cbc) [expr {$x_pc_drain + 0.2}] 0.4

    # SUPPLIES: each tie down to its capacitor's bottom plate
    vias 5.0 $y_tie 1 5
    vwire m5 5.0 [expr {$plate_top - 1.0}] $y_tie 0.8
    set x_vdd [expr {$pd_right + 0.6}]
    vias $x_vdd $y_tie 1 5
    vwire m5 $x_vdd [expr {$plate_top - 1.0}] $y_tie 0.8

    # REPLICA
    # The cascode's gate bar lies on the pdn track's height, so vbc drops on Metal1 from the bar's end to a
    # stack below the power-down tracks
    set x_vbc_pin 38.85
    if {$replica} {
        set x_replica 40.0
        set y_stub [m2_replica $x_replica [expr {$y_vb2 + 6.0}]]
        via1 38.4 $y_tie
        vwire m2 38.4 [expr {$y_tie - 0.15}] [expr {$y_vb2 + 6.0 - 0.75}] 0.3
        set y_vbc_stack [expr {$t_vbc + 1.0}]
        vwire m1 $x_vbc_pin [expr {$y_vbc_stack - 0.2}] [expr {$y_stub + 0.2}] 0.4
        vias $x_vbc_pin $y_vbc_stack 1 3
    }
    vwire m3 $x_vbc_pin $t_vbc $top_edge 0.4
    hwire m3 $t_vbc $centre(cbc) [expr {$x_vbc_pin + 0.2}] 0.4

    # PINS
    pin iref m2 [expr {$x_iref - 0.15}] [expr {$top_edge - 0.3}] [expr {$x_iref + 0.15}] $top_edge
    pin vbp m3 0 [expr {$t_vbp - 0.2}] 0.4 [expr {$t_vbp + 0.2}]
    pin vb2 m4 [expr {$x_vb2 - 0.2}] [expr {$top_edge - 0.4}] [expr {$x_vb2 + 0.2}] $top_edge
    pin vbinj m4 [expr {$centre(cbinj) - 0.2}] [expr {$top_edge - 0.4}] [expr {$centre(cbinj) + 0.2}] $top_edge
    pin vbc m3 [expr {$x_vbc_pin - 0.2}] [expr {$top_edge - 0.4}] [expr {$x_vbc_pin + 0.2}] $top_edge
    pin vpd m3 [expr {$right - 0.4}] [expr {$t_vpd - 0.2}] $right [expr {$t_vpd + 0.2}]
    pin pdb m3 [expr {$x_pdb_pin - 0.15}] [expr {$top_edge - 0.3}] [expr {$x_pdb_pin + 0.15}] $top_edge
    pin vdd m5 [expr {$right - 1.0}] [expr {$plate_top - 12.0}] $right [expr {$plate_top - 10.0}]
    pin vss m5 0.4 [expr {$plate_top - 12.0}] 1.4 [expr {$plate_top - 10.0}]

    finish $cell
}

# CANCELLING STAGE
# From the bottom: rb2 lying under M2 (its guard ring is M2's tie), M2 with node a's gate bar below
# it, M2c over the middle of M2 with each of its sources straight above a drain of M2, the injector
# and its reference diode in one well, M3 in its isolbox, then C3 with rb3 beside it. The servo's
# two capacitors stand in a column on the right with a gap between them at the height of the
# injector's drains, over which out leaves on TopMetal2. The OTA, M3's replica and rs lie under
# the capacitors on the lower metals. The place right of M2 is left free for M2's replica, which
# the core draws.
proc cancelling_stage {} {
    set m2_w 420.0
    set m2_fingers 84
    set m2c_w 180.0
    set m2c_fingers 36
    set m3_w 57.5
    set m3_fingers 23
    set m3r_w 2.5
    set inj_w 171.6
    set inj_fingers 26
    set injr_w 4.4
    set inj_l 0.3
    set pair_w 6.0
    set pair_l 3.0
    set mirror_w 16.0
    set mirror_l 3.0
    set tail_w 0.3
    set tail_l 0.3
    set n3_w 1.45
    set n3_l 1.0
    set g2_w 4.0
    set g2_fingers 2
    set g2_l 0.13
    set g2d_w 0.5
    set g2p_w 38.4
    set g2p_fingers 4
    set g2p_l 1.0
    set rg_l 9.0
    set pu_w 1.0
    set switch_w 10.0
    set switch_fingers 2
    set rb_w 0.5
    set rb_l 40.0
    set c3_side 31.6
    set cc_side 58.0
    set cg_side 18.0
    set l 0.13
    set coverage 50
    set out_coverage 30

    load cancelling_stage_drawn -silent
    box values 0 0 0 0
    set pitch [expr {$l + 0.38}]
    set rb_end [expr {$rb_l / 2.0 + 0.26}]

    # M2 AND RB2
    set m2_finger [expr {$m2_w / $m2_fingers}]
    set m2_half [expr {$m2_fingers * $pitch / 2.0 + 0.15}]
    set xm [expr {6.5 + $m2_half}]
    set ym [expr {5.5 + $m2_finger / 2.0}]
    device xrb2 rppd [list w $rb_w l $rb_l m 1 nx 1 bar 0 doports 0] $xm 2.0 90
    fet xm2 sg13_lv_nmos $m2_finger $l $m2_fingers $xm $ym s $coverage
    gate_bar $xm $ym $m2_finger $l $m2_fingers s 0.5
    set y_a [expr {$ym - $m2_finger / 2.0 - 0.39}]
    set m2_top [expr {$ym + $m2_finger / 2.0}]

    # a: the gate bar strapped on Metal3 out to the left edge, fed by rb2's left end
    hwire m3 $y_a 0 [expr {$xm + $m2_half - 0.3}] 0.5
    for {set x [expr {$xm - $m2_half + 6.5}]} {$x < $xm + $m2_half - 4.0} {set x [expr {$x + 5.0}]} {
        vias $x $y_a 1 3
    }
    via1 [expr {$xm - $rb_end}] 2.0
    vwire m2 [expr {$xm - $rb_end}] 1.85 [expr {$y_a + 0.15}]
    via1 [expr {$xm - $rb_end}] $y_a

    # vss: sources on a Metal2 bus, down to rb2's ring at both ends
    set source [expr {$ym - 0.75}]
    strip_vias $xm $l $m2_fingers 0 [expr {$source - 0.3}] [expr {$source + 0.3}]
    rect m2 [expr {$xm - $m2_half}] [expr {$source - 0.4}] [expr {$xm + $m2_half}] [expr {$source + 0.4}]
    set ring_top [expr {2.0 + 0.81}]
    foreach x [list [expr {$xm - $m2_half + 3.5}] [expr {$xm + $m2_half - 3.5}]] {
        vias $x $ring_top 1 2
        vwire m2 $x [expr {$ring_top - 0.15}] $source 0.4
    }

    # d2: drains on a Metal2 bus
    set d2 [expr {$ym + 0.75}]
    strip_vias $xm $l $m2_fingers 1 [expr {$d2 - 0.3}] [expr {$d2 + 0.3}]
    rect m2 [expr {$xm - $m2_half}] [expr {$d2 - 0.4}] [expr {$xm + $m2_half}] [expr {$d2 + 0.4}]

    # vb2: rb2's right end, to a pin on the lower edge and to the replica's place
    set x_vb2 [expr {$xm + $rb_end}]
    via1 $x_vb2 2.0
    hwire m2 2.0 [expr {$x_vb2 - 0.15}] [expr {$xm + $m2_half + 1.8}] 0.3
    vwire m2 [expr {$xm + $m2_half + 0.9}] 0 2.15 0.3

    # M2C
    set m2c_finger [expr {$m2c_w / $m2c_fingers}]
    set m2c_half [expr {$m2c_fingers * $pitch / 2.0 + 0.15}]
    set first [expr {($m2_fingers - $m2c_fingers) / 2}]
    if {$first % 2 == 0} {incr first}
    set xc [expr {[strip $xm $l $m2_fingers $first] + $m2c_fingers * $pitch / 2.0}]
    set yc [expr {$m2_top + 0.8 + $m2c_finger / 2.0}]
    fet xm2c sg13_lv_nmos $m2c_finger $l $m2c_fingers $xc $yc n $out_coverage
    set y_vbc [expr {$yc + $m2c_finger / 2.0 + 0.34}]
    gate_bar $xc $yc $m2c_finger $l $m2c_fingers n 0.4
    set x_vbc [expr {$xm + $m2_half + 0.3}]
    hwire m1 $y_vbc [expr {$xc + $m2c_half - 0.5}] [expr {$x_vbc + 0.2}] 0.4
    vias $x_vbc $y_vbc 1 3
    vwire m3 $x_vbc 0 [expr {$y_vbc + 0.2}] 0.4
    for {set k 0} {$k <= $m2c_fingers} {incr k 2} {
        set x [strip $xc $l $m2c_fingers $k]
        rect m1 [expr {$x - 0.13}] [expr {$ym + 1.0}] [expr {$x + 0.13}] $yc
    }
    set out_low [expr {$yc + 0.3}]
    strip_vias $xc $l $m2c_fingers 1 [expr {$out_low - 0.35}] [expr {$out_low + 0.35}]
    rect m2 [expr {$xc - $m2c_half}] [expr {$out_low - 0.6}] [expr {$xc + $m2c_half}] [expr {$out_low + 0.6}]

    # INJECTOR AND ITS DIODE
    # xinjr stands left of the injector in the same well, its bottom edge and gate bar in line with the
    # injector's and its drain on the gate bar
    set inj_finger [expr {$inj_w / $inj_fingers}]
    set inj_pitch [expr {$inj_l + 0.38}]
    set inj_half [expr {$inj_fingers * $inj_pitch / 2.0 + 0.15}]
    set x_injr [expr {$xm - $inj_half - 1.0 - ($inj_pitch / 2.0 + 0.15)}]
    set yi [expr {$y_vbc + 0.2 + 0.5 + 0.54 + $inj_finger / 2.0}]
    set inj_bottom [expr {$yi - $inj_finger / 2.0}]
    set inj_top [expr {$yi + $inj_finger / 2.0}]
    fet xinj sg13_lv_pmos $inj_finger $inj_l $inj_fingers $xm $yi s $out_coverage
    set y_injr [expr {$inj_bottom + $injr_w / 2.0}]
    fet xinjr sg13_lv_pmos $injr_w $inj_l 1 $x_injr $y_injr s $out_coverage
    gate_bar $xm $yi $inj_finger $inj_l $inj_fingers s 0.4
    gate_bar $x_injr $y_injr $injr_w $inj_l 1 s 0.4
    set y_vbinj [expr {$inj_bottom - 0.34}]
    set x_injr_drain [strip $x_injr $inj_l 1 1]
    hwire m1 $y_vbinj [expr {$x_injr - 0.13}] [expr {$xm - $inj_half + 0.5}] 0.4
    rect m1 [expr {$x_injr_drain - 0.13}] [expr {$y_vbinj - 0.2}] [expr {$x_injr_drain + 0.13}] $y_injr
    set inj_tie [expr {$inj_top + 0.6}]
    set well_left [expr {$x_injr - $inj_pitch / 2.0 - 0.15}]
    tie nsd nsc [expr {$well_left - 0.4}] $inj_tie [expr {$xm + $inj_half + 0.4}] [expr {$inj_tie + 0.6}]
    set inj_well_top [expr {$inj_tie + 1.2}]
    rect nwell [expr {$well_left - 1.0}] [expr {$inj_bottom - 0.88}] [expr {$xm + $inj_half + 1.0}] $inj_well_top
    strips_to $xm $inj_l $inj_fingers 0 $inj_finger $yi [expr {$inj_tie + 0.3}]
    strips_to $x_injr $inj_l 1 0 $injr_w $y_injr [expr {$inj_tie + 0.3}]
    set out_high [expr {$yi - 0.4}]
    strip_vias $xm $inj_l $inj_fingers 1 [expr {$out_high - 0.4}] [expr {$out_high + 0.4}]
    rect m2 [expr {$xm - $inj_half}] [expr {$out_high - 0.6}] [expr {$xm + $inj_half}] [expr {$out_high + 0.6}]
    foreach x [list [expr {$xc - $m2c_half + 1.5}] $xc [expr {$xc + $m2c_half - 1.5}]] {
        vwire m2 $x [expr {$out_low - 0.6}] [expr {$out_high + 0.6}] 1.0
    }

    # M3 IN ITS ISOLBOX
    set m3_finger [expr {$m3_w / $m3_fingers}]
    set m3_half [expr {$m3_fingers * $pitch / 2.0 + 0.15}]
    set iso_l [expr {2 * $m3_half + 1.4 + 2.1}]
    set iso_w [expr {$m3_finger + 2.99 + 2.1}]
    set iso_x [expr {$xm - $iso_l / 2.0}]
    # The box's NWell is on out, so it keeps NW.b1's 1.8 um from the injector's well on vdd
    set iso_y [expr {$inj_well_top + 1.8}]
    isolbox xiso3 out out $iso_x $iso_y [expr {$iso_x + $iso_l}] [expr {$iso_y + $iso_w}]
    set inner [expr {$iso_y + 1.05}]
    set m3_tie [expr {$inner + 0.7}]
    tie psd psc [expr {$xm - $m3_half}] $m3_tie [expr {$xm + $m3_half}] [expr {$m3_tie + 0.5}]
    set y3 [expr {$m3_tie + 0.5 + 0.55 + $m3_finger / 2.0}]
    fet xm3 sg13_lv_nmos $m3_finger $l $m3_fingers $xm $y3 n $out_coverage
    gate_bar $xm $y3 $m3_finger $l $m3_fingers n 0.4
    set y_g3 [expr {$y3 + $m3_finger / 2.0 + 0.34}]
    strips_to $xm $l $m3_fingers 0 $m3_finger $y3 [expr {$m3_tie + 0.25}]
    set m3_drain [expr {$y3 + 0.15}]
    strip_vias $xm $l $m3_fingers 1 [expr {$m3_drain - 0.15}] [expr {$m3_drain + 0.15}]

    # vdd: the drain bar over the ring on Metal2, down on Metal3 to the injector's tie
    set x_m3_vdd [expr {$xm + $inj_half + 0.1}]
    rect m2 [expr {$xm - $m3_half}] [expr {$m3_drain - 0.35}] [expr {$x_m3_vdd + 0.2}] [expr {$m3_drain + 0.35}]
    vias $x_m3_vdd $m3_drain 2 3
    vwire m3 $x_m3_vdd [expr {$inj_tie + 0.3}] [expr {$m3_drain + 0.2}] 0.4

    # out from the isolbox's tie down across the ring, which it takes along, to the injector's drain bus
    vwire m2 [expr {$xm + 0.5}] [expr {$out_high - 0.6}] [expr {$m3_tie + 0.4}] 1.0
    rect via1 [expr {$xm + 0.1}] [expr {$m3_tie + 0.15}] [expr {$xm + 0.9}] [expr {$m3_tie + 0.35}]
    rect via1 [expr {$xm + 0.1}] [expr {$iso_y + 0.425}] [expr {$xm + 0.9}] [expr {$iso_y + 0.625}]

    # C3 AND RB3
    set c3_half [expr {$c3_side / 2.0}]
    set y_c3 [expr {$iso_y + $iso_w + 1.0 + $c3_half + 0.6}]
    device xc3 cap_cmim [list w $c3_side l $c3_side nx 1 ny 1 doports 0] $xm $y_c3
    set x_rb3 [expr {$xm + $c3_half + 3.5}]
    set y_rb3 [expr {$iso_y + $rb_end + 1.2}]
    device xrb3 rppd [list w $rb_w l $rb_l m 1 nx 1 bar 0 doports 0] $x_rb3 $y_rb3

    # g3: M3's gate bar, rb3's lower end and C3's bottom plate on Metal5
    vias $xm $y_g3 1 5
    vias $x_rb3 [expr {$y_rb3 - $rb_end}] 1 5
    rect m5 [expr {$xm - 0.5}] [expr {$y_g3 - 0.2}] [expr {$x_rb3 + 0.4}] [expr {$y_rb3 - $rb_end + 0.4}]
    vwire m5 $xm [expr {$y_g3 - 0.2}] [expr {$y_c3 - $c3_half}] 1.0

    # y: a TopMetal1 tab from C3's top plate to the upper edge
    set top [expr {$y_rb3 + $rb_end + 2.0}]
    rect m6 [expr {$xm - 1.0}] [expr {$y_c3 + $c3_half - 1.0}] [expr {$xm + 1.0}] $top

    # SERVO CAPACITORS
    # Bottom plates on vss, top plates joined on a TopMetal1 bar at their left. out crosses over
    # the gap between them on TopMetal2, at the height of the injector's drain bus.
    set cc_half [expr {$cc_side / 2.0}]
    set cc_left [expr {$xm + $m2_half + 14.4}]
    set x_cc [expr {$cc_left + 0.6 + $cc_half}]
    set right [expr {$x_cc + $cc_half + 1.9}]
    set gap 3.0
    set y_cc1 [expr {$out_high - $gap - 0.6 - $cc_half}]
    set y_cc2 [expr {$out_high + $gap + 0.6 + $cc_half}]
    device xcc_1 cap_cmim [list w $cc_side l $cc_side nx 1 ny 1 doports 0] $x_cc $y_cc1
    device xcc_2 cap_cmim [list w $cc_side l $cc_side nx 1 ny 1 doports 0] $x_cc $y_cc2
    set x_ota_bar [expr {$cc_left - 2.3}]
    vwire m6 $x_ota_bar [expr {$y_cc1 - 10.0}] [expr {$y_cc2 + 10.0}] 2.0
    foreach y_cap [list $y_cc1 $y_cc2] {
        foreach dy {-8.0 8.0} {
            rect m6 [expr {$x_ota_bar}] [expr {$y_cap + $dy - 1.0}] [expr {$cc_left + 3.0}] [expr {$y_cap + $dy + 1.0}]
        }
    }

    # out: the injector's drain bus up to TopMetal2 at its right end, over the gap to the right edge
    set x_out [expr {$xm + $inj_half - 0.6}]
    vias $x_out $out_high 2 7 0.8
    hwire m7 $out_high [expr {$x_out - 1.0}] $right 2.0

    # OTA
    # One row of devices with their gates above, under the lower capacitor: the tail, the replica's
    # sink xn3, the input pair as one device of two fingers (xa2 left, xa1 right), the second stage's
    # mirror xg2d and xg2 with the power-down switch xsw, and in one well the OTA's mirror as one device
    # (xal1 left), the pull-up xpu and the second stage xg2p. xg2p's source resistor xrg stands right
    # of the well, and the mirror's filter capacitor xcg below the lower capacitor.
    set bottom -8.0
    set x_tail [expr {$cc_left + 4.0}]
    set x_n3 [expr {$x_tail + 5.5}]
    set x_pair [expr {$x_n3 + 6.5}]
    set x_g2 [expr {$x_pair + 7.0}]
    set x_switch [expr {$x_g2 + 2.4}]
    set x_mirror [expr {$x_switch + 8.0}]
    set x_g2d [expr {$x_g2 - 1.84}]
    set x_pu [expr {$x_mirror + 5.36}]
    set x_g2p [expr {$x_pu + 4.7}]
    set x_rg [expr {$x_g2p + 5.8}]

    set y_tail [expr {$bottom + $tail_w / 2.0}]
    set y_n3 [expr {$bottom + $n3_w / 2.0}]
    set y_pair [expr {$bottom + $pair_w / 2.0}]
    set y_mirror [expr {$bottom + $mirror_w / 2.0}]
    set g2_finger [expr {$g2_w / $g2_fingers}]
    set y_g2 [expr {$bottom + $g2_finger / 2.0}]
    set switch_finger [expr {$switch_w / $switch_fingers}]
    set y_switch [expr {$bottom + $switch_finger / 2.0}]
    set y_g2d [expr {$bottom + $g2d_w / 2.0}]
    set g2p_finger [expr {$g2p_w / $g2p_fingers}]
    set y_g2p [expr {$bottom + $g2p_finger / 2.0}]
    set y_pu [expr {$bottom + $pu_w / 2.0}]
    set pair_pitch [expr {$pair_l + 0.38}]
    fet xat sg13_lv_nmos $tail_w $tail_l 1 $x_tail $y_tail n
    fet xn3 sg13_lv_nmos $n3_w $n3_l 1 $x_n3 $y_n3 n
    fet xa sg13_lv_nmos $pair_w $pair_l 2 $x_pair $y_pair n
    fet xal sg13_lv_pmos $mirror_w $mirror_l 2 $x_mirror $y_mirror n
    fet xg2 sg13_lv_nmos $g2_finger $g2_l $g2_fingers $x_g2 $y_g2 n
    fet xg2d sg13_lv_nmos $g2d_w $g2_l 1 $x_g2d $y_g2d n
    fet xsw sg13_lv_nmos $switch_finger $l $switch_fingers $x_switch $y_switch n
    fet xpu sg13_lv_pmos $pu_w $l 1 $x_pu $y_pu n
    fet xg2p sg13_lv_pmos $g2p_finger $g2p_l $g2p_fingers $x_g2p $y_g2p n

    # ties: P+ under the NMOS, N+ under the mirror in its well
    set ota_tie [expr {$bottom - 0.6}]
    tie psd psc [expr {$x_tail - 3.0}] [expr {$ota_tie - 0.6}] [expr {$x_switch + 1.5}] $ota_tie
    set mirror_half [expr {2 * $pair_pitch / 2.0 + 0.15}]
    set g2p_half [expr {$g2p_fingers * ($g2p_l + 0.38) / 2.0 + 0.15}]
    set well_right [expr {$x_g2p + $g2p_half + 1.0}]
    tie nsd nsc [expr {$x_mirror - $mirror_half - 0.4}] [expr {$ota_tie - 0.6}] [expr {$well_right - 0.6}] $ota_tie
    rect nwell [expr {$x_mirror - $mirror_half - 1.0}] [expr {$ota_tie - 1.2}] $well_right [expr {$bottom + $mirror_w + 1.2}]
    strips_to $x_tail $tail_l 1 0 $tail_w $y_tail [expr {$ota_tie - 0.3}]
    strips_to $x_n3 $n3_l 1 1 $n3_w $y_n3 [expr {$ota_tie - 0.3}]
    strips_to $x_switch $l $switch_fingers 0 $switch_finger $y_switch [expr {$ota_tie - 0.3}]
    strips_to $x_mirror $mirror_l 2 1 $mirror_w $y_mirror [expr {$ota_tie - 0.3}]
    strips_to $x_pu $l 1 0 $pu_w $y_pu [expr {$ota_tie - 0.3}]

    # vbn: the tail's and xn3's gates, to a pin on the lower edge
    set n3_gate [expr {$bottom + $n3_w + 0.14}]
    gate_bar $x_tail $y_tail $tail_w $tail_l 1 n [expr {$n3_w + 0.4 - $tail_w}]
    gate_bar $x_n3 $y_n3 $n3_w $n3_l 1 n 0.4
    rect m1 [expr {$x_tail - 1.98}] $n3_gate [expr {$x_n3 + 0.48}] [expr {$n3_gate + 0.4}]
    set x_vbn [expr {$x_tail - 2.6}]
    rect m1 [expr {$x_vbn - 0.2}] $n3_gate [expr {$x_tail - 1.9}] [expr {$n3_gate + 0.4}]
    via1 $x_vbn [expr {$n3_gate + 0.2}]
    set ota_low [expr {$ota_tie - 3.0}]
    vwire m2 $x_vbn $ota_low [expr {$n3_gate + 0.35}] 0.3

    # tail: the tail's drain to the pair's shared source on Metal2
    # The tail is narrower than a via's Metal1 pad, and its gate bar rises beside the drain strip,
    # so the drain takes its via on a Metal1 tab below the diffusion.
    set tail_track [expr {$bottom + 0.3}]
    set x_tail_drain [strip $x_tail $tail_l 1 1]
    set y_tail_via [expr {$bottom - 0.15}]
    rect m1 [expr {$x_tail_drain - 0.13}] [expr {$y_tail_via - 0.2}] [expr {$x_tail_drain + 0.13}] [expr {$bottom + $tail_w / 2.0}]
    via1 $x_tail_drain $y_tail_via
    vwire m2 $x_tail_drain [expr {$y_tail_via - 0.15}] [expr {$tail_track + 0.15}] 0.3
    via1 $x_pair $tail_track
    hwire m2 $tail_track [expr {$x_tail_drain - 0.15}] [expr {$x_pair + 0.15}] 0.3

    # dm: xa1's drain, xal1's drain and the mirror's gates
    set dm_track [expr {$bottom + 2.5}]
    set x_dm_pair [strip $x_pair $pair_l 2 2]
    set x_dm_mirror [strip $x_mirror $mirror_l 2 0]
    via1 $x_dm_pair $dm_track
    via1 $x_dm_mirror $dm_track
    hwire m2 $dm_track [expr {$x_dm_pair - 0.15}] [expr {$x_dm_mirror + 0.15}] 0.3
    gate_bar $x_mirror $y_mirror $mirror_w $mirror_l 2 n 0.4
    rect m1 [expr {$x_dm_mirror - 0.13}] [expr {$bottom + $mirror_w - 0.3}] [expr {$x_dm_mirror + 0.5}] [expr {$bottom + $mirror_w + 0.54}]

    # ota: xa2's and xal2's drains, xpu's drain and xg2p's gate on Metal2, then Metal3 left to the
    # capacitors' bar. xg2p's gate bar rises clear of its strips and reaches right to the ota line.
    set ota_track [expr {$bottom + 4.5}]
    set x_ota_pair [strip $x_pair $pair_l 2 0]
    set x_ota_mirror [strip $x_mirror $mirror_l 2 2]
    set g2p_top [expr {$bottom + $g2p_finger + 0.14}]
    set g2p_gate [expr {$g2p_top + 0.6}]
    set x_ota_rise [expr {$x_g2p + $g2p_half + 0.65}]
    via1 $x_ota_pair $ota_track
    via1 $x_ota_mirror $ota_track
    hwire m2 $ota_track [expr {$x_ota_pair - 0.15}] [expr {$x_ota_rise + 0.15}] 0.3
    gate_bar $x_g2p $y_g2p $g2p_finger $g2p_l $g2p_fingers n 0.8
    rect m1 $x_g2p [expr {$g2p_gate - 0.2}] [expr {$x_ota_rise + 0.15}] [expr {$g2p_gate + 0.2}]
    via1 $x_ota_rise $g2p_gate
    vwire m2 $x_ota_rise [expr {$ota_track - 0.15}] [expr {$g2p_gate + 0.15}] 0.3
    set x_pu_drain [strip $x_pu $l 1 1]
    set y_pu_drain [expr {$bottom + 0.5}]
    via1 $x_pu_drain $y_pu_drain
    hwire m2 $y_pu_drain [expr {$x_pu_drain - 0.15}] [expr {$x_pu + 1.15}] 0.3
    vwire m2 [expr {$x_pu + 1.0}] [expr {$y_pu_drain - 0.15}] [expr {$ota_track + 0.15}] 0.3
    via2 $x_ota_pair $ota_track
    set y_ota_stack [expr {$ota_track}]
    hwire m3 $ota_track [expr {$x_ota_bar - 0.2}] [expr {$x_ota_pair + 0.15}] 0.3
    vias $x_ota_bar $y_ota_stack 3 6

    # g2s: xg2's and xg2d's sources to the switch's middle strip on Metal2, under the vbinj stack
    set g2s_track [expr {$bottom + 0.3}]
    set x_g2d_source [strip $x_g2d $g2_l 1 0]
    strip_vias $x_g2 $g2_l $g2_fingers 0 [expr {$g2s_track - 0.1}] [expr {$g2s_track + 0.1}]
    # xg2d's strip is short, so its via sits low with a Metal2 pad of its own
    set y_g2d_source [expr {$bottom + $g2d_w / 2.0}]
    via1 $x_g2d_source $y_g2d_source
    rect m2 [expr {$x_g2d_source - 0.15}] [expr {$y_g2d_source - 0.15}] [expr {$x_g2d_source + 0.15}] [expr {$g2s_track + 0.15}]
    via1 $x_switch $g2s_track
    hwire m2 $g2s_track [expr {$x_g2d_source - 0.15}] [expr {$x_switch + 0.15}] 0.3

    # g2g: xg2d's drain and gate bridged on Metal1 to xg2's gate bar, then Metal3 right to xg2p's
    # drains and down to xcg
    set g2_gate [expr {$bottom + 3.34}]
    set bridge [expr {$bottom + 2.95}]
    gate_bar $x_g2 $y_g2 $g2_finger $g2_l $g2_fingers n [expr {$g2_gate + 0.2 - ($bottom + $g2_finger + 0.14)}]
    gate_bar $x_g2d $y_g2d $g2d_w $g2_l 1 n [expr {$bridge + 0.15 - ($bottom + $g2d_w + 0.14)}]
    set x_g2d_drain [strip $x_g2d $g2_l 1 1]
    rect m1 [expr {$x_g2d_drain - 0.13}] [expr {$bottom + $g2d_w - 0.2}] [expr {$x_g2d_drain + 0.13}] [expr {$bridge + 0.15}]
    rect m1 [expr {$x_g2d - 0.13}] [expr {$bridge - 0.15}] [expr {$x_g2 + 0.2}] [expr {$bridge + 0.15}]
    vias $x_g2 $g2_gate 1 3
    set x_g2p_last [strip $x_g2p $g2p_l $g2p_fingers [expr {$g2p_fingers - 1}]]
    hwire m3 $g2_gate [expr {$x_g2 - 0.15}] [expr {$x_g2p_last + 0.15}] 0.3
    for {set k 1} {$k < $g2p_fingers} {incr k 2} {
        set x [strip $x_g2p $g2p_l $g2p_fingers $k]
        vias $x $g2_gate 1 3
    }

    # vbc: the switch's gate bar on Metal3 left to the vbc line
    gate_bar $x_switch $y_switch $switch_finger $l $switch_fingers n 0.4
    set switch_gate [expr {$bottom + $switch_finger + 0.34}]
    via1 $x_switch $switch_gate
    via2 $x_switch $switch_gate
    hwire m2 $switch_gate [expr {$x_switch - 0.3}] [expr {$x_switch + 0.3}] 0.3
    hwire m3 $switch_gate [expr {$x_vbc - 0.2}] [expr {$x_switch + 0.15}] 0.3
    vwire m3 $x_vbc [expr {$switch_gate - 0.15}] 0 0.4

    # g2e: xg2p's sources on Metal2 right to xrg's lower end; xrg's upper end to the vdd spine on Metal3
    set g2e_track [expr {$bottom + 1.5}]
    for {set k 0} {$k <= $g2p_fingers} {incr k 2} {
        via1 [strip $x_g2p $g2p_l $g2p_fingers $k] $g2e_track
    }
    set rg_end [expr {$rg_l / 2.0 + 0.26}]
    set y_rg [expr {$g2e_track + $rg_end}]
    device xrg rppd [list w $rb_w l $rg_l m 1 nx 1 bar 0 doports 0] $x_rg $y_rg
    via1 $x_rg $g2e_track
    hwire m2 $g2e_track [expr {[strip $x_g2p $g2p_l $g2p_fingers 0] - 0.15}] [expr {$x_rg + 0.15}] 0.3
    set y_rg_top [expr {$y_rg + $rg_end}]

    # pdb: from its pin under the tie on Metal2, up left of xpu and into its gate bar
    set pdb_track [expr {$ota_low + 1.1}]
    set x_pdb_pin [expr {$x_pair + 2.0}]
    set x_pdb_rise [expr {$x_pu - 0.9}]
    set pu_gate [expr {$bottom + $pu_w + 0.34}]
    gate_bar $x_pu $y_pu $pu_w $l 1 n 0.4
    via1 $x_pu $pu_gate
    hwire m2 $pu_gate [expr {$x_pdb_rise - 0.15}] [expr {$x_pu + 0.15}] 0.3
    vwire m2 $x_pdb_rise $pdb_track [expr {$pu_gate + 0.15}] 0.3
    hwire m2 $pdb_track [expr {$x_pdb_pin - 0.15}] [expr {$x_pdb_rise + 0.15}] 0.3
    via2 $x_pdb_pin $pdb_track
    vwire m3 $x_pdb_pin $ota_low [expr {$pdb_track + 0.15}] 0.3

    # XCG
    # Below the lower capacitor, its bottom plate joined to that capacitor's on vss by Metal5, and its
    # top plate on a TopMetal1 tab right to a stack that takes g2g up on Metal3
    set cg_half [expr {$cg_side / 2.0}]
    set x_cg [expr {$x_cc - 6.14}]
    set y_cg [expr {$y_cc1 - $cc_half - 3.7 - $cg_half}]
    device xcg cap_cmim [list w $cg_side l $cg_side nx 1 ny 1 doports 0] $x_cg $y_cg
    rect m5 [expr {$x_cg - 5.0}] [expr {$y_cg + $cg_half}] [expr {$x_cg + 5.0}] [expr {$y_cc1 - $cc_half}]
    set x_cg_stack [expr {$x_cg + $cg_half + 3.0}]
    set y_cg_stack [expr {$y_cg + 4.0}]
    rect m6 [expr {$x_cg + $cg_half - 1.0}] [expr {$y_cg_stack - 1.0}] $x_cg_stack [expr {$y_cg_stack + 1.0}]
    vias $x_cg_stack $y_cg_stack 3 6
    vwire m3 $x_cg_stack [expr {$y_cg_stack - 0.2}] [expr {$g2_gate + 0.15}] 0.3

    # xa2's gate is r3, xa1's is sense, each on its own Metal1 pad above the pair
    set pair_gate [expr {$bottom + $pair_w + 0.14}]
    set gate_half [expr {($pair_l - 0.04) / 2.0}]
    set x_r3_gate [expr {$x_pair - $pair_pitch / 2.0}]
    set x_sense_gate [expr {$x_pair + $pair_pitch / 2.0}]
    rect m1 [expr {$x_r3_gate - $gate_half}] $pair_gate [expr {$x_r3_gate + $gate_half}] [expr {$pair_gate + 0.4}]
    rect m1 [expr {$x_sense_gate - $gate_half}] $pair_gate [expr {$x_sense_gate + $gate_half}] [expr {$pair_gate + 0.4}]

    # M3's replica in its own isolbox above xn3, its source on a tie at its right
    set r_x [expr {$x_n3 - 3.0}]
    set r_y [expr {$pair_gate + 1.2}]
    set r_l 5.4
    set r_w [expr {$m3r_w + 1.94 + 2.1}]
    isolbox xiso3r r3 vdd $r_x $r_y [expr {$r_x + $r_l}] [expr {$r_y + $r_w}]
    set x_m3r [expr {$r_x + 1.05 + 0.7 + 0.405}]
    set y_m3r [expr {$r_y + 1.05 + 0.7 + $m3r_w / 2.0}]
    fet xm3r sg13_lv_nmos $m3r_w $l 1 $x_m3r $y_m3r n $out_coverage
    gate_bar $x_m3r $y_m3r $m3r_w $l 1 n 0.4
    set x_r3_tie [expr {$x_m3r + 0.405 + 0.55}]
    tie psd psc $x_r3_tie [expr {$y_m3r - $m3r_w / 2.0}] [expr {$x_r3_tie + 0.5}] [expr {$y_m3r + $m3r_w / 2.0}]
    set x_m3r_source [strip $x_m3r $l 1 1]
    set x_m3r_drain [strip $x_m3r $l 1 0]
    rect m1 [expr {$x_m3r_source - 0.13}] [expr {$y_m3r - 0.5}] $x_r3_tie [expr {$y_m3r - 0.1}]
    set r_gate_top [expr {$y_m3r + $m3r_w / 2.0 + 0.54}]
    rect m1 [expr {$x_m3r - 0.13}] [expr {$r_gate_top - 0.1}] [expr {$x_m3r + 0.13}] [expr {$r_y + $r_w - 0.5}]
    via1 $x_m3r_drain $y_m3r
    hwire m2 $y_m3r [expr {$r_x + 0.3}] [expr {$x_m3r_drain + 0.15}] 0.3
    via1 [expr {$r_x + 0.525}] $y_m3r

    # r3: the replica's tie, xn3's drain and xa1's gate on Metal2
    set x_r3 [expr {$x_r3_tie + 0.25}]
    set x_n3_drain [strip $x_n3 $n3_l 1 0]
    set r3_track [expr {$pair_gate + 0.2}]
    via1 $x_r3 $y_m3r
    vwire m2 $x_r3 [expr {$r3_track - 0.15}] [expr {$y_m3r + 0.15}] 0.3
    hwire m2 $r3_track [expr {$x_n3_drain - 0.15}] [expr {$x_r3_gate + 0.15}] 0.3
    via1 $x_r3_gate $r3_track
    via1 $x_n3_drain [expr {$bottom + $n3_w - 0.3}]
    vwire m2 $x_n3_drain [expr {$bottom + $n3_w - 0.45}] [expr {$r3_track + 0.15}] 0.3

    # RS
    # rs lies between the injector and the pair, its left end on out and its right end on sense
    set y_rs [expr {$out_high + 2.9}]
    set x_rs [expr {$x_sense_gate + 4.2 - $rb_end}]
    device xrs rppd [list w $rb_w l $rb_l m 1 nx 1 bar 0 doports 0] $x_rs $y_rs 90
    vias [expr {$x_rs - $rb_end}] $y_rs 1 5
    hwire m5 $out_high [expr {$x_out - 0.4}] [expr {$x_rs - $rb_end + 0.4}] 0.8
    vwire m5 [expr {$x_rs - $rb_end}] [expr {$out_high - 0.4}] [expr {$y_rs + 0.2}] 0.8
    set x_sense [expr {$x_rs + $rb_end}]
    via1 $x_sense $y_rs
    vwire m2 $x_sense [expr {$pair_gate + 0.05}] [expr {$y_rs + 0.15}] 0.3
    hwire m2 [expr {$pair_gate + 0.2}] [expr {$x_sense_gate - 0.15}] [expr {$x_sense + 0.15}] 0.3
    via1 $x_sense_gate [expr {$pair_gate + 0.2}]

    # VBINJ
    # From the gate bar's right end on Metal4, down past M2c and right to xg2's drain and the pin
    set x_vbinj [expr {$xm + $inj_half + 1.6}]
    hwire m1 $y_vbinj [expr {$xm + $inj_half - 0.5}] [expr {$x_vbinj + 0.2}] 0.4
    vias $x_vbinj $y_vbinj 1 4
    set vbinj_track [expr {$y_vbinj - 4.5}]
    vwire m4 $x_vbinj $vbinj_track [expr {$y_vbinj + 0.2}] 0.4
    set x_g2_drain [strip $x_g2 $g2_l $g2_fingers 1]
    set x_vbinj_pin [expr {$x_g2 + 1.75}]
    hwire m4 $vbinj_track [expr {$x_vbinj - 0.2}] [expr {$x_vbinj_pin + 0.2}] 0.4
    vwire m4 $x_vbinj_pin $ota_low [expr {$vbinj_track + 0.2}] 0.4
    set g2_drain [expr {$bottom + 1.0}]
    vias $x_g2_drain $g2_drain 1 3
    hwire m3 $g2_drain [expr {$x_g2_drain - 0.2}] [expr {$x_vbinj_pin + 0.2}] 0.4
    vias $x_vbinj_pin $g2_drain 3 4

    # SUPPLIES
    # vss on Metal5 from M2's tie into the lower capacitor's bottom plate, which the OTA's ties reach
    # straight up. The upper plate joins it on Metal4 under out. vdd on a Metal3 spine at the right
    # edge, fed by Metal3 lines from the injector's tie, the mirror's tie and the replica's ring.
    set y_vss 2.6
    set x_vdd [expr {$right - 1.5}]
    set x_join [expr {$right - 3.0}]
    vias [expr {$xm + 21.1}] $y_vss 1 5
    hwire m5 $y_vss [expr {$xm + 20.9}] [expr {$cc_left + 1.0}] 0.8
    foreach x [list $x_tail [expr {$x_g2 + 1.0}]] {
        vias $x [expr {$ota_tie - 0.3}] 1 5
    }
    vias $x_join [expr {$out_high - 3.0}] 4 5
    vias $x_join [expr {$out_high + 3.0}] 4 5
    vwire m4 $x_join [expr {$out_high - 3.2}] [expr {$out_high + 3.2}] 0.4
    set y_vss_pin [expr {$y_cc1 - $cc_half + 1.0}]
    vias [expr {$right - 4.0}] $y_vss_pin 4 5 0.8

    vwire m3 $x_vdd $ota_low [expr {$inj_tie + 0.5}] 0.4
    vias [expr {$xm + $inj_half + 0.1}] [expr {$inj_tie + 0.3}] 1 3
    hwire m3 [expr {$inj_tie + 0.3}] [expr {$xm + $inj_half - 0.1}] [expr {$x_vdd + 0.2}] 0.4
    vias [expr {$x_mirror + $mirror_half + 0.2}] [expr {$ota_tie - 0.3}] 1 3
    hwire m3 [expr {$ota_tie - 0.3}] [expr {$x_mirror + $mirror_half}] [expr {$x_vdd + 0.2}] 0.4
    vias [expr {$r_x + $r_l - 0.525}] [expr {$r_y + $r_w - 0.525}] 1 3
    hwire m3 [expr {$r_y + $r_w - 0.525}] [expr {$r_x + $r_l - 0.725}] [expr {$x_vdd + 0.2}] 0.4
    vias $x_rg $y_rg_top 1 3
    hwire m3 $y_rg_top [expr {$x_rg - 0.2}] [expr {$x_vdd + 0.2}] 0.4
    vias $x_rb3 [expr {$y_rb3 + $rb_end}] 1 4
    hwire m4 [expr {$y_rb3 + $rb_end}] [expr {$x_rb3 - 0.2}] [expr {$x_vdd + 0.2}] 0.4
    vwire m4 $x_vdd [expr {$inj_tie + 0.3}] [expr {$y_rb3 + $rb_end + 0.2}] 0.4
    vias $x_vdd [expr {$inj_tie + 0.3}] 3 4

    # PINS
    pin a m3 0 [expr {$y_a - 0.25}] 0.5 [expr {$y_a + 0.25}]
    pin y m6 [expr {$xm - 1.0}] [expr {$top - 1.0}] [expr {$xm + 1.0}] $top
    pin g3 m5 [expr {$x_rb3 - 0.4}] [expr {$y_rb3 - $rb_end - 0.4}] [expr {$x_rb3 + 0.4}] [expr {$y_rb3 - $rb_end + 0.4}]
    pin out m7 [expr {$right - 2.0}] [expr {$out_high - 1.0}] $right [expr {$out_high + 1.0}]
    pin vb2 m2 [expr {$xm + $m2_half + 0.75}] 0 [expr {$xm + $m2_half + 1.05}] 0.3
    pin vbc m3 [expr {$x_vbc - 0.2}] 0 [expr {$x_vbc + 0.2}] 0.4
    pin vbn m2 [expr {$x_vbn - 0.15}] $ota_low [expr {$x_vbn + 0.15}] [expr {$ota_low + 0.3}]
    pin pdb m3 [expr {$x_pdb_pin - 0.15}] $ota_low [expr {$x_pdb_pin + 0.15}] [expr {$ota_low + 0.3}]
    pin vbinj m4 [expr {$x_vbinj_pin - 0.2}] $ota_low [expr {$x_vbinj_pin + 0.2}] [expr {$ota_low + 0.4}]
    pin vdd m3 [expr {$x_vdd - 0.2}] $ota_low [expr {$x_vdd + 0.2}] [expr {$ota_low + 0.4}]
    pin vss m4 [expr {$right - 4.4}] [expr {$y_vss_pin - 0.4}] [expr {$right - 3.6}] [expr {$y_vss_pin + 0.4}]

    global replica_place
    set replica_place [list [expr {$xm + $m2_half + 1.0 + $pitch + 0.15}] $ym]
    global cancelling_isolboxes isolboxes
    set cancelling_isolboxes $isolboxes
    finish cancelling_stage
}

# CORE
# The five blocks placed by their origins. The divider stands right of Cin, its x bar a short
# TopMetal1 jump from Cin's top plates, and the cancelling stage right of the divider with M2's
# gate at the height of the divider's a tab. The matching amplifier lies above the divider, its
# supplies and vbp running down a channel between Cin and the divider. The bias lines run in a
# channel above the bias generator, each on its own metal.
proc rajah_hush {} {
    global replica_place isolboxes cancelling_isolboxes pin_places
    bias_generator 0

    set origin(matching_stage) {0 0}
    set origin(suppression_divider) {146 98.11}
    set origin(cancelling_stage) {236 116}
    set origin(bias_generator_core) {150 25}
    set origin(trim_dac) {300 28}

    # pin places in the core
    foreach {cell names} {
        matching_stage {rf_in x y vbp vdd vss}
        suppression_divider {x y a}
        cancelling_stage {a y out vb2 vbc vbn pdb vbinj vdd vss g3}
        bias_generator_core {iref vbp vb2 vbinj vbc vpd pdb vdd vss}
        trim_dac {trim3 trim2 trim1 trim0 vpd iout ioff vdd vss}
    } {
        lassign $origin($cell) x0 y0
        foreach name $names {
            lassign $pin_places($cell,$name) x y
            set at($cell,$name) [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
        }
    }

    load rajah_hush_drawn -silent
    box values 0 0 0 0
    foreach cell [array names origin] {
        lassign $origin($cell) x0 y0
        getcell $cell 0 child 0 0 parent $x0 $y0
    }
    lassign $origin(cancelling_stage) xc yc
    m2_replica [expr {$xc + [lindex $replica_place 0]}] [expr {$yc + [lindex $replica_place 1]}]

    # x: TopMetal1 jumps from Cin's top plates to the divider's bar
    lassign $at(suppression_divider,x) xd yd
    lassign $at(matching_stage,x) xm ym
    foreach dy {0.0 25.0} {
        hwire m6 [expr {$yd + $dy}] [expr {$xm - 1.0}] [expr {$xd + 1.0}] 3.0
    }
    set x_label [list [expr {($xm + $xd) / 2.0}] $yd]

    # a: the divider's tab straight on to M2's gate strap, down to Metal3 at the stage's edge
    lassign $at(suppression_divider,a) xa ya
    lassign $at(cancelling_stage,a) xe ye
    set x_drop [expr {$xe + 2.5}]
    hwire m6 $ya [expr {$xa - 0.5}] [expr {$x_drop + 1.0}] 2.0
    vias $x_drop $ya 3 6
    vwire m3 $x_drop [expr {min($ya, $ye) - 0.25}] [expr {max($ya, $ye) + 0.25}] 0.5
    hwire m3 $ye [expr {$xe - 0.1}] [expr {$x_drop + 0.25}] 0.5
    set a_label [list [expr {($xa + $x_drop) / 2.0}] $ya]

    # y: from the amplifier down to the divider's Cf1 line, and over the cancelling stage's top
    # to C3's plate
    lassign $at(matching_stage,y) xy yy
    lassign $at(suppression_divider,y) xf yf
    lassign $at(cancelling_stage,y) xt yt
    set y_line [expr {$yt + 2.4}]
    hwire m4 $yy [expr {$xy - 0.4}] [expr {$xf + 0.5}] 1.0
    vwire m4 $xf [expr {$yf - 0.5}] $y_line 1.0
    hwire m4 $y_line [expr {$xf - 0.5}] [expr {$xt + 1.0}] 1.0
    vias $xt $y_line 4 6 1.0
    vwire m6 $xt [expr {$yt - 0.5}] [expr {$y_line + 0.5}] 2.0
    set y_label [list [expr {($xf + $xt) / 2.0}] $y_line]

    # LEFT CHANNEL
    # Between Cin and the divider: vss on Metal2, vdd and vbp on Metal3
    set x_vss 144.3
    set x_vdd 145.1
    set x_vbp 145.9
    set x_iref 149.3
    set vss_rail 10.0
    set vdd_rail 16.0

    lassign $at(matching_stage,vss) x y
    via2 [expr {$x + 0.2}] $y
    hwire m2 $y [expr {$x_vss - 0.2}] [expr {$x + 0.35}] 0.4
    vwire m2 $x_vss [expr {$vss_rail - 1.0}] [expr {$y + 0.2}] 0.4
    vias $x_vss [expr {$vss_rail - 0.8}] 2 4

    lassign $at(matching_stage,vdd) x y
    hwire m3 $y [expr {$x_vdd - 0.2}] [expr {$x + 0.2}] 0.4
    vwire m3 $x_vdd [expr {$vdd_rail - 0.8}] [expr {$y + 0.2}] 0.4
    vias $x_vdd [expr {$vdd_rail - 0.8}] 3 5

    lassign $at(matching_stage,vbp) x y
    lassign $at(bias_generator_core,vbp) xb yb
    hwire m3 $y [expr {$x_vbp - 0.2}] [expr {$x + 0.2}] 0.4
    vwire m3 $x_vbp $yb [expr {$y + 0.2}] 0.4
    hwire m3 $yb [expr {$x_vbp - 0.2}] [expr {$xb + 0.2}] 0.4

    # BIAS LINES
    # iref on Metal2 at 97 (also down to its pin), vbinj on Metal4 at 98 rising on Metal3, pdb on
    # Metal3 at 99, vbc on Metal3 at 100, vb2 on Metal4 at 101
    lassign $at(bias_generator_core,iref) x y
    lassign $at(cancelling_stage,vbn) xn yn
    set t_iref 97.0
    vwire m2 $x [expr {$y - 0.15}] $t_iref 0.3
    hwire m2 $t_iref $x_iref [expr {$xn + 0.15}] 0.3
    vwire m2 $xn $t_iref [expr {$yn + 0.15}] 0.3
    vwire m2 $x_iref 0 [expr {$t_iref + 0.15}] 0.3

    lassign $at(bias_generator_core,vbinj) x y
    lassign $at(cancelling_stage,vbinj) xv yv
    set t_vbinj 98.0
    vwire m4 $x [expr {$y - 0.2}] $t_vbinj 0.4
    hwire m4 $t_vbinj [expr {$x - 0.2}] [expr {$xv + 0.2}] 0.4
    vias $xv $t_vbinj 3 4
    vwire m3 $xv $t_vbinj [expr {$yv + 0.2}] 0.4
    vias $xv [expr {$yv + 0.2}] 3 4

    # ioff: the DAC's off current up on Metal4 and along the vbinj line into the injector's diode
    lassign $at(trim_dac,ioff) xo yo
    vias $xo $yo 3 4
    vwire m4 $xo $yo [expr {$t_vbinj + 0.2}] 0.4
    hwire m4 $t_vbinj [expr {$xv - 0.2}] [expr {$xo + 0.2}] 0.4

    lassign $at(bias_generator_core,vbc) x y
    lassign $at(cancelling_stage,vbc) xv yv
    set t_vbc 100.0
    vwire m3 $x [expr {$y - 0.2}] $t_vbc 0.4
    hwire m3 $t_vbc [expr {$x - 0.2}] [expr {$xv + 0.2}] 0.4
    vwire m3 $xv $t_vbc [expr {$yv + 0.2}] 0.4

    lassign $at(bias_generator_core,vb2) x y
    lassign $at(cancelling_stage,vb2) xv yv
    lassign $at(trim_dac,iout) xi yi
    set t_vb2 101.0
    set x_iout [expr {$xi + 1.0}]
    vwire m4 $x [expr {$y - 0.2}] $t_vb2 0.4
    hwire m4 $t_vb2 [expr {$x - 0.2}] [expr {$x_iout + 0.2}] 0.4
    vias [expr {$xv + 1.0}] $t_vb2 2 4
    hwire m2 $t_vb2 [expr {$xv - 0.15}] [expr {$xv + 1.0}] 0.3
    vwire m2 $xv $t_vb2 [expr {$yv + 0.15}] 0.3
    hwire m2 $yi [expr {$xi - 0.15}] [expr {$x_iout + 0.2}] 0.26
    vias $x_iout $yi 2 4
    vwire m4 $x_iout $yi $t_vb2 0.4

    # pdb on Metal3 at 99 from the bias generator to the OTA's pull-up, left of the vbinj rise
    lassign $at(bias_generator_core,pdb) x y
    lassign $at(cancelling_stage,pdb) xp yp
    set t_pdb 99.0
    vwire m3 $x [expr {$y - 0.15}] [expr {$t_pdb + 0.15}] 0.3
    hwire m3 $t_pdb [expr {$x - 0.15}] [expr {$xp + 0.15}] 0.3
    vwire m3 $xp [expr {$t_pdb - 0.15}] [expr {$yp + 0.15}] 0.3

    # vpd from the bias generator's right edge to the DAC's bus, on a Metal2 stub of its own
    lassign $at(bias_generator_core,vpd) x y
    lassign $at(trim_dac,vpd) xd yd
    set x_vpd [expr {$x + 1.4}]
    set y_stub [expr {[lindex $origin(trim_dac) 1] + 11.775}]
    hwire m3 $y [expr {$x - 0.2}] [expr {$x_vpd + 0.2}] 0.4
    vwire m3 $x_vpd $y_stub $y 0.4
    vias $x_vpd $y_stub 2 3
    hwire m2 $y_stub [expr {$x_vpd - 0.2}] [expr {$xd + 0.15}] 0.3

    # SUPPLY RAILS
    # vss on Metal4 and vdd on Metal5 along the lower edge; blocks drop onto them
    lassign $at(cancelling_stage,out) x_right y_out
    hwire m4 $vss_rail [expr {$x_vss - 0.2}] $x_right 4.0
    hwire m5 $vdd_rail [expr {$x_vdd - 0.4}] $x_right 4.0

    lassign $at(bias_generator_core,vss) x y
    set x_drop [expr {$x + 1.0}]
    vias $x_drop $y 4 5
    vwire m4 $x_drop $vss_rail $y 0.4
    lassign $at(bias_generator_core,vdd) x y
    set x_drop [expr {$x - 0.5}]
    vwire m5 $x_drop $vdd_rail $y 0.8

    lassign $origin(trim_dac) xd yd
    vias [expr {$xd + 0.55}] [expr {$yd + 8.0}] 1 5
    vwire m5 [expr {$xd + 0.55}] $vdd_rail [expr {$yd + 8.0}] 0.8
    vias [expr {$xd + 30.0}] [expr {$yd + 0.25}] 1 4
    vwire m4 [expr {$xd + 30.0}] $vss_rail [expr {$yd + 0.25}] 0.4

    lassign $at(cancelling_stage,vss) x y
    vwire m4 $x $vss_rail $y 0.8
    lassign $at(cancelling_stage,vdd) x y
    vwire m3 $x [expr {$vdd_rail - 0.8}] $y 0.4
    vias $x [expr {$vdd_rail - 0.8}] 3 5

    # TRIM PINS
    foreach bit {3 2 1 0} {
        lassign $at(trim_dac,trim$bit) x y
        vwire m3 $x 0 $y 0.3
    }

    # ONE CELL, THE CORE'S LABELS ONLY
    select top cell
    flatten rajah_hush
    load rajah_hush
    select top cell
    erase labels
    lassign $at(matching_stage,rf_in) x y
    pin rf_in m5 0.4 [expr {$y - 1.0}] 2.4 [expr {$y + 1.0}]
    pin rf_out m7 [expr {$x_right - 2.0}] [expr {$y_out - 1.0}] $x_right [expr {$y_out + 1.0}]
    foreach bit {3 2 1 0} {
        lassign $at(trim_dac,trim$bit) x y
        pin trim$bit m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
    }
    pin iref m2 [expr {$x_iref - 0.15}] 0 [expr {$x_iref + 0.15}] 0.3
    pin vdd m5 [expr {$x_right - 1.0}] [expr {$vdd_rail - 2.0}] $x_right [expr {$vdd_rail + 2.0}]
    pin vss m4 [expr {$x_right - 1.0}] [expr {$vss_rail - 2.0}] $x_right [expr {$vss_rail + 2.0}]
    foreach {name layer place} [list x m6 $x_label y m4 $y_label a m6 $a_label g3 m5 $at(cancelling_stage,g3)] {
        lassign $place x y
        box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label $name c $layer
    }

    # the cancelling stage's isolboxes, by their nets in the core
    set isolboxes {}
    foreach box $cancelling_isolboxes {
        lassign $box name isosub nwell l w
        set nets {}
        foreach net [list $isosub $nwell] {
            switch -- $net {
                out {lappend nets rf_out}
                vdd {lappend nets vdd}
                default {lappend nets xcancel_$net}
            }
        }
        lappend isolboxes [list xcancel_$name {*}$nets $l $w]
    }
    global out_dir
    gds write $out_dir/rajah_hush.gds
    write_isolboxes rajah_hush
}

# CELLS
# A list of blocks in LAYOUT_CELLS draws only those
set cells {trim_dac suppression_divider matching_stage cancelling_stage bias_generator rajah_hush}
if {[info exists env(LAYOUT_CELLS)]} {
    set cells $env(LAYOUT_CELLS)
}
if {[catch {
    foreach cell $cells {
        $cell
    }
} error]} {
    puts stderr "layout failed: $error"
    exit 1
}
quit -noprompt
