# ==============================================================================
# core.tcl            Magic script drawing the receiver core
# ==============================================================================

# Every device comes from the kit's own generators. Sizes and nets are read
# from the core's schematic netlist, so the drawing follows the schematic and
# this file only says where each unit goes. Each row of devices has a wiring
# channel above it with one metal3 track a net. Drains and sources rise in
# metal2 to their track, gates rise beside their device, and nets that leave
# a row run on metal4 spines at the right-hand edge.

set netlist_path $env(CORE_NETLIST)
set output_dir   $env(CORE_LAYOUT_DIR)
set top          core

# ------------------------------------------------------------------------------
# Drawing rules, microns
# ------------------------------------------------------------------------------

set grid            0.005
set track_pitch     0.70
set track_width     0.30
set riser_width     0.30
set device_gap      2.00
set row_gap         1.20
set well_margin     0.60
set tap_height      0.40
set spine_pitch     0.80
set spine_width     0.40

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

proc read_subckts {path} {
    set handle [open $path]
    set text   [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text

    set subckts [dict create]
    set current ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                dict set subckts $current ports [lrange $words 2 end]
                dict set subckts $current lines {}
            }
            .ends   { set current "" }
            default {
                if {$current ne ""} {
                    set entry [dict get $subckts $current]
                    dict lappend entry lines $words
                    dict set subckts $current $entry
                }
            }
        }
    }
    return $subckts
}

# Devices of a subcircuit, flattened, as {path model nets parameters}.
proc flatten {subckts name prefix portmap} {
    set devices {}
    foreach words [dict get $subckts $name lines] {
        set nets   {}
        set params [dict create]
        set model  ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^([a-z_]+)=(.*)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets  [lrange $nets 0 end-1]
        set mapped {}
        foreach net $nets {
            if {[dict exists $portmap $net]} {
                lappend mapped [dict get $portmap $net]
            } else {
                lappend mapped "$prefix$net"
            }
        }
        set path "$prefix[lindex $words 0]"
        if {[dict exists $subckts $model]} {
            set inner [dict create]
            foreach port [dict get $subckts $model ports] net $mapped {
                dict set inner $port $net
            }
            lappend devices {*}[flatten $subckts $model "$path/" $inner]
        } else {
            lappend devices [list $path $model $mapped $params]
        }
    }
    return $devices
}

proc microns {value} {
    if {[regexp {^([0-9.eE+-]+)u$} $value -> number]} {
        return [expr {double($number)}]
    }
    return [expr {$value * 1e6}]
}

set subckts [read_subckts $netlist_path]
set ports   [dict get $subckts $top ports]
set portmap [dict create]
foreach port $ports { dict set portmap $port $port }
set devices [dict create]
foreach device [flatten $subckts $top "" $portmap] {
    dict set devices [lindex $device 0] $device
}

# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc paint_box {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

# A via between two metals, as a square contact area.
proc via_at {layer x y {size 0.36}} {
    set half [expr {$size / 2}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Rectangles and labels of a generated cell, from its .mag file.
proc cell_shapes {cell} {
    global output_dir
    writeall force $cell
    set handle [open [file join $output_dir $cell.mag]]
    set text   [read $handle]
    close $handle

    set shapes [dict create rects {} labels {}]
    set layer ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            if {$layer ne "checkpaint"} {
                dict lappend shapes rects [list $layer $x0 $y0 $x1 $y1]
            }
        } elseif {[regexp {^rlabel (\S+) (\S+) (\S+) \S+ \S+ \S+ (\S+)} $line -> type x y name]} {
            dict lappend shapes labels [list $name $x $y]
        }
    }
    return $shapes
}

# ------------------------------------------------------------------------------
# Net tracks and spines
# ------------------------------------------------------------------------------

# channel -> net -> {y xmin xmax}
set tracks [dict create]
# net -> list of {x y} points that need a via2 down onto the track
set drops  [dict create]

# The other half of a differential net, or "".
proc partner {net} {
    set pairs {act rep gate_active gate_replica outp outn}
    set index [lsearch $pairs $net]
    if {$index >= 0} {
        return [lindex $pairs [expr {$index ^ 1}]]
    }
    if {[string match xactive/* $net]} {
        return "xreplica/[string range $net 8 end]"
    }
    if {[string match xreplica/* $net]} {
        return "xactive/[string range $net 9 end]"
    }
    set leaf [lindex [split $net /] end]
    set stem [string range $net 0 end-[string length $leaf]]
    foreach {one other} {xp xn midp midn taila tailb} {
        if {$leaf eq $one}   { return "$stem$other" }
        if {$leaf eq $other} { return "$stem$one" }
    }
    return ""
}

# Both halves of a differential net get tracks in one channel, each with an
# empty slot on either side, so they see alike neighbours and little of
# each other: coupling between the halves loads the differential signal.
# The half whose name sorts first always takes the lower slot. Left to the
# order in which a row reached them, act took the lower slot in some
# channels and rep in others, and act carried 5.7 fF more to vdd.
set slots [dict create]

# The detector outputs get vss shields three pitches outside their pair.
# Without them rep lay three pitches from the active stack node and act five,
# and the stack nodes follow the rail, which coupled it unequally into the
# filter inputs. Shields one pitch off added 45 fF to each output and
# slowed the leg's recovery by 12%, so two empty slots stand between.
set shields    [dict create]
set shield_gap 2

proc track_y {channel net} {
    global tracks channel_base track_pitch slots shields shield_gap
    if {![dict exists $tracks $channel $net]} {
        if {![dict exists $slots $channel]} {
            dict set slots $channel 0
        }
        set next  [dict get $slots $channel]
        set base  [dict get $channel_base $channel]
        set other [partner $net]
        if {$other ne "" && ![dict exists $tracks $channel $other]} {
            lassign [lsort [list $net $other]] lower upper
            set shift [expr {$lower eq "act" ? $shield_gap : 0}]
            dict set tracks $channel $lower [list [expr {$base + ($next + $shift + 1.5) * $track_pitch}] 1e9 -1e9]
            dict set tracks $channel $upper [list [expr {$base + ($next + $shift + 3.5) * $track_pitch}] 1e9 -1e9]
            dict set slots $channel [expr {$next + 2 * $shift + 5}]
            if {$lower eq "act"} {
                dict set shields $channel [list \
                    [expr {$base + ($next + 0.5) * $track_pitch}] \
                    [expr {$base + ($next + 2 * $shift + 4.5) * $track_pitch}]]
            }
        } else {
            dict set tracks $channel $net [list [expr {$base + ($next + 0.5) * $track_pitch}] 1e9 -1e9]
            dict set slots $channel [expr {$next + 1}]
        }
    }
    return [lindex [dict get $tracks $channel $net] 0]
}

proc widen_track {channel net x} {
    global tracks
    lassign [dict get $tracks $channel $net] y low high
    dict set tracks $channel $net [list $y [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# A metal2 riser from (x, y) up to the net's track in the channel.
proc rise {channel net x y} {
    global riser_width
    set top  [track_y $channel $net]
    set half [expr {$riser_width / 2}]
    set y    [expr {min($y, $top - 0.6)}]
    paint_box metal2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$top + 0.15}]
    via_at via2 $x $top
    widen_track $channel $net $x
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# unit name -> {device path, share of the device}
set unit_table     [dict create]
set instance_count 0

proc split_device {path count} {
    global unit_table
    for {set index 0} {$index < $count} {incr index} {
        dict set unit_table "$path:$index" [list $path $count]
    }
}

proc unit_device {unit} {
    global unit_table devices
    if {[string match "dummy:*" $unit]} {
        set path [string range $unit 6 end]
        lassign [unit_device "$path:0"] device count
        lassign $device name model nets params
        set body [lindex $nets 3]
        return [list [list $unit $model [list $body $body $body $body] $params] $count]
    }
    if {[dict exists $unit_table $unit]} {
        lassign [dict get $unit_table $unit] path count
    } else {
        set path  $unit
        set count 1
    }
    if {![dict exists $devices $path]} {
        error "no device $path in the core netlist"
    }
    return [list [dict get $devices $path] $count]
}

# Place a MOS unit with its right edge at x and its diffusion bottom near
# y, and rise its terminals into the channel. Returns its left edge.
proc place_mos {channel unit x y} {
    global instance_count
    lassign [unit_device $unit] device count
    lassign $device path model nets params
    lassign $nets drain gate source body

    set width   [microns [dict get $params w]]
    set length  [microns [dict get $params l]]
    set fingers [dict get $params ng]
    if {$count > 1} {
        if {$fingers % $count == 0} {
            set fingers [expr {$fingers / $count}]
        }
        set width [expr {$width / $count}]
    }
    set finger_width [snap [expr {$width / $fingers}]]

    set generator [expr {$model eq "sg13_lv_pmos" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set parameters [sg13g2::${generator}_defaults]
    dict set parameters w          $finger_width
    dict set parameters l          $length
    dict set parameters nf         $fingers
    dict set parameters topc       0
    dict set parameters botc       1
    dict set parameters conn_gates 0
    dict set parameters polycov    50
    dict set parameters guard      0
    dict set parameters full_metal 0
    dict set parameters viasrc     0
    dict set parameters viadrn     0
    dict set parameters viagate    0

    # x is the unit's right edge. Its width is known only once drawn, so the
    # first drawing is measured, deleted and drawn again in its place.
    incr instance_count
    set name "[string map {/ _ : _} $unit]_$instance_count"
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$generator $name {*}$parameters
    select cell $name
    lassign [box values] left bottom right upper
    delete
    incr instance_count
    set name "[string map {/ _ : _} $unit]_$instance_count"
    set x [expr {$x - ($right - $left)}]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$generator $name {*}$parameters
    select cell $name
    lassign [box values] left bottom right upper
    set cell [instance list celldef $name]
    select clear

    set shapes [cell_shapes $cell]
    set scale  0.005
    set cell_left 1e9
    set cell_bottom 1e9
    foreach rect [dict get $shapes rects] {
        set cell_left   [expr {min($cell_left,   [lindex $rect 1])}]
        set cell_bottom [expr {min($cell_bottom, [lindex $rect 2])}]
    }
    set dx [expr {$left   - $cell_left   * $scale}]
    set dy [expr {$bottom - $cell_bottom * $scale}]

    # Drains and sources leave on metal1 above the device, then rise on
    # metal2. The generator's own metal2 is not used, because its pads on
    # narrow fingers sit closer than the metal2 spacing rule.
    set device_top $upper
    set gate_points {}
    foreach label [dict get $shapes labels] {
        lassign $label text lx ly
        if {[string index $text 0] ne "G"} continue
        set low 1e9
        set high -1e9
        foreach rect [dict get $shapes rects] {
            lassign $rect layer x0 y0 x1 y1
            if {$layer in {metal1 polycont} && $x0 <= $lx && $lx <= $x1 && $y0 <= $ly && $ly <= $y1} {
                set low  [expr {min($low, $y0)}]
                set high [expr {max($high, $y1)}]
            }
        }
        lappend gate_points [list [expr {$lx * $scale + $dx}] [expr {($low + $high) / 2 * $scale + $dy}]]
    }

    # The generator labels only some stripes, so every diffusion contact
    # column is taken from the geometry, drains and sources alternating
    # from the left, as the generator draws them.
    set stripes [dict create]
    foreach rect [dict get $shapes rects] {
        lassign $rect layer x0 y0 x1 y1
        if {$layer ni {ndiffc pdiffc}} continue
        set middle [expr {($x0 + $x1) / 2}]
        if {[dict exists $stripes $middle]} {
            dict set stripes $middle [expr {max([dict get $stripes $middle], $y1)}]
        } else {
            dict set stripes $middle $y1
        }
    }
    set index 0
    foreach middle [lsort -real [dict keys $stripes]] {
        set net    [expr {$index % 2 == 0 ? $drain : $source}]
        set x      [expr {$middle * $scale + $dx}]
        set high   [expr {[dict get $stripes $middle] * $scale + $dy}]
        set exit   [expr {$device_top + 0.45}]
        paint_box metal1 [expr {$x - 0.1}] [expr {$high - 0.15}] [expr {$x + 0.1}] [expr {$exit + 0.18}]
        via_at via1 $x $exit
        rise $channel $net $x [expr {$exit - 0.15}]
        incr index
    }
    if {$index != $fingers + 1} { error "$unit has $index contact columns for $fingers fingers" }

    if {[llength $gate_points] == 0} { error "no gate contact in $unit" }

    # Each finger's gate contact drops a via1 onto one metal2 bar, which runs
    # out to the right and rises beside the device. A poly or metal1 bar
    # would pass too close to the contacts of narrow fingers.
    set riser_x [expr {$right + 0.60}]
    set bar_y   [lindex [lindex $gate_points 0] 1]
    set bar_x   [lindex [lindex $gate_points 0] 0]
    foreach point $gate_points {
        via_at via1 {*}$point
        set bar_x [expr {min($bar_x, [lindex $point 0])}]
    }
    paint_box metal2 [expr {$bar_x - 0.18}] [expr {$bar_y - 0.18}] [expr {$riser_x + 0.15}] [expr {$bar_y + 0.18}]
    rise $channel $gate $riser_x [expr {$bar_y - 0.15}]

    return [list $left $body]
}

# A dummy is a bare gate of the unit's length and finger width at the end
# of a row, so the end units see the same poly around them as the inner
# ones. It is no transistor, which would cost the simulator a device.
proc dummy_gate {unit x y} {
    lassign [unit_device $unit] device count
    lassign $device path model nets params
    set length  [microns [dict get $params l]]
    set fingers [dict get $params ng]
    set width   [expr {[microns [dict get $params w]] / $count / max(1, $fingers / $count)}]
    paint_box poly [expr {$x - $length}] [expr {$y + 0.4}] $x [expr {$y + 0.4 + $width + 0.36}]
    return [expr {$x - $length}]
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

set channel_base [dict create]
set row_bodies   [dict create]

# A row of MOS units of one type and one body net, with its taps along the
# bottom edge and its wiring channel above.
proc mos_row {channel type x y units} {
    global channel_base device_gap well_margin tap_height track_pitch row_gap tracks

    set device_bottom [expr {$y + $tap_height + 0.80}]
    set tallest 0
    foreach unit $units {
        lassign [unit_device $unit] device count
        set width [microns [dict get [lindex $device 3] w]]
        set tallest [expr {max($tallest, $width / $count / [dict get [lindex $device 3] ng] + 2.0)}]
    }
    set base [expr {$device_bottom + $tallest + 0.8}]
    dict set channel_base $channel $base

    # Rows are drawn from the right, where the spines run, so that every
    # track is as short as its row. Units with one body share an island of
    # taps, and a PMOS island its own well. Islands of different bodies are
    # kept well apart.
    set islands {}
    set cursor  $x
    set finish  $cursor
    set body    ""
    foreach unit [lreverse $units] {
        lassign [unit_device $unit] device count
        set unit_body [lindex [lindex $device 2] 3]
        if {$body ne "" && $unit_body ne $body} {
            lappend islands [list [expr {$cursor + $device_gap}] $finish $body]
            set cursor [expr {$cursor - 4.0}]
            set finish $cursor
        }
        set body $unit_body
        if {[string match "dummy:*" $unit]} {
            set left [dummy_gate $unit $cursor $device_bottom]
        } else {
            lassign [place_mos $channel $unit $cursor $device_bottom] left
        }
        set cursor [expr {$left - $device_gap}]
    }
    lappend islands [list [expr {$cursor + $device_gap}] $finish $body]
    set row_right $x

    foreach island $islands {
        lassign $island left right body
        if {$type eq "pmos"} {
            paint_box nwell [expr {$left - 0.8 - $well_margin - 0.4}] [expr {$y - 0.4}] \
                [expr {$right + $well_margin + 0.4}] [expr {$base - 0.4}]
            paint_box nsd $left $y $right [expr {$y + $tap_height}]
            paint_box nsc [expr {$left + 0.1}] [expr {$y + 0.1}] [expr {$right - 0.1}] [expr {$y + $tap_height - 0.1}]
        } else {
            paint_box psd $left $y $right [expr {$y + $tap_height}]
            paint_box psc [expr {$left + 0.1}] [expr {$y + 0.1}] [expr {$right - 0.1}] [expr {$y + $tap_height - 0.1}]
        }
        paint_box metal1 $left $y $right [expr {$y + $tap_height}]
        set tap_x [expr {$left - 0.8}]
        paint_box metal1 $tap_x $y $left [expr {$y + $tap_height}]
        via_at via1 [expr {$tap_x + 0.2}] [expr {$y + $tap_height / 2}]
        rise $channel $body [expr {$tap_x + 0.2}] [expr {$y + $tap_height / 2 - 0.15}]
    }

    global slots
    set top [expr {$base + ([dict get $slots $channel] + 0.5) * $track_pitch + $row_gap}]
    return [list $row_right $top]
}

# ------------------------------------------------------------------------------
# Tracks, spines and ports
# ------------------------------------------------------------------------------

# Every track runs right to its net's spine, and every net with a spine gets
# one via3 a channel. Ports are labelled on their spine.
proc finish {spine_left} {
    global tracks spine_pitch spine_width track_width ports top shields

    # halves of a differential net span the same length in every channel
    dict for {channel entries} $tracks {
        dict for {net entry} $entries {
            set other [partner $net]
            if {$other eq "" || ![dict exists $entries $other]} continue
            lassign $entry y low high
            lassign [dict get $entries $other] - other_low other_high
            set low  [expr {min($low, $other_low)}]
            set high [expr {max($high, $other_high)}]
            dict set tracks $channel $net [list $y $low $high]
        }
    }

    # channels of each net
    set channels [dict create]
    dict for {channel entries} $tracks {
        dict for {net entry} $entries {
            dict lappend channels $net $channel
        }
    }

    # Only a net that leaves its channel, or is a port, gets a spine.
    set singles {}
    set pairs   {}
    foreach net [lsort [dict keys $channels]] {
        if {[llength [dict get $channels $net]] < 2 && $net ni $ports} continue
        set other [partner $net]
        if {$other eq "" || ![dict exists $channels $other]} {
            lappend singles $net
        } else {
            set pair [lsort [list $net $other]]
            if {$pair ni $pairs} { lappend pairs $pair }
        }
    }

    # Each pair's spines sit two pitches apart with three pitches to either
    # neighbour, and the single nets follow all pairs. With the spines in
    # name order, outp ran beside the pbias spine and took 12 fF from it
    # against 0.3 fF on outn. rfin and vss, quiet at baseband, flank the
    # pairs. The pairs with the most wiring come first, nearest the rows.
    set first {{act rep} {outn outp} {xfilter/xbiquad/xn xfilter/xbiquad/xp} {gate_active gate_replica}}
    set ordered {}
    foreach pair [concat $first $pairs] {
        if {$pair in $pairs && $pair ni $ordered} { lappend ordered $pair }
    }

    # vss follows act and rep, so each detector spine has one quiet neighbour
    # three pitches off, rfin on the one side and vss on the other.
    set spine_x [dict create]
    dict set spine_x rfin $spine_left
    set index 3
    foreach pair $ordered {
        dict set spine_x [lindex $pair 0] [expr {$spine_left + $index * $spine_pitch}]
        dict set spine_x [lindex $pair 1] [expr {$spine_left + ($index + 2) * $spine_pitch}]
        incr index 5
        if {$pair eq {act rep}} {
            dict set spine_x vss [expr {$spine_left + $index * $spine_pitch}]
            incr index 3
        }
    }
    foreach net [concat vss $singles] {
        if {$net eq "rfin" || [dict exists $spine_x $net]} continue
        dict set spine_x $net [expr {$spine_left + $index * $spine_pitch}]
        incr index
    }

    # Both halves' tracks run to the further of the two spines, so they
    # cross the same spines and have the same length.
    set reach [dict create]
    dict for {net x} $spine_x {
        set other [partner $net]
        if {$other ne "" && [dict exists $spine_x $other]} {
            set x [expr {max($x, [dict get $spine_x $other])}]
        }
        dict set reach $net $x
    }

    set low  [dict create]
    set high [dict create]
    set half [expr {$track_width / 2}]
    dict for {channel entries} $tracks {
        dict for {net entry} $entries {
            lassign $entry y xmin xmax
            if {![dict exists $spine_x $net]} {
                paint_box metal3 [expr {$xmin - 0.15}] [expr {$y - $half}] [expr {$xmax + 0.15}] [expr {$y + $half}]
                continue
            }
            set x [dict get $spine_x $net]
            paint_box metal3 [expr {$xmin - 0.15}] [expr {$y - $half}] [expr {[dict get $reach $net] + 0.15}] [expr {$y + $half}]
            via_at via3 $x $y 0.4
            if {![dict exists $low $net]} {
                dict set low $net $y
                dict set high $net $y
            }
            dict set low  $net [expr {min([dict get $low $net], $y)}]
            dict set high $net [expr {max([dict get $high $net], $y)}]
        }
    }
    # detector shields, from the pair's left end to the vss spine
    set vss_x [dict get $spine_x vss]
    dict for {channel levels} $shields {
        lassign [dict get $tracks $channel act] - xmin
        foreach y $levels {
            paint_box metal3 [expr {$xmin - 0.15}] [expr {$y - $half}] [expr {$vss_x + 0.15}] [expr {$y + $half}]
            via_at via3 $vss_x $y 0.4
            dict set low  vss [expr {min([dict get $low vss], $y)}]
            dict set high vss [expr {max([dict get $high vss], $y)}]
        }
    }

    foreach net [dict keys $low] {
        set other [partner $net]
        if {$other ne "" && [dict exists $low $other]} {
            set bottom [expr {min([dict get $low $net], [dict get $low $other])}]
            set upper  [expr {max([dict get $high $net], [dict get $high $other])}]
            foreach half_net [list $net $other] {
                dict set low  $half_net $bottom
                dict set high $half_net $upper
            }
        }
    }
    set half [expr {$spine_width / 2}]
    dict for {net x} $spine_x {
        paint_box metal4 [expr {$x - $half}] [expr {[dict get $low $net] - 0.25}] \
            [expr {$x + $half}] [expr {[dict get $high $net] + 0.25}]
        if {$net in $ports} {
            box values [snap [expr {$x - $half}]] [snap [dict get $low $net]] \
                [snap [expr {$x + $half}]] [snap [expr {[dict get $low $net] + 0.2}]]
            label $net n metal4
            port make
        }
    }
    foreach port $ports {
        if {![dict exists $spine_x $port]} { error "port $port reaches no device" }
    }
}

# ------------------------------------------------------------------------------
# Gate resistors
# ------------------------------------------------------------------------------

# Each resistor is drawn as equal straight segments in series, so the kit's
# rule for bent resistors never applies. The segments of one resistor sit
# side by side and the second resistor is the mirror image of the first.
proc resistor_row {channel x y resistors segments} {
    global channel_base tracks track_pitch row_gap

    set cursor $x
    set pitch  3.0
    set placed {}
    foreach path $resistors {
        lassign [unit_device $path] device count
        lassign $device name model nets params
        set length [expr {[microns [dict get $params l]] / $segments}]
        set width  [microns [dict get $params w]]
        for {set index 0} {$index < $segments} {incr index} {
            set parameters [sg13g2::rhigh_defaults]
            dict set parameters w     $width
            dict set parameters l     [snap $length]
            dict set parameters nx    1
            dict set parameters bar   0
            dict set parameters guard 0
            set cell_name "[string map {/ _} $path]_$index"
            box values [snap $cursor] [snap $y] [snap $cursor] [snap $y]
            magic::gencell sg13g2::rhigh $cell_name {*}$parameters
            select cell $cell_name
            lassign [box values] left bottom right upper
            select clear
            lappend placed [list $path $index $left $bottom $right $upper]
            set cursor [expr {$right + $pitch}]
        }
        set cursor [expr {$cursor + 2.0}]
    }
    dict set channel_base $channel [expr {[lindex [lindex $placed 0] 5] + 2.0}]

    # series links alternate between the bottom and top ends
    foreach entry $placed {
        lassign $entry path index left bottom right upper
        set nets [lindex [lindex [unit_device $path] 0] 2]
        set middle [expr {($left + $right) / 2}]
        set top_end    [expr {$upper - 0.15}]
        set bottom_end [expr {$bottom + 0.15}]
        foreach end [list $top_end $bottom_end] {
            paint_box metal2 [expr {$middle - 0.18}] [expr {$end - 0.25}] [expr {$middle + 0.18}] [expr {$end + 0.25}]
        }
        if {$index == 0} {
            rise $channel [lindex $nets 0] $middle $top_end
        }
        if {$index == $segments - 1} {
            set end [expr {$index % 2 == 0 ? $bottom_end : $top_end}]
            if {$end == $bottom_end} {
                paint_box metal2 [expr {$middle - 0.15}] $end [expr {$middle + 1.3}] [expr {$end + 0.3}]
                rise $channel [lindex $nets 1] [expr {$middle + 1.2}] $end
            } else {
                rise $channel [lindex $nets 1] $middle $end
            }
        } else {
            set end [expr {$index % 2 == 0 ? $bottom_end : $top_end}]
            set next [expr {$middle + ($right - $left) + $pitch}]
            paint_box metal1 [expr {$middle - 0.2}] [expr {$end - 0.2}] [expr {$next + 0.2}] [expr {$end + 0.2}]
        }
    }

    global slots
    return [expr {[dict get $channel_base $channel] + ([dict get $slots $channel] + 0.5) * $track_pitch + $row_gap}]
}

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

# A metal4 riser from (x, y) up to the net's track, for the capacitor plates.
proc rise_high {channel net x y} {
    set top [track_y $channel $net]
    paint_box metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$top + 0.3}]
    via_at via3 $x $top 0.4
    widen_track $channel $net $x
}

# Equal cap_cmim units in columns and rows. The bottom plate leaves on a
# metal5 tab to the left and the top plate on a TopMetal1 tab to the right,
# each dropping to a metal4 riser in the gap beside the unit.
proc capacitor_array {channel x y grid} {
    global channel_base tracks track_pitch row_gap

    set gap   9.0
    set risers {}
    set row_y $y
    set upper_edge $y
    set row_index 0
    foreach row $grid {
        set column_x [expr {$x + $gap}]
        set row_top $row_y
        foreach path $row {
            lassign [unit_device $path] device count
            lassign $device name model nets params
            lassign $nets plate_top plate_bottom
            set parameters [sg13g2::cap_cmim_defaults]
            dict set parameters w [microns [dict get $params w]]
            dict set parameters l [microns [dict get $params l]]
            set cell_name [string map {/ _} $path]
            box values [snap $column_x] [snap $row_y] [snap $column_x] [snap $row_y]
            magic::gencell sg13g2::cap_cmim $cell_name {*}$parameters
            select cell $cell_name
            lassign [box values] left bottom right upper
            select clear
            set middle [expr {($bottom + $upper) / 2}]

            # Tabs of the upper row sit 1.3 um further in, so the risers of
            # the lower row pass them without touching their vias.
            set inset [expr {1.3 * $row_index}]

            # bottom plate tab
            set via_x [expr {$left - 2.2 + $inset}]
            paint_box metal5 [expr {$left - 3.0}] [expr {$middle - 1.0}] [expr {$left + 0.5}] [expr {$middle + 1.0}]
            via_at via4 $via_x $middle 0.8
            lappend risers [list $plate_bottom $via_x [expr {$middle - 0.5}]]

            # top plate tab
            set via_x [expr {$right + 3.0 - $inset}]
            paint_box metal6 [expr {$right - 4.0}] [expr {$middle - 1.0}] [expr {$right + 4.0}] [expr {$middle + 1.0}]
            paint_box metal5 [expr {$via_x - 1.0}] [expr {$middle - 1.0}] [expr {$via_x + 1.0}] [expr {$middle + 1.0}]
            via_at via5 $via_x $middle 1.0
            via_at via4 $via_x $middle 0.8
            lappend risers [list $plate_top $via_x [expr {$middle - 0.5}]]

            set column_x [expr {$right + $gap}]
            set row_top  [expr {max($row_top, $upper)}]
        }
        set row_y [expr {$row_top + 4.0}]
        set upper_edge $row_top
        incr row_index
    }
    dict set channel_base $channel [expr {$upper_edge + 2.0}]
    foreach riser $risers {
        rise_high $channel {*}$riser
    }
    global slots
    return [expr {[dict get $channel_base $channel] + ([dict get $slots $channel] + 0.5) * $track_pitch + $row_gap}]
}

# ------------------------------------------------------------------------------
# Unit lists
# ------------------------------------------------------------------------------

# Two devices split into count units each and interleaved ABBA, with a
# dummy of the first at each end. A device whose fingers do not divide by
# count is split into one unit a finger.
proc centroid {first second count} {
    global devices
    set fingers [dict get [lindex [dict get $devices $first] 3] ng]
    if {$fingers % $count != 0} {
        set count $fingers
    }
    split_device $first $count
    split_device $second $count
    set order [list "dummy:$first"]
    for {set index 0} {$index < $count} {incr index} {
        if {$index % 2 == 0} {
            lappend order "$first:$index" "$second:$index"
        } else {
            lappend order "$second:$index" "$first:$index"
        }
    }
    lappend order "dummy:$first"
    return $order
}

proc device_kind {path} {
    global devices
    lassign [dict get $devices $path] name model nets params
    return [list $model [lindex $nets 3]]
}

# Every MOS device that no explicit row holds, grouped by model and body,
# in rows no wider than the given width.
proc remaining_rows {placed width} {
    global devices
    set groups [dict create]
    foreach path [lsort [dict keys $devices]] {
        lassign [dict get $devices $path] name model nets params
        if {$model ni {sg13_lv_nmos sg13_lv_pmos} || $path in $placed} continue
        dict lappend groups [device_kind $path] $path
    }
    set rows {}
    dict for {kind paths} $groups {
        set row {}
        set used 0
        foreach path $paths {
            set length [microns [dict get [lindex [dict get $devices $path] 3] l]]
            set fingers [dict get [lindex [dict get $devices $path] 3] ng]
            set span [expr {$fingers * ($length + 0.4) + 3.0}]
            if {$used + $span > $width && [llength $row] > 0} {
                lappend rows [list [lindex $kind 0] $row]
                set row {}
                set used 0
            }
            lappend row $path
            set used [expr {$used + $span}]
        }
        lappend rows [list [lindex $kind 0] $row]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

load $top -silent
tech unlock *

# capacitors in one matched array, legs' capacitors in the middle column
set cursor_y 0.0
# Every row ends at the same right edge, beside the spines.
set row_edge 185.0

set cursor_y [capacitor_array capacitors [expr {$row_edge - 124.0}] $cursor_y {
    {xfilter/xbiquad/xcxp xcin xfilter/xbiquad/xcoutp}
    {xfilter/xbiquad/xcxn xcr  xfilter/xbiquad/xcoutn}
}]

set cursor_y [resistor_row resistors [expr {$row_edge - 58.0}] $cursor_y {xrb_active xrb_replica} 8]

# Detector pair as a cross-coupled quad, lower shifters and loads ABBA.
# The upper shifters sit in wells at act and rep, so theirs are mirrored
# islands rather than interleaved.
split_device xactive/xmd   2
split_device xreplica/xmd  2
split_device xactive/xms2  2
split_device xreplica/xms2 2
set explicit {
    {nmos detectors_lower {dummy:xactive/xmd xactive/xmd:0 xreplica/xmd:0 dummy:xactive/xmd}}
    {nmos detectors_upper {dummy:xactive/xmd xreplica/xmd:1 xactive/xmd:1 dummy:xactive/xmd}}
}
lappend explicit [list nmos lower_shifters [centroid xactive/xms1 xreplica/xms1 2]]
lappend explicit {pmos upper_shifters {xreplica/xms2:0 xactive/xms2:0 xactive/xms2:1 xreplica/xms2:1}}

# Rows that touch act and rep follow one another, so their spines stay
# short: the second load stage drives them and the input pairs read them.
foreach load {xml2 xml1} {
    split_device xactive/$load  2
    split_device xreplica/$load 2
    set quad($load) [list \
        [list pmos ${load}_lower [list dummy:xactive/$load xactive/$load:0 xreplica/$load:0 dummy:xactive/$load]] \
        [list pmos ${load}_upper [list dummy:xactive/$load xreplica/$load:1 xactive/$load:1 dummy:xactive/$load]]]
}
lappend explicit {*}$quad(xml2)

# filter pairs, each pair ABBA, the input stages first
foreach stage {xin1 xin2} {
    set prefix xfilter/xbiquad/$stage
    set row [concat \
        [centroid $prefix/xmwidep $prefix/xmwiden 2] \
        [centroid $prefix/xmnarrown $prefix/xmnarrowp 2]]
    if {$stage eq "xin1"} { lappend row xmdummy }
    lappend explicit [list pmos ${stage}_pairs $row]
}
lappend explicit {*}$quad(xml1)
set prefix xfilter/xbiquad/xfb
lappend explicit [list pmos xfb_pairs [concat \
    [centroid $prefix/xmwidep $prefix/xmwiden 2] \
    [centroid $prefix/xmnarrown $prefix/xmnarrowp 2]]]
foreach stage {xdamp xout1 xout2} {
    set prefix xfilter/xbiquad/$stage
    lappend explicit [list pmos ${stage}_pair [centroid $prefix/xminp $prefix/xminn 2]]
}

set placed {}
foreach row $explicit {
    foreach unit [lindex $row 2] {
        if {[string match "dummy:*" $unit]} continue
        set path [lindex [split $unit :] 0]
        if {$path ni $placed} { lappend placed $path }
    }
}
set index 0
foreach row [remaining_rows $placed 140.0] {
    lassign $row model paths
    lappend explicit [list [expr {$model eq "sg13_lv_pmos" ? "pmos" : "nmos"}] rest$index $paths]
    incr index
}

foreach row $explicit {
    lassign $row type channel row_units
    lassign [mos_row $channel $type $row_edge $cursor_y $row_units] row_right cursor_y
}

finish [expr {$row_edge + 3.0}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
save $top
gds write $top
quit -noprompt
