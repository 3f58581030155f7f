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
# One TDC cell with the taps of its two rails and, in cells 0 and 16, the clock inverter, drawn
# from Magic's own layers at the pitch of the latch. The header and both input devices share one
# PMOS strip, and the footer and both input devices one NMOS strip, in the order outp, inp, hp or
# hn, the four header or footer gates, inn and outn, so each rail ends a strip. The keepers branch
# off the outn contact of both strips, the reset and its dummy off the keepers' outp contact, and
# the taps and the clock inverter stand beyond them. Gates shared by a PMOS and an NMOS cross the
# gap between the strips, which also holds the first stretch of outp and a local stretch of outn.
# The links run edge to edge just above the vss rail, so the risers of the turns stay short:
# link_p on Metal2 carries inn on the left and outp on the right, and link_n on Metal3 carries inp
# and outn. Both links cross between neighbours, and the two rails of a cell never run side by side
# on one layer.
set slice_sizes {
    tdc_cell {xm1 {1.92 1} xm2 {0.96 1} xm3 {7.68 4} xm4 {3.84 4} xm5 {1.92 1} xm6 {0.96 1} xm7 {1.92 1}
              xm8 {0.96 1} xm9 {0.15 1} xm10 {0.15 1} xm11 {0.15 1} xm12 {0.15 1} xm13 {0.84 1} xm14 {0.84 1}}
    tdc_tap {xm1 {0.3 1} xm2 {0.15 1}}
    inv {xm1 {0.84 1} xm2 {0.42 1}}
}

# Geometry in um. Main strip contacts at x0 + 0.51 i; rows from the vss rail up.
set slice_x0 5.00
set rail_height [u 0.60]
set slice_rows {
    link_p 1.00 link_n 1.60 foot_bar 1.36 n_bottom 2.15 n_top 3.11 outp_track 3.70 outn_track 4.35
    p_bottom 4.75 p_top 6.67 head_bar 7.63 landing 7.62 arm 8.20 height 9.20
}

proc slice_box {layer x1 y1 x2 y2} { rect $layer [u $x1] [u $y1] [u $x2] [u $y2] }

# Diffusion contact column over a region from y1 to y2
proc slice_contact {type x y1 y2} {
    slice_box $type [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
    slice_box metal1 [expr {$x - 0.08}] [expr {$y1 + 0.02}] [expr {$x + 0.08}] [expr {$y2 - 0.02}]
}

# The Metal1 pad is sized for the minimum area, since some pads carry nothing but a via.
proc slice_gate_contact {x y} {
    slice_box poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    slice_box polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    slice_box metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc slice_column {layer x y1 y2} { slice_box $layer [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2 }
proc slice_gate {x y1 y2} { slice_box poly [expr {$x - 0.065}] $y1 [expr {$x + 0.065}] $y2 }
proc slice_via {x y} { stack [u $x] [u $y] 1 2 }
proc slice_track {y x1 x2} { track [u $y] [u $x1] [u $x2] metal2 }

# variant: plain, clock (with the clock inverter) or dummy (every terminal on its rail)
proc draw_slice {cells variant} {
    global slice_sizes slice_x0 slice_rows latch_half rail_height
    dict for {cell sizes} $slice_sizes {
        foreach item [dict get $cells $cell items] {
            set params {}
            foreach word [lrange $item 6 end] { lassign [split $word =] key value; dict set params $key [spice_value $value] }
            set drawn [dict get $sizes [lindex $item 0]]
            if {[list [dict get $params w] [dict get $params ng]] ne $drawn} { error "$cell [lindex $item 0] is drawn as w ng $drawn" }
        }
    }
    set dummy [expr {$variant eq "dummy"}]
    set clock [expr {$variant eq "clock"}]
    dict with slice_rows {}
    set width [expr {2 * $latch_half / 200.0}]
    set x0 $slice_x0
    set xr [expr {$x0 + 3.06}]
    set xe 3.50
    set mid [expr {($n_top + $p_bottom) / 2}]
    set rail [expr {$rail_height / 200.0}]
    set vdd_y [expr {$height - $rail / 2}]
    set vss_y [expr {$rail / 2}]
    set name tdc_slice_$variant
    load $name -silent

    # rails and ties
    slice_box metal1 0 0 $width $rail
    slice_box metal1 0 [expr {$height - $rail}] $width $height
    slice_box psd 0.15 0.13 [expr {$width - 0.15}] 0.47
    slice_box nwell -0.20 [expr {$p_bottom - 0.31}] [expr {$width + 0.20}] [expr {$height + 0.20}]
    slice_box nsd 0.15 [expr {$height - 0.47}] [expr {$width - 0.15}] [expr {$height - 0.13}]
    for {set x 0.50} {$x < $width - 0.40} {set x [expr {$x + 1.00}]} {
        slice_box psc [expr {$x - 0.08}] 0.22 [expr {$x + 0.08}] 0.38
        slice_box nsc [expr {$x - 0.08}] [expr {$height - 0.38}] [expr {$x + 0.08}] [expr {$height - 0.22}]
    }

    # DIFFUSION
    # Contacts are {x y1 y2 net}, nets as drawn in the plain slice. The keepers' channels are 0.15 um
    # bands 0.075 um inside the contact rows, as in the kit's narrow devices.
    set p_row [expr {$p_bottom + 0.30}]
    set n_row [expr {$n_top - 0.30}]
    set r_top [expr {$p_bottom + 0.84}]
    lassign [list [expr {$p_bottom + 0.075}] [expr {$p_bottom + 0.225}]] p_band_low p_band_high
    lassign [list [expr {$n_top - 0.225}] [expr {$n_top - 0.075}]] n_band_low n_band_high
    set p_areas [list \
        [list [expr {$x0 - 0.15}] $p_bottom [expr {$xr + 0.15}] $p_top] \
        [list [expr {$xe - 0.405}] $p_bottom [expr {$xe + 0.405}] $p_top] \
        [list [expr {$xr + 0.15}] $p_band_low [expr {$xr + 0.99}] $p_band_high] \
        [list [expr {$xr + 0.42}] $p_bottom [expr {$xr + 0.72}] $p_row] \
        [list [expr {$xr + 0.99}] $p_bottom [expr {$xr + 2.31}] $r_top] \
        [list [expr {$xr + 2.52}] $p_bottom [expr {$xr + 3.96}] $p_row]]
    set n_areas [list \
        [list [expr {$x0 - 0.15}] $n_bottom [expr {$xr + 0.15}] $n_top] \
        [list [expr {$xe - 0.405}] $n_bottom [expr {$xe + 0.405}] $n_top] \
        [list [expr {$xr + 0.15}] $n_band_low [expr {$xr + 0.99}] $n_band_high] \
        [list [expr {$xr + 0.42}] $n_row [expr {$xr + 0.72}] $n_top] \
        [list [expr {$xr + 0.99}] $n_row [expr {$xr + 1.29}] $n_top] \
        [list [expr {$xr + 2.82}] $n_band_low [expr {$xr + 3.66}] $n_band_high]]
    foreach dx {2.52 3.09 3.66} { lappend n_areas [list [expr {$xr + $dx}] $n_row [expr {$xr + $dx + 0.30}] $n_top] }
    set p_contacts {}; set n_contacts {}
    foreach index {0 1 2 3 4 5 6} net {outp hp vdd hp vdd hp outn} {
        set x [expr {$x0 + 0.51 * $index}]
        lappend p_contacts [list $x $p_bottom $p_top $net]
        lappend n_contacts [list $x $n_bottom $n_top [string map {hp hn vdd vss} $net]]
    }
    foreach {dx net} {0.57 vdd 1.14 outp} {
        lappend n_contacts [list [expr {$xr + $dx}] $n_row $n_top [string map {vdd vss} $net]]
    }
    lappend p_contacts [list [expr {$xr + 0.57}] $p_bottom $p_row vdd]
    foreach {dx net} {1.14 outp 1.65 vdd 2.16 outn} { lappend p_contacts [list [expr {$xr + $dx}] $p_bottom $r_top $net] }
    foreach {dx net} {2.67 tapb 3.24 vdd 3.81 tapa} {
        lappend p_contacts [list [expr {$xr + $dx}] $p_bottom $p_row $net]
        lappend n_contacts [list [expr {$xr + $dx}] $n_row $n_top [string map {vdd vss} $net]]
    }
    lappend p_contacts [list [expr {$xe - 0.255}] $p_bottom $p_top enb] [list [expr {$xe + 0.255}] $p_bottom $p_top vdd]
    lappend n_contacts [list [expr {$xe - 0.255}] $n_bottom $n_top enb] [list [expr {$xe + 0.255}] $n_bottom $n_top vss]
    if {$clock} {
        lappend p_areas [list [expr {$xr + 4.17}] $p_bottom [expr {$xr + 4.98}] $r_top]
        lappend n_areas [list [expr {$xr + 4.17}] [expr {$n_top - 0.42}] [expr {$xr + 4.98}] $n_top]
        lappend p_contacts [list [expr {$xr + 4.32}] $p_bottom $r_top vdd] [list [expr {$xr + 4.83}] $p_bottom $r_top clk]
        lappend n_contacts [list [expr {$xr + 4.32}] [expr {$n_top - 0.42}] $n_top vss] [list [expr {$xr + 4.83}] [expr {$n_top - 0.42}] $n_top clk]
    }
    foreach area $p_areas { slice_box pdiff {*}$area }
    foreach area $n_areas { slice_box ndiff {*}$area }
    foreach contact $p_contacts { slice_contact pdiffc {*}[lrange $contact 0 2] }
    foreach contact $n_contacts { slice_contact ndiffc {*}[lrange $contact 0 2] }

    # GATES
    # Each is {x bottom top}; shared gates cross the gap, and a dummy cuts them there.
    set p_end [expr {$p_top + 0.18}]
    set n_end [expr {$n_bottom - 0.18}]
    set k_low [expr {$n_band_low - 0.18}]
    set k_high [expr {$p_band_high + 0.18}]
    set t_high [expr {$p_row + 0.18}]
    set shared [list \
        [list [expr {$x0 + 0.255}] $n_end $p_end] [list [expr {$xr - 0.255}] [expr {$link_p - 0.15}] $p_end] \
        [list $xe $foot_bar $p_end] \
        [list [expr {$xr + 0.285}] $k_low $k_high] [list [expr {$xr + 0.855}] $k_low $k_high] \
        [list [expr {$xr + 2.955}] $k_low $t_high] [list [expr {$xr + 3.525}] [expr {$link_p - 0.15}] $t_high]]
    if {$clock} { lappend shared [list [expr {$xr + 4.575}] [expr {$n_top - 0.60}] [expr {$r_top + 0.18}]] }
    set p_only [list [list [expr {$xr + 1.395}] [expr {$p_bottom - 0.18}] [expr {$r_top + 0.28}]] \
        [list [expr {$xr + 1.905}] [expr {$p_bottom - 0.18}] $arm]]
    set head [list $head_bar [expr {$head_bar + 0.13}]]
    set foot [list $foot_bar [expr {$foot_bar + 0.13}]]
    foreach index {1 2 3 4} {
        set x [expr {$x0 + 0.255 + 0.51 * $index}]
        slice_gate $x [expr {$p_bottom - 0.18}] [lindex $head 1]
        slice_gate $x [lindex $foot 0] [expr {$n_top + 0.18}]
    }
    set g4_right [expr {$x0 + 0.255 + 0.51 * 4 + 0.065}]
    if {$dummy} {
        # every PMOS gate up to the head bar and every NMOS gate down to the foot bar
        set right [expr {$xr + 3.59}]
        foreach gate $shared {
            lassign $gate x
            slice_gate $x [expr {$mid + 0.09}] [lindex $head 1]
            slice_gate $x [lindex $foot 0] [expr {$mid - 0.09}]
        }
        foreach gate $p_only { slice_gate [lindex $gate 0] [lindex $gate 1] [lindex $head 1] }
        slice_box poly [expr {$xe - 0.60}] [lindex $head 0] $right [lindex $head 1]
        slice_box poly 1.35 [lindex $foot 0] $right [lindex $foot 1]
        slice_gate_contact [expr {$xe - 0.45}] [expr {$head_bar + 0.065}]
        slice_box metal1 [expr {$xe - 0.58}] [expr {$head_bar - 0.015}] [expr {$xe - 0.175}] [expr {$head_bar + 0.145}]
        slice_gate_contact 1.50 [expr {$foot_bar + 0.065}]
        slice_column metal1 1.50 $vss_y [expr {$foot_bar + 0.2}]
        foreach contact $p_contacts { slice_column metal1 [lindex $contact 0] [expr {[lindex $contact 1] + 0.02}] $vdd_y }
        foreach contact $n_contacts { slice_column metal1 [lindex $contact 0] $vss_y [expr {[lindex $contact 2] - 0.02}] }
        return [dict create name $name width [u $width] height [u $height] \
            points [dict create vdd [list [u 0.60] [u $vdd_y] metal1] vss [list [u 0.60] [u $vss_y] metal1]]]
    }
    foreach gate $shared { slice_gate {*}$gate }
    foreach gate $p_only { slice_gate {*}$gate }
    slice_box poly [expr {$xe - 0.60}] [lindex $head 0] $g4_right [lindex $head 1]
    slice_box poly 1.35 [lindex $foot 0] $g4_right [lindex $foot 1]

    # ROUTING
    # supplies
    foreach contact $p_contacts { if {[lindex $contact 3] eq "vdd"} { slice_column metal1 [lindex $contact 0] [expr {[lindex $contact 1] + 0.02}] $vdd_y } }
    foreach contact $n_contacts { if {[lindex $contact 3] eq "vss"} { slice_column metal1 [lindex $contact 0] $vss_y [expr {[lindex $contact 2] - 0.02}] } }

    # hp and hn bars under and over the strips
    set bar_left [expr {$x0 + 0.51 - 0.08}]
    set bar_right [expr {$x0 + 0.51 * 5 + 0.08}]
    slice_box metal1 $bar_left [expr {$p_bottom - 0.32}] $bar_right [expr {$p_bottom - 0.16}]
    slice_box metal1 $bar_left [expr {$n_top + 0.16}] $bar_right [expr {$n_top + 0.32}]
    foreach index {1 3 5} {
        set x [expr {$x0 + 0.51 * $index}]
        slice_column metal1 $x [expr {$p_bottom - 0.32}] $p_top
        slice_column metal1 $x $n_bottom [expr {$n_top + 0.32}]
    }

    # enable inverter: en on the foot bar, enb to the head bar
    slice_gate_contact 1.50 [expr {$foot_bar + 0.065}]
    slice_box metal1 1.10 [expr {$foot_bar - 0.035}] 1.90 [expr {$foot_bar + 0.165}]
    slice_column metal1 [expr {$xe - 0.255}] [expr {$n_bottom + 0.02}] [expr {$head_bar + 0.145}]
    slice_gate_contact [expr {$xe - 0.45}] [expr {$head_bar + 0.065}]
    slice_box metal1 [expr {$xe - 0.58}] [expr {$head_bar - 0.015}] [expr {$xe - 0.175}] [expr {$head_bar + 0.145}]

    # outp: strip ends, first stretch in the gap, drop to link_p past the keepers' contact
    slice_column metal1 $x0 [expr {$n_bottom + 0.02}] $landing
    slice_column metal1 [expr {$xr + 1.14}] [expr {$link_p - 0.15}] [expr {$r_top - 0.02}]
    slice_via $x0 $outp_track
    slice_gate_contact [expr {$xr + 0.39}] $outp_track
    slice_via [expr {$xr + 0.39}] $outp_track
    slice_via [expr {$xr + 1.14}] $outp_track
    slice_via [expr {$xr + 1.14}] $link_p
    slice_gate_contact [expr {$xr + 3.64}] $link_p
    slice_via [expr {$xr + 3.64}] $link_p
    slice_track $outp_track $x0 [expr {$xr + 1.14}]

    # outn: strip ends down to link_n, keeper gate, reset drain and tap gate in the gap
    slice_column metal1 $xr [expr {$link_n - 0.145}] $landing
    stack [u $xr] [u $link_n] 1 3
    slice_column metal1 [expr {$xr + 2.16}] [expr {$outn_track - 0.15}] [expr {$r_top - 0.02}]
    slice_gate_contact [expr {$xr + 0.74}] $outn_track
    slice_gate_contact [expr {$xr + 3.07}] $outn_track
    foreach dx {0 0.74 2.16 3.07} { slice_via [expr {$xr + $dx}] $outn_track }
    slice_track $outn_track $xr [expr {$xr + 3.07}]

    # inputs from the previous slice, inp rising from link_n into the gap
    slice_box poly [expr {$x0 - 0.40}] [expr {$outn_track - 0.065}] [expr {$x0 + 0.32}] [expr {$outn_track + 0.065}]
    slice_gate_contact [expr {$x0 - 0.40}] $outn_track
    stack [u [expr {$x0 - 0.40}]] [u $outn_track] 1 3
    slice_box metal3 [expr {$x0 - 0.50}] [expr {$link_n - 0.10}] [expr {$x0 - 0.30}] [expr {$outn_track + 0.15}]
    slice_gate_contact [expr {$xr - 0.255}] $link_p
    slice_via [expr {$xr - 0.255}] $link_p

    # links, edge to edge
    track [u $link_n] [u 0.15] [u [expr {$x0 - 0.40}]] metal3
    track [u $link_n] [u $xr] [u [expr {$width - 0.15}]] metal3
    slice_track $link_p 0.15 [expr {$xr - 0.255}]
    slice_track $link_p [expr {$xr + 1.14}] [expr {$width - 0.15}]

    # reset dummy on vdd, reset on arm
    set r_gate [expr {$r_top + 0.43}]
    slice_gate_contact [expr {$xr + 1.395}] $r_gate
    slice_box metal1 [expr {$xr + 1.395}] [expr {$r_gate - 0.18}] [expr {$xr + 1.73}] [expr {$r_gate + 0.18}]
    slice_gate_contact [expr {$xr + 2.04}] $arm
    slice_via [expr {$xr + 2.04}] $arm
    slice_track $arm 0.15 [expr {$width - 0.15}]

    # tap outputs
    foreach dx {2.67 3.81} { slice_column metal1 [expr {$xr + $dx}] [expr {$n_top - 0.28}] [expr {$p_bottom + 0.28}] }

    # points for the block
    set points [dict create vdd [list [u 0.60] [u $vdd_y] metal1] vss [list [u 0.60] [u $vss_y] metal1] \
        en [list [u 1.50] [u [expr {$foot_bar + 0.065}]] metal1] arm [list [u 0.40] [u $arm] metal2] \
        outp [list [u [expr {$width - 0.30}]] [u $link_p] metal2] outn [list [u [expr {$width - 0.30}]] [u $link_n] metal3] \
        y_link_p [u $link_p] y_link_n [u $link_n] y_arm [u $arm] link_layers {link_p metal2 link_n metal3}]
    set landings [dict create outp [list [u $x0] [u $landing]] outn [list [u $xr] [u $landing]]]

    # clock inverter on tapa
    if {$clock} {
        set y [expr {($outp_track + $outn_track) / 2}]
        slice_gate_contact [expr {$xr + 4.39}] $y
        slice_box metal1 [expr {$xr + 3.81}] [expr {$y - 0.08}] [expr {$xr + 4.39}] [expr {$y + 0.08}]
        set clk_y [expr {$r_top + 0.61}]
        slice_column metal1 [expr {$xr + 4.83}] [expr {$n_top - 0.40}] [expr {$clk_y + 0.15}]
        slice_via [expr {$xr + 4.83}] $clk_y
        slice_box metal2 [expr {$xr + 4.43}] [expr {$clk_y - 0.10}] [expr {$xr + 5.23}] [expr {$clk_y + 0.10}]
        dict set points clk [list [u [expr {$xr + 4.83}]] [u $clk_y] metal2]
    }
    return [dict create name $name width [u $width] height [u $height] points $points landings $landings]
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
# side, upside down so that its vdd rail meets the cell's and its inputs drop to the tops of the
# cell's output columns, and beyond the latch a channel with arm, the strobe leaf and q. Odd slices
# turn the latch by 180 degrees instead, which swaps its inputs as the rails of an odd cell are
# swapped. Dummy slices abut both ends of each row, and the turn and closing links rise inside the
# end slices, at the input end of cells 0 and 16, away from their clock inverters.
set channel_first [u 0.60]

proc latch_point {latch parity xl base point} {
    lassign $point x y
    if {$parity eq "odd"} { set x [expr {[dict get $latch width] - $x}] }
    return [list [expr {$xl + $x}] [expr {$base + [dict get $latch height] - $y}]]
}

# Each latch input drops to the landing of the cell output it reads, the left one to outp and the
# right one to outn, with a Metal4 jog 1 um below the slice's top edge. Odd slices put the other
# input at the same x.
proc latch_landing {slice latch xl} {
    set xs [lsort -integer [lmap net {inp inn} { lindex [latch_point $latch even $xl 0 [dict get $latch inputs $net]] 0 }]]
    lmap x $xs output {outp outn} { list $x {*}[dict get $slice landings $output] }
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
    # The wells of the edge PMOS in neighbouring latches lie closer than the well spacing, so every
    # unit carries the latch's well band edge to edge.
    lassign [dict get $latch well] low high
    rect nwell 0 [expr {$edge - $high}] $width [expr {$edge - $low}]
    set arm_y [expr {$edge + $channel_first}]
    set strobe_y [expr {$arm_y + $block_pitch}]
    set top [expr {$strobe_y + [u 0.60]}]
    set points [dict create arm_y $arm_y strobe_y $strobe_y top $top]
    if {$dummy} { return [dict create name $name points $points] }

    # inputs down to the rails
    set jog [expr {$base - [u 1.00]}]
    foreach landing $landings {
        lassign $landing x target y
        column metal4 $x [expr {$jog - [u 0.10]}] [expr {$base + [u 0.20]}]
        rect metal4 [expr {min($x, $target) - [u 0.10]}] [expr {$jog - [u 0.10]}] [expr {max($x, $target) + [u 0.10]}] [expr {$jog + [u 0.10]}]
        column metal4 $target [expr {$y - [u 0.15]}] [expr {$jog + [u 0.10]}]
        stack $target $y 1 4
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
    foreach mode {cell dummy} {
        set latch($mode) [draw_latch_slice $cells $mode]
        load [dict get $latch($mode) name] -silent
        select top cell
        expand
        select clear
        box values 0 0 [dict get $latch($mode) width] [dict get $latch($mode) height]
        select area nwell
        lassign [select bbox] - low - high
        select clear
        dict set latch($mode) well [list $low $high]
    }
    set xl [expr {$width - [dict get $latch(cell) width]}]
    set landings [latch_landing $slice(plain) $latch(cell) $xl]
    puts "tdc slice: [expr {$width / 200.0}] x [expr {$height / 200.0}] um, latch inputs from and to [lmap landing $landings { lmap x $landing { expr {$x / 200.0} } }] um"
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
    set link_layers [dict get $slice(plain) points link_layers]
    set turns [list \
        [expr {17 * $width - [u 0.35]}] link_p link_p \
        [expr {17 * $width - [u 0.95]}] link_n link_n \
        [expr {$width + [u 0.35]}] link_p link_n \
        [expr {$width + [u 0.95]}] link_n link_p]
    # Each half of a riser stays on its own link's layer, so the two risers of an end never run side by
    # side on one layer, and a via joins the halves at the rows' boundary where the layers differ.
    foreach {x top bottom} $turns {
        set y_top [dict get $slice(plain) points y_$top]
        set y_bottom [expr {-[dict get $slice(plain) points y_$bottom]}]
        set layer_top [dict get $link_layers $top]
        set layer_bottom [dict get $link_layers $bottom]
        column $layer_top $x [u -0.15] [expr {$y_top + [u 0.15]}]
        column $layer_bottom $x [expr {$y_bottom - [u 0.15]}] [u 0.15]
        if {$layer_top ne $layer_bottom} { stack $x 0 2 3 }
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
