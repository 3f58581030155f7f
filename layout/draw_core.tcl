# Run from an empty work folder with the kit's magicrc, ROOT set to the project and BLOCK to
# sense_ring or tdc. Writes BLOCK.gds into the work folder.

crashbackups stop
drc off
units internal
set root $env(ROOT)
set block $env(BLOCK)

# GRID AND RULES (internal units, 200 to the um)
proc u {microns} { expr {int(round($microns * 200.0))} }
set device_gap [u 0.25]
set group_gap [u 0.50]
set cell_gap [u 0.60]
set track_pitch [u 0.42]
set block_pitch [u 0.84]
set channel_top [u -0.60]
set half_wire [u 0.10]

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc pad {layer x y width height} {
    set hw [expr {$width / 2}]
    set hh [expr {$height / 2}]
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $width - $hw}] [expr {$y + $height - $hh}]
}

# Vias from metal low to metal high at one point. The end metals are the wires themselves;
# the metals in between get pads of the minimum area.
proc stack {x y low high {m1_horizontal 0}} {
    if {$low == 1} {
        if {$m1_horizontal} { pad metal1 $x $y [u 0.29] [u 0.21] } else { pad metal1 $x $y [u 0.21] [u 0.29] }
    }
    for {set level $low} {$level < $high} {incr level} {
        if {$level > $low} { pad metal$level $x $y [u 0.28] [u 0.52] }
        pad via$level $x $y [u 0.20] [u 0.20]
    }
}

proc column {layer x y_from y_to} {
    global half_wire
    rect $layer [expr {$x - $half_wire}] $y_from [expr {$x + $half_wire}] $y_to
}

proc track {y x_from x_to {layer metal3}} {
    global half_wire
    set x1 [expr {min($x_from, $x_to) - [u 0.15]}]
    set x2 [expr {max($x_from, $x_to) + [u 0.15]}]
    if {$x2 - $x1 < [u 0.80]} { set x2 [expr {$x1 + [u 0.80]}] }
    rect $layer $x1 [expr {$y - $half_wire}] $x2 [expr {$y + $half_wire}]
}

# Drop a column from y_from to a track at y_track and join it there
proc drop {kind x y_from y_track} {
    set end [expr {$y_track - [u 0.15]}]
    if {$kind eq "gate"} {
        column metal4 $x $y_from $end
        stack $x $y_track 3 4
    } else {
        column metal1 $x $y_from $end
        stack $x $y_track 1 3
    }
}

# Left-edge packing of net intervals into tracks. spans: dict net -> {xmin xmax}
proc pack {spans} {
    set order [lsort -integer -index 1 [lmap {net span} $spans {list $net {*}$span}]]
    set ends {}
    set assigned {}
    foreach item $order {
        lassign $item net left right
        set placed -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {$left > [lindex $ends $t] + [u 0.80]} { set placed $t; break }
        }
        if {$placed < 0} { lappend ends $right; set placed [expr {[llength $ends] - 1}] } else { lset ends $placed $right }
        dict set assigned $net $placed
    }
    return [list $assigned [llength $ends]]
}

proc span_add {spansName net x} {
    upvar $spansName spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] a b
        dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}

# NETLISTS
proc read_subckts {file} {
    set text [read [open $file]]
    regsub -all {\n\+} $text " " text
    set subckts {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt { set name [lindex $words 1]; dict set subckts $name ports [lrange $words 2 end]; dict set subckts $name items {} }
            .ends {}
            x* { dict with subckts $name { lappend items $words } }
        }
    }
    return $subckts
}

# DEVICES
# Each device is a kit generator cell. Its contact strips and gate contacts are read back
# from the written .mag, so the dogbone cases of narrow devices need no rules here.
proc device {type width length fingers {gate_side top}} {
    global devices
    set key "$type $width $length $fingers $gate_side"
    if {[dict exists $devices $key]} { return [dict get $devices $key] }
    set finger_width [expr {$width / $fingers}]
    load scratch -silent
    box values 0 0 0 0
    set top_contact [expr {$gate_side eq "top"}]
    magic::gencell sg13g2::$type scratch_dev w $finger_width l $length nf $fingers guard 0 \
        topc $top_contact botc [expr {!$top_contact}] viasrc 0 viadrn 0 viagate 0 doports 0
    set def [instance list celldef scratch_dev]
    select cell scratch_dev
    delete
    writeall force $def
    set contacts {}
    set gates {}
    set xmin 1e9; set xmax -1e9; set ymin 1e9; set ymax -1e9
    set layer ""
    foreach line [split [read [open $def.mag]] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        switch $layer {
            ndiffc - pdiffc { lappend contacts [list [expr {($x1 + $x2) / 2}] $y1 $y2] }
            polycont { lappend gates [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]] }
        }
        if {$layer ne "nwell"} {
            set xmin [expr {min($xmin, $x1)}]; set xmax [expr {max($xmax, $x2)}]
            set ymin [expr {min($ymin, $y1)}]; set ymax [expr {max($ymax, $y2)}]
        }
    }
    set info [dict create def $def contacts [lsort -integer -index 0 $contacts] \
        gates [lsort -integer -index 0 $gates] xmin $xmin xmax $xmax ymin $ymin ymax $ymax]
    dict set devices $key $info
    return $info
}
set devices {}

proc spice_value {text} {
    if {[regexp {^([0-9.eE+-]+)u$} $text -> number]} { return $number }
    return $text
}

# LEAF CELLS
# One row of devices, NMOS with their substrate tie on the left and PMOS with their well tie
# on the right, gates contacted on top. Every terminal comes down as a column (source and drain
# on Metal1, gate on Metal4) into a channel of Metal3 tracks below. Nets inside the cell end on
# their own tracks; port nets run on to the bottom edge, where the block picks them up.
# A dummy keeps the devices and ties every NMOS terminal to vss and every PMOS one to vdd.
proc draw_cell {cells name {dummy 0}} {
    global device_gap group_gap half_wire channel_top track_pitch
    set layout_name [expr {$dummy ? "${name}_dummy" : "${name}_drawn"}]
    set ports [dict get $cells $name ports]
    set nmos {}; set pmos {}
    foreach item [dict get $cells $name items] {
        lassign $item instance drain gate source bulk type
        set params {}
        foreach word [lrange $item 6 end] {
            lassign [split $word =] key value
            dict set params $key [spice_value $value]
        }
        if {$dummy} {
            set rail [expr {$type eq "sg13_lv_nmos" ? "vss" : "vdd"}]
            set drain $rail; set gate $rail; set source $rail
        }
        set dev [list $type [dict get $params w] [dict get $params l] [dict get $params ng] $drain $gate $source $instance]
        if {$type eq "sg13_lv_nmos"} { lappend nmos $dev } else { lappend pmos $dev }
    }
    foreach dev [concat $nmos $pmos] { device {*}[lrange $dev 0 3] }

    load $layout_name -silent
    set columns {}

    # substrate tie
    set x [u 0.45]
    rect psc [expr {$x - [u 0.08]}] 0 [expr {$x + [u 0.08]}] [u 0.60]
    rect psd [expr {$x - [u 0.15]}] [u -0.07] [expr {$x + [u 0.15]}] [u 0.67]
    rect metal1 [expr {$x - [u 0.13]}] 0 [expr {$x + [u 0.13]}] [u 0.60]
    lappend columns [list sd $x [u 0.30] vss]
    set cursor [expr {$x + [u 0.15] + $device_gap}]

    set pmos_top 0
    foreach group {nmos pmos} {
        if {$group eq "pmos"} {
            # well tie, inside the well by 0.31 um
            set well_left [expr {$cursor + $group_gap}]
            set x [expr {$well_left + [u 0.46]}]
            rect nsc [expr {$x - [u 0.08]}] 0 [expr {$x + [u 0.08]}] [u 0.60]
            rect nsd [expr {$x - [u 0.15]}] [u -0.07] [expr {$x + [u 0.15]}] [u 0.67]
            rect metal1 [expr {$x - [u 0.13]}] 0 [expr {$x + [u 0.13]}] [u 0.60]
            lappend columns [list sd $x [u 0.30] vdd]
            set cursor [expr {$x + [u 0.15] + $device_gap}]
        }
        foreach dev [set $group] {
            lassign $dev type width length fingers drain gate source
            set info [device $type $width $length $fingers]
            set bottom [lindex [dict get $info contacts] 0 1]
            set ox [expr {$cursor - [dict get $info xmin]}]
            set oy [expr {-$bottom}]
            getcell [dict get $info def] child 0 0 parent $ox $oy
            set index 0
            foreach contact [dict get $info contacts] {
                lassign $contact cx y1 y2
                set net [expr {$index % 2 == 0 ? $drain : $source}]
                lappend columns [list sd [expr {$ox + $cx}] [expr {$oy + $y1 + [u 0.10]}] $net]
                incr index
            }
            foreach contact [dict get $info gates] {
                lassign $contact gx gy
                set gx [expr {$ox + $gx}]; set gy [expr {$oy + $gy}]
                rect metal1 [expr {$gx - [u 0.145]}] [expr {$gy - [u 0.105]}] [expr {$gx + [u 0.145]}] [expr {$gy + [u 0.215]}]
                stack $gx $gy 1 4 1
                lappend columns [list gate $gx [expr {$gy + [u 0.15]}] $gate]
            }
            set right [expr {$ox + [dict get $info xmax]}]
            set top [expr {$oy + [dict get $info ymax]}]
            if {$group eq "pmos"} { set pmos_top [expr {max($pmos_top, $top)}] }
            set cursor [expr {$right + $device_gap}]
        }
    }
    set well_right [expr {$cursor - $device_gap + [u 0.31]}]
    rect nwell $well_left [u -0.38] $well_right [expr {$pmos_top + [u 0.31]}]
    set width [expr {$well_right + [u 0.30]}]

    # channel of the nets inside the cell
    set spans {}
    foreach col $columns {
        lassign $col kind x y net
        if {$net ni $ports} { span_add spans $net $x }
    }
    set joined [dict filter $spans script {net span} { expr {[lindex $span 0] != [lindex $span 1]} }]
    lassign [pack $joined] assigned count
    set bottom [expr {$channel_top - $count * $track_pitch}]
    dict for {net span} $joined {
        track [expr {$channel_top - [dict get $assigned $net] * $track_pitch}] {*}$span
    }
    set exits {}
    foreach col $columns {
        lassign $col kind x y net
        if {$net in $ports} {
            column [expr {$kind eq "gate" ? "metal4" : "metal1"}] $x $y $bottom
            lappend exits [list $kind $x $net]
        } elseif {[dict exists $joined $net]} {
            drop $kind $x $y [expr {$channel_top - [dict get $assigned $net] * $track_pitch}]
        }
    }
    return [dict create name $layout_name width $width top [expr {$pmos_top + [u 0.31]}] bottom $bottom exits $exits ports $ports]
}

# BLOCKS
proc lane_width {widths k} {
    lindex $widths [expr {min($k, [llength $widths] - 1)}]
}

# rows: list of rows, each a list of slots (lists of instance names, or dummy:CELL).
# Slot k of every row starts at the same x, after a lane for the risers that join the rows.
# risers: net -> lane index (lane k lies left of slot k).
# lane_widths: one width for every lane, or a list whose last width holds for the lanes after it.
# A cell named in slice_drawers is drawn by its own procedure instead of draw_cell.
# straps: net -> width, supply rails drawn wide below the channel of a one-row block, from
# the top down, each from edge to edge on Metal2 and Metal3.
proc draw_block {block rows risers lane_widths {pitch 0} {straps {}}} {
    global root cell_gap block_pitch slice_drawers half_wire
    if {[llength $straps] && [llength $rows] > 1} { error "straps need a block of one row" }
    set cells [read_subckts $root/build/layout/$block.spice]
    set ports [dict get $cells $block ports]
    set instances {}
    foreach item [dict get $cells $block items] {
        dict set instances [lindex $item 0] [list [lrange $item 1 end-1] [lindex $item end]]
    }

    # leaf cells, each drawn once
    set drawn {}
    foreach row $rows {
        foreach slot $row {
            foreach entry $slot {
                if {[string match dummy:* $entry]} {
                    set key $entry; set cell [string range $entry 6 end]; set dummy 1
                } else {
                    set cell [lindex [dict get $instances $entry] 1]; set key $cell; set dummy 0
                }
                if {[dict exists $drawn $key]} continue
                if {!$dummy && [dict exists $slice_drawers $cell]} {
                    dict set drawn $key [[dict get $slice_drawers $cell] $cells]
                } else {
                    dict set drawn $key [draw_cell $cells $cell $dummy]
                }
            }
        }
    }

    load $block -silent
    # slot widths, shared by every row
    set slot_widths {}
    foreach row $rows {
        set k 0
        foreach slot $row {
            set width 0
            foreach entry $slot {
                set key [expr {[string match dummy:* $entry] ? $entry : [lindex [dict get $instances $entry] 1]}]
                incr width [expr {[dict get $drawn $key width] + $cell_gap}]
            }
            if {$k >= [llength $slot_widths]} { lappend slot_widths $width } else { lset slot_widths $k [expr {max([lindex $slot_widths $k], $width)}] }
            incr k
        }
    }
    puts "slot widths of $block: [lmap width $slot_widths {expr {$width / 200.0}}]"
    # A slot of less than a third of the pitch (a lone clock inverter) keeps its own width.
    set slot_widths [lmap width $slot_widths {expr {3 * $width > $pitch ? max($width, $pitch) : $width}}]
    set lanes {}
    set x 0
    set k 0
    foreach width $slot_widths {
        lappend lanes $x
        incr x [expr {[lane_width $lane_widths $k] + $width}]
        incr k
    }
    lappend lanes $x
    set lane_used {}

    set y_base 0
    set track_y {}
    set label_at {}
    set riser_x {}
    set row_index 0
    foreach row $rows {
        # place the cells
        set top 0; set bottom 0
        foreach slot $row { foreach entry $slot {
            set key [expr {[string match dummy:* $entry] ? $entry : [lindex [dict get $instances $entry] 1]}]
            set top [expr {max($top, [dict get $drawn $key top])}]
            set bottom [expr {min($bottom, [dict get $drawn $key bottom])}]
        } }
        if {$row_index > 0} { set y_base [expr {$last_track - [u 0.70] - $top}] }
        set exits {}
        set k 0
        foreach slot $row {
            set x [expr {[lindex $lanes $k] + [lane_width $lane_widths $k]}]
            foreach entry $slot {
                if {[string match dummy:* $entry]} {
                    set key $entry
                    set map [dict create vdd vdd vss vss]
                } else {
                    lassign [dict get $instances $entry] nets key
                    set map {}
                    foreach port [dict get $drawn $key ports] net $nets { dict set map $port $net }
                }
                set cell [dict get $drawn $key]
                getcell [dict get $cell name] child 0 0 parent $x $y_base
                foreach exit [dict get $cell exits] {
                    lassign $exit kind cx port
                    lappend exits [list $kind [expr {$x + $cx}] [expr {$y_base + [dict get $cell bottom]}] [dict get $map $port]]
                }
                incr x [expr {[dict get $cell width] + $cell_gap}]
            }
            incr k
        }

        # the row's channel
        set spans {}
        set strap_exits {}
        foreach exit $exits {
            if {[dict exists $straps [lindex $exit 3]]} { lappend strap_exits $exit; continue }
            span_add spans [lindex $exit 3] [lindex $exit 1]
        }
        dict for {net lane} $risers {
            if {[dict exists $spans $net]} {
                if {![dict exists $lane_used $net]} {
                    set offset [llength [lsearch -all -exact [dict values $lane_used] $lane]]
                    dict set lane_used $net $lane
                    dict set riser_x $net [expr {[lindex $lanes $lane] + [u 0.45] + $offset * [u 0.50]}]
                    if {$offset * [u 0.50] + [u 0.90] > [lane_width $lane_widths $lane]} { error "lane $lane holds too many risers" }
                }
                span_add spans $net [dict get $riser_x $net]
            }
        }
        lassign [pack $spans] assigned count
        set first [expr {$y_base + $bottom - [u 0.50]}]
        dict for {net span} $spans {
            set y [expr {$first - [dict get $assigned $net] * $block_pitch}]
            track $y {*}$span
            dict lappend track_y $net $y
            if {![dict exists $label_at $net]} { dict set label_at $net [list [lindex $span 0] $y] }
        }
        foreach exit $exits {
            lassign $exit kind x y net
            if {[dict exists $straps $net]} continue
            drop $kind $x $y [expr {$first - [dict get $assigned $net] * $block_pitch}]
        }
        set last_track [expr {$first - ($count - 1) * $block_pitch}]
        incr row_index
    }

    # supply straps
    # Every source column lands on its rail through a column of via1 cuts, and a grid of via2
    # cuts joins the two metals away from the columns.
    set strap_top [expr {$last_track - $block_pitch + $half_wire}]
    set block_right [lindex $lanes end]
    foreach {net width} $straps {
        set strap_bottom [expr {$strap_top - $width}]
        set middle [expr {($strap_top + $strap_bottom) / 2}]
        rect metal2 0 $strap_bottom $block_right $strap_top
        rect metal3 0 $strap_bottom $block_right $strap_top
        set taps {}
        foreach exit $strap_exits {
            lassign $exit kind x y exit_net
            if {$exit_net ne $net} continue
            lappend taps $x
            if {$kind eq "gate"} { drop gate $x $y $middle; continue }
            column metal1 $x $y [expr {$strap_bottom + [u 0.15]}]
            for {set via_y [expr {$strap_top - [u 0.30]}]} {$via_y >= $strap_bottom + [u 0.30]} {incr via_y [u -0.50]} {
                stack $x $via_y 1 2
            }
        }
        for {set via_y [expr {$strap_top - [u 0.50]}]} {$via_y >= $strap_bottom + [u 0.50]} {incr via_y [u -1.00]} {
            for {set via_x [u 0.50]} {$via_x <= $block_right - [u 0.50]} {incr via_x [u 1.00]} {
                set clear 1
                foreach x $taps { if {abs($x - $via_x) < [u 0.60]} { set clear 0; break } }
                if {$clear} { pad via2 $via_x $via_y [u 0.20] [u 0.20] }
            }
        }
        dict set label_at $net [list [u 0.42] $middle]
        puts "strap $net: [expr {$block_right / 200.0}] x [expr {$width / 200.0}] um, [llength $taps] taps"
        set strap_top [expr {$strap_bottom - $block_pitch + 2 * $half_wire}]
    }

    # risers on Metal2 in the lanes
    dict for {net x} $riser_x {
        set ys [lsort -integer [dict get $track_y $net]]
        if {[llength $ys] < 2} continue
        column metal2 $x [expr {[lindex $ys 0] - [u 0.15]}] [expr {[lindex $ys end] + [u 0.15]}]
        foreach y $ys { stack $x $y 2 3 }
    }

    # port labels on the tracks, in the order of the .subckt line
    set index 1
    foreach port $ports {
        lassign [dict get $label_at $port] x y
        set x [expr {$x - [u 0.12]}]
        box values $x $y $x $y
        label $port c metal3
        select area label
        port make $index
        incr index
    }
}

# COMPACT TDC SLICE
# One TDC cell with the taps of its two rails and, in cells 0 and 16, the clock inverter. Each
# column holds a PMOS over an NMOS with their first gates on one x. Gates are contacted towards
# the middle channel, sources and drains towards the outer channels along the rails. Tracks are
# Metal2, columns Metal1 and the risers between channels Metal3. The link tracks run to both
# edges, so slices join by abutment: link_n carries inp on the left and outn on the right, and
# link_p carries inn and outp, which is the crossing of every link but the closing one.
set slice_columns {
    {xm3 xm4} {xm5 xm6} {xm7 xm8} {xm9 xm10} {xm11 xm12} {xtapa.xm1 xtapa.xm2}
    {xtapb.xm1 xtapb.xm2} {xm1 xm2} {xm13 {}} {xm14 {}} {xclk.xm1 xclk.xm2}
}
# The static nets run between the two link tracks, so the rails, which swing in opposite
# directions, couple to them rather than to each other. arm lies beside neither link.
set middle_tracks {vdd link_n enb arm en tapa link_p vss}
set riser_at {outp xtapa.xm1 outn xm9 enb xm1 tapa xm11 tapb xtapb.xm1 clk xclk.xm1 vdd xm14 vss xm2}
set slice_gap [u 0.30]
set outer_pitch [u 0.42]
set outer_tracks 6
set middle_pitch [u 0.50]
set rail_height [u 0.60]

proc middle_track {net} {
    global middle_tracks
    switch $net { inp - outn { set net link_n } inn - outp { set net link_p } }
    return [lsearch $middle_tracks $net]
}

# variant: plain, clock (with the clock inverter) or dummy (every terminal on its rail)
proc draw_slice {cells variant} {
    global slice_columns middle_tracks riser_at slice_gap outer_pitch outer_tracks middle_pitch rail_height
    set dummy [expr {$variant eq "dummy"}]
    set parts {{} tdc_cell {} xtapa tdc_tap {a outp y tapa} xtapb tdc_tap {a outn y tapb} xclk inv {a tapa y clk}}
    set nets_of {}
    foreach {prefix cell map} $parts {
        if {$prefix ne ""} { append prefix . }
        foreach item [dict get $cells $cell items] {
            lassign $item instance drain gate source bulk type
            set params {}
            foreach word [lrange $item 6 end] {
                lassign [split $word =] key value
                dict set params $key [spice_value $value]
            }
            set nets {}
            foreach net [list $drain $gate $source] {
                if {[dict exists $map $net]} { set net [dict get $map $net] }
                if {$dummy} { set net [expr {$type eq "sg13_lv_nmos" ? "vss" : "vdd"}] }
                lappend nets $net
            }
            dict set nets_of $prefix$instance [list $type [dict get $params w] [dict get $params l] [dict get $params ng] {*}$nets]
        }
    }
    foreach column $slice_columns {
        foreach name $column side {bottom top} {
            if {$name ne ""} { dict set nets_of $name [linsert [dict get $nets_of $name] 4 $side] }
        }
    }
    dict for {name spec} $nets_of { device {*}[lrange $spec 0 4] }

    # columns, and the heights of both rows about their gate contacts
    set cursor [expr {$slice_gap / 2}]
    set placed {}
    set n_reach 0; set p_reach 0
    foreach column $slice_columns {
        set reach 0
        foreach name $column {
            if {$name eq ""} continue
            set info [device {*}[lrange [dict get $nets_of $name] 0 4]]
            set reach [expr {max($reach, [lindex [dict get $info gates] 0 0] - [dict get $info xmin])}]
        }
        set gx [expr {$cursor + $reach}]
        set right $cursor
        foreach name $column {
            if {$name eq ""} continue
            set info [device {*}[lrange [dict get $nets_of $name] 0 4]]
            lassign [lindex [dict get $info gates] 0] gate_x gate_y
            set ox [expr {$gx - $gate_x}]
            set right [expr {max($right, $ox + [dict get $info xmax])}]
            dict set placed $name [list $ox $info]
            if {[lindex [dict get $nets_of $name] 4] eq "top"} {
                set n_reach [expr {max($n_reach, $gate_y - [dict get $info ymin])}]
            } else {
                set p_reach [expr {max($p_reach, [dict get $info ymax] - $gate_y)}]
            }
        }
        set cursor [expr {$right + $slice_gap}]
    }
    set width [expr {$cursor - $slice_gap / 2}]
    set outer_n [expr {$rail_height + [u 0.45]}]
    set n_gates [expr {$outer_n + ($outer_tracks - 1) * $outer_pitch + [u 0.45] + $n_reach}]
    set middle_y [expr {$n_gates + [u 0.55]}]
    set p_gates [expr {$middle_y + ([llength $middle_tracks] - 1) * $middle_pitch + [u 0.55]}]
    set outer_p [expr {$p_gates + $p_reach + [u 0.45]}]
    set height [expr {$outer_p + ($outer_tracks - 1) * $outer_pitch + [u 0.45] + $rail_height}]
    set name tdc_slice_$variant
    load $name -silent

    # rails and ties
    rect metal1 0 0 $width $rail_height
    rect metal1 0 [expr {$height - $rail_height}] $width $height
    rect psd [u 0.15] [u 0.13] [expr {$width - [u 0.15]}] [u 0.47]
    rect nwell [u -0.20] [expr {$p_gates - [u 0.40]}] [expr {$width + [u 0.20]}] [expr {$height + [u 0.20]}]
    rect nsd [u 0.15] [expr {$height - [u 0.47]}] [expr {$width - [u 0.15]}] [expr {$height - [u 0.13]}]
    for {set x [u 0.50]} {$x < $width - [u 0.40]} {incr x [u 1.00]} {
        pad psc $x [u 0.30] [u 0.16] [u 0.16]
        pad nsc $x [expr {$height - [u 0.30]}] [u 0.16] [u 0.16]
    }

    # devices, each terminal noted as {channel x y net}
    set terminals {}
    dict for {device_name where} $placed {
        if {$variant ne "clock" && [string match xclk.* $device_name]} continue
        lassign $where ox info
        lassign [dict get $nets_of $device_name] type width_ length fingers side drain gate source
        set p_side [expr {$side eq "bottom"}]
        set gate_y [lindex [dict get $info gates] 0 1]
        set oy [expr {($p_side ? $p_gates : $n_gates) - $gate_y}]
        getcell [dict get $info def] child 0 0 parent $ox $oy
        set index 0
        foreach contact [dict get $info contacts] {
            lassign $contact cx y1 y2
            set net [expr {$index % 2 == 0 ? $drain : $source}]
            if {$p_side} {
                lappend terminals [list up [expr {$ox + $cx}] [expr {$oy + $y2 - [u 0.10]}] $net]
            } else {
                lappend terminals [list down [expr {$ox + $cx}] [expr {$oy + $y1 + [u 0.10]}] $net]
            }
            incr index
        }
        set gates [dict get $info gates]
        set first [expr {$ox + [lindex $gates 0 0]}]
        set last [expr {$ox + [lindex $gates end 0]}]
        set y [expr {$oy + $gate_y}]
        if {$last > $first} { rect metal1 [expr {$first - [u 0.13]}] [expr {$y - [u 0.08]}] [expr {$last + [u 0.13]}] [expr {$y + [u 0.08]}] }
        lappend terminals [list middle $first $y $gate]
        dict set placed $device_name [list $ox $info $first]
    }

    # risers between channels
    set channels_of {}
    foreach terminal $terminals {
        lassign $terminal channel x y net
        if {$channel ne "middle" && $net in {vdd vss}} continue
        if {![dict exists $channels_of $net] || $channel ni [dict get $channels_of $net]} { dict lappend channels_of $net $channel }
    }
    set riser_x {}
    dict for {net channels} $channels_of {
        if {[llength $channels] > 1 || $net in {vdd vss}} { dict set riser_x $net [lindex [dict get $placed [dict get $riser_at $net]] 2] }
    }

    # spans of the tracks in each channel
    set spans {up {} down {} middle {}}
    foreach terminal $terminals {
        lassign $terminal channel x y net
        if {$channel ne "middle" && $net in {vdd vss}} continue
        dict with spans { span_add $channel $net $x }
    }
    dict for {net x} $riser_x {
        foreach channel [dict get $channels_of $net] { dict with spans { span_add $channel $net $x } }
    }
    set edge_left [u 0.15]
    set edge_right [expr {$width - [u 0.15]}]
    foreach {net edge} {inp left inn left outp right outn right arm left arm right} {
        if {![dict exists $spans middle $net]} continue
        dict with spans { span_add middle $net [set edge_$edge] }
    }

    # middle channel
    set track_y {}
    foreach terminal $terminals {
        lassign $terminal channel x y net
        if {$channel ne "middle"} continue
        set index [middle_track $net]
        set y_track [expr {$middle_y + ([llength $middle_tracks] - 1 - $index) * $middle_pitch}]
        dict set track_y middle $net $y_track
        set end [expr {$y > $y_track ? $y_track - [u 0.15] : $y_track + [u 0.15]}]
        column metal1 $x $y $end
        stack $x $y_track 1 2
    }
    dict for {net span} [dict get $spans middle] { track [dict get $track_y middle $net] {*}$span metal2 }
    foreach {index a b} {link_n inp outn link_p inn outp} {
        if {[dict exists $spans middle $a] && [dict exists $spans middle $b] &&
            [lindex [dict get $spans middle $a] 1] + [u 0.80] > [lindex [dict get $spans middle $b] 0]} { error "$a and $b overlap on $index" }
    }

    # outer channels
    foreach channel {up down} {
        set joined [dict filter [dict get $spans $channel] script {net span} { expr {[lindex $span 0] != [lindex $span 1] || [dict exists $riser_x $net]} }]
        # outp and outn take the two ends of the channel, apart from each other
        set ends [dict filter $joined key outp outn]
        lassign [pack [dict remove $joined outp outn]] assigned count
        if {$count > $outer_tracks - 2} { error "$name: $count tracks in the $channel channel" }
        dict for {net index} $assigned { dict set assigned $net [expr {$index + 1}] }
        if {[dict exists $ends outp]} { dict set assigned outp 0 }
        if {[dict exists $ends outn]} { dict set assigned outn [expr {$outer_tracks - 1}] }
        dict for {net index} $assigned {
            set y_track [expr {$channel eq "up" ? $outer_p + $index * $outer_pitch : $outer_n + ($outer_tracks - 1 - $index) * $outer_pitch}]
            dict set track_y $channel $net $y_track
            track $y_track {*}[dict get $joined $net] metal2
        }
        foreach terminal $terminals {
            lassign $terminal kind x y net
            if {$kind ne $channel} continue
            if {$net eq "vdd"} {
                column metal1 $x $y [expr {$height - $rail_height / 2}]
            } elseif {$net eq "vss"} {
                column metal1 $x $y [expr {$rail_height / 2}]
            } elseif {[dict exists $track_y $channel $net]} {
                set y_track [dict get $track_y $channel $net]
                column metal1 $x $y [expr {$channel eq "up" ? $y_track + [u 0.15] : $y_track - [u 0.15]}]
                stack $x $y_track 1 2
            }
        }
    }

    # risers
    dict for {net x} $riser_x {
        set ys {}
        foreach channel [dict get $channels_of $net] { lappend ys [dict get $track_y $channel $net] }
        foreach y $ys { stack $x $y 2 3 }
        if {$net eq "vdd"} { lappend ys [expr {$height - $rail_height / 2}]; stack $x [lindex $ys end] 1 3 }
        if {$net eq "vss"} { lappend ys [expr {$rail_height / 2}]; stack $x [lindex $ys end] 1 3 }
        set ys [lsort -integer $ys]
        column metal3 $x [expr {[lindex $ys 0] - [u 0.15]}] [expr {[lindex $ys end] + [u 0.15]}]
    }

    # points for the block: link and port tracks, rails
    set points [dict create vdd [list [u 0.60] [expr {$height - $rail_height / 2}] metal1] vss [list [u 0.60] [expr {$rail_height / 2}] metal1]]
    foreach net {arm en} {
        if {[dict exists $track_y middle $net]} { dict set points $net [list [expr {[lindex [dict get $spans middle $net] 0] + [u 0.25]}] [dict get $track_y middle $net] metal2] }
    }
    foreach net {outp outn} {
        if {[dict exists $track_y middle $net]} { dict set points $net [list [expr {$width - [u 0.30]}] [dict get $track_y middle $net] metal2] }
    }
    if {[dict exists $track_y up clk]} { dict set points clk [list [expr {[lindex [dict get $spans up clk] 0] + [u 0.25]}] [dict get $track_y up clk] metal2] }
    foreach net {link_n link_p arm} {
        dict set points y_$net [expr {$middle_y + ([llength $middle_tracks] - 1 - [middle_track $net]) * $middle_pitch}]
    }
    set segments [dict filter [dict get $spans middle] key inp inn outp outn]
    return [dict create name $name width $width height $height points $points segments $segments \
        risers [lsort -integer [dict values $riser_x]]]
}

proc label_port {port index x y layer} {
    pad $layer $x $y [u 0.80] [u 0.20]
    label $port c $layer
    select area label
    port make $index
}

# TDC BLOCK
# 32 slices in two rows, cells 0 to 15 left to right above cells 31 to 16 turned by 180 degrees, the
# rows meeting at their shared vss rail. Each slice is a TDC cell with its latch on the row's outer
# side, upside down so that its vdd rail meets the cell's and its inputs drop straight to the link
# tracks, and beyond the latch a channel with arm, the strobe leaf and q. Odd slices turn the latch
# by 180 degrees instead, which swaps its inputs as the rails of an odd cell are swapped. Dummy
# slices abut both ends of each row, and the turn and closing links rise inside the end slices,
# in the column that the clock inverter takes in cells 0 and 16.
set channel_first [u 0.60]

proc latch_point {latch parity xl base point} {
    lassign $point x y
    if {$parity eq "odd"} { set x [expr {[dict get $latch width] - $x}] }
    return [list [expr {$xl + $x}] [expr {$base + [dict get $latch height] - $y}]]
}

# The latch sits at the right of the slice, and each input drops to the nearest point of its link
# track inside the segment of the cell's output there and clear of the cell's Metal3 risers, with a
# Metal4 jog where it must. Odd slices put the other input at the same x.
proc latch_landing {slices latch xl} {
    set landings {}
    set xs [lsort -integer [lmap net {inp inn} { lindex [latch_point $latch even $xl 0 [dict get $latch inputs $net]] 0 }]]
    foreach x $xs output {outp outn} {
        set best ""
        for {set offset 0} {$offset < [u 4.00]} {incr offset} {
            foreach candidate [list [expr {$x + $offset}] [expr {$x - $offset}]] {
                set fits 1
                foreach slice $slices {
                    lassign [dict get $slice segments $output] low high
                    if {$candidate < $low + [u 0.30] || $candidate > $high - [u 0.30]} { set fits 0 }
                    foreach riser [dict get $slice risers] { if {abs($candidate - $riser) < [u 0.46]} { set fits 0 } }
                }
                if {$fits} { set best $candidate; break }
            }
            if {$best ne ""} break
        }
        if {$best eq ""} { error "no landing for the latch input at $x on $output" }
        lappend landings [list $x $best]
    }
    return $landings
}

proc draw_tdc_unit {slice latch parity xl {landings {}}} {
    global channel_first block_pitch rail_height
    set width [dict get $slice width]
    set base [dict get $slice height]
    set latch_height [dict get $latch height]
    set edge [expr {$base + $latch_height}]
    set dummy [string match *dummy [dict get $latch name]]
    set name [dict get $slice name]_[expr {$dummy ? "unit" : $parity}]
    load $name -silent
    getcell [dict get $slice name] child 0 0 parent 0 0
    if {$parity eq "odd"} {
        getcell [dict get $latch name] 180 child [dict get $latch width] $latch_height parent $xl $base
    } else {
        getcell [dict get $latch name] v child 0 $latch_height parent $xl $base
    }
    rect metal1 0 $base $width [expr {$base + $rail_height}]
    rect metal1 0 [expr {$edge - $rail_height}] $width $edge
    set arm_y [expr {$edge + $channel_first}]
    set strobe_y [expr {$arm_y + $block_pitch}]
    set top [expr {$strobe_y + [u 0.60]}]
    set points [dict create arm_y $arm_y strobe_y $strobe_y top $top]
    if {$dummy} { return [dict create name $name points $points] }

    # inputs, the left one on link_p and the right one on link_n
    set jog [expr {$base - [u 1.00]}]
    foreach landing $landings link {link_p link_n} {
        lassign $landing x target
        set y [dict get $slice points y_$link]
        column metal4 $x [expr {$jog - [u 0.10]}] [expr {$base + [u 0.20]}]
        rect metal4 [expr {min($x, $target) - [u 0.10]}] [expr {$jog - [u 0.10]}] [expr {max($x, $target) + [u 0.10]}] [expr {$jog + [u 0.10]}]
        column metal4 $target [expr {$y - [u 0.15]}] [expr {$jog + [u 0.10]}]
        stack $target $y 2 4
    }

    # channel
    rect metal3 0 [expr {$arm_y - [u 0.10]}] $width [expr {$arm_y + [u 0.10]}]
    rect metal3 0 [expr {$strobe_y - [u 0.10]}] $width [expr {$strobe_y + [u 0.10]}]
    foreach exit [dict get $latch exits] {
        lassign $exit kind x net
        set x [lindex [latch_point $latch $parity $xl $base [list $x 0]] 0]
        switch $net {
            arm { column metal4 $x [expr {$edge - [u 0.10]}] [expr {$arm_y + [u 0.15]}]; stack $x $arm_y 3 4 }
            clk { column metal4 $x [expr {$edge - [u 0.10]}] [expr {$strobe_y + [u 0.15]}]; stack $x $strobe_y 3 4 }
            q { column metal4 $x [expr {$edge - [u 0.10]}] $top; dict set points q [list $x [expr {$top - [u 0.10]}] metal4] }
        }
    }
    return [dict create name $name points $points]
}

proc draw_tdc_block {} {
    global root
    set cells [read_subckts $root/build/layout/tdc.spice]
    foreach variant {plain clock dummy} { set slice($variant) [draw_slice $cells $variant] }
    set width [dict get $slice(plain) width]
    set height [dict get $slice(plain) height]
    foreach variant {clock dummy} {
        if {[dict get $slice($variant) width] != $width || [dict get $slice($variant) height] != $height} { error "slice $variant differs in size" }
    }
    foreach mode {cell dummy} { set latch($mode) [draw_latch_slice $cells $mode] }
    set xl [expr {$width - [dict get $latch(cell) width]}]
    set landings [latch_landing [list $slice(plain) $slice(clock)] $latch(cell) $xl]
    puts "tdc slice: [expr {$width / 200.0}] um pitch, latch inputs from and to [lmap landing $landings { lmap x $landing { expr {$x / 200.0} } }] um"
    set unit(dummy) [draw_tdc_unit $slice(dummy) $latch(dummy) even $xl]
    set points [dict get $unit(dummy) points]

    # A latch whose inp is its cell's outp stands upright, and one whose inp is outn is turned.
    set instances {}
    foreach item [dict get $cells tdc items] { dict set instances [lindex $item 0] $item }
    set key_of {}
    for {set cell 0} {$cell < 32} {incr cell} {
        lassign [dict get $instances xcell$cell] - - - - - outp outn
        lassign [dict get $instances xlatch$cell] - - inp inn
        if {$inp eq $outp && $inn eq $outn} {
            set parity even
        } elseif {$inp eq $outn && $inn eq $outp} {
            set parity odd
        } else {
            error "latch $cell is not on the rails of cell $cell"
        }
        set variant [expr {$cell % 16 == 0 ? "clock" : "plain"}]
        set key ${variant}_$parity
        dict set key_of $cell [list $key $variant]
        if {![info exists unit($key)]} { set unit($key) [draw_tdc_unit $slice($variant) $latch(cell) $parity $xl $landings] }
    }

    # slices
    load tdc -silent
    set right_end [expr {18 * $width}]
    foreach x [list 0 [expr {17 * $width}]] {
        getcell [dict get $unit(dummy) name] child 0 0 parent $x 0
        getcell [dict get $unit(dummy) name] 180 child $width 0 parent $x 0
    }
    set at {}
    for {set i 0} {$i < 16} {incr i} {
        set x [expr {($i + 1) * $width}]
        set j [expr {31 - $i}]
        foreach cell [list $i $j] row {top bottom} {
            lassign [dict get $key_of $cell] key variant
            if {$row eq "top"} {
                getcell [dict get $unit($key) name] child 0 0 parent $x 0
            } else {
                getcell [dict get $unit($key) name] 180 child $width 0 parent $x 0
            }
            dict set at $cell [list $x $row [dict merge [dict get $slice($variant) points] [dict get $unit($key) points]]]
        }
    }

    # supply rails to a vdd and a vss strap at each end
    set vdd_rails [list [expr {$height - [u 0.30]}] [expr {$height + [u 0.30]}]]
    set latch_edge [expr {$height + [dict get $latch(cell) height]}]
    set vss_rails [list 0 [expr {$latch_edge - [u 0.30]}]]
    foreach side {left right} {
        set sign [expr {$side eq "left" ? -1 : 1}]
        set edge [expr {$side eq "left" ? 0 : $right_end}]
        foreach net {vdd vss} offset {0.80 1.60} {
            set x [expr {$edge + $sign * [u $offset]}]
            set ys {}
            foreach y [set ${net}_rails] { lappend ys $y [expr {-$y}] }
            set ys [lsort -integer -unique $ys]
            foreach y $ys {
                rect metal1 $edge [expr {$y - [u 0.30]}] [expr {$x + $sign * [u 0.15]}] [expr {$y + [u 0.30]}]
                stack $x $y 1 2
            }
            column metal2 $x [expr {[lindex $ys 0] - [u 0.15]}] [expr {[lindex $ys end] + [u 0.15]}]
            set strap($side,$net) $x
        }
    }

    # arm: the cells' middle tracks and the latches' channel tracks meet in a column past the right dummy
    set arm_x [expr {$right_end + [u 2.40]}]
    set arm_channel [dict get $points arm_y]
    foreach sign {1 -1} {
        set y [expr {$sign * [dict get $slice(plain) points y_arm]}]
        rect metal2 [expr {17 * $width}] [expr {$y - [u 0.10]}] [expr {$right_end + [u 0.40]}] [expr {$y + [u 0.10]}]
        stack [expr {$right_end + [u 0.25]}] $y 2 3
        rect metal3 [expr {$right_end + [u 0.10]}] [expr {$y - [u 0.10]}] [expr {$arm_x + [u 0.10]}] [expr {$y + [u 0.10]}]
        set y [expr {$sign * $arm_channel}]
        rect metal3 [expr {17 * $width}] [expr {$y - [u 0.10]}] [expr {$arm_x + [u 0.10]}] [expr {$y + [u 0.10]}]
    }
    column metal3 $arm_x [expr {-$arm_channel - [u 0.10]}] [expr {$arm_channel + [u 0.10]}]

    # turn and closing links, rising inside the end slices
    set link_p [dict get $slice(plain) points y_link_p]
    set link_n [dict get $slice(plain) points y_link_n]
    set turns [list \
        [expr {17 * $width - [u 0.35]}] $link_p [expr {-$link_p}] \
        [expr {17 * $width - [u 0.95]}] $link_n [expr {-$link_n}] \
        [expr {$width + [u 0.35]}] $link_p [expr {-$link_n}] \
        [expr {$width + [u 0.95]}] $link_n [expr {-$link_p}]]
    foreach {x y1 y2} $turns {
        stack $x $y1 2 3
        stack $x $y2 2 3
        column metal3 $x [expr {min($y1, $y2) - [u 0.15]}] [expr {max($y1, $y2) + [u 0.15]}]
    }

    # port labels, in the order of the .subckt line
    set index 1
    foreach port [dict get $cells tdc ports] {
        set cell ""
        switch -regexp -matchvar match -- $port {
            {^en(\d+)$} { set cell [lindex $match 1]; set net en }
            {^q(\d+)$} { set cell [lindex $match 1]; set net q }
            {^([pn])(\d+)$} {
                set cell [lindex $match 2]
                set net [expr {([lindex $match 1] eq "p") == ($cell % 2 == 0) ? "outp" : "outn"}]
            }
            {^clka$} { set cell 0; set net clk }
            {^clkb$} { set cell 16; set net clk }
            {^strobe0$} { label_port $port $index [expr {$width + [u 1.00]}] [dict get $points strobe_y] metal3 }
            {^strobe1$} { label_port $port $index [expr {$width + [u 1.00]}] [expr {-[dict get $points strobe_y]}] metal3 }
            {^arm$} { label_port $port $index $arm_x 0 metal3 }
            {^vdd$} { label_port $port $index $strap(left,vdd) [u 1.50] metal2 }
            {^vss$} { label_port $port $index $strap(left,vss) [u -1.50] metal2 }
            default { error "no place for port $port" }
        }
        if {$cell ne ""} {
            lassign [dict get $at $cell] x row cell_points
            lassign [dict get $cell_points $net] px py layer
            if {$row eq "top"} {
                label_port $port $index [expr {$x + $px}] $py $layer
            } else {
                label_port $port $index [expr {$x + $width - $px}] [expr {-$py}] $layer
            }
        }
        incr index
    }
}

# COMPACT LATCH SLICE
# One sense-amplifier latch between a vss rail below and a vdd rail above, with every device,
# track and riser of one side the mirror image of its partner about the tail device (xm1).
# NMOS gates are contacted upwards and PMOS gates downwards into a middle channel of Metal2
# tracks. Sources and drains go down or up on Metal1 to Metal2 tracks along the rails, and
# Metal3 risers join the channels. The ports leave through the bottom edge on Metal4 (vss on
# Metal1) for the channel of the block.
# Each entry is {devices offset contacts}, with the device centre in um from the tail and the
# nets of its contacts from left to right. The clocked PMOS of each side (xm8 with xm10, xm11
# with xm9) are one two-finger device around their shared vdd contact.
set latch_nmos {
    xm15 -4.695 {vss m1}      xm14 -3.585 {m1 q}   xm4 -2.475 {outn x1}  xm2 -1.365 {x1 tail}
    xm1 0 {tail vss tail}
    xm3 1.365 {tail x2}       xm5 2.475 {x2 outp}  xm19 3.585 {qb m2}    xm20 4.695 {m2 m3}
    xm21 5.805 {m3 vss}
}
set latch_pmos {
    xm13 -4.695 {vdd q}       xm12 -3.585 {q vdd}  xm6 -2.475 {outn vdd} {xm8 xm10} -1.11 {outn vdd x1}
    {xm11 xm9} 1.11 {x2 vdd outp}  xm7 2.475 {vdd outp}  xm16 3.585 {vdd qb}  xm17 4.695 {qb vdd}
    xm18 5.805 {qb vdd}
}
# Middle tracks from the top down. q and qb flank the outn and outp pair, so both see the
# same kind of neighbour and neither runs beside the clock.
set latch_middle {q outn outp qb}
# Rows of the lower channel, row 0 nearest the devices
set latch_lower {m1 0 x1 0 x2 0 m2 0 tail 1 m3 1}
set latch_half [u 6.71]

proc gate_pad {x y} {
    rect metal1 [expr {$x - [u 0.145]}] [expr {$y - [u 0.105]}] [expr {$x + [u 0.145]}] [expr {$y + [u 0.215]}]
}

# mode: cell (the inputs rise on Metal4 through the top edge to the TDC cell beside it) or dummy
# (inputs, strobe and arm held on the vss rail; q left open).
proc draw_latch_slice {cells {mode cell}} {
    global latch_nmos latch_pmos latch_middle latch_lower latch_half rail_height
    set params_of {}
    foreach item [dict get $cells sa_latch items] {
        lassign $item instance drain gate source bulk type
        set params {}
        foreach word [lrange $item 6 end] {
            lassign [split $word =] key value
            dict set params $key [spice_value $value]
        }
        dict set params_of $instance [list $type [dict get $params w] [dict get $params l] [dict get $params ng] $gate]
    }

    # heights
    set width [expr {2 * $latch_half}]
    set xc $latch_half
    set lower_y [list [u 1.42] [u 1.00]]
    set n_gates [u 3.17]
    set middle_pitch [u 0.50]
    set middle_low [expr {$n_gates + [u 0.65]}]
    set track_y {}
    set index 0
    foreach net $latch_middle {
        dict set track_y $net [expr {$middle_low + ([llength $latch_middle] - 1 - $index) * $middle_pitch}]
        incr index
    }
    set p_gates [expr {$middle_low + ([llength $latch_middle] - 1) * $middle_pitch + [u 0.65]}]
    set upper_y [expr {$p_gates + [u 1.40]}]
    set height [expr {$upper_y + [u 0.40] + $rail_height}]

    # the kit generators load cells of their own, so every device is made before the slice
    set plan {}
    foreach row {nmos pmos} {
        foreach {names offset nets} [set latch_$row] {
            set total 0; set fingers 0; set gate_nets {}
            foreach name $names {
                lassign [dict get $params_of $name] type w length ng gate
                set total [expr {$total + $w}]
                incr fingers $ng
                lappend gate_nets $gate
            }
            if {[llength [lsort -unique $gate_nets]] != 1} { error "$names differ in gate" }
            set info [device $type $total $length $fingers [expr {$row eq "nmos" ? "top" : "bottom"}]]
            lappend plan [list $row $names $offset $nets $info [lindex $gate_nets 0]]
        }
    }
    load sa_latch_$mode -silent

    # rails and ties
    rect metal1 0 0 $width $rail_height
    rect metal1 0 [expr {$height - $rail_height}] $width $height
    rect psd [u 0.15] [u 0.13] [expr {$width - [u 0.15]}] [u 0.47]
    rect nwell [u 0.35] [expr {$p_gates - [u 0.40]}] [expr {$width - [u 0.35]}] [expr {$height + [u 0.20]}]
    rect nsd [u 0.75] [expr {$height - [u 0.47]}] [expr {$width - [u 0.75]}] [expr {$height - [u 0.13]}]
    for {set x [u 0.50]} {$x < $width - [u 0.40]} {incr x [u 1.00]} { pad psc $x [u 0.30] [u 0.16] [u 0.16] }
    for {set x [u 0.90]} {$x < $width - [u 0.80]} {incr x [u 1.00]} { pad nsc $x [expr {$height - [u 0.30]}] [u 0.16] [u 0.16] }

    # devices; contacts as {row x y_low y_high net}, gates as {row xs y net}
    set contacts {}
    set gates {}
    foreach entry $plan {
        lassign $entry row names offset nets info gate
        if {[llength [dict get $info contacts]] != [llength $nets]} { error "$names: [llength $nets] nets for [llength [dict get $info contacts]] contacts" }
        set gate_y [lindex [dict get $info gates] 0 1]
        set ox [expr {$xc + [u $offset]}]
        set oy [expr {($row eq "nmos" ? $n_gates : $p_gates) - $gate_y}]
        getcell [dict get $info def] child 0 0 parent $ox $oy
        foreach contact [dict get $info contacts] net $nets {
            lassign $contact cx y1 y2
            lappend contacts [list $row [expr {$ox + $cx}] [expr {$oy + $y1}] [expr {$oy + $y2}] $net]
        }
        set xs [lmap point [dict get $info gates] { expr {$ox + [lindex $point 0]} }]
        set y [expr {$oy + $gate_y}]
        if {[llength $xs] > 1} { rect metal1 [expr {[lindex $xs 0] - [u 0.13]}] [expr {$y - [u 0.08]}] [expr {[lindex $xs end] + [u 0.13]}] [expr {$y + [u 0.08]}] }
        lappend gates [list $row $xs $y $gate]
    }

    # risers, at the one contact that a net has in a channel
    set count {}
    foreach contact $contacts {
        lassign $contact row x y1 y2 net
        dict incr count "$row $net"
    }
    set riser_x {}
    set riser_ends {}
    foreach contact $contacts {
        lassign $contact row x y1 y2 net
        if {$net in {vdd vss}} continue
        set other [expr {$row eq "nmos" ? "pmos" : "nmos"}]
        if {[dict get $count "$row $net"] == 1 && ([dict exists $count "$other $net"] || $net in $latch_middle)} {
            if {[dict exists $riser_x $net]} continue
            set y [expr {($y1 + $y2) / 2}]
            dict set riser_x $net $x
            dict lappend riser_ends $net $y
            stack $x $y 1 3
            # The contact of a clocked PMOS is short, so its via gets more Metal1 for the minimum area.
            rect metal1 [expr {$x - [u 0.13]}] [expr {$y - [u 0.145]}] [expr {$x + [u 0.13]}] [expr {$y + [u 0.25]}]
        }
    }

    # lower and upper channels
    set exits {}
    set spans {nmos {} pmos {}}
    set channel_y {}
    foreach contact $contacts {
        lassign $contact row x y1 y2 net
        if {$row eq "nmos"} {
            if {$net eq "vss"} { column metal1 $x [expr {$y1 + [u 0.10]}] [expr {$rail_height / 2}]; continue }
            if {![dict exists $latch_lower $net]} continue
            set y [lindex $lower_y [dict get $latch_lower $net]]
            column metal1 $x [expr {$y1 + [u 0.10]}] [expr {$y - [u 0.15]}]
        } else {
            if {$net eq "vdd"} { column metal1 $x [expr {$y2 - [u 0.10]}] [expr {$height - $rail_height / 2}]; continue }
            if {[dict get $count "pmos $net"] == 1} continue
            set y $upper_y
            column metal1 $x [expr {$y2 - [u 0.10]}] [expr {$y + [u 0.15]}]
        }
        stack $x $y 1 2
        dict set channel_y $row $net $y
        dict with spans { span_add $row $net $x }
    }
    foreach row {nmos pmos} {
        dict for {net span} [dict get $spans $row] {
            set y [dict get $channel_y $row $net]
            if {[dict exists $riser_x $net]} {
                set x [dict get $riser_x $net]
                track $y [expr {min([lindex $span 0], $x)}] [expr {max([lindex $span 1], $x)}] metal2
                stack $x $y 2 3
                dict lappend riser_ends $net $y
            } else {
                track $y {*}$span metal2
            }
        }
    }

    # gates: a strap joins the gates of a column, and the middle tracks join the straps
    set middle_spans {}
    set inputs {}
    foreach gate $gates {
        lassign $gate row xs y net
        if {$row ne "nmos" || [llength $xs] > 1} continue
        set x [lindex $xs 0]
        foreach partner $gates {
            lassign $partner p_row p_xs p_y p_net
            if {$p_row eq "pmos" && [lindex $p_xs 0] == $x && $p_net eq $net} { column metal1 $x $y $p_y }
        }
        if {$net in $latch_middle} {
            stack $x [dict get $track_y $net] 1 2
            span_add middle_spans $net $x
        } elseif {$mode eq "cell" && $net in {inp inn}} {
            gate_pad $x $y
            stack $x $y 1 4 1
            column metal4 $x [expr {$y - [u 0.15]}] $height
            dict set inputs $net [list $x $y]
        } else {
            gate_pad $x $y
            stack $x $y 1 4 1
            column metal4 $x [expr {$y + [u 0.15]}] 0
            lappend exits [list gate $x $net]
        }
    }
    dict for {net x} $riser_x {
        if {![dict exists $track_y $net]} continue
        span_add middle_spans $net $x
        stack $x [dict get $track_y $net] 2 3
        dict lappend riser_ends $net [dict get $track_y $net]
    }
    dict for {net span} $middle_spans { track [dict get $track_y $net] {*}$span metal2 }
    dict for {net ys} $riser_ends {
        set ys [lsort -integer $ys]
        column metal3 [dict get $riser_x $net] [expr {[lindex $ys 0] - [u 0.15]}] [expr {[lindex $ys end] + [u 0.15]}]
    }

    # strobe: both bars of clocked gates meet a Metal4 column on the axis
    set clock_xs {}
    foreach gate $gates {
        lassign $gate row xs y net
        if {$net eq "clk" && $row eq "pmos"} { lappend clock_xs {*}$xs }
    }
    set clock_xs [lsort -integer $clock_xs]
    rect metal1 [expr {[lindex $clock_xs 0] - [u 0.13]}] [expr {$p_gates - [u 0.08]}] [expr {[lindex $clock_xs end] + [u 0.13]}] [expr {$p_gates + [u 0.08]}]
    stack $xc $p_gates 1 4 1
    stack $xc $n_gates 1 4 1
    column metal4 $xc [expr {$p_gates + [u 0.15]}] 0
    lappend exits [list gate $xc clk]

    # exits; q leaves opposite arm
    set x [expr {$xc - [u 5.805]}]
    track $n_gates $x [dict get $riser_x q] metal3
    stack $x $n_gates 3 4
    column metal4 $x [expr {$n_gates + [u 0.15]}] 0
    lappend exits [list gate $x q]
    if {$mode eq "dummy"} {
        foreach exit $exits {
            lassign $exit kind x net
            if {$net ne "q"} { stack $x [expr {$rail_height / 2}] 1 4 1 }
        }
    }

    puts "latch slice ($mode): [expr {$width / 200.0}] x [expr {$height / 200.0}] um"
    return [dict create name sa_latch_$mode width $width height $height inputs $inputs \
        exits [lsort -integer -index 1 $exits] ports [dict get $cells sa_latch ports]]
}
set slice_drawers {sa_latch draw_latch_slice}

# PLANS
# The sensing ring is folded into its one row (stages 0, 14, 1, 13, ...), so every link,
# the closing one too, spans one or two slots.
proc ring_order {count} {
    set order {}
    for {set low 0; set high [expr {$count - 1}]} {$low <= $high} {incr low; incr high -1} {
        lappend order $low
        if {$high != $low} { lappend order $high }
    }
    return $order
}

switch $block {
    sense_ring {
        set row [list {xidle xgate xrun} {dummy:sense_inv dummy:inv}]
        foreach stage [ring_order 15] {
            if {$stage == 0} {
                lappend row {xstage0 xload0}
            } elseif {$stage == 14} {
                lappend row {xstage14 dummy:inv}
            } else {
                lappend row [list xstage$stage xload$stage]
            }
        }
        lappend row {dummy:sense_inv dummy:inv}
        draw_block sense_ring [list $row] {} 0 0 [list vss [u 7.00] vdd [u 7.00]]
    }
    tdc {
        draw_tdc_block
    }
}

# CHECK AND WRITE
select top cell
drc on
drc check
drc catchup
puts "magic drc count: [drc listall count total]"
foreach {why boxes} [drc listall why] { puts "magic drc: [llength $boxes] $why [lindex $boxes 0]" }
gds write $block.gds
quit -noprompt
