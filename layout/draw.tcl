# drawing helpers shared by the layout scripts: rows of kit devices with their m2 tracks, mirrored m3 trunks,
# mim columns and the outer guard ring


proc units {um} { return [expr {int(round($um / 0.005))}] }

proc box_um {x1 y1 x2 y2} {
    box values [units [expr {min($x1, $x2)}]] [units [expr {min($y1, $y2)}]] \
        [units [expr {max($x1, $x2)}]] [units [expr {max($y1, $y2)}]]
}

proc paint_um {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc via_at {kind x y} {
    # the centre is snapped first, so an off-grid centre can't round the cut below its minimum
    set half [units [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]]
    set cx [units $x]
    set cy [units $y]
    box values [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    sky130::${kind}_draw
}

proc layer_bbox {cell layer} {
    load $cell -silent
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layer
    set found [select bbox]
    select clear
    return [lmap value $found {expr {$value * 0.005}}]
}

proc cell_name {args} {
    return [string map {. p} [join $args _]]
}

# device cells from the kit's generators

array set made {}

proc mos_cell {type w l nf} {
    global made layout_cell
    set name [cell_name $layout_cell $type w$w l$l nf$nf]
    if {![info exists made($name)]} {
        cellname create $name
        load $name -silent
        set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
            [dict create w $w l $l nf $nf guard 0 topc 1 botc 0]]
        sky130::sky130_fd_pr__${type}_draw $parameters
        set diffusion [layer_bbox $name [expr {[string match p* $type] ? "pdiff" : "ndiff"}]]
        set metal [layer_bbox $name metal1]
        set made($name) [list [lindex $diffusion 1] [expr {[lindex $metal 3] - 0.115}]]
    }
    return $name
}

proc res_cell {w l} {
    global made layout_cell
    set kind [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} $w]
    set name [cell_name $layout_cell res w$w l$l]
    if {![info exists made($name)]} {
        cellname create $name
        load $name -silent
        set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_${kind}_defaults] \
            [dict create w $w l $l guard 0]]
        sky130::sky130_fd_pr__res_high_po_${kind}_draw $parameters
        set made($name) [layer_bbox $name metal1]
    }
    return $name
}

proc mim_cell {w l} {
    global made layout_cell
    set name [cell_name $layout_cell mim w$w l$l]
    if {![info exists made($name)]} {
        cellname create $name
        load $name -silent
        set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $w l $l]]
        sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
        set made($name) [list [layer_bbox $name mimcc] [layer_bbox $name via3] [layer_bbox $name metal3]]
    }
    return $name
}

proc place {cell x y {orientation 0}} {
    global layout_cell
    load $layout_cell -silent
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [units $x] [units $y]
}

# routing records, drawn once the trunks are placed
set tracks {}
set jumpers {}

proc net_rank {net} {
    global net_pairs net_singles
    set order [concat {*}$net_pairs $net_singles]
    set rank [lsearch $order $net]
    return [expr {$rank < 0 ? [llength $order] : $rank}]
}

proc ranked {nets} {
    return [lsort -command {apply {{a b} {expr {[net_rank $a] - [net_rank $b]}}}} [lsort -unique $nets]]
}

# the nets of a band in track order, each differential pair between two vss shields
proc slots {nets} {
    global net_pairs
    set order {}
    foreach net [ranked $nets] {
        if {[lsearch $order $net] >= 0} continue
        set pair [lsearch -inline $net_pairs [list $net *]]
        if {$pair ne {} && [lsearch $nets [lindex $pair 1]] >= 0} {
            if {[lindex $order end] ne "vss"} { lappend order vss }
            lappend order {*}$pair vss
        } else {
            lappend order $net
        }
    }
    return $order
}

# pins are {x y net}; each gets an m1 stub to its net's m2 track in the band above or below
proc band {pins edge direction} {
    global tracks track_pitch track_width net_pairs layout_cell
    set order [slots [lmap pin $pins {lindex $pin 2}]]
    set xs [lmap pin $pins {lindex $pin 0}]
    set reach [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    foreach net $order index [lsearch -all $order *] {
        set y [expr {$edge + $direction * (0.7 + $index * $track_pitch)}]
        # both nets of a pair get stubs of the same length, the nearer one running on past its via
        set depth $index
        foreach pair $net_pairs {
            set side [lsearch -exact $pair $net]
            if {$side < 0} continue
            set mate [lsearch -exact $order [lindex $pair [expr {1 - $side}]]]
            if {$mate >= 0} { set depth [expr {max($depth, $mate)}] }
        }
        set stub_end [expr {$edge + $direction * (0.7 + $depth * $track_pitch)}]
        set ends $reach
        if {[lsearch $order $net] == $index} {
            set ends {}
            foreach pin $pins {
                lassign $pin x pin_y pin_net
                if {$pin_net ne $net} continue
                load $layout_cell -silent
                paint_um metal1 [expr {$x - 0.115}] $pin_y [expr {$x + 0.115}] $stub_end
                via_at via1 $x $y
                lappend ends $x
            }
            # vias of one net closer than the m1 spacing allows are joined, as the stripes of a short device are
            set previous {}
            foreach x [lsort -real $ends] {
                if {$previous ne {} && $x - $previous < 0.7} {
                    paint_um metal1 $previous [expr {$y - 0.13}] $x [expr {$y + 0.13}]
                }
                set previous $x
            }
            if {$ends eq {}} { set ends $reach }
        }
        lappend tracks [list $net $y [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
    }
    set count [llength $order]
    return [expr {$count == 0 ? $edge : $edge + $direction * (0.7 + ($count - 1) * $track_pitch + $track_width / 2)}]
}

proc band_depth {nets} {
    global track_pitch track_width
    set count [llength [slots [lsort -unique $nets]]]
    return [expr {$count == 0 ? 0.0 : 0.7 + ($count - 1) * $track_pitch + $track_width / 2}]
}

# the kit's ring paints its substrate type over the whole inside, so wells are kept to be painted again
set wells {}
set row_reach 0.0
# a row can carry a substrate or well tap stripe under its devices, for rows whose bands put the
# guard ring beyond the latch-up distance
if {![info exists row_taps]} { set row_taps 0 }
# trunks on one side a net rather than mirrored pairs, for long cells whose nets would carry twice the wire
if {![info exists sided]} { set sided 0 }

proc ring {x1 y1 x2 y2 net well} {
    global tracks wells layout_cell
    load $layout_cell -silent
    if {$well eq "nwell"} {
        set parameters [dict create plus_diff_type nsd plus_contact_type nsc sub_type nwell]
        set area [list [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]]
        paint_um nwell {*}$area
        lappend wells $area
    } else {
        set parameters [dict create plus_diff_type psd plus_contact_type psc sub_type psub]
    }
    set parameters [dict merge $sky130::ruleset $parameters [dict create viagt 100 viagb 100]]
    box_um [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $parameters
    foreach y [list $y1 $y2] {
        set xs {}
        for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 0.5} {set x [expr {$x + 4.0}]} {
            via_at via1 $x $y
            lappend xs $x
        }
        lappend tracks [list $net $y [lindex $xs 0] [lindex $xs end]]
    }
}

# a row of transistor units, each {type w_finger l nf drain gate source}, centred on x = 0; returns its top
proc mos_row {y_start items} {
    global made unit_gap ring_margin layout_cell row_reach row_taps
    set well psub
    set nets {}
    foreach item $items {
        lassign $item type w l nf drain gate source
        if {[string match p* $type]} { set well nwell }
        lappend nets $drain $source
    }
    set pad [expr {$well eq "nwell" ? 0.9 : 0.3}]
    set ring_bottom [expr {$y_start + $pad}]
    set tap_gap [expr {$row_taps ? 1.6 : 0.0}]
    set y_base [expr {$ring_bottom + $ring_margin + [band_depth $nets] + $tap_gap}]

    set widths [lmap item $items {
        lassign $item type w l nf
        expr {$nf * ($l + 0.29) + 0.29}
    }]
    set total [expr {[tcl::mathop::+ {*}$widths] + $unit_gap * ([llength $items] - 1)}]
    set x [expr {-$total / 2}]
    set down {}
    set up {}
    set top $y_base
    foreach item $items width $widths {
        lassign $item type w l nf drain gate source
        set pitch [expr {$l + 0.29}]
        set center [expr {$x + $width / 2}]
        set cell [mos_cell $type $w $l $nf]
        lassign $made($cell) diffusion_bottom gate_center
        place $cell $center [expr {$y_base - $diffusion_bottom}]
        # units right of the axis are drawn mirrored, source and drain stripes exchanged
        for {set k 0} {$k <= $nf} {incr k} {
            set stripe [expr {$center > 0.001 ? $nf - $k : $k}]
            lappend down [list [expr {$center + ($k - $nf / 2.0) * $pitch}] $y_base [expr {$stripe % 2 ? $source : $drain}]]
        }
        set gate_y [expr {$y_base + $gate_center - $diffusion_bottom}]
        set reach [expr {($nf - 1) / 2.0 * $pitch + $l / 2 - 0.02}]
        load $layout_cell -silent
        paint_um metal1 [expr {$center - $reach}] [expr {$gate_y - 0.115}] [expr {$center + $reach}] [expr {$gate_y + 0.115}]
        lappend up [list $center $gate_y $gate]
        set top [expr {max($top, $gate_y + 0.3)}]
        set x [expr {$x + $width + $unit_gap}]
    }
    band $down [expr {$y_base - $tap_gap}] -1
    set top [band $up $top 1]
    set half [expr {$total / 2 + $ring_margin}]
    set row_reach [expr {max($row_reach, $half)}]
    if {$row_taps} {
        set kinds [expr {$well eq "nwell" ? {nsd nsc} : {psd psc}}]
        load $layout_cell -silent
        paint_um [lindex $kinds 0] -$half [expr {$y_base - 1.35}] $half [expr {$y_base - 0.65}]
        paint_um [lindex $kinds 1] [expr {-$half + 0.5}] [expr {$y_base - 1.09}] [expr {$half - 0.5}] [expr {$y_base - 0.91}]
        paint_um locali -$half [expr {$y_base - 1.17}] $half [expr {$y_base - 0.83}]
    }
    set net [expr {$well eq "nwell" ? "vdd" : "vss"}]
    set ring_top [expr {$top + $ring_margin}]
    ring -$half $ring_bottom $half $ring_top $net $well
    return [expr {$ring_top + $pad}]
}

# a row of resistors, each {w l top_net bottom_net}, top contacts aligned; returns its top
proc res_row {y_start items} {
    global made ring_margin layout_cell row_reach
    set cells [lmap item $items { res_cell {*}[lrange $item 0 1] }]
    set widths [lmap cell $cells { lassign $made($cell) x1 y1 x2 y2; expr {$x2 - $x1} }]
    set total [expr {[tcl::mathop::+ {*}$widths] + 1.4 * ([llength $items] - 1)}]
    set tallest [tcl::mathfunc::max {*}[lmap cell $cells { lassign $made($cell) x1 y1 x2 y2; expr {$y2 - $y1} }]]
    set ring_bottom [expr {$y_start + 0.3}]
    set lowest [expr {$ring_bottom + $ring_margin + 0.5 + [band_depth [lmap item $items { lindex $item 3 }]]}]
    set top_pad [expr {$lowest + $tallest}]
    set x [expr {-$total / 2}]
    set down {}
    set up {}
    foreach item $items cell $cells width $widths {
        lassign $item w l top_net bottom_net
        lassign $made($cell) x1 y1 x2 y2
        set center [expr {$x + $width / 2}]
        set y [expr {$top_pad - $y2}]
        place $cell $center $y
        lappend up [list $center $top_pad $top_net]
        lappend down [list $center [expr {$y + $y1}] $bottom_net]
        set x [expr {$x + $width + 1.4}]
    }
    band $down $lowest -1
    set top [band $up $top_pad 1]
    set half [expr {$total / 2 + $ring_margin + 0.5}]
    set row_reach [expr {max($row_reach, $half)}]
    set ring_top [expr {$top + $ring_margin + 0.5}]
    ring -$half $ring_bottom $half $ring_top vss psub
    return [expr {$ring_top + 0.3}]
}

# common-centroid order of two devices with count units each; the right half is the left half
# mirrored with the devices exchanged, so a differential pair sees the same parasitics on both sides
proc centroid {a b count {middle {}}} {
    set left {}
    for {set k 0} {$k < $count} {incr k} {
        lappend left [expr {$k % 4 == 0 || $k % 4 == 3 ? $a : $b}]
    }
    set right [lmap item [lreverse $left] { expr {$item eq $a ? $b : $a} }]
    return [concat $left $middle $right]
}

proc repeat {item count} {
    return [lrepeat $count $item]
}

proc unit {type size unit_nf drain gate source} {
    lassign $size w nf l
    if {$nf % $unit_nf} { error "$nf fingers do not split into units of $unit_nf" }
    return [list $type [expr {$w / double($nf)}] $l $unit_nf $drain $gate $source]
}

proc unit_count {size unit_nf} {
    return [expr {[lindex $size 1] / $unit_nf}]
}

# ends of a row get a shorted dummy like their neighbour
proc with_dummies {items} {
    set first [lindex $items 0]
    set last [lindex $items end]
    set rail [expr {[string match p* [lindex $first 0]] ? "vdd" : "vss"}]
    set left [list {*}[lrange $first 0 2] 1 $rail $rail $rail]
    set right [list {*}[lrange $last 0 2] 1 $rail $rail $rail]
    return [list $left {*}$items $right]
}

proc fits {x1 x2 y1 y2 args} {
    global placed trunk_space
    set taken [expr {[llength $args] ? [lindex $args 0] : $placed}]
    foreach trunk $taken {
        lassign $trunk a1 a2 b1 b2
        if {$x1 < $a2 + $trunk_space && $x2 > $a1 - $trunk_space && $y1 < $b2 + 1.0 && $y2 > $b1 - 1.0} {
            return 0
        }
    }
    return 1
}

proc pack {width y1 y2} {
    global placed trunk_space
    set candidates [list 0.5]
    foreach trunk $placed { lappend candidates [expr {[lindex $trunk 1] + $trunk_space}] }
    foreach x1 [lsort -real $candidates] {
        if {[fits $x1 [expr {$x1 + $width}] $y1 $y2]} { return $x1 }
    }
}

# the first distance from the axis where a trunk group fits on every side that it takes
proc pack_sides {sides width y1 y2} {
    global taken_sides trunk_space
    set candidates [list 0.5]
    foreach side $sides {
        foreach trunk [dict get $taken_sides $side] { lappend candidates [expr {[lindex $trunk 1] + $trunk_space}] }
    }
    foreach x1 [lsort -real $candidates] {
        set free 1
        foreach side $sides {
            if {![fits $x1 [expr {$x1 + $width}] $y1 $y2 [dict get $taken_sides $side]]} { set free 0 }
        }
        if {$free} {
            foreach side $sides { dict lappend taken_sides $side [list $x1 [expr {$x1 + $width}] $y1 $y2] }
            return $x1
        }
    }
}

# one side a net: the p net of a pair left, the n net right, another net on the side of its pins, the
# supplies and any net that capacitors on both sides reach on both; trunk_at gets {x width y1 y2} with x signed
proc sided_trunks {} {
    global tracks jumpers net_pairs net_singles supply_trunk signal_trunk trunk_space taken_sides
    set taken_sides [dict create -1 {} 1 {}]
    set sides [dict create]
    set centres [dict create]
    foreach track $tracks {
        lassign $track net y x1 x2
        dict lappend centres $net [expr {($x1 + $x2) / 2.0}]
    }
    foreach pair $net_pairs {
        dict set sides [lindex $pair 0] -1
        dict set sides [lindex $pair 1] 1
    }
    foreach net {vdd vss} { dict set sides $net {-1 1} }
    dict for {net xs} $centres {
        if {[dict exists $sides $net]} continue
        dict set sides $net [expr {[tcl::mathop::+ {*}$xs] > 0 ? 1 : -1}]
    }
    foreach jumper $jumpers {
        lassign $jumper p n
        dict lappend sides $p -1
        dict lappend sides $n 1
    }
    set spans [dict create]
    foreach track $tracks {
        lassign $track net y
        dict lappend spans $net $y
    }
    foreach jumper $jumpers {
        lassign $jumper p n y
        dict lappend spans $p $y
        dict lappend spans $n $y
    }

    set trunk_at [dict create]
    set shields {}
    foreach group [concat $net_pairs [lmap net $net_singles { list $net }]] {
        set ys {}
        foreach net $group { if {[dict exists $spans $net]} { lappend ys {*}[dict get $spans $net] } }
        if {$ys eq {}} continue
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
        set width [expr {[lsearch {vdd vss} [lindex $group 0]] >= 0 ? $supply_trunk : $signal_trunk}]
        if {[llength $group] == 2} {
            # each net of a pair between two vss shields, the pair mirrored about the axis
            set whole [expr {3 * $width + 2 * $trunk_space}]
            set x1 [pack_sides {-1 1} $whole $y1 $y2]
            foreach net $group side {-1 1} {
                foreach lane {0 1 2} {
                    set x [expr {$side * ($x1 + $width / 2 + $lane * ($width + $trunk_space))}]
                    if {$lane == 1} {
                        dict lappend trunk_at $net [list $x $width $y1 $y2]
                    } else {
                        lappend shields [list $x $width $y1 $y2]
                    }
                }
            }
        } else {
            set net [lindex $group 0]
            foreach side [lsort -unique [dict get $sides $net]] {
                set x1 [pack_sides [list $side] $width $y1 $y2]
                dict lappend trunk_at $net [list [expr {$side * ($x1 + $width / 2)}] $width $y1 $y2]
            }
        }
    }
    # a shield that no vss track crosses would float, so the pair runs without it there
    set crossed {}
    foreach shield $shields {
        lassign $shield x width y1 y2
        foreach track $tracks {
            lassign $track net y
            if {$net eq "vss" && $y > $y1 + 0.2 && $y < $y2 - 0.2} {
                lappend crossed $shield
                break
            }
        }
    }
    return [list $trunk_at $crossed]
}

# two mirror-image m3 columns a net, packed outward from the axis
proc mirrored_trunks {} {
    global jumpers tracks net_pairs net_singles supply_trunk signal_trunk trunk_space placed
    set spans {}
    foreach track $tracks {
        lassign $track net y
        dict lappend spans $net $y
    }
    foreach jumper $jumpers {
        lassign $jumper p n y
        dict lappend spans $p $y
        dict lappend spans $n $y
    }

    set placed {}

    # each differential pair runs between two vss shields
    set trunk_x {}
    set shields {}
    set groups [concat $net_pairs [lmap net $net_singles { list $net }]]
    foreach group $groups {
        set ys {}
        foreach net $group { if {[dict exists $spans $net]} { lappend ys {*}[dict get $spans $net] } }
        if {$ys eq {}} continue
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
        set width [expr {[lsearch {vdd vss} [lindex $group 0]] >= 0 ? $supply_trunk : $signal_trunk}]
        set pair [expr {[llength $group] == 2}]
        set lanes [expr {$pair ? [list vss {*}$group vss] : $group}]
        set whole [expr {[llength $lanes] * $width + ([llength $lanes] - 1) * $trunk_space}]
        set x1 [pack $whole $y1 $y2]
        lappend placed [list $x1 [expr {$x1 + $whole}] $y1 $y2]
        foreach net $lanes index [lsearch -all $lanes *] {
            set trunk [list [expr {$x1 + $width / 2}] $width $y1 $y2]
            if {$pair && ($index == 0 || $index == 3)} {
                lappend shields $trunk
            } else {
                dict set trunk_x $net $trunk
            }
            set x1 [expr {$x1 + $width + $trunk_space}]
        }
    }
    foreach net [dict keys $spans] {
        if {![dict exists $trunk_x $net]} { error "net $net has no trunk order" }
    }

    # a net that no row track joins across keeps only the trunks that its capacitors reach, so no trunk floats
    set tracked [lsort -unique [lmap track $tracks { lindex $track 0 }]]
    set sides [dict create]
    foreach net [dict keys $trunk_x] {
        dict set sides $net [expr {$net in $tracked ? {-1 1} : {}}]
    }
    foreach jumper $jumpers {
        lassign $jumper p n
        if {$p ni $tracked} { dict lappend sides $p -1 }
        if {$n ni $tracked} { dict lappend sides $n 1 }
    }
    set trunk_at [dict create]
    foreach net [dict keys $trunk_x] {
        lassign [dict get $trunk_x $net] x width y1 y2
        foreach side [lsort -unique [dict get $sides $net]] {
            dict lappend trunk_at $net [list [expr {$side * $x}] $width $y1 $y2]
        }
    }
    set both {}
    foreach trunk $shields {
        lassign $trunk x width y1 y2
        lappend both [list [expr {-$x}] $width $y1 $y2] [list $x $width $y1 $y2]
    }
    return [list $trunk_at $both]
}

# trunks, capacitor columns, the outer guard ring and the port labels; columns are {cell p_top p_bottom
# n_top n_bottom} from the top down, cap_places their centres
proc finish {columns cap_places bottom top ports} {
    global made jumpers tracks net_pairs net_singles supply_trunk signal_trunk trunk_space track_width
    global placed wells row_reach layout_cell sided
    # m4 jumpers of the left column; the right column is its mirror image
    foreach column $columns center $cap_places {
        lassign $column cell p_top p_bottom n_top n_bottom
        lassign $made($cell) plate strap metal3
        lappend jumpers [list $p_top $n_top [expr {$center + [lindex $metal3 3] + 1.0}] $cell $center top]
        lappend jumpers [list $p_bottom $n_bottom $center $cell $center bottom]
    }

    if {$sided} {
        lassign [sided_trunks] trunk_at shields
    } else {
        lassign [mirrored_trunks] trunk_at shields
    }

    load $layout_cell -silent
    foreach trunk [concat {*}[dict values $trunk_at] $shields] {
        lassign $trunk x width y1 y2
        paint_um metal3 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
    }

    # tracks reach every trunk of their net, and vss tracks the shields that they cross
    foreach track $tracks {
        lassign $track net y x1 x2
        set xs [lmap trunk [dict get $trunk_at $net] { lindex $trunk 0 }]
        set stops $xs
        if {$net eq "vss"} {
            foreach shield $shields {
                lassign $shield x width y1 y2
                if {$y > $y1 + 0.2 && $y < $y2 - 0.2} { lappend stops $x }
            }
        }
        set reach [expr {$sided ? $stops : $xs}]
        paint_um metal2 [expr {min($x1, [tcl::mathfunc::min {*}$reach] - 0.2)}] [expr {$y - $track_width / 2}] \
            [expr {max($x2, [tcl::mathfunc::max {*}$reach] + 0.2)}] [expr {$y + $track_width / 2}]
        foreach x $stops { via_at via2 $x $y }
    }

    # capacitors and their jumpers
    set reach [tcl::mathfunc::max 20.0 [expr {$row_reach + 2.0}] \
        {*}[lmap trunk [concat {*}[dict values $trunk_at]] { expr {abs([lindex $trunk 0]) + [lindex $trunk 1]} }]]
    set cap_x {}
    foreach column $columns center $cap_places {
        lassign $column cell
        lassign $made($cell) plate strap metal3
        set x [expr {-$reach - 2.0 - [lindex $metal3 2]}]
        place $cell $x $center
        place $cell [expr {-$x}] $center h
        dict set cap_x $cell $x
    }
    load $layout_cell -silent
    foreach jumper $jumpers {
        lassign $jumper p n y cell center end
        lassign $made($cell) plate strap metal3
        set x [dict get $cap_x $cell]
        foreach side {-1 1} net [list $p $n] {
            foreach entry [dict get $trunk_at $net] {
                if {[lindex $entry 0] * $side > 0} { set trunk [lindex $entry 0] }
            }
            if {$end eq "top"} {
                set start [expr {$x + ([lindex $plate 0] + [lindex $plate 2]) / 2}]
                set plate_top [expr {$center + [lindex $plate 3]}]
                paint_um metal4 [expr {$side * -($start - 0.3)}] [expr {$plate_top - 0.5}] [expr {$side * -($start + 0.3)}] [expr {$y + 0.3}]
            } else {
                set start [expr {$x + [lindex $strap 0]}]
            }
            paint_um metal4 [expr {$side * -$start}] [expr {$y - 0.3}] [expr {$trunk - $side * 0.2}] [expr {$y + 0.3}]
            via_at via3 $trunk $y
        }
    }

    # outer guard ring
    set outer $reach
    foreach column $columns {
        lassign $column cell
        set outer [expr {max($outer, -[dict get $cap_x $cell] - [lindex [lindex $made($cell) 2] 0] + 2.0)}]
    }
    set tracks {}
    ring -$outer [expr {$bottom - 2.0}] $outer [expr {$top + 2.0}] vss psub
    foreach area $wells {
        paint_um nwell {*}$area
    }
    foreach track $tracks {
        lassign $track net y x1 x2
        paint_um metal2 $x1 [expr {$y - $track_width / 2}] $x2 [expr {$y + $track_width / 2}]
        foreach trunk [dict get $trunk_at vss] {
            set x [lindex $trunk 0]
            paint_um metal3 [expr {$x - 0.8}] [expr {min($y, $bottom)}] [expr {$x + 0.8}] [expr {max($y, $top)}]
            via_at via2 $x $y
        }
    }

    # port labels on the left trunks, or on the right one where only that is drawn
    foreach port $ports {
        lassign [lindex [lsort -real -index 0 [dict get $trunk_at $port]] 0] x width y1 y2
        box_um [expr {$x - 0.15}] [expr {$y2 - 0.45}] [expr {$x + 0.15}] [expr {$y2 - 0.15}]
        label $port center metal3
        port make
    }
}
