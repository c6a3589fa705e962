# residue_amp layout

# Devices and their places. A place is ROW:SLOT, rows being upper (the OTA, over the main
# channel), lower (under it), under (below the array) and top (above the array). Slots run
# left to right, and a device with several places splits its fingers evenly among them.

# Transistors: name, model, total W, L, fingers, drain, gate, source, body (um), places
set transistors {
    {MPB   pfet_01v8_lvt  4     2    1 ibias    ibias   vdd    vdd {lower:2}}
    {MPM   pfet_01v8_lvt  2     2    1 nb       ibias   vdd    vdd {lower:3}}
    {MPC   pfet_01v8_lvt  2     2    1 vbc      ibias   vdd    vdd {lower:4}}
    {MNB   nfet_01v8      3.9   2    1 nb       nb      vss    vss {lower:5}}
    {MB1   nfet_01v8_lvt  4     1    1 vbc      vbc     vb1    vss {lower:6}}
    {MB2   nfet_01v8_lvt  4     1    1 vb1      vb1     vss    vss {lower:7}}
    {MT    nfet_01v8      42    2    6 tail     nb      vss    vss {upper:8}}
    {MM1   nfet_01v8_lvt  40    1    4 c1n      sump    tail   vss {upper:6 upper:10}}
    {MM2   nfet_01v8_lvt  40    1    4 c1p      sumn    tail   vss {upper:7 upper:9}}
    {MC1   nfet_01v8_lvt  20    0.5  2 fn       vbc     c1n    vss {upper:5}}
    {MC2   nfet_01v8_lvt  20    0.5  2 fp       vbc     c1p    vss {upper:11}}
    {MLDN  pfet_01v8_lvt  15    1.5  3 fn       fn      vdd    vdd {upper:3}}
    {MLXN  pfet_01v8_lvt  14.55 1.5  3 fn       fp      vdd    vdd {upper:4}}
    {MLXP  pfet_01v8_lvt  14.55 1.5  3 fp       fn      vdd    vdd {upper:12}}
    {MLDP  pfet_01v8_lvt  15    1.5  3 fp       fp      vdd    vdd {upper:13}}
    {MDP   pfet_01v8_lvt  42    1.25 6 ota_outp fp      vdd    vdd {upper:14}}
    {MDN   pfet_01v8_lvt  42    1.25 6 ota_outn fn      vdd    vdd {upper:2}}
    {MSP   nfet_01v8      18    1.5  3 ota_outp vcmfb   vss    vss {upper:15}}
    {MSN   nfet_01v8      18    1.5  3 ota_outn vcmfb   vss    vss {upper:1}}
    {MNS1P nfet_01v8_lvt  8     0.15 1 outp     rstb    sump   vss {lower:26}}
    {MPS1P pfet_01v8_lvt  16    0.35 1 outp     rstb_b  sump   vdd {lower:27}}
    {MNS1N nfet_01v8_lvt  8     0.15 1 outn     rstb    sumn   vss {lower:8}}
    {MPS1N pfet_01v8_lvt  16    0.35 1 outn     rstb_b  sumn   vdd {lower:9}}
    {MNS2P nfet_01v8_lvt  1     0.15 1 sump     rsta    vcm    vss {lower:24}}
    {MPS2P pfet_01v8_lvt  2     0.35 1 sump     rsta_b  vcm    vdd {lower:25}}
    {MNS2N nfet_01v8_lvt  1     0.15 1 sumn     rsta    vcm    vss {lower:10}}
    {MPS2N pfet_01v8_lvt  2     0.35 1 sumn     rsta_b  vcm    vdd {lower:11}}
    {MNTIP nfet_01v8_lvt  4     0.15 1 outp     rsta    vcm    vss {lower:22}}
    {MPTIP pfet_01v8_lvt  8     0.35 1 outp     rsta_b  vcm    vdd {lower:23}}
    {MNTIN nfet_01v8_lvt  4     0.15 1 outn     rsta    vcm    vss {lower:12}}
    {MPTIN pfet_01v8_lvt  8     0.35 1 outn     rsta_b  vcm    vdd {lower:13}}
    {MNCL  nfet_01v8_lvt  2     0.15 1 vcmfb    rsta    vclamp vss {under:5}}
    {MPCL  pfet_01v8_lvt  4     0.35 1 vcmfb    rsta_b  vclamp vdd {under:6}}
    {MNCTP nfet_01v8_lvt  4     0.15 1 ctp      ctop    sump   vss {lower:20}}
    {MPCTP pfet_01v8_lvt  8     0.35 1 ctp      ctop_b  sump   vdd {lower:21}}
    {MNCTN nfet_01v8_lvt  4     0.15 1 ctn      ctop    sumn   vss {lower:14}}
    {MPCTN pfet_01v8_lvt  8     0.35 1 ctn      ctop_b  sumn   vdd {lower:15}}
    {MNCHP nfet_01v8_lvt  2     0.15 1 ctp      chold   vcm    vss {lower:18}}
    {MPCHP pfet_01v8_lvt  4     0.35 1 ctp      chold_b vcm    vdd {lower:19}}
    {MNCHN nfet_01v8_lvt  2     0.15 1 ctn      chold   vcm    vss {lower:16}}
    {MPCHN pfet_01v8_lvt  4     0.35 1 ctn      chold_b vcm    vdd {lower:17}}
    {MNRGP nfet_01v8_lvt  0.5   0.15 1 gbp      rsta    vcm    vss {top:1}}
    {MPRGP pfet_01v8_lvt  1     0.35 1 gbp      rsta_b  vcm    vdd {top:2}}
    {MNRGN nfet_01v8_lvt  0.5   0.15 1 gbn      rsta    vcm    vss {under:1}}
    {MPRGN pfet_01v8_lvt  1     0.35 1 gbn      rsta_b  vcm    vdd {under:2}}
    {MNROP nfet_01v8_lvt  0.5   0.15 1 obp      rsta    vcm    vss {top:3}}
    {MPROP pfet_01v8_lvt  1     0.35 1 obp      rsta_b  vcm    vdd {top:4}}
    {MNRON nfet_01v8_lvt  0.5   0.15 1 obn      rsta    vcm    vss {under:3}}
    {MPRON pfet_01v8_lvt  1     0.35 1 obn      rsta_b  vcm    vdd {under:4}}
}

# Miller capacitors: name, W, L, top plate, bottom plate (um), places
set millers {
    {CCP 34 34 fp_z ota_outp {under:8}}
    {CCN 34 34 fn_z ota_outn {under:7}}
}

# Nulling resistors: name, L, ends (um), places
set resistors {
    {RZP 8.5 fp fp_z {lower:28}}
    {RZN 8.5 fn fn_z {lower:1}}
}

# Channel tracks: net, width and space above (um). The main channel lies between the rows,
# the top channel above the array. Sensitive nets get wider spaces.
set main_tracks {
    {vss 2.0 0.4} {vdd 2.0 0.4} {vcm 0.6 0.4} {ibias 0.3 0.4} {vclamp 0.3 0.4} {nb 0.3 0.4}
    {vbc 0.3 0.4} {vb1 0.3 0.4} {tail 0.6 0.4} {c1n 0.3 0.4} {c1p 0.3 1.0} {fn 0.3 1.0}
    {fp 0.3 1.0} {fn_z 0.3 0.4} {fp_z 0.3 1.0} {ota_outn 0.6 0.4} {ota_outp 0.6 0.4}
    {outn 0.6 1.0} {outp 0.6 1.0} {sumn 0.3 1.0} {sump 0.3 1.0} {ctn 0.3 1.0} {ctp 0.3 1.0}
    {vcmfb 0.3 1.0} {gbn 0.3 1.0} {obn 0.3 1.0} {rsta 0.3 0.4} {rsta_b 0.3 0.4}
    {rstb 0.3 0.4} {rstb_b 0.3 0.4} {ctop 0.3 0.4} {ctop_b 0.3 0.4} {chold 0.3 0.4}
    {chold_b 0.3 0.4}
}
set top_tracks {
    {vss 0.6 0.4} {vdd 0.6 0.4} {vcm 0.3 0.4} {rsta 0.3 0.4} {rsta_b 0.3 1.0}
    {gbp 0.3 1.0} {obp 0.3 0.4}
}

# Capacitor array: 16 active columns between dummy columns, rows from the bottom
set array_columns 16
set array_rows {
    dummy
    {trim gbn gtn} {trim gbn gtn} {trim gbn gtn} {trim gbn gtn} {trim gbn gtn} {trim gbn gtn}
    {trim obn otn} {trim obn otn} {trim obn otn}
    {core p ab} {core n ab bridges} {core n ba} {core p ba}
    {cmfb ab} {cmfb ba}
    {core p ab} {core n ba} {core n ab} {core p ba bridges}
    {trim obp otp} {trim obp otp} {trim obp otp}
    {trim gbp gtp} {trim gbp gtp} {trim gbp gtp} {trim gbp gtp} {trim gbp gtp} {trim gbp gtp}
    dummy
}

# Trim groups: binary units, then the shunt to vss (units)
set gain_groups {1 2 4 8 16}
set gain_shunt 61
set offset_groups {1 2 4 8}
set offset_shunt 21
set cs_units 28
set cf_units 28

# Pitches and spacings (um)
set unit_pitch_x 5.6
set unit_pitch_y 4.8
set link_pitch 1.6
set trunk_pitch 0.8
set sensitive_trunk_pitch 2.4
set device_gap 1.5
set out_dir build/layout

# Grid helpers
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y width {height ""}} {
    if {$height eq ""} {set height $width}
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Record a connection point of a net
proc connect {net x y} {
    global points
    lappend points($net) [list $x $y]
}

# Vertical m3 link from (x, y) to the channel track of a net
proc link {net x y} {
    global links channel
    square via2 $x $y 0.4
    lappend links [list $channel $net $x $y]
}

# Place a generated cell with its centre at (x, y)
proc place {cellname x y} {
    box values 0 0 0 0
    getcell $cellname child 0 0 parent [on_grid $x]um [on_grid $y]um
}

# Generate a kit cell once and return its name
proc generate {device args} {
    global generated
    set key [list $device {*}$args]
    if {[info exists generated($key)]} {return $generated($key)}
    load residue_amp
    box values 0 0 0 0
    magic::gencell sky130::$device gen_tmp {*}$args
    select cell gen_tmp
    set cellname [instance list celldef]
    delete
    select clear
    set generated($key) $cellname
    return $cellname
}

# Device geometry from the kit generator's rules
proc finger_pitch {length} {
    return [expr {$length + 0.29}]
}

proc device_size {model width length fingers} {
    set pitch [finger_pitch $length]
    set core [expr {$fingers * $pitch + 0.29}]
    if {[string match pfet* $model]} {
        return [list [expr {$core + 1.02 + 0.36}] [expr {$width + 2 * 1.095}]]
    }
    return [list [expr {$core + 1.02 + 0.25}] [expr {$width + 2 * 0.995}]]
}

# Draw one transistor instance and its straps; links run toward the channel
proc draw_transistor {name model width length fingers nets x y side} {
    lassign $nets drain gate source body
    set pitch [finger_pitch $length]
    set pfet [string match pfet* $model]
    if {$pfet} {
        set gate_low 0.205
        set guard 0.83
    } else {
        set gate_low 0.16
        set guard 0.785
    }
    if {$side eq "down"} {
        set cellname [generate sky130_fd_pr__$model w $width l $length nf $fingers viagb 100]
        set guard_y [expr {$y - $width / 2.0 - $guard}]
    } else {
        set cellname [generate sky130_fd_pr__$model w $width l $length nf $fingers viagt 100]
        set guard_y [expr {$y + $width / 2.0 + $guard}]
    }
    place $cellname $x $y

    # Link columns: source, gate, body, drain
    set x_source [expr {$x - 1.5 * $::link_pitch}]
    set x_gate [expr {$x - 0.5 * $::link_pitch}]
    set x_body [expr {$x + 0.5 * $::link_pitch}]
    set x_drain [expr {$x + 1.5 * $::link_pitch}]

    # Source and drain straps
    set first [expr {$x - $fingers / 2.0 * $pitch}]
    if {$fingers == 1} {
        set y_source $y
        set y_drain $y
        set source_stripes [list $first]
        set drain_stripes [list [expr {$first + $pitch}]]
    } else {
        set offset [expr {$width / 4.0}]
        set y_source [expr {$y + $offset}]
        set y_drain [expr {$y - $offset}]
        set source_stripes {}
        set drain_stripes {}
        for {set i 0} {$i <= $fingers} {incr i} {
            set stripe [expr {$first + $i * $pitch}]
            if {$i % 2 == 0} {lappend source_stripes $stripe} else {lappend drain_stripes $stripe}
        }
    }
    foreach stripe $source_stripes {square via1 $stripe $y_source 0.26 0.34}
    foreach stripe $drain_stripes {square via1 $stripe $y_drain 0.26 0.34}
    foreach stripes [list $source_stripes $drain_stripes] x_link [list $x_source $x_drain] \
        y_strap [list $y_source $y_drain] {
        set left [expr {min([lindex $stripes 0] - 0.13, $x_link - 0.2)}]
        set right [expr {max([lindex $stripes end] + 0.13, $x_link + 0.2)}]
        rect m2 $left [expr {$y_strap - 0.13}] $right [expr {$y_strap + 0.13}]
    }
    link $source $x_source $y_source
    link $drain $x_drain $y_drain

    # Gate bar over the top poly contacts
    set y_gate [expr {$y + $width / 2.0 + $gate_low + 0.115}]
    set bar_left [expr {$first + 0.145 + 0.02}]
    set bar_right [expr {$first + $fingers * $pitch - 0.145 - 0.02}]
    if {$length < 0.3} {
        set bar_left [expr {$x - 0.145}]
        set bar_right [expr {$x + 0.145}]
    }
    rect m1 $bar_left [expr {$y_gate - 0.115}] $bar_right [expr {$y_gate + 0.115}]
    if {$fingers % 2 == 1} {set x_pad $x} else {set x_pad [expr {$x + $pitch / 2.0}]}
    square via1 $x_pad $y_gate 0.32 0.26
    rect m2 [expr {min($x_pad, $x_gate) - 0.2}] [expr {$y_gate - 0.13}] \
        [expr {max($x_pad, $x_gate) + 0.2}] [expr {$y_gate + 0.13}]
    link $gate $x_gate $y_gate

    # Widen the unused bottom poly contacts of short gates to the minimum m1 area
    if {$length < 0.4} {
        set y_low [expr {$y - $width / 2.0 - $gate_low}]
        for {set i 0} {$i < $fingers} {incr i} {
            set x_finger [expr {$first + ($i + 0.5) * $pitch}]
            rect m1 [expr {$x_finger - 0.19}] [expr {$y_low - 0.23}] [expr {$x_finger + 0.19}] $y_low
        }
    }

    # Body through the guard ring on the channel side
    rect m1 $x [expr {$guard_y - 0.115}] $x_body [expr {$guard_y + 0.115}]
    square via1 $x_body $guard_y 0.26 0.32
    link $body $x_body $guard_y
}

# Draw a nulling resistor with both ends linked
proc draw_resistor {name length ends x y side} {
    lassign $ends end_a end_b
    set cellname [generate sky130_fd_pr__res_high_po_0p69 l $length]
    place $cellname $x $y
    set reach [expr {$length / 2.0 + 1.0}]
    foreach net [list $end_a $end_b] sign {1 -1} column {-1.5 1.5} {
        set y_end [expr {$y + $sign * $reach}]
        set x_link [expr {$x + $column * $::link_pitch}]
        square via1 $x $y_end 0.32 0.32
        rect m2 [expr {min($x, $x_link) - 0.2}] [expr {$y_end - 0.13}] \
            [expr {max($x, $x_link) + 0.2}] [expr {$y_end + 0.13}]
        link $net $x_link $y_end
    }
}

# Draw a Miller capacitor through the kit's drawing procedure.
# The generator limits a MIM to 30 um a side, so the cell is drawn by its own draw procedure.
proc draw_miller {name width length top bottom x y side} {
    global generated
    set key [list miller $width $length]
    if {![info exists generated($key)]} {
        set cellname residue_amp_mim_${width}x${length}
        load $cellname
        box values 0 0 0 0
        set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
            [dict create w $width l $length]]
        sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
        load residue_amp
        set generated($key) $cellname
    }
    place $generated($key) $x $y
    set half_width [expr {$width / 2.0}]
    set half_length [expr {$length / 2.0}]

    # Top plate: m4 up past the plate, then m3 at the capm.11 distance
    set x_top [expr {$x - 5.5 * $::link_pitch}]
    set y_via [expr {$y + $half_length + 1.6}]
    rect m4 [expr {$x_top - 0.3}] [expr {$y + $half_length - 1.0}] [expr {$x_top + 0.3}] [expr {$y_via + 0.2}]
    square via3 $x_top $y_via 0.4
    link $top $x_top $y_via

    # Bottom plate: m3 tab from the plate edge
    set x_bottom [expr {$x + 5.5 * $::link_pitch}]
    set y_tab [expr {$y + $half_length + 0.6}]
    rect m3 [expr {$x_bottom - 0.2}] [expr {$y + $half_length - 0.5}] [expr {$x_bottom + 0.2}] [expr {$y_tab + 0.2}]
    link $bottom $x_bottom $y_tab
}

# Size of a placed item: width, height
proc item_size {item} {
    global transistor miller resistor
    lassign [split $item :] name count
    if {[info exists transistor($name)]} {
        lassign $transistor($name) model width length fingers
        set per_finger [expr {double($width) / $fingers}]
        if {$count ne ""} {set fingers $count}
        return [device_size $model $per_finger $length $fingers]
    }
    if {[info exists miller($name)]} {
        lassign $miller($name) width length
        return [list [expr {$width + 1.86}] [expr {$length + 0.4}]]
    }
    if {[info exists resistor($name)]} {
        lassign $resistor($name) length
        return [list 2.24 [expr {$length + 5.71}]]
    }
    error "unknown device $name"
}

# Draw a placed item centred at (x, y)
proc draw_item {item x y side} {
    global transistor miller resistor fingers_drawn
    lassign [split $item :] name count
    if {[info exists transistor($name)]} {
        lassign $transistor($name) model width length fingers nets
        set per_finger [expr {double($width) / $fingers}]
        if {$count eq ""} {set count $fingers}
        incr fingers_drawn($name) $count
        draw_transistor $name $model $per_finger $length $count $nets $x $y $side
    } elseif {[info exists miller($name)]} {
        lassign $miller($name) width length top bottom
        draw_miller $name $width $length $top $bottom $x $y $side
    } else {
        lassign $resistor($name) length end_a end_b
        draw_resistor $name $length [list $end_a $end_b] $x $y $side
    }
}

# Lay a row left to right from x_start, skipping the blocked spans
proc lay_row {items x_start y_edge side blocked phase {draw 1}} {
    set x $x_start
    foreach item $items {
        lassign [item_size $item] width height
        set span [expr {max($width, 3 * $::link_pitch + 0.4) + $::device_gap}]
        for {set pass 0} {$pass < 3} {incr pass} {
            set x_centre [expr {$x + $span / 2.0}]
            set x_centre [expr {ceil(($x_centre - $phase) / $::link_pitch) * $::link_pitch + $phase}]
            foreach interval $blocked {
                lassign $interval low high
                if {$x_centre + $span / 2.0 > $low && $x_centre - $span / 2.0 < $high} {set x $high}
            }
        }
        if {$side eq "down"} {
            set y_centre [expr {round(($y_edge + $height / 2.0) * 100) / 100.0}]
        } else {
            set y_centre [expr {round(($y_edge - $height / 2.0) * 100) / 100.0}]
        }
        if {!$draw} {
            set x [expr {$x_centre + $span / 2.0}]
            continue
        }
        draw_item $item $x_centre $y_centre $side
        puts "residue_amp layout: [format %-8s $item] at [format "%7.2f %7.2f" $x_centre $y_centre]"
        set x [expr {$x_centre + $span / 2.0}]
    }
    return $x
}

# Start a fresh top cell
puts "residue_amp layout: generating devices"
load residue_amp
foreach entry $transistors {
    set transistor([lindex $entry 0]) [list {*}[lrange $entry 1 4] [lrange $entry 5 8]]
    set fingers_drawn([lindex $entry 0]) 0
    set places([lindex $entry 0]) [lindex $entry 9]
}
foreach entry $millers {
    set miller([lindex $entry 0]) [lrange $entry 1 4]
    set places([lindex $entry 0]) [lindex $entry 5]
}
foreach entry $resistors {
    set resistor([lindex $entry 0]) [lrange $entry 1 3]
    set places([lindex $entry 0]) [lindex $entry 4]
}

# Rows from the places, in slot order
foreach name [array names places] {
    set count [llength $places($name)]
    foreach place $places($name) {
        lassign [split $place :] row position
        set item $name
        if {$count > 1} {
            set fingers [lindex $transistor($name) 3]
            if {$fingers % $count != 0} {error "$name: $fingers fingers do not split into $count places"}
            set item $name:[expr {$fingers / $count}]
        }
        if {[info exists taken($row,$position)]} {error "$name and $taken($row,$position) share $row:$position"}
        set taken($row,$position) $name
        lappend row_items($row) [list $position $item]
    }
}
foreach row {upper lower under top} {
    set ${row}_row [lmap entry [lsort -integer -index 0 $row_items($row)] {lindex $entry 1}]
}
set links {}

# Lay out the tracks of a channel from y_start upward
proc lay_tracks {name tracks y_start} {
    global track_y track_width
    set y $y_start
    foreach entry $tracks {
        lassign $entry net width space
        set track_y($name,$net) [expr {$y + $width / 2.0}]
        set track_width($name,$net) $width
        set y [expr {$y + $width + $space}]
    }
    return $y
}

# Main channel from y = 0 upward
set channel_top [lay_tracks main $main_tracks 0.0]

# Lower row first, then the OTA centred over it, links into the main channel
set channel main
puts "residue_amp layout: lower row"
set lower_end [lay_row $lower_row 0.0 -2.0 up {} [expr {$link_pitch / 2.0}]]
set upper_width [lay_row $upper_row 0.0 0.0 down {} 0.0 0]
set upper_start [expr {max(0.0, floor(($lower_end - $upper_width) / 2.0))}]
puts "residue_amp layout: upper row"
set upper_end [lay_row $upper_row $upper_start [expr {$channel_top + 2.0}] down {} 0.0]

# Array columns and trunks
set left_nets {vcmfb ctp sump gbn obn obp gbp sumn ctn}
set right_nets {outp vss outn vdd vcm rsta rsta_b bsp bsn bfp bfn gtp0 gtp1 gtp2 gtp3 gtp4
    gtn0 gtn1 gtn2 gtn3 gtn4 otp0 otp1 otp2 otp3 otn0 otn1 otn2 otn3}
set main_nets {vcmfb ctp ctn sump sumn gbn obn vss outp outn vdd vcm rsta rsta_b}
set top_nets {gbp obp vss vdd vcm rsta rsta_b}
set x_left [expr {ceil(max($upper_end, $lower_end) + 1.0)}]
set x 0.2
foreach net $left_nets {
    set trunk_x($net) [expr {$x_left + $x}]
    set x [expr {$x + $sensitive_trunk_pitch}]
}
set x_left_end [expr {$x_left + $x}]
set column_count [expr {$array_columns + 2}]
set x_unit0 [expr {$x_left_end + 2.0 + 1.93}]
set x_unit_last [expr {$x_unit0 + ($column_count - 1) * $unit_pitch_x}]
set x_right [expr {$x_unit_last + 2.43 + 1.5}]
set k 0
foreach net $right_nets {
    set trunk_x($net) [expr {$x_right + 0.2 + $k * $trunk_pitch}]
    incr k
}
set x_right_end [expr {$x_right + $k * $trunk_pitch}]

# Row under the array, past the trunks that enter the main channel
puts "residue_amp layout: row under the array"
set right_down 0
foreach net $right_nets {if {[lsearch $main_nets $net] >= 0} {incr right_down}}
set blocked [list \
    [list [expr {$x_left - 1.0}] [expr {$x_left_end + 1.0}]] \
    [list [expr {$x_right - 1.0}] [expr {$x_right + $right_down * $trunk_pitch + 1.0}]]]
set under_end [lay_row $under_row $x_left -2.0 up $blocked [expr {$link_pitch / 2.0}]]

# Unit capacitor cell
set unit_cell [generate sky130_fd_pr__cap_mim_m3_1 w 2 l 2]

# Assign every array slot a top net, a bottom net and a line (above or below)
set row_count [llength $array_rows]
set y_unit0 [expr {$channel_top + 3.0 + 2.4}]
for {set r 0} {$r < $row_count} {incr r} {
    for {set c 0} {$c < $column_count} {incr c} {
        set slot($r,$c) {dummy}
    }
}

# Trim blocks: slots sorted by distance from the block centre
set blocks {}
set r 0
foreach row $array_rows {
    if {[lindex $row 0] eq "trim"} {
        set key [lrange $row 1 2]
        if {![info exists block_rows($key)]} {lappend blocks $key}
        lappend block_rows($key) $r
    }
    incr r
}
foreach key $blocks {
    lassign $key top prefix
    set rows $block_rows($key)
    set row_mid [expr {([lindex $rows 0] + [lindex $rows end]) / 2.0}]
    set col_mid [expr {($array_columns + 1) / 2.0}]
    set candidates {}
    foreach r $rows {
        for {set c 1} {$c <= $array_columns} {incr c} {
            set dx [expr {($c - $col_mid) * $unit_pitch_x}]
            set dy [expr {($r - $row_mid) * $unit_pitch_y}]
            lappend candidates [list [expr {hypot($dx, $dy) + 1e-6 * $c + 1e-7 * $r}] $r $c]
        }
    }
    set candidates [lsort -real -index 0 $candidates]
    if {[string match g* $top]} {
        set groups $gain_groups
        set shunt $gain_shunt
    } else {
        set groups $offset_groups
        set shunt $offset_shunt
    }
    set index 0
    set bit 0
    foreach count [concat $groups [list $shunt]] {
        if {$bit < [llength $groups]} {set bottom $prefix$bit} else {set bottom vss}
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $candidates $index] distance r c
            set slot($r,$c) [list $top $bottom above]
            incr index
        }
        incr bit
    }
}

# Core rows: Cs and Cf interleaved, and the CMFB rows
set r 0
foreach row $array_rows {
    set kind [lindex $row 0]
    if {$kind eq "core"} {
        lassign $row kind side order extra
        set ct ct$side
        set sum sum$side
        for {set i 0} {$i < 14} {incr i} {
            set c [expr {$i + 2}]
            set first [expr {($i % 2 == 0) == ($order eq "ab")}]
            # Cs and Cf swap lines with the order, so both see both sides
            set cs_line [expr {$order eq "ab" ? "above" : "below"}]
            set cf_line [expr {$order eq "ab" ? "below" : "above"}]
            if {$first} {
                set slot($r,$c) [list $ct bs$side $cs_line]
            } else {
                set slot($r,$c) [list $sum bf$side $cf_line]
            }
        }
        if {$extra eq "bridges"} {
            set slot($r,1) [list $sum gb$side $cf_line]
            set slot($r,$array_columns) [list $sum ob$side $cf_line]
        }
    } elseif {$kind eq "cmfb"} {
        set order [lindex $row 1]
        for {set i 0} {$i < 14} {incr i} {
            set c [expr {$i + 2}]
            set first [expr {($i % 2 == 0) == ($order eq "ab")}]
            set slot($r,$c) [list vcmfb [expr {$first ? "outp" : "outn"}] above]
        }
    }
    incr r
}

# Count the units against the schematic
foreach key [array names slot] {
    set entry $slot($key)
    if {[lindex $entry 0] eq "dummy"} continue
    incr unit_count([lindex $entry 0],[lindex $entry 1])
}
set expected_units [list vcmfb,outp 14 vcmfb,outn 14 ctp,bsp $cs_units ctn,bsn $cs_units \
    sump,bfp $cf_units sumn,bfn $cf_units sump,gbp 1 sumn,gbn 1 sump,obp 1 sumn,obn 1 \
    gbp,vss $gain_shunt gbn,vss $gain_shunt obp,vss $offset_shunt obn,vss $offset_shunt]
foreach {key count} $expected_units {
    if {$unit_count($key) != $count} {error "array: $unit_count($key) units of $key, $count expected"}
}
foreach side {p n} {
    foreach groups [list $gain_groups $offset_groups] prefix {gt ot} top {gb ob} {
        set bit 0
        foreach count $groups {
            set key $top$side,$prefix$side$bit
            if {$unit_count($key) != $count} {error "array: $unit_count($key) units of $key, $count expected"}
            incr bit
        }
    }
}

# Draw the array row by row
puts "residue_amp layout: capacitor array"
for {set r 0} {$r < $row_count} {incr r} {
    set yc [expr {$y_unit0 + $r * $unit_pitch_y}]
    set bottoms {}
    array unset line
    for {set c 0} {$c < $column_count} {incr c} {
        set xc [expr {$x_unit0 + $c * $unit_pitch_x}]
        place $unit_cell $xc $yc
        set entry $slot($r,$c)
        if {[lindex $entry 0] eq "dummy"} {
            # Dummy: top plate shorted to the bottom plate, bottom plate on vss
            rect m4 [expr {$xc + 0.0}] [expr {$yc - 0.3}] [expr {$xc + 1.5}] [expr {$yc + 0.3}]
            set entry {dummy vss none}
        }
        lassign $entry top bottom where

        # Bottom plate tab to the tracks under the row
        rect m3 [expr {$xc + 1.9}] [expr {$yc - 2.1}] [expr {$xc + 2.43}] [expr {$yc + 2.1}]
        if {[lsearch $bottoms $bottom] < 0} {lappend bottoms $bottom}
        lappend tab($r) [list $bottom [expr {$xc + 2.18}]]

        # Top plate strap to its line
        if {$where eq "above"} {
            rect m4 [expr {$xc - 1.0}] [expr {$yc + 0.5}] [expr {$xc - 0.4}] [expr {$yc + 1.8}]
            lappend line(above) [list $top $xc]
        } elseif {$where eq "below"} {
            rect m4 [expr {$xc - 1.0}] [expr {$yc - 1.8}] [expr {$xc - 0.4}] [expr {$yc - 0.5}]
            lappend line(below) [list $top $xc]
        }
    }
    if {[llength $bottoms] > 9} {error "array row $r needs [llength $bottoms] tracks"}

    # Top lines on m4, each to its trunk on the left
    foreach where {above below} sign {1 -1} {
        if {![info exists line($where)]} continue
        set nets [lsort -unique [lmap point $line($where) {lindex $point 0}]]
        if {[llength $nets] != 1} {error "array row $r: line $where carries $nets"}
        set net [lindex $nets 0]
        set y_line [expr {$yc + $sign * 1.65}]
        set x_end [tcl::mathfunc::max {*}[lmap point $line($where) {lindex $point 1}]]
        rect m4 [expr {$trunk_x($net) - 0.2}] [expr {$y_line - 0.15}] [expr {$x_end - 0.4}] [expr {$y_line + 0.15}]
        square via3 $trunk_x($net) $y_line 0.4
        connect $net $trunk_x($net) $y_line
    }

    # Bottom tracks on m2 under the row, each to its trunk
    # Spread the tracks of a row with few nets to halve their coupling
    set step [expr {[llength $bottoms] <= 5 ? 2 : 1}]
    set k 0
    foreach net $bottoms {
        set y_track [expr {$yc - 1.8 + 0.45 * $k * $step}]
        set xs [lmap point $tab($r) {if {[lindex $point 0] ne $net} continue; lindex $point 1}]
        foreach xt $xs {square via2 $xt $y_track 0.4}
        set xs [concat $xs [list $trunk_x($net)]]
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        rect m2 [expr {$low - 0.2}] [expr {$y_track - 0.1}] [expr {$high + 0.2}] [expr {$y_track + 0.1}]
        square via2 $trunk_x($net) $y_track 0.4
        connect $net $trunk_x($net) $y_track
        incr k
    }
}
set array_top [expr {$y_unit0 + ($row_count - 1) * $unit_pitch_y + 2.4}]
set array_bottom [expr {$y_unit0 - 2.4}]

# Top channel and the row above it, for the bridge switches of the p side
set top_channel_bottom [expr {$array_top + 2.0}]
set top_channel_top [lay_tracks top $top_tracks $top_channel_bottom]
set channel top
puts "residue_amp layout: top row"
lay_row $top_row [expr {ceil($x_left_end + 2.0)}] [expr {$top_channel_top + 2.0}] down {} 0.0

# Every finger drawn once
foreach name [array names fingers_drawn] {
    set expected [lindex $transistor($name) 3]
    if {$fingers_drawn($name) != $expected} {
        error "$name: $fingers_drawn($name) fingers placed, $expected in the table"
    }
}

# Trunks on m3 into the channels, or from the array bottom for pins
foreach net [concat $left_nets $right_nets] {
    set ys {}
    if {[info exists points($net)]} {set ys [lmap point $points($net) {lindex $point 1}]}
    set pin_y [expr {$array_bottom - 0.8}]
    if {[lsearch $main_nets $net] >= 0} {
        lappend ys $track_y(main,$net)
        square via2 $trunk_x($net) $track_y(main,$net) 0.4
        lappend track_x(main,$net) $trunk_x($net)
    } else {
        lappend ys $pin_y
    }
    if {[lsearch $top_nets $net] >= 0} {
        lappend ys $track_y(top,$net)
        square via2 $trunk_x($net) $track_y(top,$net) 0.4
        lappend track_x(top,$net) $trunk_x($net)
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    rect m3 [expr {$trunk_x($net) - 0.2}] $low [expr {$trunk_x($net) + 0.2}] $high
    set pin_point($net) [list $trunk_x($net) $pin_y m3]
}

# Links from the devices to the channel tracks
puts "residue_amp layout: links and tracks"
foreach entry $links {
    lassign $entry name net x y
    if {![info exists track_y($name,$net)]} {error "no $name channel track for $net"}
    set yt $track_y($name,$net)
    rect m3 [expr {$x - 0.2}] [expr {min($y, $yt) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $yt) + 0.2}]
    square via2 $x $yt 0.4
    lappend track_x($name,$net) $x
}
foreach name {main top} tracks [list $main_tracks $top_tracks] {
    foreach entry $tracks {
        lassign $entry net width
        if {![info exists track_x($name,$net)]} {error "$name channel track $net has no connection"}
        set xs $track_x($name,$net)
        set low [expr {[tcl::mathfunc::min {*}$xs] - 1.2}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        set yt $track_y($name,$net)
        rect m2 $low [expr {$yt - $width / 2.0}] $high [expr {$yt + $width / 2.0}]
        if {$name eq "main"} {set pin_point($net) [list [expr {$low + 0.4}] $yt m2]}
    }
}

# Port labels in the schematic's order, then the probed inner nets
set ports {vdd vss vcm ibias vclamp ota_outp ota_outn outp outn bsp bsn bfp bfn
    gtp0 gtp1 gtp2 gtp3 gtp4 gtn0 gtn1 gtn2 gtn3 gtn4 otp0 otp1 otp2 otp3 otn0 otn1 otn2 otn3
    rsta rsta_b rstb rstb_b ctop ctop_b chold chold_b}
set inner {sump sumn ctp ctn vcmfb fp fn gbp gbn obp obn tail}
set index 1
foreach net $ports {
    lassign $pin_point($net) x y layer
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $net c $layer
    port make $index
    incr index
}
foreach net $inner {
    lassign $pin_point($net) x y layer
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $net c $layer
}

# Write the layout
select top cell
puts "residue_amp layout: bounding box [box values] (internal units)"
file mkdir $out_dir
gds write $out_dir/residue_amp.gds
puts "residue_amp layout: wrote $out_dir/residue_amp.gds"
quit -noprompt
