# SETUP
set cell rajah_hush
set out_dir build/lef
file mkdir $out_dir

# Name, LEF direction and use of each port
set ports {
    rf_in  input  analog
    rf_out output analog
    trim3  input  signal
    trim2  input  signal
    trim1  input  signal
    trim0  input  signal
    iref   input  analog
    vdd    inout  power
    vss    inout  ground
}

# The GDS's labels all come back as ports, the probe labels of x, y, a and g3 too, and the abstract
# must not offer those inner nets as pins
set probes {x y a g3}

if {[catch {
    gds read build/layout/$cell.gds
    load $cell
    select top cell

    # PINS
    foreach name $probes {
        port $name remove
    }
    set found {}
    set index [port first]
    while {$index >= 0} {
        lappend found [port $index name]
        set index [port $index next]
    }
    set wanted {}
    foreach {name direction use} $ports {
        lappend wanted $name
    }
    if {[lsort $found] ne [lsort $wanted]} {
        error "ports of $cell are {$found}, not {$wanted}"
    }
    foreach {name direction use} $ports {
        port $name class $direction
        port $name use $use
    }

    # ABSTRACT
    # Hidden: each metal is covered by obstructions except at the pins, so the abstract shows no inner wiring
    lef write $out_dir/$cell.lef -hide
} error]} {
    puts stderr "lef failed: $error"
    exit 1
}
quit -noprompt
