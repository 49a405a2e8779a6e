# ==============================================================================
# ring.tcl  ring oscillator layout from the kit's device generators
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (w, l, fingers, rows)
# ------------------------------------------------------------------------------
# Fingers times rows is the schematic's m. Each finger keeps the schematic's w.
set size(stage_main_p)   {17.6  0.35  4  1}
set size(stage_main_n)   {8.8   0.15  4  1}
set size(stage_keep_p)   {7.04  0.35  4  1}
set size(stage_keep_n)   {3.52  0.15  4  1}
set size(restore_n)      {0.42  0.15  1  1}
set size(restore_p)      {0.84  0.15  1  1}
set size(start_n)        {4.5   0.15  4  1}
set size(start_p)        {9     0.15  4  1}
set size(switch)         {0.84  0.15}
set size(dac_sink)       {5     0.5   10 1}
set size(dac_unit)       {1.7   0.5}
set size(dac_switch)     {1.7   0.15}
set size(fine_unit)      {2.55  0.5}
set size(fine_switch)    {2.55  0.15}

set band_units   {16 8 4 2 1}
set band_cap     {2 2}
set decap        {27 27 3}
set dac_mirror   151
set dac_base     1320

# ------------------------------------------------------------------------------
# Grid and spacing
# ------------------------------------------------------------------------------
# Internal units of 5 nm. Every wire leaves its device on metal 2 and meets
# its net's vertical metal 3 track to the right of the device stack.
set unit            200
set device_gap      1.4
set track_pitch     1.0
set node_pitch      2.0
set track_width     0.4
set strap_height    0.3
set via_size        0.3
set cap_gap         3.0
set contact_length  1.0
set cap_strap_pitch 0.8

snap internal

proc u {value} {
    global unit
    return [expr {round($value * $unit)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
               [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
set mos_rules(sky130_fd_pr__nfet_01v8) {
    gate_type nfet  diff_type ndiff  diff_contact_type ndc  plus_diff_type psd  plus_contact_type psc
    poly_type poly  poly_contact_type pc  sub_type psub  gate_to_polycont 0.275  min_effl 0.185  min_allc 0.26
}
set mos_rules(sky130_fd_pr__pfet_01v8) {
    gate_type pfet  diff_type pdiff  diff_contact_type pdc  plus_diff_type nsd  plus_contact_type nsc
    poly_type poly  poly_contact_type pc  sub_type nwell  dev_sub_type nwell  gate_to_polycont 0.32
    min_effl 0.185  min_allc 0.26
}
set mos_rules(sky130_fd_pr__pfet_01v8_lvt) [string map {"gate_type pfet" "gate_type pfetlvt"} $mos_rules(sky130_fd_pr__pfet_01v8)]

# Share of a finger's width under its diffusion contacts
proc contact_cover {w} {
    global contact_length
    if {$w < $contact_length + 1.0} {
        return 100
    }
    return [expr {100.0 * $contact_length / ($w - 0.12)}]
}

# One generated cell for every distinct device. Returns the cell name.
proc mos_cell {type w l fingers rows} {
    global generated
    set short [string map {sky130_fd_pr__ "" _01v8 ""} $type]
    set name [string map {. p} "${short}_w${w}_l${l}_f${fingers}_r${rows}"]
    if {[info exists generated($name)]} {
        return $name
    }
    set params [dict merge [sky130::${type}_defaults] \
        [list w $w l $l nf $fingers m $rows viagb 100 viagt 0 viagl 0 viagr 0]]

    # A wide finger is contacted over its middle only. Full-length contact
    # strips coupled each ring node to the next stage's gate, and that
    # coupling is doubled by the stage's gain.
    set cover [contact_cover $w]
    dict set params diffcov $cover
    dict set params viasrc $cover
    dict set params viadrn $cover

    # A single narrow finger has its gate contact below only, so that its
    # drain and source can rise above the guard ring to their straps.
    if {$fingers == 1 && $w < 1.0} {
        dict set params topc 0
        dict set params botc 1
    }
    load $name -silent
    box values 0 0 0 0
    sky130::${type}_draw $params
    select top cell
    set generated($name) [list [box values] [property FIXED_BBOX] $params]
    return $name
}

proc cap_cell {w l rows} {
    global generated
    set name [string map {. p} "mim_w${w}_l${l}_r${rows}"]
    if {[info exists generated($name)]} {
        return $name
    }
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $l nx 1 ny $rows tconnect 1 bconnect 1]]
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    select top cell
    set generated($name) [list [box values] [property FIXED_BBOX] $params]
    return $name
}

# Place a cell with its own origin at x, y (um).
proc place {parent name x y} {
    global generated
    load $parent
    lassign [lindex $generated($name) 1] fx fy
    set px [expr {[u $x] + $fx}]
    set py [expr {[u $y] + $fy}]
    box values $px $py $px $py
    getcell $name
}

# ------------------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------------------
# Every strap is a horizontal metal 2 run from its vias, which lie between
# x_low and x_high, to its net's track on either side.
set straps {}
set cap_straps {}

proc strap {net y x_low x_high} {
    global straps
    lappend straps [list $net $y $x_low $x_high]
}

# Via 1 with its metal 1 landing, for a strap at y over x.
proc via1 {x y} {
    global via_size
    square via1 $x $y $via_size
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.18}] [expr {$x + 0.15}] [expr {$y + 0.18}]
}

# ------------------------------------------------------------------------------
# Transistor
# ------------------------------------------------------------------------------
# Draws one device with its right edge at x and its top at y, joins its
# fingers and rows, and records its straps. Returns the bottom y of what it
# occupies.
proc mos {parent type sizes drain gate source body x top} {
    global generated mos_rules device_gap contact_length
    lassign $sizes w l fingers rows
    set name [mos_cell $type $w $l $fingers $rows]
    lassign $generated($name) bbox fixed params
    lassign $bbox bx1 by1 bx2 by2
    lassign $fixed gx1 gy1 gx2 gy2
    foreach var {bx1 by1 bx2 by2 gx1 gy1 gx2 gy2} {
        set $var [expr {[set $var] / 200.0}]
    }
    set narrow [expr {$fingers == 1 && $w < 1.0}]
    set rise [expr {$narrow ? 1.6 : 0.0}]

    # right-aligned, so that no strap crosses more than its own device
    set ox [expr {$x - $gx2 - 0.75}]
    set oy [expr {$top - $rise - $by2}]
    place $parent $name $ox $oy
    load $parent

    # finger and row pitch, as the generator lays them out
    set rules [dict merge $sky130::ruleset $mos_rules($type) $params]
    box values 0 0 0 0
    tech lock *
    set one [sky130::mos_device $rules]
    tech unlock *
    set fw [expr {round(([lindex $one 2] - [lindex $one 0]) * 200) / 200.0}]
    set fh [expr {round(([lindex $one 3] - [lindex $one 1]) * 200) / 200.0}]
    set dx [expr {$fw - 0.29}]
    set dy [expr {$fh + 0.21}]
    set x0 [expr {$ox - (($fingers - 1) * $dx + [lindex $one 0] + [lindex $one 2]) / 2.0}]
    set y0 [expr {$oy - (($rows - 1) * $dy + [lindex $one 1] + [lindex $one 3]) / 2.0}]
    set half_l [expr {$l / 2.0}]
    if {$fingers > 1 && $half_l < 0.0925} {
        set half_l 0.0925
    }
    set contact [expr {$half_l + 0.145}]
    set pad_y [expr {$w / 2.0 + [dict get $mos_rules($type) gate_to_polycont]}]
    set pad_half [expr {max(0.145, ($l - 0.04) / 2.0)}]
    set alternate [expr {$fingers > 1 && $l < 0.26}]

    set right [expr {$ox + $gx2 + 0.55}]
    global device_right field
    if {$field eq "column"} {
        set device_right [expr {max($device_right, $right + 0.5, $ox + $bx2)}]
    }
    for {set row 0} {$row < $rows} {incr row} {
        set yc [expr {$y0 + $row * $dy}]
        set columns {}
        for {set k 0} {$k < $fingers} {incr k} {
            lappend columns [expr {$x0 + $k * $dx - $contact}]
        }
        lappend columns [expr {$x0 + ($fingers - 1) * $dx + $contact}]

        # drain and source
        if {$narrow} {
            set top_d [expr {$oy + $gy2 + 1.4}]
            set top_s [expr {$oy + $gy2 + 0.8}]
            lassign $columns xd xs
            rect m1 [expr {$xd - 0.115}] $yc [expr {$xd + 0.115}] $top_d
            rect m1 [expr {$xs - 0.115}] $yc [expr {$xs + 0.115}] $top_s
            via1 $xd [expr {$top_d - 0.18}]
            via1 $xs [expr {$top_s - 0.18}]
            strap $drain [expr {$top_d - 0.18}] [expr {$xd - 0.2}] [expr {$xd + 0.2}]
            strap $source [expr {$top_s - 0.18}] [expr {$xs - 0.2}] [expr {$xs + 0.2}]
        } else {
            set reach [expr {$w / 2.0}]
            if {[contact_cover $w] < 100} {
                set reach [expr {($contact_length + 0.12) / 2.0}]
            }
            set yd [expr {$yc + $reach - 0.18}]
            set ys [expr {$yc - $reach + 0.18}]
            set k 0
            foreach xc $columns {
                if {$k % 2 == 0} {
                    via1 $xc $yd
                } else {
                    via1 $xc $ys
                }
                incr k
            }
            set last [expr {[lindex $columns end] + 0.2}]
            strap $drain $yd [expr {[lindex $columns 0] - 0.2}] $last
            strap $source $ys [expr {[lindex $columns 1] - 0.2}] $last
        }

        # gate pads above and below, joined and taken out past the ring
        set xfirst [expr {$x0 - $pad_half}]
        foreach side {1 -1} {
            if {$narrow && $side == 1} {
                continue
            }
            set yp [expr {$yc + $side * $pad_y}]

            # Where the poly joins the two pad rows, the upper row is only
            # tied together, wide enough for the metal 1 area rule.
            if {$side == 1 && !$alternate} {
                set reach [expr {max($pad_half, 0.25)}]
                rect m1 [expr {$x0 - $reach}] [expr {$yp - 0.115}] \
                        [expr {$x0 + ($fingers - 1) * $dx + $reach}] [expr {$yp + 0.115}]
                continue
            }
            rect m1 $xfirst [expr {$yp - 0.115}] [expr {$right + 0.18}] [expr {$yp + 0.115}]
            via1 $right $yp
            strap $gate $yp [expr {$right - 0.2}] [expr {$right + 0.2}]
        }
    }

    # body from the bottom side of the guard ring
    set yb [expr {$oy + $gy1}]
    rect m1 [expr {$ox + $gx1}] [expr {$yb - 0.15}] [expr {$right + 0.18}] [expr {$yb + 0.15}]
    via1 $right $yb
    strap $body $yb [expr {$right - 0.2}] [expr {$right + 0.2}]

    return [expr {$oy + $by1 - $device_gap}]
}

# ------------------------------------------------------------------------------
# Capacitor column
# ------------------------------------------------------------------------------
# A column of MIM units. The upper plates leave on metal 4 at strap_y, the
# lower plates on metal 4 down to the block's bar at bar_y. Returns the
# column's right edge.
proc mim {parent w l units top_net x top strap_y bar_y} {
    global generated
    set name [cap_cell $w $l $units]
    lassign [lindex $generated($name) 0] bx1 by1 bx2 by2
    foreach var {bx1 by1 bx2 by2} {
        set $var [expr {[set $var] / 200.0}]
    }
    set ox [expr {$x - $bx1}]
    set oy [expr {$top - $by2}]
    place $parent $name $ox $oy
    load $parent

    set xc [expr {$ox + $bx1 + 0.2 + $w / 2.0}]
    set xb [expr {$xc + $w / 2.0 + 1.4}]
    set upper [expr {$oy + $by2}]
    set lower [expr {$oy + $by1}]
    rect m4 [expr {$xc - 0.26}] [expr {$upper - 1.0}] [expr {$xc + 0.26}] [expr {$strap_y + 0.2}]
    rect m4 [expr {$xb - 0.26}] [expr {$bar_y - 0.2}] [expr {$xb + 0.26}] [expr {$lower + 1.0}]
    global track_x
    rect m4 [expr {$track_x($top_net) - 0.2}] [expr {$strap_y - 0.2}] [expr {$xc + 0.26}] [expr {$strap_y + 0.2}]
    square via3 $track_x($top_net) $strap_y 0.4
    return [expr {$ox + $bx2}]
}

# Capacitor block: columns side by side, upper-plate straps stacked above
# them, and one metal 4 bar below them for the lower plates.
proc cap_block {parent columns x top} {
    global generated cap_strap_pitch cap_bars
    set count [llength $columns]
    set cap_top [expr {$top - 0.6 - $count * $cap_strap_pitch}]
    set bar_y $cap_top
    foreach column $columns {
        lassign $column w l units net
        lassign [lindex $generated([cap_cell $w $l $units]) 0] bx1 by1 bx2 by2
        set bar_y [expr {min($bar_y, $cap_top - ($by2 - $by1) / 200.0 - 1.0)}]
    }
    set right $x
    set index 0
    foreach column $columns {
        lassign $column w l units net
        set strap_y [expr {$cap_top + 0.6 + $index * $cap_strap_pitch}]
        set edge [mim $parent $w $l $units $net $right $cap_top $strap_y $bar_y]
        set right [expr {$edge + 1.2}]
        incr index
    }
    lappend cap_bars [list $bar_y $right]
    return $bar_y
}

# The blocks stand right of the tracks, whose count is known only when every
# device is down, so a block is planned first and drawn at the end.
set cap_jobs {}

proc cap_plan {columns top {x {}}} {
    global generated cap_strap_pitch cap_jobs cap_straps
    set count [llength $columns]
    set cap_top [expr {$top - 0.6 - $count * $cap_strap_pitch}]
    set bottom $cap_top
    set index 0
    foreach column $columns {
        lassign $column w l units net
        lassign [lindex $generated([cap_cell $w $l $units]) 0] bx1 by1 bx2 by2
        set bottom [expr {min($bottom, $cap_top - ($by2 - $by1) / 200.0 - 1.0)}]
        lappend cap_straps [list $net [expr {$cap_top + 0.6 + $index * $cap_strap_pitch}]]
        incr index
    }
    lappend cap_jobs [list $columns $top $x]
    return [expr {$bottom - 0.4}]
}

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

proc inverter {parent out in x top} {
    global nfet pfet size
    set top [mos $parent $nfet $size(restore_n) $out $in vss vss $x $top]
    return [mos $parent $pfet $size(restore_p) $out $in vdd vdd $x $top]
}

proc stage {parent inp inn outp outn x top} {
    global nfet pfet_lvt size
    foreach {type sizes out in supply} [list \
            $pfet_lvt $size(stage_main_p) $outp $inp vtop \
            $pfet_lvt $size(stage_main_p) $outn $inn vtop \
            $pfet_lvt $size(stage_keep_p) $outp $outn vtop \
            $pfet_lvt $size(stage_keep_p) $outn $outp vtop \
            $nfet     $size(stage_main_n) $outp $inp vss \
            $nfet     $size(stage_main_n) $outn $inn vss \
            $nfet     $size(stage_keep_n) $outp $outn vss \
            $nfet     $size(stage_keep_n) $outn $outp vss] {
        set top [mos $parent $type $sizes $out $in $supply $supply $x $top]
    }
    return $top
}

# A band bank stands right of the tracks: a local track for the node, the
# switches, a local track for each bit's upper plates, then the capacitors.
# Drawn in the column, each bit's upper plates crossed the tracks and carried
# 21 to 40 fF of wiring with 9.5 to 152 fF of capacitors, so the band code was
# no longer binary. Here the smallest bit's switch stands at the top, next to
# the capacitors' straps, and each upper-plate track grows with its bit. The
# node reaches the bank by one strap, so that its own load does not grow by
# ten straps across the tracks.
proc band {parent node top} {
    global nfet pfet size band_units band_cap field band_field_x track_x track_pitch generated
    lassign $size(switch) w l
    set start $top

    # switch column, aligned on its right edge
    set widest 0.0
    foreach type [list $nfet $pfet] {
        lassign $generated([mos_cell $type $w $l [lindex $band_units 0] 1]) bbox fixed
        set widest [expr {max($widest, ([lindex $fixed 2] - [lindex $bbox 0]) / 200.0 + 0.75)}]
    }
    set node_x $band_field_x
    set switch_x [expr {$node_x + 0.8 + $widest}]
    set local ${node}_bank
    set track_x($local) $node_x
    set link [expr {$start - 0.4}]
    strap $node $link [expr {$node_x - 0.2}] [expr {$node_x + 0.2}]
    strap $local $link [expr {$node_x - 0.2}] [expr {$node_x + 0.2}]

    set field band
    set top [expr {$start - 1.0}]
    set columns {}
    for {set bit 0} {$bit < [llength $band_units]} {incr bit} {
        set units [lindex $band_units end-$bit]
        set net ${node}_top$bit
        set track_x($net) [expr {$switch_x + 1.0 + $bit * $track_pitch}]
        set top [mos $parent $nfet [list $w $l $units 1] $local sel$bit $net vss $switch_x $top]
        set top [mos $parent $pfet [list $w $l $units 1] $local selb$bit $net vdd $switch_x $top]

        # sixteen units stand as two columns of eight to keep the block low
        if {$units > 8} {
            lappend columns [list {*}$band_cap [expr {$units / 2}] $net]
            lappend columns [list {*}$band_cap [expr {$units / 2}] $net]
        } else {
            lappend columns [list {*}$band_cap $units $net]
        }
    }
    set field column
    set cap_x [expr {$switch_x + 1.0 + [llength $band_units] * $track_pitch + 1.5}]
    set low [cap_plan $columns $start $cap_x]
    return [expr {min($top, $low - 1.0)}]
}

proc dac {parent x top} {
    global nfet pfet size dac_mirror dac_base decap
    set start $top
    lassign $size(dac_unit) uw ul
    lassign $size(dac_switch) sw sl
    lassign $size(fine_unit) fw fl
    lassign $size(fine_switch) gw gl

    # code inverters, with pdn and kp restored twice
    foreach {out in} {fb6 fine6 fb5 fine5 fb4 fine4 fb3 fine3 fb2 fine2 fb1 fine1 fb0 fine0
                      pupb pup kpb1 kp1 kpb0 kp0 pdnb pdn pdnr pdnb kpr1 kpb1 kpr0 kpb0} {
        set top [inverter $parent $out $in $x $top]
    }

    # reference mirror
    set top [mos $parent $nfet $size(dac_sink) pref nbias vss vss $x $top]
    set rows [expr {$dac_mirror / 30}]
    set top [mos $parent $pfet [list $uw $ul 30 $rows] pref pref vdd vdd $x $top]
    set rest [expr {$dac_mirror - 30 * $rows}]
    if {$rest > 0} {
        set top [mos $parent $pfet [list $uw $ul $rest 1] pref pref vdd vdd $x $top]
    }

    # base current
    set top [mos $parent $pfet [list $uw $ul 22 [expr {$dac_base / 22}]] vtop pref vdd vdd $x $top]

    # integral bits
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        set units [expr {1 << $bit}]
        set fingers [expr {min($units, 32)}]
        set rows [expr {$units / $fingers}]
        set top [mos $parent $pfet [list $fw $fl $fingers $rows] df$bit pref vdd vdd $x $top]
        set top [mos $parent $pfet [list $gw $gl $fingers $rows] vtop fb$bit df$bit vdd $x $top]
    }

    # proportional segment, up
    set top [mos $parent $pfet [list $fw $fl 1 1] du0 pref vdd vdd $x $top]
    set top [mos $parent $pfet [list $gw $gl 1 1] vtop pupb du0 vdd $x $top]
    foreach {index units} {1 2 2 4} {
        set kp [expr {$index - 1}]
        set top [mos $parent $pfet [list $fw $fl $units 1] du$index pref vdd vdd $x $top]
        set top [mos $parent $pfet [list $gw $gl $units 1] su$index kpb$kp du$index vdd $x $top]
        set top [mos $parent $pfet [list $gw $gl $units 1] vtop pupb su$index vdd $x $top]
    }

    # proportional segment, down
    set top [mos $parent $pfet [list $fw $fl 1 1] dd0 pref vdd vdd $x $top]
    set top [mos $parent $pfet [list $gw $gl 1 1] vtop pdnr dd0 vdd $x $top]
    foreach {index units} {1 2 2 4} {
        set kp [expr {$index - 1}]
        set top [mos $parent $pfet [list $fw $fl $units 1] dd$index pref vdd vdd $x $top]
        set top [mos $parent $pfet [list $gw $gl $units 1] vtop pdnr dd$index vdd $x $top]
        set top [mos $parent $pfet [list $gw $gl $units 1] vtop kpr$kp dd$index vdd $x $top]
    }

    # supply decoupling
    lassign $decap cw cl count
    set low [cap_plan [list [list $cw $cl $count vtop]] $start]
    return [expr {min($top, $low - 1.0)}]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Top to bottom: code and enable restore, start devices, stages with the band
# banks of their outputs, then the DAC. Stages run 1, 2, 4, 3 so that no ring
# node passes more than one other stage.
set top_cell ring
load $top_cell -silent
set cap_bars {}

set x 30.0
set y 0.0
set device_right 0.0
set field column

# Left edge of the band banks, just right of the last track (vss), which the
# build checks.
set band_field_x 66.5

proc floorplan {} {
    global top_cell x y nfet pfet size
    set y 0.0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set y [inverter $top_cell selb$bit band$bit $x $y]
        set y [inverter $top_cell sel$bit selb$bit $x $y]
    }
    set y [inverter $top_cell enb en $x $y]
    set y [inverter $top_cell enr enb $x $y]
    set y [mos $top_cell $nfet $size(start_n) p0 enb vss vss $x $y]
    set y [mos $top_cell $pfet $size(start_p) p180 enr vdd vdd $x $y]

    foreach {number inp inn outp outn bands} {
        1 p135 p315 p0   p180 {p0 p180}
        2 p0   p180 p225 p45  {p315 p135 p225 p45}
        4 p90  p270 p315 p135 {p90 p270}
        3 p225 p45  p90  p270 {}
    } {
        set y [stage $top_cell $inp $inn $outp $outn $x $y]
        foreach node $bands {
            set y [band $top_cell $node $y]
        }
    }
    set y [dac $top_cell $x $y]
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
# One vertical metal 3 track for each net, over the span of its straps.
# Nets whose spans are apart share a track. vss takes the last track, next
# to the capacitor bars that it joins.
proc tracks {} {
    global straps cap_straps device_right track_pitch node_pitch track_x span
    foreach item [concat $straps $cap_straps] {
        lassign $item net y
        if {[info exists span($net)]} {
            lassign $span($net) low high
            set span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
        } else {
            set span($net) [list $y $y]
        }
    }
    set order [lsort -real -decreasing -command {apply {{a b} {
        global span
        expr {[lindex $span($a) 1] < [lindex $span($b) 1] ? -1 : [lindex $span($a) 1] > [lindex $span($b) 1] ? 1 : [string compare $b $a]}
    }}} [array names span]]
    # Ring nodes come first, on a wider pitch, to keep their straps short and
    # their coupling low. Every track further out adds about 6 fF to its
    # node, so the nodes whose tracks span three stages (p45, p225, p135,
    # p315) take the nearest ones and the loads of all eight come closer.
    set first [expr {$device_right + 1.0}]
    set index 0
    foreach net {p45 p225 p135 p315 p0 p180 p90 p270} {
        set track_x($net) [expr {$first + $index * $node_pitch}]
        incr index
    }
    set first [expr {$first + $index * $node_pitch + 1.0}]

    set floors {}
    foreach net $order {
        if {$net eq "vss" || [info exists track_x($net)]} {
            continue
        }
        lassign $span($net) low high
        set chosen -1
        set index 0
        foreach floor $floors {
            if {$floor > $high + 1.5} {
                set chosen $index
                break
            }
            incr index
        }
        if {$chosen < 0} {
            lappend floors $low
            set chosen [expr {[llength $floors] - 1}]
        } else {
            lset floors $chosen $low
        }
        set track_x($net) [expr {$first + $chosen * $track_pitch}]
    }
    set track_x(vss) [expr {$first + [llength $floors] * $track_pitch}]
    return $track_x(vss)
}

proc route {parent} {
    global straps track_x span strap_height via_size track_width
    load $parent
    set half [expr {$strap_height / 2.0}]
    foreach item $straps {
        lassign $item net y x_low x_high
        set x $track_x($net)
        if {$x > $x_low} {
            rect m2 $x_low [expr {$y - $half}] [expr {$x + 0.2}] [expr {$y + $half}]
        } else {
            rect m2 [expr {$x - 0.2}] [expr {$y - $half}] $x_high [expr {$y + $half}]
        }
        square via2 $x $y $via_size
    }
    foreach net [array names span] {
        lassign $span($net) low high
        if {$high - $low < 1.0} {
            set high [expr {$low + 1.0}]
        }
        set x $track_x($net)
        rect m3 [expr {$x - $track_width / 2.0}] [expr {$low - 0.3}] \
                [expr {$x + $track_width / 2.0}] [expr {$high + 0.3}]
    }
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
floorplan
set vss_x [tracks]
puts "ring: vss track at $vss_x, band banks from $band_field_x"
if {$vss_x + 1.0 > $band_field_x} {
    error "band banks at $band_field_x overlap the tracks, which end at $vss_x"
}
route $top_cell

set cap_x [expr {$vss_x + $cap_gap}]
foreach job $cap_jobs {
    lassign $job columns top x
    if {$x eq ""} {
        set x $cap_x
    }
    cap_block $top_cell $columns $x $top
}
load $top_cell
foreach bar $cap_bars {
    lassign $bar y x2
    rect m4 [expr {$vss_x - 0.2}] [expr {$y - 0.2}] [expr {$x2 - 1.2}] [expr {$y + 0.2}]
    square via3 $vss_x $y 0.4
}

# port labels on the tracks, in the schematic's order
set ports {en band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 pup pdn kp1 kp0
           nbias p0 p45 p90 p135 p180 p225 p270 p315 vdd vss}
set index 1
foreach net $ports {
    lassign $span($net) low high
    set x $track_x($net)
    box values [u [expr {$x - 0.2}]] [u [expr {$high + 0.1}]] [u [expr {$x + 0.2}]] [u [expr {$high + 0.3}]]
    label $net c metal3
    port make $index
    incr index
}

select top cell
puts "ring: [llength $straps] straps, [array size track_x] nets, box [box values]"
gds write $env(RING_OUT)
quit -noprompt
