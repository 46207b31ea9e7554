# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

# routing pitches (um)
set track_pitch 0.8
set track_width 0.4
set trunk_space 1.0
set signal_trunk 0.3
set supply_trunk 1.6
set unit_gap 0.6
set row_gap 1.6
set ring_margin 0.9

# mim sizes (um)
set node_cap 12.6

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set ports {pre_p pre_n inj_en nb_trim trim4 trim3 trim2 trim1 trim0 nb_d2s_ring nb_d2s_copy fb ring_clk ref copy_aux
    vdd vss}

set layout_cell core
set row_taps 1
set sided 1
source [file join [file dirname [info script]] draw.tcl]

# devices, {type finger_width l fingers drain gate source}; w is the schematic's total width
proc n {w l nf d g s} { list nfet_01v8 [expr {$w / double($nf)}] $l $nf $d $g $s }
proc nl {w l nf d g s} { list nfet_01v8_lvt [expr {$w / double($nf)}] $l $nf $d $g $s }
proc p {w l nf d g s} { list pfet_01v8 [expr {$w / double($nf)}] $l $nf $d $g $s }
proc pl {w l nf d g s} { list pfet_01v8_lvt [expr {$w / double($nf)}] $l $nf $d $g $s }

# a row whose right half is its left half mirrored, the p and n sides exchanged
proc mirrored {left {middle {}}} {
    set right {}
    foreach item [lreverse $left] {
        lappend right [string map {p@ n@ n@ p@} $item]
    }
    return [concat $left $middle $right]
}

# p@x and n@x name the p and n sides of a differential net x
proc side {net} {
    if {[regexp {^([pn])@(.*)$} $net -> which base]} {
        set suffix [dict get {p p n n} $which]
        if {$base eq "pre"} { return pre_$suffix }
        if {$base eq "inj"} { return inj_$suffix }
        if {$base eq "tap"} { return tap$suffix }
        if {$base eq "copy"} { return copy$suffix }
        return $base$suffix
    }
    return $net
}

proc resolve {items} {
    lmap item $items {
        lassign $item type w l nf d g s
        list $type $w $l $nf [side $d] [side $g] [side $s]
    }
}

# one side of a delay cell: pair device, tail, and its two loads
proc pair_device {cell in out} { n 24 0.3 4 $out $in ${cell}_tail }
proc cell_loads {out} { list [pl 8 0.7 2 $out $out vdd] [pl 8 0.7 2 $out vbp vdd] }

# ring and copy-path cells: prefix, input, output
set stages {
    {xring_xstage1 n@xring_s4 p@xring_s1}
    {xring_xstage2 p@xring_s1 p@xring_s2}
    {xring_xstage3 p@xring_s2 p@xring_s3}
    {xring_xstage4 p@xring_s3 p@xring_s4}
}
set buffers {
    {xring_xbuffer1 p@xring_g1 p@xring_b1}
    {xring_xbuffer2 p@xring_g2 p@xring_b2}
    {xcopy_xdummy p@xcopy_c p@xcopy_d}
    {xcopy_xbuffer1 p@xcopy_g1 p@xcopy_b1}
    {xcopy_xbuffer2 p@xcopy_g2 p@xcopy_b2}
}

# the pair device on the p side takes the n input and drives the p output
proc flip {net} { string map {p@ n@ n@ p@} $net }

# rows from the bottom up
set rows {}

# trim reference, its fixed share and the vbi diode
lappend rows [list mos [list \
    [n 20 4 2 xtrim_fixed1 nb_trim xtrim_fixed2] [n 20 4 2 xtrim_pcomp nb_trim xtrim_fixed1] \
    [n 20 4 2 xtrim_pref nb_trim vss] [n 5 1 1 vbi vbi vss] \
    [n 20 4 2 xtrim_fixed3 nb_trim vss] [n 20 4 2 xtrim_fixed2 nb_trim xtrim_fixed3]]]
lappend rows [list mos [list [nl 40 1 8 xtrim_pcomp xtrim_gate xtrim_source]]]

# bit switches
lappend rows [list mos [list \
    [n 4 0.15 1 xtrim_s4 trim4 vbn] [n 4 0.15 1 xtrim_s2 trim2 vbn] [n 4 0.15 1 xtrim_s0 trim0 vbn] \
    [n 4 0.15 1 xtrim_s1 trim1 vbn] [n 4 0.15 1 xtrim_s3 trim3 vbn]]]

# mirror array, five rows of 13 between end dummies, point-symmetric about the centre unit
# (r diode, f fixed part, 0 to 4 bits, d dummy)
set array_rows {
    {d f 4 f 3 f 4 f 4 f 3 f 4 f d}
    {d f 4 f 3 f r r 4 f 2 f 4 f d}
    {d f 3 f 4 2 1 0 1 2 4 f 3 f d}
    {d f 4 f 2 f 4 r r f 3 f 4 f d}
    {d f 4 f 3 f 4 f 4 f 3 f 4 f d}
}
foreach pattern $array_rows {
    set items {}
    foreach unit $pattern {
        switch $unit {
            d { lappend items [pl 2 2 1 vdd vdd vdd] }
            f { lappend items [pl 2 2 1 vbn xtrim_pcomp vdd] }
            r { lappend items [pl 2 2 1 xtrim_pcomp xtrim_pcomp vdd] }
            default { lappend items [pl 2 2 1 xtrim_s$unit xtrim_pcomp vdd] }
        }
    }
    lappend rows [list mos $items]
}
lappend rows [list mos [list \
    [pl 11.6 2 2 xtrim_pref xtrim_pref vdd] [pl 46.4 8 4 xtrim_gate xtrim_pref vdd] [pl 11.6 2 2 vbi xtrim_pref vdd]]]

# tail array on vbn: the vbn diode in the middle, the delay-cell tails about it
lappend rows [list mos [concat [list \
    [n 16 1 2 xlimiter_tail1 vbn vss] [n 16 1 2 xring_xbuffer1_tail vbn vss] [n 16 1 2 xring_xstage3_tail vbn vss] \
    [n 16 1 2 xring_xstage1_tail vbn vss] [n 16 1 2 xcopy_xdummy_tail vbn vss] [n 16 1 2 xcopy_xbuffer1_tail vbn vss]] \
    [list [n 16 1 2 vbn vbn vss]] [list \
    [n 16 1 2 xreplica_tail vbn vss] [n 16 1 2 xcopy_xbuffer2_tail vbn vss] [n 16 1 2 xring_xstage2_tail vbn vss] \
    [n 16 1 2 xring_xstage4_tail vbn vss] [n 16 1 2 xring_xbuffer2_tail vbn vss] [n 16 1 2 xlimiter_tail2 vbn vss]]]]

# injection tails and the dummies' half tails
set half_tails {}
foreach cell {xring_xinj2 xring_xinj3 xring_xinj4 xring_xinjb1 xring_xinjb2 xcopy_xinjd xcopy_xinjb1 xcopy_xinjb2} {
    lappend half_tails [n 4.8 1 1 p@${cell}_tail vbn vss]
}
lappend half_tails [n 4.8 1 1 p@xlimiter_dummy1 vbn vss] [n 4.8 1 1 p@xlimiter_dummy2 vbn vss]
lappend half_tails [n 8.1 1 1 p@xcopy_xcopy_tail vbn vss] [n 9 1 1 xring_xinj1_tail vbn vss]
# the copy cell's injection tail mirrors the ring's
set items [resolve [mirrored $half_tails [list [n 9 1 1 xreplica_tail vbn vss]]]]
lset items [expr {[llength $half_tails] + 1}] [n 9 1 1 xcopy_xcopy_injection vbn vss]
lappend rows [list mos $items]

# pairs: stage 1 beside the copy cell's balanced dummy, each in the same orientation
set left {}
foreach stage [lreverse $stages] {
    lassign $stage cell in out
    lappend left [pair_device $cell [flip $in] $out]
}
lappend left [n 24 0.3 4 p@xcopy_c vdd p@xcopy_xcopy_tail]
lappend rows [list mos [resolve [mirrored $left]]]

set left {}
foreach buffer [lreverse $buffers] {
    lassign $buffer cell in out
    lappend left [pair_device $cell [flip $in] $out]
}
lappend rows [list mos [resolve [mirrored $left]]]

# injection pairs: the ring's and the copy cell's interdigitated in the middle, the dummies' devices about them
set left {}
foreach cell {xlimiter_dummy1 xlimiter_dummy2 xcopy_xinjb2 xcopy_xinjb1 xcopy_xinjd xring_xinjb2 xring_xinjb1 \
        xring_xinj4 xring_xinj3 xring_xinj2} {
    set out [dict get {
        xlimiter_dummy1 xlimiter_middle xlimiter_dummy2 inj xcopy_xinjb2 xcopy_b2 xcopy_xinjb1 xcopy_b1
        xcopy_xinjd xcopy_d xring_xinjb2 xring_b2 xring_xinjb1 xring_b1 xring_xinj4 xring_s4 xring_xinj3 xring_s3
        xring_xinj2 xring_s2} $cell]
    set tail [expr {[string match xlimiter* $cell] ? "n@$cell" : "n@${cell}_tail"}]
    lappend left [n 4 0.15 1 n@$out vdd $tail]
}
lappend left [n 4 0.15 1 n@xring_s1 p@inj xring_xinj1_tail] [n 4 0.15 1 n@xcopy_c p@inj xcopy_xcopy_injection]
lappend rows [list mos [resolve [mirrored $left]]]

# loads: stage 1 beside the copy cell, then the buffers, then the limiter and the replica
set left {}
foreach stage [lreverse $stages] {
    lassign $stage cell in out
    lappend left {*}[cell_loads $out]
}
lappend left {*}[cell_loads p@xcopy_c]
lappend rows [list mos [resolve [mirrored $left]]]

set left {}
foreach buffer [lreverse $buffers] {
    lassign $buffer cell in out
    lappend left {*}[cell_loads $out]
}
lappend rows [list mos [resolve [mirrored $left]]]

# resistors, {w l top_net bottom_net}: the ring's and the copy path's bias networks, p sides left
set left {}
foreach path {xcopy xring} first [list xcopy_c xring_s1] {
    set left [concat [list \
        [list 0.35 110 p@${path}_g2 ${path}_cm2] [list 0.35 110 p@${path}_b1 ${path}_cm2] \
        [list 0.35 110 p@${path}_g1 ${path}_cm1] [list 0.35 110 p@$first ${path}_cm1]] $left]
}
set left [concat [list [list 0.35 110 p@xlimiter_gate vdd] \
    [list 0.35 110 p@tap xring_cm3] [list 0.35 110 p@xring_b2 xring_cm3] \
    [list 0.35 110 p@copy xcopy_cm3] [list 0.35 110 p@xcopy_b2 xcopy_cm3]] $left]
set middle [list [list 0.35 40 xtrim_gate vss] [list 0.35 38 vdd xreplica_reference] [list 0.35 33 xtrim_source vss]]
set right [lmap item [lreverse $left] { string map {p@ n@} $item }]
set resistors [lmap item [concat $left $middle $right] {
    lassign $item w l top bottom
    list $w $l [side $top] [side $bottom]
}]
lappend rows [list resistors $resistors]

lappend rows [list mos [concat [list [pl 4 1 1 xreplica_mirror xreplica_mirror vdd]] \
    [resolve [mirrored [concat [cell_loads p@inj] [cell_loads p@xlimiter_middle]] \
        [list [pl 8 0.7 2 xreplica_replica xreplica_replica vdd] [pl 8 0.7 2 xreplica_replica vbp vdd]]]] \
    [list [pl 4 1 1 vbp xreplica_mirror vdd]]]]

# the limiter's pairs about the replica's pair device, the replica amplifier's pair and its vbi devices at
# the ends, beside their loads
lappend rows [list mos [concat [list [n 5 1 1 xreplica_reference vbi vss] \
    [n 4 0.5 1 xreplica_mirror xreplica_replica xreplica_amp_tail]] \
    [resolve [mirrored [list [n 24 0.3 4 p@inj n@xlimiter_middle xlimiter_tail2] \
        [n 24 0.3 4 p@xlimiter_middle n@xlimiter_gate xlimiter_tail1]] \
        [list [n 24 0.3 4 xreplica_replica vdd xreplica_tail]]]] \
    [list [n 4 0.5 1 vbp xreplica_reference xreplica_amp_tail] [n 5 1 1 xreplica_amp_tail vbi vss]]]]

# injection enable and the d2s inverters' pfets, the ring's d2s left and the copy path's right
proc d2s_left {cell} {
    list [p 2 0.15 1 ${cell}_aux ${cell}_sharp vdd] [p 2 0.15 1 ${cell}_out ${cell}_sharp vdd] \
        [p 1.68 0.15 1 ${cell}_sharp ${cell}_edge vdd]
}
proc d2s_nets {items cell} {
    set map [dict get {
        xd2s_ring {xd2s_ring_aux ring_clk xd2s_ring_out fb xd2s_ring_nb nb_d2s_ring xd2s_ring_inp tapp
            xd2s_ring_inn tapn}
        xd2s_copy {xd2s_copy_aux copy_aux xd2s_copy_out ref xd2s_copy_nb nb_d2s_copy xd2s_copy_inp copyp
            xd2s_copy_inn copyn}} $cell]
    lmap item $items {
        lassign $item type w l nf d g s
        list $type $w $l $nf [string map $map $d] [string map $map $g] [string map $map $s]
    }
}
proc d2s_row {maker} {
    set left [d2s_nets [$maker xd2s_ring] xd2s_ring]
    set right [d2s_nets [lreverse [$maker xd2s_copy]] xd2s_copy]
    return [list $left $right]
}
lassign [d2s_row d2s_left] left right
lappend rows [list mos [concat $left [list [p 4 0.15 1 xlimiter_middlep inj_en xlimiter_middlen] \
    [p 4 0.15 1 inj_p inj_en inj_n]] $right]]

proc d2s_load {cell} {
    list [pl 12 0.35 2 ${cell}_edge ${cell}_fold vdd] [pl 6 0.35 2 ${cell}_fold ${cell}_mirror vdd] \
        [pl 6 0.35 2 ${cell}_mirror ${cell}_mirror vdd]
}
lassign [d2s_row d2s_load] left right
lappend rows [list mos [concat $left $right]]

proc d2s_bottom {cell} {
    list [n 1 0.15 1 ${cell}_aux ${cell}_sharp vss] [n 1 0.15 1 ${cell}_out ${cell}_sharp vss] \
        [n 0.84 0.15 1 ${cell}_sharp ${cell}_edge vss] [n 10 1 2 ${cell}_edge ${cell}_nb vss] \
        [n 10 1 2 ${cell}_tail ${cell}_nb vss] [n 9 0.3 2 ${cell}_fold ${cell}_inp ${cell}_tail] \
        [n 9 0.3 2 ${cell}_mirror ${cell}_inn ${cell}_tail]
}
lassign [d2s_row d2s_bottom] left right
lappend rows [list mos [concat $left $right]]

# capacitor columns, {size p_top p_bottom n_top n_bottom}; node_cap is the delay cells' and the copy cell's
set capacitors [subst {
    {22 pre_p xlimiter_gatep pre_n xlimiter_gaten}
    {$node_cap xring_s1p vdd xring_s1n vdd}
    {$node_cap xcopy_cp vdd xcopy_cn vdd}
    {22 xring_s1p xring_g1p xring_s1n xring_g1n}
    {22 xcopy_cp xcopy_g1p xcopy_cn xcopy_g1n}
    {$node_cap xring_s2p vdd xring_s2n vdd}
    {$node_cap xring_s3p vdd xring_s3n vdd}
    {$node_cap xring_s4p vdd xring_s4n vdd}
    {$node_cap xring_b1p vdd xring_b1n vdd}
    {$node_cap xcopy_b1p vdd xcopy_b1n vdd}
    {22 xring_b1p xring_g2p xring_b1n xring_g2n}
    {22 xcopy_b1p xcopy_g2p xcopy_b1n xcopy_g2n}
    {$node_cap xring_b2p vdd xring_b2n vdd}
    {$node_cap xcopy_b2p vdd xcopy_b2n vdd}
    {$node_cap xcopy_dp vdd xcopy_dn vdd}
    {22 xring_b2p tapp xring_b2n tapn}
    {22 xcopy_b2p copyp xcopy_b2n copyn}
    {44 vbp vdd vbp vdd}
    {44 vbp vdd vbp vdd}
    {30 vbn vss vbi vss}
}]

# routing order: the phase-carrying pairs first, each between vss shields; the last pair is the two injection
# pairs' common sources, which routed apart carried 56 and 36 ff
set net_pairs {
    {xring_s1p xring_s1n} {xcopy_cp xcopy_cn} {copyp copyn} {tapp tapn} {inj_p inj_n} {xring_s2p xring_s2n}
    {xring_s3p xring_s3n} {xring_s4p xring_s4n} {xring_g1p xring_g1n} {xcopy_g1p xcopy_g1n} {xring_b1p xring_b1n}
    {xcopy_b1p xcopy_b1n} {xring_g2p xring_g2n} {xcopy_g2p xcopy_g2n} {xring_b2p xring_b2n}
    {xcopy_b2p xcopy_b2n} {xcopy_dp xcopy_dn} {pre_p pre_n} {xlimiter_gatep xlimiter_gaten}
    {xlimiter_middlep xlimiter_middlen} {xring_xinj1_tail xcopy_xcopy_injection}
}
set named [concat {*}$net_pairs]
set singles {}
foreach row $rows {
    lassign $row kind items
    foreach item $items {
        if {$kind eq "resistors"} {
            lappend singles {*}[lrange $item 2 3]
        } else {
            lappend singles {*}[lrange $item 4 6]
        }
    }
}
foreach item $capacitors { lappend singles {*}[lrange $item 1 end] }
set net_singles {}
foreach net [lsort -unique $singles] {
    if {$net ni $named && $net ni {vdd vss}} { lappend net_singles $net }
}
lappend net_singles vdd vss

# build

cellname create core
load core -silent
snap internal
box values 0 0 0 0

set y 0.0
foreach row $rows {
    lassign $row kind items
    if {$kind eq "resistors"} {
        set y [expr {[res_row $y $items] + $row_gap}]
    } else {
        set y [expr {[mos_row $y [with_dummies $items]] + $row_gap}]
    }
}
set top $y

set columns [lmap item $capacitors {
    lassign $item size p_top p_bottom n_top n_bottom
    list [mim_cell $size $size] $p_top $p_bottom $n_top $n_bottom
}]
# each capacitor as near the tracks of its nets as the column allows, from the top down
set track_ys [dict create]
foreach track $tracks {
    lassign $track net y
    dict lappend track_ys $net $y
}
set wanted {}
foreach column $columns {
    set ys {}
    foreach net [lrange $column 1 end] {
        if {$net ni {vdd vss} && [dict exists $track_ys $net]} { lappend ys {*}[dict get $track_ys $net] }
    }
    lappend wanted [expr {$ys eq {} ? $top / 2 : [tcl::mathop::+ {*}$ys] / [llength $ys]}]
}
set order [lsort -real -decreasing -indices $wanted]
set places [lrepeat [llength $columns] 0.0]
set limit 1e9
foreach index $order {
    lassign [lindex $columns $index] cell
    lassign [lindex $made($cell) 2] x1 y1 x2 y2
    set center [expr {min([lindex $wanted $index], $limit - 1.5 - $y2)}]
    lset places $index $center
    set limit [expr {$center + $y1 - 3.0}]
}
set cap_places $places
set bottom [expr {min(0.0, $limit)}]
foreach column $columns center $cap_places {
    lassign $column cell
    set top [expr {max($top, $center + [lindex $made($cell) 2 3] + 3.0)}]
}

finish $columns $cap_places $bottom $top $ports

# output
file mkdir $out_dir
select top cell
puts "core: [expr {[box width] * 0.005}] um by [expr {[box height] * 0.005}] um"
gds write $out_dir/core.gds
lef write $out_dir/core.lef -hide
quit -noprompt
