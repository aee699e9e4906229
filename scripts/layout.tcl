# Sense core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout]
file mkdir $outdir
cd $outdir

# Start clean, since a stale .mag would be loaded under the new drawing
foreach stale [glob -nocomplain *.mag] {file delete $stale}

# Routing pitches (um)
set track_pitch 0.7
set trunk_pitch 0.9
set riser_pitch 1.2
set device_gap 0.7
set strap_pitch 1.6

# Snap a value to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Vias, each with the metal enclosure the rules ask for
proc via1 {x y} {
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    paint_box metal2 [expr {$x - 0.185}] [expr {$y - 0.15}] [expr {$x + 0.185}] [expr {$y + 0.15}]
    paint_box metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    paint_box metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    paint_box metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    paint_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Tap strip with its contacts up to metal1
proc tap_strip {type x1 y1 x2 y2} {
    if {$type eq "n"} {set diff nsd; set contact nsc} else {set diff psd; set contact psc}
    paint_box $diff [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
    paint_box $contact $x1 $y1 $x2 $y2
    paint_box locali [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    paint_box mcon $x1 $y1 $x2 $y2
    paint_box metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

# Geometry of a generated cell, read back from its .mag
proc read_geometry {cell} {
    set in [open $cell.mag]
    set text [read $in]
    close $in
    regexp -line {^magscale (\d+) (\d+)} $text -> numerator denominator
    set scale [expr {0.01 * $numerator / $denominator}]
    set layer ""
    set bbox {1e9 1e9 -1e9 -1e9}
    set rects [dict create]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        if {$layer eq "checkpaint"} continue
        set rect [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        dict lappend rects $layer $rect
        lassign $bbox bx1 by1 bx2 by2
        lassign $rect x1 y1 x2 y2
        set bbox [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
    }
    return [dict create bbox $bbox rects $rects]
}

# Generate a kit device once and keep its geometry
set generated [dict create]

proc generate {generator parameters} {
    global generated current
    set key [list $generator $parameters]
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    load azul_scratch
    set before [cellname list children azul_scratch]
    box values 0 0 0 0
    magic::gencell sky130::$generator scratch_[dict size $generated] {*}$parameters
    set cell ""
    foreach child [cellname list children azul_scratch] {
        if {[lsearch -exact $before $child] < 0} {set cell $child}
    }
    writeall force $cell
    load $current
    set geometry [read_geometry $cell]
    dict set geometry cell $cell
    dict set generated $key $geometry
    return $geometry
}

# Metal1 stripes over the source and drain contacts, and gate pads on
# the top or bottom side
proc mos_pins {geometry {side top}} {
    set contacts [dict get $geometry rects viali]
    set edge [expr {$side eq "top" ? -1e9 : 1e9}]
    foreach rect $contacts {
        lassign $rect x1 y1 x2 y2
        set middle [expr {($y1 + $y2) / 2.0}]
        set edge [expr {$side eq "top" ? max($edge, $middle) : min($edge, $middle)}]
    }
    set stripes {}
    set pads {}
    foreach rect $contacts {
        lassign $rect x1 y1 x2 y2
        if {abs(($y1 + $y2) / 2.0 - $edge) < 0.01} {
            lappend pads [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {$x1 - 0.06}] [expr {$x2 + 0.06}]]
        } else {
            lappend stripes [list [expr {($x1 + $x2) / 2.0}] [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]]
        }
    }
    return [list [lsort -real -index 0 $stripes] [lsort -real -index 0 $pads]]
}

# Contacts at the two ends of each resistor segment, left to right
proc res_pins {geometry} {
    lassign [dict get $geometry bbox] x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    set bottoms {}
    set tops {}
    foreach rect [dict get $geometry rects viali] {
        lassign $rect cx1 cy1 cx2 cy2
        set pin [list [expr {($cx1 + $cx2) / 2.0}] [expr {($cy1 + $cy2) / 2.0}]]
        if {[lindex $pin 1] > $middle} {lappend tops $pin} else {lappend bottoms $pin}
    }
    return [list [lsort -real -index 0 $bottoms] [lsort -real -index 0 $tops]]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

# Draw one block from rows of devices, listed bottom up. A row holds
#   mos NAME GENERATOR PARAMETERS GATE {NET ...}   nets left to right, - for none
#   res NAME GENERATOR PARAMETERS {{BOTTOM TOP} ...} one pair for each segment
#   tap n|p HEIGHT NET
#   well begin | well end
#   gap WIDTH
#   flip
# Sources and drains drop in metal1 to horizontal metal2 tracks in the
# channel below their row, and gates rise to tracks in the channel above.
# A flipped row has its gates below and its sources and drains above.
# Tracks span only their own pins and share lines where they do not
# overlap. An inner net with more than one track gets a short metal3
# riser among its pins, and a port gets a metal3 trunk at the left or
# right edge, where it is labelled. Links are inner nets that get an
# unlabelled trunk at the left edge. Capacitor units, each
#   above|below NAME SIZE TOP BOTTOM
# sit in a row beyond the guard ring, fed by metal3 straps from the trunks.
proc draw_block {cell ports right_ports rows {links {}} {caps {}}} {
    global track_pitch trunk_pitch riser_pitch device_gap strap_pitch current
    puts "layout: $cell"
    set current $cell
    load $cell

    # Split the ports between the two edges
    set left_ports {}
    foreach net $ports {
        if {[lsearch -exact $right_ports $net] < 0} {lappend left_ports $net}
    }
    lappend left_ports {*}$links
    set trunked [concat $ports $links]
    set trunk_x [dict create]
    foreach net $left_ports index [lsearch -all $left_ports *] {
        dict set trunk_x $net [expr {$index * $trunk_pitch}]
    }
    set left [expr {[llength $left_ports] * $trunk_pitch + 0.6}]
    set right $left

    # Place devices along each row and collect their pins
    set heights {}
    set placements {}
    set reach [dict create]
    set nets $trunked
    foreach row $rows index [lsearch -all $rows *] {
        set x $left
        set height 0
        set items {}
        set flip [expr {[lsearch -exact $row flip] >= 0}]
        if {$flip} {
            set contacts_key [list $index below]
            set gates_key [list [expr {$index - 1}] above]
        } else {
            set contacts_key [list [expr {$index - 1}] above]
            set gates_key [list $index below]
        }
        foreach element $row {
            set kind [lindex $element 0]
            switch $kind {
                flip continue
                gap {
                    set x [expr {$x + [lindex $element 1]}]
                    continue
                }
                well {
                    lappend items [list well [lindex $element 1] $x]
                    continue
                }
                tap {
                    lassign $element kind type size net
                    set height [expr {max($height, $size + 0.24)}]
                    lappend items [list tap $type $size $x]
                    set stripes [list [list [expr {$x + 0.205}] 0.06 [expr {0.18 + $size}]]]
                    set pads {}
                    set gate ""
                    set terminals [list $net]
                    set width 0.41
                }
                mos {
                    lassign $element kind name generator parameters gate terminals
                    if {$flip} {
                        dict set parameters topc 0
                        dict set parameters botc 1
                    }
                    set geometry [generate $generator $parameters]
                    lassign [dict get $geometry bbox] x1 y1 x2 y2
                    set height [expr {max($height, $y2 - $y1)}]
                    set origin_x [expr {$x - $x1}]
                    lassign [mos_pins $geometry [expr {$flip ? "bottom" : "top"}]] stripes pads
                    set stripes [lmap stripe $stripes {
                        lassign $stripe sx sy1 sy2
                        list [expr {$sx + $origin_x}] [expr {$sy1 - $y1}] [expr {$sy2 - $y1}]
                    }]
                    set pads [lmap pad $pads {
                        lassign $pad px py pl pr
                        list [expr {$px + $origin_x}] [expr {$py - $y1}] [expr {$pl + $origin_x}] [expr {$pr + $origin_x}]
                    }]
                    if {[llength $stripes] != [llength $terminals]} {
                        error "$cell $name: [llength $stripes] contacts, [llength $terminals] nets"
                    }
                    lappend items [list mos [dict get $geometry cell] $origin_x [expr {-$y1}]]
                    set width [expr {$x2 - $x1}]
                }
                res {
                    lassign $element kind name generator parameters ends
                    dict set parameters nx [llength $ends]
                    dict set parameters guard 0
                    set geometry [generate $generator $parameters]
                    lassign [dict get $geometry bbox] x1 y1 x2 y2
                    set height [expr {max($height, $y2 - $y1)}]
                    set origin_x [expr {$x - $x1}]
                    lassign [res_pins $geometry] bottoms tops
                    if {[llength $bottoms] != [llength $ends] || [llength $tops] != [llength $ends]} {
                        error "$cell $name: [llength $tops] segments, [llength $ends] listed"
                    }
                    foreach bottom $bottoms top $tops pair $ends {
                        foreach pin [list $bottom $top] net $pair key [list $contacts_key $gates_key] {
                            lassign $pin px py
                            set px [expr {$px + $origin_x}]
                            set key [concat $key $net]
                            dict lappend reach $key $px
                            lappend items [list pin $key $px [expr {$py - $y1}]]
                            if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
                        }
                    }
                    lappend items [list mos [dict get $geometry cell] $origin_x [expr {-$y1}]]
                    set stripes {}
                    set pads {}
                    set gate ""
                    set terminals {}
                    set width [expr {$x2 - $x1}]
                }
            }
            foreach stripe $stripes net $terminals {
                if {$net eq "-"} continue
                lassign $stripe sx sy1 sy2
                set key [concat $contacts_key $net]
                dict lappend reach $key $sx
                lappend items [list pin $key $sx [expr {$flip ? $sy2 : $sy1}]]
            }
            if {[llength $pads]} {
                lassign [lindex $pads 0] px py pl
                set pr [lindex $pads end 3]
                set key [concat $gates_key $gate]
                dict lappend reach $key $px
                lappend items [list bar $pl $pr $py] [list pin $key $px $py]
            }
            foreach net [concat $gate $terminals] {
                if {$net ni {"" -} && [lsearch -exact $nets $net] < 0} {lappend nets $net}
            }
            set x [expr {$x + $width + $device_gap}]
        }
        set right [expr {max($right, $x - $device_gap)}]
        lappend heights $height
        lappend placements $items
    }

    # Right trunks beyond the last device
    foreach net $right_ports index [lsearch -all $right_ports *] {
        dict set trunk_x $net [expr {$right + 1.0 + $index * $trunk_pitch}]
    }
    set edge [expr {$right + 0.4 + [llength $right_ports] * $trunk_pitch}]
    set ring_x1 -1.4
    set ring_x2 [expr {$edge + 1.2}]

    # Route until no pin runs into a via or pin of another net, or lands
    # beside a via of its own. A net reached from both sides of a channel
    # shares one line there, unless such a clash forces its sides apart.
    set apart {}
    set ends_x [dict create]
    while 1 {
        set track_of [dict create]
        set tracks [dict create]
        dict for {key xs} $reach {
            lassign $key index side net
            set other [list $index [expr {$side eq "below" ? "above" : "below"}] $net]
            if {[dict exists $reach $other] && [lsearch -exact $apart [list $index $net]] < 0} {
                set track [list $index both $net]
            } else {
                set track $key
            }
            dict set track_of $key $track
            foreach x $xs {dict lappend tracks $track $x}
        }

        # Place risers near the middle of their pins, clear of each other
        set riser_x $trunk_x
        set placed {}
        foreach net $nets {
            if {[lsearch -exact $trunked $net] >= 0} continue
            set xs {}
            set channels {}
            dict for {track pins} $tracks {
                if {[lindex $track 2] ne $net} continue
                lappend xs {*}$pins
                lappend channels [lindex $track 0]
            }
            if {[llength $channels] < 2} continue
            set xs [lsort -real $xs]
            set middle [lindex $xs [expr {[llength $xs] / 2}]]
            set low [tcl::mathfunc::min {*}$channels]
            set high [tcl::mathfunc::max {*}$channels]
            for {set step 0} {$step < 400} {incr step} {
                set offset [expr {($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.1}]
                set x [expr {max($left + 0.2, min($right - 0.2, $middle + $offset))}]
                set clear 1
                foreach other $placed {
                    lassign $other ox olow ohigh
                    if {abs($x - $ox) < $riser_pitch && $low <= $ohigh && $high >= $olow} {set clear 0; break}
                }
                if {$clear} break
            }
            if {!$clear} {error "$cell: no room for the riser of $net"}
            dict set riser_x $net $x
            lappend placed [list $x $low $high]
        }

        # Span of every track, out to its riser or trunk
        set spans [dict create]
        dict for {track xs} $tracks {
            set net [lindex $track 2]
            if {[dict exists $riser_x $net]} {lappend xs [dict get $riser_x $net]}
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            if {$net eq "VSS"} {set x1 [expr {$ring_x1 - 0.2}]}
            dict set spans $track [list $x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
        }

        # Pack tracks that do not overlap onto shared lines, those reached
        # from the row below at the bottom and those from above at the top
        set line_of [dict create]
        set lines [dict create]
        for {set index -1} {$index < [llength $rows]} {incr index} {
            set count 0
            foreach role {below both above} {
                set ends {}
                set entries [lmap track [dict keys $spans] {
                    if {[lindex $track 0] != $index || [lindex $track 1] ne $role} continue
                    list $track {*}[dict get $spans $track]
                }]
                foreach entry [lsort -real -index 1 $entries] {
                    lassign $entry track x1 x2
                    set slot -1
                    foreach end $ends number [lsearch -all $ends *] {
                        if {$end + 0.6 < $x1} {set slot $number; break}
                    }
                    if {$slot < 0} {
                        set slot [llength $ends]
                        lappend ends $x2
                    } else {
                        lset ends $slot $x2
                    }
                    dict set line_of $track [expr {$count + $slot}]
                }
                incr count [llength $ends]
            }
            dict set lines $index $count
        }

        # Stack channels and rows bottom up
        set track_y [dict create]
        set row_y {}
        set channel_y [dict create]
        set y 0.0
        for {set index -1} {$index < [llength $rows]} {incr index} {
            set base [expr {$y + 0.55}]
            dict for {track line} $line_of {
                if {[lindex $track 0] == $index} {dict set track_y $track [expr {$base + $line * $track_pitch}]}
            }
            set floor $y
            set y [expr {$base + max(0, [dict get $lines $index] - 1) * $track_pitch + 0.55}]
            dict set channel_y $index [list $floor $y]
            if {$index + 1 < [llength $rows]} {
                lappend row_y $y
                set y [expr {$y + [lindex $heights [expr {$index + 1}]]}]
            }
        }
        set top $y

        # Find a pin that runs past a via or pin of another net
        set verticals {}
        dict for {key xs} $reach {
            lassign $key index side net
            lassign [dict get $channel_y $index] floor ceiling
            set ty [dict get $track_y [dict get $track_of $key]]
            foreach x $xs {
                if {$side eq "below"} {set span [list $floor $ty]} else {set span [list $ty $ceiling]}
                lappend verticals [list $index $net $x $ty {*}$span]
            }
        }
        set clash ""
        foreach first $verticals {
            lassign $first index net x ty y1 y2
            foreach second $verticals {
                lassign $second index2 net2 x2 ty2 z1 z2
                if {$index2 != $index || abs($x - $x2) >= 0.4} continue
                if {$net2 eq $net} {
                    set hit [expr {$ty2 == $ty && abs($x - $x2) > 0.1}]
                } else {
                    set hit [expr {($ty2 > $y1 - 0.35 && $ty2 < $y2 + 0.35) || ($z1 < $y2 + 0.5 && $z2 > $y1 - 0.5)}]
                }
                if {$hit} {
                    foreach candidate [list $net $net2] {
                        if {[dict exists $line_of [list $index both $candidate]]} {
                            set clash [list $index $candidate]
                            break
                        }
                    }
                    if {$clash ne ""} break
                }
            }
            if {$clash ne ""} break
        }
        if {$clash eq ""} break
        lappend apart $clash
    }
    set trunk_x $riser_x

    # Draw rows
    foreach items $placements bottom $row_y height $heights {
        set ceiling [expr {$bottom + $height}]
        foreach item $items {
            switch [lindex $item 0] {
                well {
                    lassign $item kind edge_kind wx
                    if {$edge_kind eq "begin"} {
                        set well_x $wx
                    } else {
                        paint_box nwell [expr {$well_x - 0.4}] [expr {$bottom - 0.4}] \
                            [expr {$wx - $device_gap + 0.4}] [expr {$ceiling + 0.4}]
                    }
                }
                tap {
                    lassign $item kind type size tx
                    tap_strip $type [expr {$tx + 0.12}] [expr {$bottom + 0.12}] [expr {$tx + 0.29}] [expr {$bottom + 0.12 + $size}]
                }
                mos {
                    lassign $item kind name origin_x origin_y
                    place $name $origin_x [expr {$bottom + $origin_y}]
                }
                bar {
                    lassign $item kind pl pr py
                    set py [expr {$bottom + $py}]
                    paint_box metal1 $pl [expr {$py - 0.115}] $pr [expr {$py + 0.115}]
                }
                pin {
                    lassign $item kind key px py
                    set py [expr {$bottom + $py}]
                    set ty [dict get $track_y [dict get $track_of $key]]
                    if {$ty < $py} {
                        paint_box metal1 [expr {$px - 0.115}] [expr {$ty - 0.16}] [expr {$px + 0.115}] $py
                    } else {
                        paint_box metal1 [expr {$px - 0.115}] $py [expr {$px + 0.115}] [expr {$ty + 0.16}]
                    }
                    via1 $px $ty
                }
            }
        }
    }

    # Guard ring of substrate taps, tied to VSS
    set ring_y1 -0.6
    set ring_y2 [expr {$top + 0.6}]
    tap_strip p $ring_x1 $ring_y1 [expr {$ring_x1 + 0.17}] $ring_y2
    tap_strip p $ring_x2 $ring_y1 [expr {$ring_x2 + 0.17}] $ring_y2
    tap_strip p $ring_x1 $ring_y1 [expr {$ring_x2 + 0.17}] [expr {$ring_y1 + 0.17}]
    tap_strip p $ring_x1 $ring_y2 [expr {$ring_x2 + 0.17}] [expr {$ring_y2 + 0.17}]

    # Tracks in metal2, joined to their riser or trunk
    set reached [dict create]
    dict for {track span} $spans {
        lassign $span x1 x2
        set ty [dict get $track_y $track]
        set net [lindex $track 2]
        paint_box metal2 $x1 [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}]
        if {$net eq "VSS"} {via1 [expr {$ring_x1 + 0.085}] $ty}
        if {[dict exists $trunk_x $net]} {
            via2 [dict get $trunk_x $net] $ty
            dict lappend reached $net $ty
        }
    }

    # Capacitor rows. The strap of the rightmost trunk lies nearest the
    # ring, so that no strap crosses the trunk of another net.
    foreach side {above below} {
        set units [lsearch -all -inline -index 0 $caps $side]
        if {![llength $units]} continue
        set order {}
        foreach unit $units {
            foreach net [lrange $unit 3 4] {
                set entry [list [dict get $trunk_x $net] $net]
                if {[lsearch -exact $order $entry] < 0} {lappend order $entry}
            }
        }
        set order [lsort -real -decreasing -index 0 $order]
        set sign [expr {$side eq "above" ? 1 : -1}]
        set base [expr {$side eq "above" ? $ring_y2 + 1.6 : $ring_y1 - 1.4}]
        set strap_y [dict create]
        foreach entry $order index [lsearch -all $order *] {
            dict set strap_y [lindex $entry 1] [expr {$base + $sign * $index * $strap_pitch}]
        }
        set edge [expr {$base + $sign * ([llength $order] - 1 + 1.5) * $strap_pitch}]
        set x $left
        set ends [dict create]
        foreach unit $units {
            lassign $unit side name size top bottom
            set geometry [generate sky130_fd_pr__cap_mim_m3_1 [list w $size l $size]]
            lassign [dict get $geometry bbox] x1 y1 x2 y2
            set origin_x [expr {$x - $x1}]
            set origin_y [expr {$side eq "above" ? $edge - $y1 : $edge - $y2}]
            place [dict get $geometry cell] $origin_x $origin_y
            lassign [lindex [dict get $geometry rects mimcapcontact] 0] cx1 cy1 cx2 cy2
            lassign [lindex [dict get $geometry rects via3] 0] vx1 vy1 vx2 vy2
            set inside [expr {$side eq "above" ? 0.6 : -0.6}]
            set near [expr {$side eq "above" ? $cy1 : $cy2}]
            set drops [list \
                [list $top [expr {$cx1 + 1.0}] [expr {$near + $inside}]] \
                [list $bottom [expr {($vx1 + $vx2) / 2.0}] [expr {($side eq "above" ? $vy1 : $vy2) + $inside}]]]
            foreach drop $drops {
                lassign $drop net dx dy
                set dx [expr {$dx + $origin_x}]
                set dy [expr {$dy + $origin_y}]
                set sy [dict get $strap_y $net]
                paint_box metal4 [expr {$dx - 0.3}] [expr {min($sy, $dy) - 0.22}] [expr {$dx + 0.3}] [expr {max($sy, $dy) + 0.22}]
                via3 $dx $sy
                dict lappend ends $net $dx
            }
            set x [expr {$x + $x2 - $x1 + 2.0}]
        }
        dict for {net xs} $ends {
            set sy [dict get $strap_y $net]
            set tx [dict get $trunk_x $net]
            paint_box metal3 [expr {$tx - 0.2}] [expr {$sy - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$sy + 0.3}]
            dict lappend reached $net $sy
        }
    }

    # Risers and trunks in metal3, with the ports labelled
    dict for {net ys} $reached {
        set tx [dict get $trunk_x $net]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        paint_box metal3 [expr {$tx - 0.2}] $y1 [expr {$tx + 0.2}] $y2
        if {[lsearch -exact $ports $net] >= 0} {
            set ly [expr {($y1 + $y2) / 2.0}]
            box values [grid [expr {$tx - 0.2}]]um [grid [expr {$ly - 0.2}]]um [grid [expr {$tx + 0.2}]]um [grid [expr {$ly + 0.2}]]um
            label $net c metal3
            port make
        }
    }
    foreach net $ports {
        if {![dict exists $reached $net]} {error "$cell: port $net is not wired"}
    }

    # Write the block
    save $cell
    gds write $cell.gds
    lassign [list [expr {$ring_x2 - $ring_x1 + 0.41}] [expr {$ring_y2 - $ring_y1 + 0.41}]] width height
    puts [format "layout: %s %.1f x %.1f um" $cell $width $height]
}

# NB units of W = 1, L = 1, one finger each, with a VSS source on both
# sides of every drain contact
proc units {name drains} {
    global nfet unit
    set nets VSS
    foreach drain $drains {
        lappend nets $drain VSS
    }
    set fingers [expr {2 * [llength $drains]}]
    return [list mos $name $nfet [concat [list w 1 l 1 nf $fingers] $unit] NB $nets]
}

# Comparators

set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set unit {guard 0 topc 1 botc 0}

# Cover a quarter of each source and drain of the pair and mirror with
# metal1, which cuts the coupling between their long stripes
set sparse {viasrc 25 viadrn 25}

proc comparator_rows {cell} {
    global nfet nfet_lvt pfet pfet_lvt unit sparse
    set window [expr {$cell eq "azul_comparator"}]

    # Tail block under the pair. The window tail folds into four rows with
    # the switched half (SPLIT) and the fixed half in common centroid.
    if {$window} {
        set pattern {
            {TAIL SPLIT TAIL SPLIT TAIL SPLIT}
            {SPLIT TAIL SPLIT TAIL SPLIT}
            {TAIL SPLIT TAIL SPLIT TAIL}
            {SPLIT TAIL SPLIT TAIL SPLIT TAIL}
        }
        set indent {3.0 4.3 4.3 3.0}
    } else {
        set pattern {
            {TAIL TAIL TAIL TAIL TAIL TAIL}
            {TAIL TAIL TAIL TAIL TAIL}
        }
        set indent {5.0 6.3}
    }
    set rows {}
    foreach drains $pattern shift $indent number [lsearch -all $pattern *] {
        lappend rows [list [list gap $shift] [units MT$number $drains]]
    }

    # HI switches beside the top tail row
    if {$window} {
        lset rows end end+1 [list mos M7A $nfet [concat w 2 l 0.15 nf 1 $unit] HI {SPLIT TAIL}]
        lset rows end end+1 [list mos M7B $nfet [concat w 2 l 0.15 nf 1 $unit] HI {TAIL SPLIT}]
    }

    # Input pair, common centroid with end dummies, with its gates below so
    # that its drains share one channel with the mirror's
    if {$window} {set pair {w 15 l 1}; set load {w 3.75 l 1.5}} else {set pair {w 15 l 2}; set load {w 7.5 l 2}}
    set dummy [concat $pair nf 1 $unit]
    set half [concat $pair nf 2 $unit $sparse]
    set side [list tap p [dict get $pair w] VSS]
    lappend rows [list flip $side \
        [list mos MD1 $nfet_lvt $dummy VSS {VSS VSS}] \
        [list mos M1A $nfet_lvt $half INP {TAIL DIODE TAIL}] \
        [list mos M2A $nfet_lvt $half INN {TAIL X TAIL}] $side \
        [list mos M2B $nfet_lvt $half INN {TAIL X TAIL}] \
        [list mos M1B $nfet_lvt $half INP {TAIL DIODE TAIL}] \
        [list mos MD2 $nfet_lvt $dummy VSS {VSS VSS}] $side]

    # Mirror, interdigitated
    set mirror [concat $load nf 2 $unit $sparse]
    lappend rows [list {well begin} {tap n 1.0 VIN} \
        [list mos M3A $pfet_lvt $mirror DIODE {VIN DIODE VIN}] \
        [list mos M4A $pfet_lvt $mirror DIODE {VIN X VIN}] \
        [list mos M4B $pfet_lvt $mirror DIODE {VIN X VIN}] \
        [list mos M3B $pfet_lvt $mirror DIODE {VIN DIODE VIN}] {tap n 1.0 VIN} \
        {well end}]

    # Second stage and output logic in two short rows that face one
    # channel. The lower row holds the second stage's pair and every NB
    # unit. The upper row holds each device whose gate is on Y, Z or ZB, so
    # those nets meet only that channel and the one above. M15 and M23 are
    # drawn as two single-finger devices to keep that row short, because
    # the generator puts the gate contacts of a two-finger L = 0.15 device
    # on opposite sides.
    if {$window} {set shift 0.0; set indent 5.5} else {set shift 9.0; set indent 7.0}
    set lower [list flip [list gap $shift] {tap p 1.0 VSS}]
    if {$window} {
        lappend lower \
            [list mos M14 $nfet [concat w 1 l 0.15 nf 1 $unit] HI {SPLIT2 T2}] \
            [units M13 {SPLIT2 SPLIT2}]
    }
    lappend lower \
        [units M12 {T2 T2}] \
        [list mos M9 $nfet_lvt [concat w 1 l 0.5 nf 1 $unit] X {T2 Y}] \
        [list mos M8 $nfet_lvt [concat w 1 l 0.5 nf 1 $unit] DIODE {T2 D2}] \
        [units M18 Z] {gap 3.0} \
        [list mos M20 $nfet [concat w 1 l 1 nf 1 $unit] NB {VSS HOLD}] \
        {tap p 1.0 VSS}
    lappend rows $lower

    # M16 has an n-well of its own, tied to its source X
    set half_clamp [concat w 2 l 0.15 nf 1 $unit]
    set half_buffer [concat w 0.84 l 0.15 nf 1 $unit]
    lappend rows [list [list gap $indent] {well begin} {tap n 1.0 X} \
        [list mos M16 $pfet_lvt [concat w 1 l 0.35 nf 1 $unit] Y {VSS X}] \
        {well end} {gap 0.5} {tap p 1.0 VSS} \
        [list mos M15A $nfet_lvt $half_clamp Y {X DIODE}] \
        [list mos M15B $nfet_lvt $half_clamp Y {DIODE X}] \
        {gap 0.3} {well begin} {tap n 1.0 VIN} \
        [list mos M10 $pfet_lvt [concat w 1 l 1 nf 1 $unit] D2 {VIN D2}] \
        [list mos M11 $pfet_lvt [concat w 1 l 1 nf 1 $unit] D2 {Y VIN}] \
        [list mos M17 $pfet_lvt [concat w 1 l 0.35 nf 1 $unit] Y {VIN Z}] \
        [list mos M21 $pfet $half_buffer Z {VIN ZB}] \
        {well end} {gap 0.5} \
        [list mos M22 $nfet [concat w 0.42 l 0.15 nf 1 $unit] Z {ZB VSS}] \
        [list mos M19 $nfet [concat w 0.42 l 0.15 nf 1 $unit] ZB {Z HOLD}] \
        [list mos M24 $nfet [concat w 0.84 l 0.15 nf 1 $unit] ZB {OUT VSS}] \
        {tap p 1.0 VSS} {gap 0.5} {well begin} \
        [list mos M23A $pfet $half_buffer ZB {VIN OUT}] \
        [list mos M23B $pfet $half_buffer ZB {OUT VIN}] {tap n 1.0 VIN} \
        {well end}]
    return $rows
}

# Bias and ladder

set res_0p35 sky130_fd_pr__res_high_po_0p35
set res_0p69 sky130_fd_pr__res_high_po_0p69
set res_1p41 sky130_fd_pr__res_high_po_1p41

# Series chain of resistor segments from one net to another, with the
# links between neighbours alternating between the top and bottom ends
proc chain {prefix count first last} {
    set nodes [list $first]
    for {set index 1} {$index < $count} {incr index} {lappend nodes ${prefix}_$index}
    lappend nodes $last
    set ends {}
    for {set index 0} {$index < $count} {incr index} {
        set low [lindex $nodes $index]
        set high [lindex $nodes [expr {$index + 1}]]
        lappend ends [expr {$index % 2 ? [list $high $low] : [list $low $high]}]
    }
    return $ends
}

# NB sink of five strings of five W = 1, L = 1 units in series, each string
# one device whose inner diffusions are left unwired. The bias and the
# ladder draw it alike, so that MN4 and the ladder's MN1 match.
proc sink_row {drain} {
    global nfet unit
    set string [concat w 1 l 1 nf 5 $unit]
    set dummy [concat w 1 l 1 nf 1 $unit]
    set row [list {tap p 1.0 VSS} [list mos MD1 $nfet $dummy VSS {VSS VSS}]]
    foreach index {0 1 2 3 4} {
        lappend row [list mos S$index $nfet $string NB [list $drain - - - - VSS]]
    }
    lappend row [list mos MD2 $nfet $dummy VSS {VSS VSS}] {tap p 1.0 VSS}
    return $row
}

proc bias_rows {} {
    global nfet pfet pfet_lvt unit res_0p35 res_0p69
    set rows {}

    # Keep KICK and SENSE short. KICK is lifted by CKICK alone and SENSE
    # is charged by half a microamp, so each femtofarad of wiring on them
    # delays the start of IT and READY. The kick devices sit at the left
    # ends of the rows, near the capacitors below the ring, and every
    # device on SENSE shares one row with MP5.

    # NB units: the diode MN3 and the MN4 array
    set row [list {tap p 1.0 VSS} \
        [list mos MN3 $nfet [concat w 1 l 1 nf 1 $unit] NB {NB VSS}]]
    lappend rows [concat $row [sink_row PB]]

    # Kick detector, start-up pull and follower, then the core pair in
    # common centroid, MN1 amid the four quarters of MN2
    set quarter [concat w 2 l 0.5 nf 2 $unit]
    set single [concat w 2 l 0.5 nf 1 $unit]
    lappend rows [list {tap p 1.0 VSS} \
        [list mos MN11 $nfet [concat w 2 l 0.5 nf 1 $unit] KICK {VSS PCORE}] \
        [list mos MN9 $nfet [concat w 4 l 0.5 nf 1 $unit] NCORE {KICK VSS}] \
        [list mos MN7 $nfet [concat w 2 l 1 nf 1 $unit] DRIVE {NCORE PVGS}] \
        {tap p 1.0 VSS} {gap 1.0} \
        [list mos MD3 $nfet $single VSS {VSS VSS}] \
        [list mos MN2A $nfet $quarter NCORE {DEGEN PCORE DEGEN}] \
        [list mos MN2B $nfet $quarter NCORE {DEGEN PCORE DEGEN}] \
        [list mos MN1 $nfet $single NCORE {VSS DRIVE}] \
        [list mos MN2C $nfet $quarter NCORE {DEGEN PCORE DEGEN}] \
        [list mos MN2D $nfet $quarter NCORE {DEGEN PCORE DEGEN}] \
        [list mos MD4 $nfet $single VSS {VSS VSS}] \
        {tap p 1.0 VSS}]

    # Enable switches and the READY inverters. MN16 is long because ENB
    # falls late on its wiring, and a short MN16 drains the CKICK edge.
    set switch [concat w 0.42 l 0.15 nf 1 $unit]
    lappend rows [list {tap p 1.0 VSS} \
        [list mos MN16 $nfet [concat w 0.42 l 1 nf 1 $unit] ENB {KICK VSS}] \
        [list mos MN15 $nfet $switch ENB {VSS DRIVE}] \
        [list mos MN13 $nfet $switch ENB {VSS NB}] \
        [list mos MN14 $nfet $switch ENB {NCORE VSS}] \
        [list mos MN12 $nfet $switch EN {VSS ENB}] \
        {tap p 1.0 VSS}]

    # PCORE mirror in common centroid, and the PVGS pair interdigitated
    set half [concat w 1 l 2 nf 2 $unit]
    set dummy [concat w 1 l 2 nf 1 $unit]
    lappend rows [list {well begin} {tap n 1.0 VIN} \
        [list mos MP19 $pfet_lvt [concat w 1 l 2 nf 1 $unit] PVGS {KICK VIN}] \
        {tap n 1.0 VIN} \
        [list mos MD5 $pfet $dummy VIN {VIN VIN}] \
        [list mos MP1A $pfet $half PCORE {VIN DRIVE VIN}] \
        [list mos MP2A $pfet $half PCORE {VIN PCORE VIN}] \
        [list mos MP3A $pfet $half PCORE {VIN NB VIN}] {tap n 1.0 VIN} \
        [list mos MP3B $pfet $half PCORE {VIN NB VIN}] \
        [list mos MP2B $pfet $half PCORE {VIN PCORE VIN}] \
        [list mos MP1B $pfet $half PCORE {VIN DRIVE VIN}] \
        [list mos MD6 $pfet $dummy VIN {VIN VIN}] \
        {tap n 1.0 VIN} {gap 1.0} \
        [list mos MD7 $pfet_lvt $dummy VIN {VIN VIN}] \
        [list mos MP7A $pfet_lvt $half PVGS {VIN PVGS VIN}] \
        [list mos MP8A $pfet_lvt $half PVGS {VIN NB VIN}] {tap n 1.0 VIN} \
        [list mos MP8B $pfet_lvt $half PVGS {VIN NB VIN}] \
        [list mos MP7B $pfet_lvt $half PVGS {VIN PVGS VIN}] \
        [list mos MD8 $pfet_lvt $dummy VIN {VIN VIN}] \
        {tap n 1.0 VIN} {well end}]

    # Start-up pull-up, the PB pair between dummies, the enable switches
    # and the READY sense. Taps split the long arrays, which would
    # otherwise hold p-diffusion farther than 15 um from an n-tap.
    set long [concat w 1 l 8 nf 1 $unit]
    lappend rows [list {well begin} {tap n 1.0 VIN} \
        [list mos MP9 $pfet [concat w 0.42 l 10 nf 1 $unit] DRIVE {KICK PULL}] \
        [list mos MP15 $pfet $switch ENB {PULL VIN}] \
        [list mos MP14 $pfet $switch EN {VIN PB}] {tap n 1.0 VIN} \
        [list mos MD9 $pfet_lvt $long VIN {VIN VIN}] \
        [list mos MP4 $pfet_lvt $long PB {VIN PB}] {tap n 1.0 VIN} \
        [list mos MP5 $pfet_lvt $long PB {VIN SENSE}] \
        [list mos MD10 $pfet_lvt $long VIN {VIN VIN}] \
        {tap n 1.0 VIN} \
        [list mos MP6 $pfet [concat w 0.42 l 1 nf 1 $unit] SENSE {READYB VIN}] \
        [list mos MP10 $pfet [concat w 0.84 l 0.15 nf 1 $unit] READYB {VIN READY}] \
        {tap n 1.0 VIN} {well end} {gap 0.5} {tap p 1.0 VSS} \
        [list mos MN6 $nfet [concat w 0.42 l 1 nf 1 $unit] SENSE {READYB VSS}] \
        [list mos MN10 $nfet [concat w 0.42 l 0.15 nf 1 $unit] READYB {VSS READY}] \
        [list mos MN5 $nfet [concat w 1 l 1 nf 2 $unit] NB {SENSE - VSS}] \
        [list mos MN17 $nfet $switch ENB {SENSE VSS}] \
        {tap p 1.0 VSS} {gap 0.5} {well begin} {tap n 1.0 VIN} \
        [list mos MP11 $pfet [concat w 0.84 l 0.15 nf 1 $unit] EN {VIN ENB}] \
        [list mos MP12 $pfet $switch EN {PCORE VIN}] \
        [list mos MP13 $pfet $switch EN {VIN PVGS}] \
        {tap n 1.0 VIN} {well end}]

    # R1 and R2 as series segments, a dummy at each end of each
    set r1 [concat {{VSS VSS}} [chain R1 8 DEGEN VSS] {{VSS VSS}}]
    set r2 [concat {{VSS VSS}} [chain R2 16 NCORE VSS] {{VSS VSS}}]
    lappend rows [list \
        [list res R1 $res_0p69 {l 47.26} $r1] {gap 2.0} \
        [list res R2 $res_0p35 {l 55.34} $r2]]
    return $rows
}

proc ladder_rows {} {
    global pfet_lvt unit res_1p41
    set rows {}

    # Sink and source, drawn as in the bias
    lappend rows [sink_row UP]
    set long [concat w 1 l 8 nf 1 $unit]
    lappend rows [list {well begin} {tap n 1.0 VIN} \
        [list mos MD3 $pfet_lvt $long VIN {VIN VIN}] \
        [list mos MP1 $pfet_lvt $long PB {VIN DR}] \
        [list mos MD4 $pfet_lvt $long VIN {VIN VIN}] \
        {tap n 1.0 VIN} {well end}]

    # String in common centroid, the midpoints of each resistor on top
    lappend rows [list [list res STRING $res_1p41 {l 15.84} {
        {VSS VSS} {DR R1_M} {STEP R2_M} {LO R3_M} {MID R4_M}
        {UP R4_M} {MID R3_M} {LO R2_M} {STEP R1_M} {VSS VSS}}]]

    # Divider, RTOP and RBOT interleaved
    set top [chain RTOP 12 VOUT MID]
    set bottom [chain RBOT 12 MID VSS]
    set ends {{VSS VSS}}
    foreach upper $top lower $bottom {lappend ends $upper $lower}
    lappend ends {VSS VSS}
    lappend rows [list [list res DIVIDER $res_1p41 {l 50.69} $ends]]
    return $rows
}

proc ladder_caps {} {
    set caps {}
    foreach index {0 1 2} {lappend caps [list above CTOP_$index 28.79 VOUT MID]}
    lappend caps {above CUP 22.4 UP MID} {above CLO 22.4 LO MID}
    foreach index {0 1 2} {lappend caps [list below CBOT_$index 27.29 MID VSS]}
    foreach index {0 1} {lappend caps [list below CDR_$index 27.31 DR MID]}
    return $caps
}

# Draw the blocks, failing the run on any error since Magic alone would exit 0
if {[catch {
    draw_block azul_comparator {VIN VSS INP INN NB HI OUT} {OUT} [comparator_rows azul_comparator]
    draw_block azul_comparator_droop {VIN VSS INP INN NB OUT} {OUT} [comparator_rows azul_comparator_droop]
    draw_block azul_bias {VIN VSS EN NB PB READY} {READY} [bias_rows] {DRIVE KICK} \
        {{below CKICK 6 EN KICK} {below CDRIVE 17 DRIVE VSS}}
    draw_block azul_ladder {VIN VSS VOUT NB PB UP LO DR} {} [ladder_rows] {MID} [ladder_caps]
} message]} {
    puts stderr "layout: error: $message"
    exit 1
}
exit 0
