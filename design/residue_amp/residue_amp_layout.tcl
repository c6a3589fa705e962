# residue_amp layout

# Devices and their places. A place is ROW:SLOT. The switch row (switch) lies between the
# capacitor array and the main channel, the OTA row (ota) under the main channel, the far
# row (far) under the second channel, and the top row (top) over the top channel above the
# array. Slots run left to right, and a device with several places
# splits its fingers evenly among them.

# Transistors: name, model, total W, L, fingers, drain, gate, source, body (um), places
set transistors {
    {MPB   pfet_01v8_lvt  8     4    1 ibias    ibias   vdd      vdd {ota:1}}
    {MPM   pfet_01v8_lvt  8     4    1 nb       ibias   vdd      vdd {ota:2}}
    {MPC   pfet_01v8_lvt  4     4    1 vbc      ibias   vdd      vdd {ota:3}}
    {MNB   nfet_01v8      7     2    1 nb       nb      vss      vss {ota:4}}
    {MB1   nfet_01v8_lvt  4     1    1 vbc      vbc     vb1      vss {ota:5}}
    {MB2   nfet_01v8_lvt  4     1    1 vb1      vb1     vss      vss {ota:6}}
    {MSN   nfet_01v8      18    1.5  3 ota_outn vcmfb   vss      vss {ota:12}}
    {MDN   pfet_01v8_lvt  72    2    6 ota_outn fn      vdd      vdd {ota:14}}
    {MLN   pfet_01v8_lvt  29.5  3    3 fn       xc      vdd      vdd {ota:16}}
    {MC1   nfet_01v8_lvt  20    0.5  2 fn       vbc     c1n      vss {ota:17}}
    {MM1   nfet_01v8_lvt  40    1    4 c1n      sump    tail     vss {ota:18 ota:22}}
    {MM2   nfet_01v8_lvt  40    1    4 c1p      sumn    tail     vss {ota:19 ota:21}}
    {MT    nfet_01v8      42    2    6 tail     nb      vss      vss {ota:20}}
    {MC2   nfet_01v8_lvt  20    0.5  2 fp       vbc     c1p      vss {ota:23}}
    {MLP   pfet_01v8_lvt  29.5  3    3 fp       xc      vdd      vdd {ota:24}}
    {MDP   pfet_01v8_lvt  72    2    6 ota_outp fp      vdd      vdd {ota:26}}
    {MSP   nfet_01v8      18    1.5  3 ota_outp vcmfb   vss      vss {ota:28}}
    {MNCL  nfet_01v8_lvt  2     0.15 1 vcmfb    rsta    vclamp   vss {ota:34}}
    {MPCL  pfet_01v8_lvt  4     0.35 1 vcmfb    rsta_b  vclamp   vdd {ota:35}}
    {MPRON pfet_01v8_lvt  1     0.35 1 obn      rsta_b  vcm      vdd {top:1}}
    {MNRON nfet_01v8_lvt  0.5   0.15 1 obn      rsta    vcm      vss {top:2}}
    {MPRGN pfet_01v8_lvt  1     0.35 1 gbn      rsta_b  vcm      vdd {top:3}}
    {MNRGN nfet_01v8_lvt  0.5   0.15 1 gbn      rsta    vcm      vss {top:4}}
    {MPTIN pfet_01v8_lvt  8     0.35 1 outn     rsta_b  vcm      vdd {switch:5}}
    {MNTIN nfet_01v8_lvt  4     0.15 1 outn     rsta    vcm      vss {switch:6}}
    {MDCHN nfet_01v8_lvt  1     0.15 1 ctn      chold_b ctn      vss {switch:7}}
    {MNCHN nfet_01v8_lvt  2     0.15 1 ctn      chold   vcm      vss {switch:8}}
    {MPS2N pfet_01v8_lvt  2     0.35 1 sumn     rsta_b  vcm      vdd {switch:9}}
    {MNS2N nfet_01v8_lvt  1     0.15 1 sumn     rsta    vcm      vss {switch:10}}
    {MDCTN nfet_01v8_lvt  2     0.15 1 sumn     ctop_b  sumn     vss {switch:11}}
    {MNCTN nfet_01v8_lvt  4     0.15 1 ctn      ctop    sumn     vss {switch:12}}
    {MDS1N nfet_01v8_lvt  2     0.15 1 sumn     rstb_b  sumn     vss {switch:13}}
    {MNS1N nfet_01v8_lvt  4     0.15 1 outn     rstb    sumn     vss {switch:14}}
    {MNS1P nfet_01v8_lvt  4     0.15 1 outp     rstb    sump     vss {switch:16}}
    {MDS1P nfet_01v8_lvt  2     0.15 1 sump     rstb_b  sump     vss {switch:17}}
    {MNCTP nfet_01v8_lvt  4     0.15 1 ctp      ctop    sump     vss {switch:18}}
    {MDCTP nfet_01v8_lvt  2     0.15 1 sump     ctop_b  sump     vss {switch:19}}
    {MNS2P nfet_01v8_lvt  1     0.15 1 sump     rsta    vcm      vss {switch:20}}
    {MPS2P pfet_01v8_lvt  2     0.35 1 sump     rsta_b  vcm      vdd {switch:21}}
    {MNCHP nfet_01v8_lvt  2     0.15 1 ctp      chold   vcm      vss {switch:22}}
    {MDCHP nfet_01v8_lvt  1     0.15 1 ctp      chold_b ctp      vss {switch:23}}
    {MNTIP nfet_01v8_lvt  4     0.15 1 outp     rsta    vcm      vss {switch:24}}
    {MPTIP pfet_01v8_lvt  8     0.35 1 outp     rsta_b  vcm      vdd {switch:25}}
    {MNRGP nfet_01v8_lvt  0.5   0.15 1 gbp      rsta    vcm      vss {top:6}}
    {MPRGP pfet_01v8_lvt  1     0.35 1 gbp      rsta_b  vcm      vdd {top:7}}
    {MNROP nfet_01v8_lvt  0.5   0.15 1 obp      rsta    vcm      vss {top:8}}
    {MPROP pfet_01v8_lvt  1     0.35 1 obp      rsta_b  vcm      vdd {top:9}}
    {MXN   nfet_01v8_lvt  8     0.15 1 fxn      rstb    ota_outn vss {far:4}}
    {MXAN  nfet_01v8_lvt  8     0.15 1 fxn      rsta    ota_outn vss {far:5}}
    {MXAP  nfet_01v8_lvt  8     0.15 1 fxp      rsta    ota_outp vss {far:12}}
    {MXP   nfet_01v8_lvt  8     0.15 1 fxp      rstb    ota_outp vss {far:13}}
    {MEQ   nfet_01v8_lvt  1     0.15 1 fp       rsta    fn       vss {far:8.5}}
}

# MIM capacitors outside the array: name, W, L, top plate, bottom plate (um), places
set mims {
    {CXN 32 32 fn_z     fxn      {far:1}}
    {CCN 32 32 ota_outn fn_z     {far:3}}
    {CRN 12 12 fn       xc       {far:7}}
    {CRP 12 12 fp       xc       {far:10}}
    {CCP 32 32 ota_outp fp_z     {far:14}}
    {CXP 32 32 fp_z     fxp      {far:16}}
}

# Resistors: name, model, total L, segments, ends (um), places. The segments lie side by side
# and are joined in series at alternate ends.
set resistors {
    {RZN res_high_po_0p69 5   1  fn fn_z      {far:6}}
    {RCN res_high_po_0p35 800 32 xc fn        {far:8}}
    {RCP res_high_po_0p35 800 32 xc fp        {far:9}}
    {RZP res_high_po_0p69 5   1  fp fp_z      {far:11}}
}

# Risers join a net's tracks in the main and second channels through a gap in the OTA row:
# place, net
set risers {
    {ota:7 rstb} {ota:7.5 vss} {ota:13 ota_outn} {ota:15 fn} {ota:15.5 xc}
    {ota:24.5 xc} {ota:25 fp} {ota:27 ota_outp} {ota:33 rsta}
}

# Gaps in a row: place, width (um). The gaps between MM2 and MM1 move the outer input devices
# out by three link columns. Their gate links to the sump track ran beside the S1 gate links,
# which put 2.8 fF more of rstb on sump than on sumn, and rstb's falling edge gave 8 mV of
# output offset. They now run beside a summing-node link and an empty column.
set gaps {
    {ota:18.5 4.8} {ota:21.5 4.8}
}

# Channel tracks: net, width and space above (um). The main channel lies between the switch
# row and the OTA row, the second channel between the OTA row and the far row. Sensitive nets
# get wider spaces. The vss track keeps the output tracks away from the summing-node tracks. The
# top channel above the array serves the bridge-node resets of both sides, so that no bridge-node
# track lies under the summing-node links of one side only.
set main_tracks {
    {ibias 0.3 0.4} {vclamp 0.3 0.4} {nb 0.3 0.4} {vbc 0.3 0.4} {vb1 0.3 0.4} {c1n 0.3 0.4}
    {c1p 0.3 0.4} {tail 0.6 1.0} {xc 0.3 1.0} {fn 0.3 1.0} {fp 0.3 1.0} {ota_outn 0.4 1.0}
    {ota_outp 0.4 1.0} {vdd 2.0 0.4} {rsta 0.3 0.4}
    {rsta_b 0.3 0.4} {rstb 0.3 0.4} {rstb_b 0.3 0.4} {chold 0.3 0.4} {chold_b 0.3 0.4}
    {ctop 0.3 0.4} {ctop_b 0.3 1.0} {shield 0.6 1.0} {outn 0.3 1.0} {outp 0.3 1.0} {guard 0.6 1.0}
    {vcmfb 0.3 1.0} {vss 2.0 1.0} {sumn 0.3 1.0} {ctn 0.3 1.0} {ctp 0.3 1.0} {sump 0.3 1.0} {cover 2.0 1.0}
    {vcm 0.6 1.0}
}
set top_tracks {
    {rsta 0.3 0.4} {rsta_b 0.3 0.4} {vss 0.6 0.4} {vdd 0.6 0.4} {vcm 0.3 1.0} {gbn 0.3 1.0}
    {obn 0.3 1.0} {obp 0.3 1.0} {gbp 0.3 0.4}
}
set far_tracks {
    {vss 1.0 0.4} {rsta 0.3 0.4} {rstb 0.3 1.0} {fxn 0.3 0.6} {fxp 0.3 0.6} {fn_z 0.3 0.6}
    {fp_z 0.3 1.0} {xc 0.3 1.0} {fn 0.3 1.0} {fp 0.3 1.0} {ota_outn 0.4 1.0} {ota_outp 0.4 0.4}
}

# Capacitor array: 16 active columns between dummy columns, rows from the bottom. The
# top-plate trunks run down a corridor between columns 8 and 9, over the OTA's input pair.
set array_columns 16
set array_rows {
    dummy
    {trim gbn gtn} {trim gbn gtn} {trim gbn gtn} {trim gbn gtn} {trim gbn gtn} {trim gbn gtn}
    {trim obn otn} {trim obn otn} {trim obn otn}
    {core p cf} {core n cf bridges} {cmfb ab} {core p cs} {core n cs}
    {core n cs} {core p cs} {cmfb ba} {core n cf} {core p cf bridges}
    {trim obp otp} {trim obp otp} {trim obp otp}
    {trim gbp gtp} {trim gbp gtp} {trim gbp gtp} {trim gbp gtp} {trim gbp gtp} {trim gbp gtp}
    dummy
}

# Trim groups: binary units, then the shunt to vss (units)
set gain_groups {1 2 4 8 16}
set gain_shunt 60
set offset_groups {1 2 4 8}
set offset_shunt 21
set cs_units 28
set cf_units 28

# Array columns of the gain-trim bit units, right of the corridor and clear of its trunks
set gain_bit_columns {10 16}

# Columns between each gain bridge and the outer end of its Cf row. The bridge's track runs from
# the bridge to its corridor trunk under the row, and the track's capacitance to vss lightens the
# bridged gain unit, so the inset sets the gain-trim step. It is trimmed on the extracted trim
# sweep at tt.
set gain_bridge_inset 7

# Pitches and spacings (um)
set unit_pitch_x 5.6
set unit_pitch_y 4.8
set link_pitch 1.6
set trunk_pitch 0.8
set corridor_pitch 1.6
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

# Draw one transistor instance and its straps; links run toward the channel. A mirrored
# instance takes its link columns and straps in the opposite order, right to left.
proc draw_transistor {name model width length fingers nets x y side {mirror 0}} {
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
    set sense [expr {$mirror ? -1 : 1}]
    set x_source [expr {$x - $sense * 1.5 * $::link_pitch}]
    set x_gate [expr {$x - $sense * 0.5 * $::link_pitch}]
    set x_body [expr {$x + $sense * 0.5 * $::link_pitch}]
    set x_drain [expr {$x + $sense * 1.5 * $::link_pitch}]

    # Source and drain straps, counted from the source end
    set first [expr {$x - $sense * $fingers / 2.0 * $pitch}]
    if {$fingers == 1} {
        set y_source $y
        set y_drain $y
        set source_stripes [list $first]
        set drain_stripes [list [expr {$first + $sense * $pitch}]]
    } else {
        set offset [expr {$width / 4.0}]
        set y_source [expr {$y + $offset}]
        set y_drain [expr {$y - $offset}]
        set source_stripes {}
        set drain_stripes {}
        for {set i 0} {$i <= $fingers} {incr i} {
            set stripe [expr {$first + $sense * $i * $pitch}]
            if {$i % 2 == 0} {lappend source_stripes $stripe} else {lappend drain_stripes $stripe}
        }
    }
    set source_stripes [lsort -real $source_stripes]
    set drain_stripes [lsort -real $drain_stripes]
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
    set low_end [expr {$x - $fingers / 2.0 * $pitch}]
    set bar_left [expr {$low_end + 0.145 + 0.02}]
    set bar_right [expr {$low_end + $fingers * $pitch - 0.145 - 0.02}]
    if {$length < 0.3} {
        set bar_left [expr {$x - 0.145}]
        set bar_right [expr {$x + 0.145}]
    }
    rect m1 $bar_left [expr {$y_gate - 0.115}] $bar_right [expr {$y_gate + 0.115}]
    if {$fingers % 2 == 1} {set x_pad $x} else {set x_pad [expr {$x + $sense * $pitch / 2.0}]}
    square via1 $x_pad $y_gate 0.32 0.26
    rect m2 [expr {min($x_pad, $x_gate) - 0.2}] [expr {$y_gate - 0.13}] \
        [expr {max($x_pad, $x_gate) + 0.2}] [expr {$y_gate + 0.13}]
    link $gate $x_gate $y_gate

    # Widen the unused bottom poly contacts of short gates to the minimum m1 area
    if {$length < 0.4} {
        set y_low [expr {$y - $width / 2.0 - $gate_low}]
        for {set i 0} {$i < $fingers} {incr i} {
            set x_finger [expr {$low_end + ($i + 0.5) * $pitch}]
            rect m1 [expr {$x_finger - 0.19}] [expr {$y_low - 0.23}] [expr {$x_finger + 0.19}] $y_low
        }
    }

    # Body through the guard ring on the channel side
    rect m1 $x [expr {$guard_y - 0.115}] $x_body [expr {$guard_y + 0.115}]
    square via1 $x_body $guard_y 0.26 0.32
    link $body $x_body $guard_y
}

# Draw a resistor as one or more kit segments side by side, joined in series at alternate
# ends. With an even count both ends of the chain lie at the top.
proc draw_resistor {name model length segments ends x y side} {
    lassign $ends end_a end_b
    set piece [expr {double($length) / $segments}]
    if {$segments == 1} {
        set cellname [generate sky130_fd_pr__$model l $length]
    } else {
        set cellname [generate sky130_fd_pr__$model l $piece nx $segments]
    }
    place $cellname $x $y
    set reach [expr {$piece / 2.0 + 1.0}]

    # Single segment: one end at each side
    if {$segments == 1} {
        foreach net [list $end_a $end_b] sign {1 -1} column {-1.5 1.5} {
            set y_end [expr {$y + $sign * $reach}]
            set x_link [expr {$x + $column * $::link_pitch}]
            square via1 $x $y_end 0.32 0.32
            rect m2 [expr {min($x, $x_link) - 0.2}] [expr {$y_end - 0.13}] \
                [expr {max($x, $x_link) + 0.2}] [expr {$y_end + 0.13}]
            link $net $x_link $y_end
        }
        return
    }
    if {$segments % 2 != 0} {error "$name: an odd segment count leaves an end at the bottom"}

    # Series joints on m1, at the bottom after even segments and at the top after odd ones
    set pitch [resistor_pitch $model]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set x_a [expr {$x + ($k - ($segments - 1) / 2.0) * $pitch}]
        set x_b [expr {$x_a + $pitch}]
        set y_joint [expr {$k % 2 == 0 ? $y - $reach : $y + $reach}]
        rect m1 [expr {$x_a - 0.125}] [expr {$y_joint - 0.15}] [expr {$x_b + 0.125}] [expr {$y_joint + 0.15}]
    }

    # Chain ends at the top of the first and last segments
    set y_end [expr {$y + $reach}]
    foreach net [list $end_a $end_b] k [list 0 [expr {$segments - 1}]] {
        set x_end [expr {$x + ($k - ($segments - 1) / 2.0) * $pitch}]
        set column [expr {round(($x_end - $x - 0.5 * $::link_pitch) / $::link_pitch) + 0.5}]
        set x_link [expr {$x + $column * $::link_pitch}]
        square via1 $x_end $y_end 0.26 0.32
        rect m2 [expr {min($x_end, $x_link) - 0.2}] [expr {$y_end - 0.13}] \
            [expr {max($x_end, $x_link) + 0.2}] [expr {$y_end + 0.13}]
        link $net $x_link $y_end
    }
}

# Segment pitch of the kit's resistor generator
proc resistor_pitch {model} {
    set widths {res_high_po_0p35 0.35 res_high_po_0p69 0.69}
    return [expr {[dict get $widths $model] + 0.48}]
}

# Draw a MIM capacitor through the kit's drawing procedure.
# The generator limits a MIM to 30 um a side, so the cell is drawn by its own draw procedure.
proc draw_mim {name width length top bottom x y side} {
    global generated
    set key [list mim $width $length]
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

    # Link columns inside the plate, on the row's link grid
    set offset [expr {(floor(($half_width - 1.5) / $::link_pitch - 0.5) + 0.5) * $::link_pitch}]

    # Top plate: m4 up past the plate, then m3 at the capm.11 distance
    set x_top [expr {$x - $offset}]
    set y_via [expr {$y + $half_length + 1.6}]
    rect m4 [expr {$x_top - 0.3}] [expr {$y + $half_length - 1.0}] [expr {$x_top + 0.3}] [expr {$y_via + 0.2}]
    square via3 $x_top $y_via 0.4
    link $top $x_top $y_via

    # Bottom plate: m3 tab from the plate edge
    set x_bottom [expr {$x + $offset}]
    set y_tab [expr {$y + $half_length + 0.6}]
    rect m3 [expr {$x_bottom - 0.2}] [expr {$y + $half_length - 0.5}] [expr {$x_bottom + 0.2}] [expr {$y_tab + 0.2}]
    link $bottom $x_bottom $y_tab
}

# Size of a placed item: width, height
proc item_size {item} {
    global transistor mim resistor
    lassign [split $item :] name count
    if {$name eq "riser"} {return {0.4 0.0}}
    if {$name eq "gap"} {return [list $count 0.0]}
    if {[info exists transistor($name)]} {
        lassign $transistor($name) model width length fingers
        set per_finger [expr {double($width) / $fingers}]
        if {$count ne ""} {set fingers $count}
        return [device_size $model $per_finger $length $fingers]
    }
    if {[info exists mim($name)]} {
        lassign $mim($name) width length
        return [list [expr {$width + 1.86}] [expr {$length + 0.4}]]
    }
    if {[info exists resistor($name)]} {
        lassign $resistor($name) model length segments
        set piece [expr {double($length) / $segments}]
        return [list [expr {$segments * [resistor_pitch $model] + 1.18}] [expr {$piece + 5.82}]]
    }
    error "unknown device $name"
}

# Draw a placed item centred at (x, y)
proc draw_item {item x y side {mirror 0}} {
    global transistor mim resistor fingers_drawn riser_points
    lassign [split $item :] name count
    if {$name eq "riser"} {
        lappend riser_points($count) [expr {$x + ($mirror ? -1 : 1) * $::link_pitch / 2.0}]
    } elseif {$name eq "gap"} {
        return
    } elseif {[info exists transistor($name)]} {
        lassign $transistor($name) model width length fingers nets
        set per_finger [expr {double($width) / $fingers}]
        if {$count eq ""} {set count $fingers}
        incr fingers_drawn($name) $count
        draw_transistor $name $model $per_finger $length $count $nets $x $y $side $mirror
    } elseif {[info exists mim($name)]} {
        lassign $mim($name) width length top bottom
        draw_mim $name $width $length $top $bottom $x $y $side
    } else {
        lassign $resistor($name) model length segments end_a end_b
        draw_resistor $name $model $length $segments [list $end_a $end_b] $x $y $side
    }
}

# Lay a row left to right from x_start, skipping the blocked spans. Every item's centre is
# kept in item_x, also on a dry run (draw 0). Given an axis, the row is laid as before and then
# drawn mirrored about it, right to left.
proc lay_row {items x_start y_edge side blocked phase {draw 1} {axis ""}} {
    global item_x
    set x $x_start
    foreach item $items {
        lassign [item_size $item] width height
        if {[string match riser:* $item]} {
            set span [expr {2 * $::link_pitch}]
        } elseif {[string match gap:* $item]} {
            set span $width
        } else {
            set span [expr {max($width, 3 * $::link_pitch + 0.4) + $::device_gap}]
        }
        for {set pass 0} {$pass < 3} {incr pass} {
            set x_centre [expr {$x + $span / 2.0}]
            set x_centre [expr {ceil(($x_centre - $phase) / $::link_pitch - 1e-6) * $::link_pitch + $phase}]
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
        set x [expr {$x_centre + $span / 2.0}]
        set mirror [expr {$axis ne ""}]
        if {$mirror} {set x_centre [expr {2 * $axis - $x_centre}]}
        set item_x($item) $x_centre
        if {!$draw} continue
        draw_item $item $x_centre $y_centre $side $mirror
        puts "residue_amp layout: [format %-14s $item] at [format "%7.2f %7.2f" $x_centre $y_centre]"
    }
    return $x
}

# Tallest item of a row
proc row_height {items} {
    set height 0.0
    foreach item $items {set height [expr {max($height, [lindex [item_size $item] 1])}]}
    return $height
}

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

# Start a fresh top cell
puts "residue_amp layout: generating devices"
load residue_amp
foreach entry $transistors {
    set transistor([lindex $entry 0]) [list {*}[lrange $entry 1 4] [lrange $entry 5 8]]
    set fingers_drawn([lindex $entry 0]) 0
    set places([lindex $entry 0]) [lindex $entry 9]
}
foreach entry $mims {
    set mim([lindex $entry 0]) [lrange $entry 1 4]
    set places([lindex $entry 0]) [lindex $entry 5]
}
foreach entry $resistors {
    set resistor([lindex $entry 0]) [lrange $entry 1 5]
    set places([lindex $entry 0]) [lindex $entry 6]
}

# Rows from the places, in slot order
proc take_place {place item} {
    global taken row_items
    lassign [split $place :] row position
    if {[info exists taken($row,$position)]} {error "$item and $taken($row,$position) share $row:$position"}
    set taken($row,$position) $item
    lappend row_items($row) [list $position $item]
}
foreach name [array names places] {
    set count [llength $places($name)]
    foreach place $places($name) {
        set item $name
        if {$count > 1} {
            set fingers [lindex $transistor($name) 3]
            if {$fingers % $count != 0} {error "$name: $fingers fingers do not split into $count places"}
            set item $name:[expr {$fingers / $count}]
        }
        take_place $place $item
    }
}
foreach entry $risers {
    lassign $entry place net
    take_place $place riser:$net
}
foreach entry $gaps {
    lassign $entry place width
    take_place $place gap:$width
}
foreach row {switch ota far top} {
    set ${row}_row [lmap entry [lsort -real -index 0 $row_items($row)] {lindex $entry 1}]
}
set links {}

# Corridor trunks in the middle of the array, on the switch row's link grid
# A shield is a vss trunk. Shields flank each summing-node pair, so that no bridge or clock
# trunk runs beside a summing-node trunk. The output trunks cross sides, and the inner shields
# stop short of the output trunks' tops. The unshielded length couples each output to the far
# side's Cs top plate, which cancels the coupling that the switch row, mostly the S1 switch's
# wiring, adds between each output and its own summing node.
set corridor_slots {gbn obn shield sumn ctn inner outp vdd rsta vcmfb rsta_b vss vcm outn inner
    ctp sump shield obp gbp}

# Unshielded length of the inner shields (um). It is trimmed on the extracted trim sweep at tt,
# so rerun that sweep after a change to the switch row, the corridor or the main channel.
set cross_length 54.0
set corridor_nets [lsearch -all -inline -not -regexp $corridor_slots {^(shield|inner)$}]
set top_nets {gbn obn gbp obp vss vdd vcm rsta rsta_b}
set main_nets {ctn sumn outn vdd vcm vss vcmfb rsta rsta_b outp sump ctp}
set right_nets {bsp bsn bfp bfn gtp0 gtp1 gtp2 gtp3 gtp4 gtn0 gtn1 gtn2 gtn3 gtn4
    otp0 otp1 otp2 otp3 otn0 otn1 otn2 otn3}
set k 0
set shield_xs {}
set inner_xs {}
foreach net $corridor_slots {
    set x [expr {($k - [llength $corridor_slots] / 2) * $corridor_pitch}]
    if {$net eq "shield"} {
        lappend shield_xs $x
    } elseif {$net eq "inner"} {
        lappend inner_xs $x
    } else {
        set trunk_x($net) $x
    }
    incr k
}
set corridor_low [expr {$trunk_x([lindex $corridor_nets 0]) - 1.2}]
set corridor_high [expr {$trunk_x([lindex $corridor_nets end]) + 1.2}]
set axis [expr {($corridor_low + $corridor_high) / 2.0}]

# Main channel from y = 0 upward
set channel_top [lay_tracks main $main_tracks 0.0]

# Split a row at a slot into its two halves, each listed outward from the split
proc halves {row split} {
    global row_items
    set left {}
    set right {}
    foreach entry [lsort -real -index 0 $row_items($row)] {
        lassign $entry position item
        if {$position < $split} {set left [linsert $left 0 $item]}
        if {$position > $split} {lappend right $item}
    }
    return [list $left $right]
}

# Stop unless every p-side item of a half row mirrors its n-side twin about the axis
proc check_mirror {items axis} {
    global item_x
    foreach item $items {
        set twin [string range $item 0 end-1]N
        if {abs($item_x($item) + $item_x($twin) - 2 * $axis) > 0.001} {
            error "$item at $item_x($item) does not mirror $twin at $item_x($twin) about $axis"
        }
    }
}

# OTA row under the main channel, the tail transistor MT at x = 0
# The n half is drawn as the mirror image of the p half about the corridor's axis, 0.8 um left of
# MT, so that every gate and body link of the n side faces the same neighbours as its twin. MT's
# two vss links lie symmetric about the axis. The input pair keeps its common centroid on the axis.
set channel main
puts "residue_amp layout: OTA row"
lay_row {MT} 0.0 -2.0 up {} 0.0 0
set shift [expr {round(-$item_x(MT) / $link_pitch) * $link_pitch}]
set ota_middle [lay_row {MT} $shift -2.0 up {} 0.0]
lassign [halves ota 20] ota_left ota_right
lay_row $ota_right $ota_middle -2.0 up {} 0.0
lay_row $ota_left $ota_middle -2.0 up {} 0.0 1 $axis
set ota_height [row_height $ota_row]

# Switch row over the main channel, the n side left of the corridor and the p side right of it
# The n half is drawn as the mirror image of the p half, so that each clock link faces the same
# neighbours on both sides. Drawn alike, the halves put 0.2 to 0.3 fF more of rsta_b and rstb_b
# on sump than on sumn.
set switch_y [expr {$channel_top + 2.0}]
lassign [halves switch 15] switch_left switch_right
puts "residue_amp layout: switch row"
lay_row $switch_right $corridor_high $switch_y down {} 0.8
lay_row $switch_left $corridor_high $switch_y down {} 0.8 1 $axis
check_mirror $switch_right $axis
set switch_height [expr {max([row_height $switch_left], [row_height $switch_right])}]

# Second channel and the far row under the OTA row
set far_tracks_height [expr {[lay_tracks probe $far_tracks 0.0]}]
set far_channel_top [expr {-2.0 - $ota_height - 2.0}]
set far_channel_bottom [expr {$far_channel_top - $far_tracks_height}]
lay_tracks far $far_tracks $far_channel_bottom
set channel far
lay_row $far_row 0.0 [expr {$far_channel_bottom - 2.0}] up {} 0.8 0
set middle [expr {($item_x(RCN) + $item_x(RCP)) / 2.0}]
set shift [expr {round(-$middle / $link_pitch) * $link_pitch}]
puts "residue_amp layout: far row"
set far_end [lay_row $far_row $shift [expr {$far_channel_bottom - 2.0}] up {} 0.8]
set far_start $shift
set channel main
# Array columns on both sides of the corridor, and the port trunks at its right side
set column_count [expr {$array_columns + 2}]
set half_count [expr {$column_count / 2}]
set x_last_left [expr {$corridor_low - 1.5 - 2.43}]
set x_first_right [expr {$corridor_high + 1.5 + 1.93}]
for {set c 0} {$c < $column_count} {incr c} {
    if {$c < $half_count} {
        set column_x($c) [expr {$x_last_left - ($half_count - 1 - $c) * $unit_pitch_x}]
    } else {
        set column_x($c) [expr {$x_first_right + ($c - $half_count) * $unit_pitch_x}]
    }
}
set x_right [expr {$column_x([expr {$column_count - 1}]) + 2.43 + 1.5}]
set k 0
foreach net $right_nets {
    set trunk_x($net) [expr {$x_right + 0.2 + $k * $trunk_pitch}]
    incr k
}
set x_right_end [expr {$x_right + $k * $trunk_pitch}]

# Unit capacitor cell
set unit_cell [generate sky130_fd_pr__cap_mim_m3_1 w 2 l 2]

# Assign every array slot a top net, a bottom net and a line (above or below)
set row_count [llength $array_rows]
set y_unit0 [expr {$switch_y + $switch_height + 2.0 + 2.4}]
for {set r 0} {$r < $row_count} {incr r} {
    for {set c 0} {$c < $column_count} {incr c} {
        set slot($r,$c) {dummy}
    }
}

# Trim blocks
set blocks {}
set bars {}
set r 0
foreach row $array_rows {
    if {[lindex $row 0] eq "trim"} {
        set key [lrange $row 1 2]
        if {![info exists block_rows($key)]} {lappend blocks $key}
        lappend block_rows($key) $r
    }
    incr r
}

# Slots of some rows and columns, nearest the centre of the rows and of a column first
proc by_distance {rows columns col_mid} {
    set row_mid [expr {([lindex $rows 0] + [lindex $rows end]) / 2.0}]
    set candidates {}
    foreach r $rows {
        foreach c $columns {
            set dx [expr {($c - $col_mid) * $::unit_pitch_x}]
            set dy [expr {($r - $row_mid) * $::unit_pitch_y}]
            lappend candidates [list [expr {hypot($dx, $dy) + 1e-6 * $c + 1e-7 * $r}] $r $c]
        }
    }
    return [lmap entry [lsort -real -index 0 $candidates] {lrange $entry 1 2}]
}

# Fill each block with its bit units around the centre of their columns, the single unit first,
# then with the shunt around the same centre, so that the dummies lie far from the bits.
# The gain bits keep to the columns right of the corridor, the side of the port trunks, so that no
# bit track crosses the corridor and no bit unit stands beside a bridge-node trunk. Either adds
# about 0.12 fF, 1% of a unit, between one track and its bridge node, which made the single-unit
# bit 1% heavy. A dummy beside a bit unit takes about 0.4% of a unit from it.
foreach key $blocks {
    lassign $key top prefix
    set rows $block_rows($key)
    set all_columns {}
    for {set c 1} {$c <= $array_columns} {incr c} {lappend all_columns $c}
    if {[string match g* $top]} {
        set groups $gain_groups
        set shunt $gain_shunt
        lassign $gain_bit_columns first last
        set bit_columns [lrange $all_columns [expr {$first - 1}] [expr {$last - 1}]]
    } else {
        set groups $offset_groups
        set shunt $offset_shunt
        set bit_columns $all_columns
    }
    set centre [expr {([lindex $bit_columns 0] + [lindex $bit_columns end]) / 2.0}]
    set bit_slots [by_distance $rows $bit_columns $centre]
    set bit 0
    foreach count $groups {
        for {set i 0} {$i < $count} {incr i} {
            set bit_slots [lassign $bit_slots place]
            lassign $place r c
            set slot($r,$c) [list $top $prefix$bit above]
        }
        incr bit
    }
    set count 0
    foreach place [by_distance $rows $all_columns $centre] {
        if {$count == $shunt} break
        lassign $place r c
        if {$slot($r,$c) ne "dummy"} continue
        set slot($r,$c) [list $top vss above]
        incr count
    }

    # Gain blocks: only the row nearest the core takes its top line across the corridor. The
    # other rows' lines on the far side join a bar over the straps of the shunt column beside the
    # corridor, which keeps five lines off the corridor's trunks and the bridge node lighter.
    if {[string match g* $top]} {
        set far [expr {$trunk_x($top) < 0 ? "right" : "left"}]
        set bar_column [expr {$far eq "right" ? $array_columns / 2 + 1 : $array_columns / 2}]
        foreach r $rows {
            if {$slot($r,$bar_column) ne [list $top vss above]} {
                error "$top: the bar column $bar_column holds no shunt unit in array row $r"
            }
        }
        set crossing [expr {[string index $top end] eq "n" ? [lindex $rows end] : [lindex $rows 0]}]
        foreach r $rows {
            if {$r != $crossing} {set far_half($r) $far}
        }
        lappend bars [list $bar_column $rows]
    }
}

# Core rows: Cs and Cf in rows of their own, and the CMFB rows
# A Cs row holds only Cs units and both its top lines carry the Cs top plate, and a Cf row holds
# only Cf units and the bridges under summing-node lines. No summing-node line then passes a Cs
# bottom plate. Beside the Cf line, each Cs bottom plate coupled about 8 fF to its summing node,
# which stays on the summing node in the hold phase and moved Cf at every hold edge. The rows
# of each kind lie symmetric about the CMFB rows, so Cs and Cf of both sides share one centroid.
set r 0
foreach row $array_rows {
    set kind [lindex $row 0]
    if {$kind eq "core"} {
        lassign $row kind side part extra
        set top [expr {$part eq "cs" ? "ct$side" : "sum$side"}]
        set bottom [expr {$part eq "cs" ? "bs$side" : "bf$side"}]
        for {set i 0} {$i < 14} {incr i} {
            set c [expr {$i + 2}]
            # Alternate straps share the row's two lines
            set where [expr {$i % 2 == 0 ? "above" : "below"}]
            set slot($r,$c) [list $top $bottom $where]
        }
        # Each bridge stands at the end of its row on the side of its trunk, so that the bridges
        # of the two sides mirror each other. With both gain bridges at the left end, the gbp
        # track crossed the corridor and its summing-node trunks, which made the p-side gain
        # unit 4% heavier.
        if {$extra eq "bridges"} {
            if {$part ne "cf"} {error "array row $r: the bridges belong in a Cf row"}
            set offset_column [expr {$trunk_x(gb$side) < 0 ? $array_columns : 1}]
            set gain_column [expr {$trunk_x(gb$side) < 0 ? 1 + $gain_bridge_inset : $array_columns - $gain_bridge_inset}]
            set slot($r,$offset_column) [list $top ob$side above]
            set c 0
            for {set column 1} {$column <= $array_columns} {incr column} {
                if {$column == $offset_column} continue
                set slot($r,$column) [list $top $bottom [expr {$c % 2 == 0 ? "above" : "below"}]]
                incr c
            }
            set slot($r,$gain_column) [list $top gb$side below]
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
        set xc $column_x($c)
        place $unit_cell $xc $yc
        set entry $slot($r,$c)
        if {[lindex $entry 0] eq "dummy"} {
            # Dummy: top plate shorted to the bottom plate, bottom plate on vss
            rect m4 [expr {$xc + 0.0}] [expr {$yc - 0.3}] [expr {$xc + 1.5}] [expr {$yc + 0.3}]
            set entry {dummy vss none}
        }
        lassign $entry top bottom where

        # Bottom plate tab to the tracks under the row, drawn with the tracks below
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

    # Top lines on m4 across the row, each to its trunk in the corridor
    foreach where {above below} sign {1 -1} {
        if {![info exists line($where)]} continue
        set nets [lsort -unique [lmap point $line($where) {lindex $point 0}]]
        if {[llength $nets] != 1} {error "array row $r: line $where carries $nets"}
        set net [lindex $nets 0]
        set y_line [expr {$yc + $sign * 1.65}]
        set xs [lmap point $line($where) {lindex $point 1}]

        # A gain row's line runs past its last tab, so that every bit unit's tab lies under it
        set reach [expr {[string match gb* $net] ? 2.6 : -0.4}]

        # Far half of a gain row, joined by the bar
        if {[info exists far_half($r)]} {
            set far [lmap x $xs {if {($x > 0) != ($far_half($r) eq "right")} continue; set x}]
            set xs [lmap x $xs {if {($x > 0) == ($far_half($r) eq "right")} continue; set x}]
            rect m4 [expr {[tcl::mathfunc::min {*}$far] - 1.0}] [expr {$y_line - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$far] + $reach}] [expr {$y_line + 0.15}]
        }
        set low [expr {min([tcl::mathfunc::min {*}$xs] - 1.0, $trunk_x($net) - 0.2)}]
        set high [expr {max([tcl::mathfunc::max {*}$xs] + $reach, $trunk_x($net) + 0.2)}]
        rect m4 $low [expr {$y_line - 0.15}] $high [expr {$y_line + 0.15}]
        square via3 $trunk_x($net) $y_line 0.4
        connect $net $trunk_x($net) $y_line
    }

    # Bottom tracks on m2 under the row, each to its trunk
    # Centre the tracks on the row so that they stay clear of the top-plate lines, and
    # spread the tracks of a row with few nets to halve their coupling.
    set step [expr {[llength $bottoms] <= 4 ? 2 : 1}]

    # The vss track of a trim row lies nearest the row's top line and shields the bit tracks
    # from it, so that a bit's track adds no more to its bridge node than another bit's.
    if {[lindex $array_rows $r 0] eq "trim" && "vss" in $bottoms} {
        set bottoms [concat [lsearch -all -inline -not -exact $bottoms vss] vss]
    }

    # The gain bridge's track in its core row lies at the edge of the stack beside the vss track.
    # Beside a Cs or Cf bottom-plate track it added 5 to 7 fF to the bridge node, which made the
    # trim unit 0.5% smaller.
    set bridge [lsearch -inline -glob $bottoms gb*]
    if {[lindex $array_rows $r 0] eq "core" && $bridge ne ""} {
        set others [lsearch -all -inline -not -exact [lsearch -all -inline -not -exact $bottoms vss] $bridge]
        set bottoms [concat $bridge vss $others]
    }
    set k 0
    foreach net $bottoms {
        set y_track [expr {$yc + ($k - ([llength $bottoms] - 1) / 2.0) * 0.45 * $step}]
        set xs [lmap point $tab($r) {if {[lindex $point 0] ne $net} continue; lindex $point 1}]
        # The tab of a core row stops at its own track, clear of the row's top lines.
        # A tab across the Cf line put each Cs bottom plate on the summing node.
        foreach xt $xs {
            square via2 $xt $y_track 0.4
            if {[lindex $array_rows $r 0] eq "core"} {
                set tab_low [expr {min($yc - 1.0, $y_track - 0.2)}]
                set tab_high [expr {max($yc + 1.0, $y_track + 0.2)}]
            } else {
                set tab_low [expr {$yc - 2.1}]
                set tab_high [expr {$yc + 2.1}]
            }
            rect m3 [expr {$xt - 0.28}] $tab_low [expr {$xt + 0.25}] $tab_high
        }
        set xs [concat $xs [list $trunk_x($net)]]
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        rect m2 [expr {$low - 0.2}] [expr {$y_track - 0.1}] [expr {$high + 0.2}] [expr {$y_track + 0.1}]
        square via2 $trunk_x($net) $y_track 0.4
        connect $net $trunk_x($net) $y_track
        incr k
    }
}

# Shield lines on m4 between a core row and its neighbours, tied to the corridor's outer shields
# Each core row's top lines face only vss, so that no line of one core row couples to the
# summing node or the Cs top plate of the next row, and both sides see the same neighbours.
set shield_ys {}
for {set r 0} {$r < $row_count} {incr r} {
    if {[lindex $array_rows $r 0] ne "core"} continue
    foreach sign {-1 1} {
        lappend shield_ys [expr {$y_unit0 + $r * $unit_pitch_y + $sign * $unit_pitch_y / 2.0}]
    }
}
set shield_low [expr {$column_x(0) - 1.2}]
set shield_high [expr {$column_x([expr {$column_count - 1}]) + 1.2}]
foreach y_shield [lsort -real -unique $shield_ys] {
    rect m4 $shield_low [expr {$y_shield - 0.15}] $shield_high [expr {$y_shield + 0.15}]
    foreach x $shield_xs {
        square via3 $x $y_shield 0.4
    }
}

# Bars of the gain blocks on m4 over a shunt column's straps
foreach bar $bars {
    lassign $bar column rows
    set x_bar [expr {$column_x($column) - 0.7}]
    set y_low [expr {$y_unit0 + [lindex $rows 0] * $unit_pitch_y + 0.5}]
    set y_high [expr {$y_unit0 + [lindex $rows end] * $unit_pitch_y + 1.8}]
    rect m4 [expr {$x_bar - 0.3}] $y_low [expr {$x_bar + 0.3}] $y_high
}

set array_top [expr {$y_unit0 + ($row_count - 1) * $unit_pitch_y + 2.4}]
set array_bottom [expr {$y_unit0 - 2.4}]

# Top channel over the array and the row of bridge-node resets above it, the n half mirroring the
# p half about the corridor's axis. Its links lie on the other columns than the corridor trunks.
# In the main channel, the gbn and obn tracks lay under every n-side summing-node link and put
# 2 fF more of the bridge nodes on sumn than on sump.
set top_channel_bottom [expr {$array_top + 2.0}]
set top_channel_top [lay_tracks top $top_tracks $top_channel_bottom]
set channel top
set top_y [expr {$top_channel_top + 2.0}]
puts "residue_amp layout: top row"
lassign [halves top 5] top_left top_right
lay_row $top_right $axis $top_y down {} 0.0
lay_row $top_left $axis $top_y down {} 0.0 1 $axis
check_mirror $top_right $axis

# Every finger drawn once
foreach name [array names fingers_drawn] {
    set expected [lindex $transistor($name) 3]
    if {$fingers_drawn($name) != $expected} {
        error "$name: $fingers_drawn($name) fingers placed, $expected in the table"
    }
}

# The shield and guard tracks are vss tracks on either side of the output tracks, between them and
# the clock tracks and the vcmfb track, and the cover track a vss track over the summing-node group,
# the twin of the vss track under it. Both are tied
# to the corridor's shield trunks and reach past the tracks beside them. Beside the ctop_b track,
# outn took 7.4 fF more of ctop_b than outp, and ctop_b rises at every amplify-to-hold edge while
# ctop still conducts, which moved Cf by 0.9 mV at every edge. With the vcm track over the group,
# sump took 6.5 fF more of vcm and 7.5 fF less of vss than sumn, which moved Cf by 0.08 mV.

# Mirrored groups of the main channel. A link or trunk to a net of a group runs across every track
# of the group, and each track of a group spans all the group's connections and their mirror
# images, so that every link beside or across the group meets the same length of each twin. The
# stacked tracks alone made the n-side links 1.3 um longer, left the right-hand clock links clear
# of the sumn track, and had every summing-node link cross the ctp track but not the ctn track.
set mirrored_groups {{sumn ctn ctp sump} {outn outp}}
foreach group $mirrored_groups {
    foreach net $group {set group_of($net) $group}
}

# The clock tracks of the main channel also span the mirror images of their connections, so that
# each crosses the same input-pair gate links on both sides.
set clock_nets {rsta rsta_b rstb rstb_b chold chold_b ctop ctop_b}

# Corridor trunks on m3 down into the main channel and up into the top channel
foreach net $corridor_nets {
    set ys {}
    if {[info exists points($net)]} {set ys [lmap point $points($net) {lindex $point 1}]}
    foreach name {main top} nets [list $main_nets $top_nets] {
        if {[lsearch $nets $net] < 0} continue
        lappend ys $track_y($name,$net)
        square via2 $trunk_x($net) $track_y($name,$net) 0.4
        lappend track_x($name,$net) $trunk_x($net)
        if {$name eq "main" && [info exists group_of($net)]} {
            foreach other $group_of($net) {lappend ys $track_y(main,$other)}
        }
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    rect m3 [expr {$trunk_x($net) - 0.2}] $low [expr {$trunk_x($net) + 0.2}] $high
}

# Shield trunks on m3 from the main channel to the top of the array
# The inner shields reach down to the shield track and tie it and the cover track to vss. The outer
# ones stop at the cover track, because below it they ran beside the sumn gate links of the input
# pair and put 1.6 fF more of vss on sumn than on sump.
set output_top [tcl::mathfunc::max {*}[lmap point [concat $points(outp) $points(outn)] {lindex $point 1}]]
foreach x [concat $shield_xs $inner_xs] {
    set top $array_top
    set nets {cover}
    if {$x in $inner_xs} {
        set top [expr {$output_top - $cross_length}]
        set nets {shield guard vss cover}
    }
    set bottom $track_y(main,[lindex $nets 0])
    rect m3 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] $top
    foreach net $nets {
        square via2 $x $track_y(main,$net) 0.4
        lappend track_x(main,$net) $x
    }
}

# Port trunks on m3 up to their pins over the array
set pin_y [expr {$array_top + 0.8}]
foreach net $right_nets {
    set ys [lmap point $points($net) {lindex $point 1}]
    lappend ys $pin_y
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
    set y_end $yt
    if {$name eq "main" && [info exists group_of($net)]} {
        set ys [lmap other $group_of($net) {set track_y(main,$other)}]
        set y_end [expr {$y > $yt ? [tcl::mathfunc::min {*}$ys] : [tcl::mathfunc::max {*}$ys]}]
    }

    # The vss links of the OTA row run on up to the summing-node tracks, and those of the switch row
    # down to the lowest clock track, so that they screen the input pair's gate links from the
    # clock links of the switch row. Unscreened, each outer gate link took 0.13 fF from the rstb_b
    # link 2.4 um away and 0.06 fF from the rstb link, and both outer gates are on sump.
    if {$name eq "main" && $net eq "vss"} {
        if {$y < $yt} {
            set y_end [expr {max($track_y(main,sump), $track_y(main,sumn))}]
        } else {
            set y_end [tcl::mathfunc::min {*}[lmap net $clock_nets {set track_y(main,$net)}]]
        }
    }
    rect m3 [expr {$x - 0.2}] [expr {min($y, $y_end) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $y_end) + 0.2}]
    square via2 $x $yt 0.4
    lappend track_x($name,$net) $x
}

# Risers between the two channels through the OTA row's gaps
foreach net [array names riser_points] {
    foreach x $riser_points($net) {
        set y_far $track_y(far,$net)
        set y_main $track_y(main,$net)
        rect m3 [expr {$x - 0.2}] [expr {$y_far - 0.2}] [expr {$x + 0.2}] [expr {$y_main + 0.2}]
        square via2 $x $y_far 0.4
        square via2 $x $y_main 0.4
        lappend track_x(far,$net) $x
        lappend track_x(main,$net) $x
    }
}

# Channel tracks on m2 between their outermost connections
foreach name {far top main} tracks [list $far_tracks $top_tracks $main_tracks] {
    foreach entry $tracks {
        lassign $entry net width
        if {![info exists track_x($name,$net)]} {error "$name channel track $net has no connection"}
        set xs $track_x($name,$net)
        set low [expr {[tcl::mathfunc::min {*}$xs] - 1.2}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {$name eq "main" && ([info exists group_of($net)] || $net in $clock_nets || $net in {shield guard cover})} {
            if {[info exists group_of($net)]} {
                foreach other $group_of($net) {set xs [concat $xs $track_x(main,$other)]}
            }
            if {$net in {shield guard}} {
                foreach other [concat $clock_nets outp outn] {set xs [concat $xs $track_x(main,$other)]}
            }
            if {$net eq "cover"} {
                foreach other {sump sumn ctp ctn} {set xs [concat $xs $track_x(main,$other)]}
                set xs [concat $xs [expr {[tcl::mathfunc::min {*}$xs] - 2.0}] [expr {[tcl::mathfunc::max {*}$xs] + 2.0}]]
            }
            set xs [concat $xs [lmap x $xs {expr {2 * $axis - $x}}]]
            set low [expr {[tcl::mathfunc::min {*}$xs] - 1.2}]
            set high [expr {[tcl::mathfunc::max {*}$xs] + 1.2}]
        }
        set yt $track_y($name,$net)
        rect m2 $low [expr {$yt - $width / 2.0}] $high [expr {$yt + $width / 2.0}]
        set pin_point($net) [list [expr {$low + 0.4}] $yt m2]
    }
}

# Port labels in the schematic's order, then the probed inner nets
set ports {vdd vss vcm ibias vclamp ota_outp ota_outn outp outn bsp bsn bfp bfn
    gtp0 gtp1 gtp2 gtp3 gtp4 gtn0 gtn1 gtn2 gtn3 gtn4 otp0 otp1 otp2 otp3 otn0 otn1 otn2 otn3
    rsta rsta_b rstb rstb_b ctop ctop_b chold chold_b}
set inner {sump sumn ctp ctn vcmfb fp fn gbp gbn obp obn tail xc fxp fxn}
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
