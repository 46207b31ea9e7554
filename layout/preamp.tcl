# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/preamp.tcl

# device sizes as in the schematic: total width, fingers, length (um)
set pair          {80 8 1}
set output_pair   {32 8 0.3}
set tail          {80 8 1}
set fixed_load    {24 6 1.5}
set control_load  {12 6 0.5}
set load_bias_n   {5 1 1}
set load_bias_p   {4 1 1.5}
set sense_pair    {10 2 0.5}
set sense_tail    {5 1 1}
set sense_load    {6 3 0.5}
set ref_mirror_n  {5 1 1}
set ref_mirror_p  {5 1 1}
set ref_source    {20 4 1}
set ref_replica   {40 8 0.5}
set ref_decouple  {10 1 10}

# fingers a unit
set pair_unit 2
set tail_unit 2
set ref_replica_unit 2

# resistors: width, length (um)
set input_bias    {0.35 22}
set stage_shunt   {0.35 16}
set second_bias   {0.35 55}
set sense_res     {0.35 24}
set split_res     {0.35 8}
set ref_drop      {1.41 27}

# mim capacitors: width, length (um)
set coupling_cap  {26 26}
set sense_cap     {5 5}
set output_sense_cap {7 7}
set load_bias_cap {32 32}

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# routing pitches (um)
set track_pitch 0.8
set track_width 0.4
set trunk_space 1.0
set signal_trunk 0.3
set supply_trunk 1.6
set unit_gap 0.6
set row_gap 1.6
set ring_margin 0.9

# nets in routing order, each differential pair together
set net_pairs {{outp outn} {mid_p mid_n} {in2_p in2_n} {inp inn}}
set net_singles {vcm shunt_mid cm1 cm2 vcmfb1 vcmfb2 nb tail1 tail2 load_bias1 load_bias2 \
    cmfb1_mirror cmfb2_mirror cmfb1_sense cmfb2_sense cmfb1_ref cmfb2_ref ref_mirror ref_drop vdd vss}
set ports {inp inn outp outn nb vdd vss}

set layout_cell preamp
source [file join [file dirname [info script]] draw.tcl]

# build

cellname create preamp
load preamp -silent
snap internal
box values 0 0 0 0

proc stage_rows {y stage pair in_p in_n out_p out_n} {
    global tail tail_unit load_bias_n pair_unit control_load fixed_load load_bias_p row_gap
    set tail_net tail$stage
    set bias_net load_bias$stage
    set control vcmfb$stage

    set a [unit nfet_01v8 $tail $tail_unit $tail_net nb vss]
    set half [repeat $a [expr {[unit_count $tail $tail_unit] / 2}]]
    set middle [unit nfet_01v8 $load_bias_n 1 $bias_net nb vss]
    set y [expr {[mos_row $y [with_dummies [concat $half [list $middle] $half]]] + $row_gap}]

    set a [unit nfet_01v8 $pair $pair_unit $out_n $in_p $tail_net]
    set b [unit nfet_01v8 $pair $pair_unit $out_p $in_n $tail_net]
    set y [expr {[mos_row $y [with_dummies [centroid $a $b [unit_count $pair $pair_unit]]]] + $row_gap}]

    set a [unit pfet_01v8 $control_load 1 $out_n $control vdd]
    set b [unit pfet_01v8 $control_load 1 $out_p $control vdd]
    set y [expr {[mos_row $y [with_dummies [centroid $a $b [unit_count $control_load 1]]]] + $row_gap}]

    set a [unit pfet_01v8 $fixed_load 1 $out_n $bias_net vdd]
    set b [unit pfet_01v8 $fixed_load 1 $out_p $bias_net vdd]
    set middle [unit pfet_01v8 $load_bias_p 1 $bias_net $bias_net vdd]
    return [expr {[mos_row $y [with_dummies [centroid $a $b [unit_count $fixed_load 1] [list $middle]]]] + $row_gap}]
}

# from the bottom: tails, split resistor, pair, loads; reversed above the second stage, so the output
# diode sits next to the loads it drives
proc amplifier_rows {y amp {reversed 0}} {
    global sense_tail sense_pair sense_load split_res row_gap
    set mirror cmfb${amp}_mirror
    set sense cmfb${amp}_sense
    set ref cmfb${amp}_ref

    set rows {tails split pair loads}
    if {$reversed} { set rows [lreverse $rows] }
    foreach row $rows {
        switch $row {
            tails {
                set a [unit nfet_01v8 $sense_tail 1 $sense nb vss]
                set b [unit nfet_01v8 $sense_tail 1 $ref nb vss]
                set y [expr {[mos_row $y [with_dummies [centroid $a $b [unit_count $sense_tail 1]]]] + $row_gap}]
            }
            split {
                # the split resistor between its tails and its pair, so the source nets stay short
                set y [expr {[res_row $y [list [list {*}$split_res $sense $ref]]] + $row_gap}]
            }
            pair {
                set a [unit nfet_01v8 $sense_pair 1 $mirror cm$amp $sense]
                set b [unit nfet_01v8 $sense_pair 1 vcmfb$amp vcm $ref]
                set y [expr {[mos_row $y [with_dummies [centroid $a $b [unit_count $sense_pair 1]]]] + $row_gap}]
            }
            loads {
                set a [unit pfet_01v8 $sense_load 1 $mirror $mirror vdd]
                set b [unit pfet_01v8 $sense_load 1 vcmfb$amp vcmfb$amp vdd]
                set y [expr {[mos_row $y [with_dummies [centroid $a $b [unit_count $sense_load 1]]]] + $row_gap}]
            }
        }
    }
    return $y
}

proc reference_rows {y} {
    global ref_replica ref_replica_unit ref_mirror_n ref_decouple ref_source ref_mirror_p row_gap
    set a [unit nfet_01v8 $ref_replica $ref_replica_unit vcm vcm ref_drop]
    set half [repeat $a [expr {[unit_count $ref_replica $ref_replica_unit] / 2}]]
    set middle [unit nfet_01v8 $ref_mirror_n 1 ref_mirror nb vss]
    set y [expr {[mos_row $y [with_dummies [concat $half [list $middle] $half]]] + $row_gap}]

    set y [expr {[mos_row $y [list [unit nfet_01v8 $ref_decouple 1 vss vcm vss]]] + $row_gap}]

    set a [unit pfet_01v8 $ref_source 1 vcm ref_mirror vdd]
    set half [repeat $a [expr {[unit_count $ref_source 1] / 2}]]
    set middle [unit pfet_01v8 $ref_mirror_p 1 ref_mirror ref_mirror vdd]
    return [expr {[mos_row $y [with_dummies [concat $half [list $middle] $half]]] + $row_gap}]
}

# from the bottom: reference, first amplifier, first stage, resistors, second stage, second amplifier
set y [reference_rows 0.0]
set y [amplifier_rows $y 1]
set y [stage_rows $y 1 $pair inp inn mid_p mid_n]

# resistors, the p side mirrored on the n side; the shunt across the first stage is two halves in
# series, so that mid_p and mid_n reach it alike
set shunt_half [list [lindex $stage_shunt 0] [expr {[lindex $stage_shunt 1] / 2.0}]]
set res_bottom $y
set y [expr {[res_row $y [list \
    [list {*}$second_bias in2_p vcm] [list {*}$sense_res outp cm2] [list {*}$sense_res mid_p cm1] \
    [list {*}$input_bias inp vcm] [list {*}$shunt_half mid_p shunt_mid] \
    [list {*}$ref_drop ref_drop vss] [list {*}$shunt_half mid_n shunt_mid] [list {*}$input_bias inn vcm] \
    [list {*}$sense_res mid_n cm1] [list {*}$sense_res outn cm2] [list {*}$second_bias in2_n vcm]]] + $row_gap}]
set res_middle [expr {($res_bottom + $y) / 2}]

set y [stage_rows $y 2 $output_pair in2_p in2_n outp outn]
set y [amplifier_rows $y 2 1]
set top $y

# capacitor columns, {cell top_net bottom_net} from the top down, the n side mirrored
set columns {}
foreach {size p_top p_bottom n_top n_bottom} [list \
    $coupling_cap mid_p in2_p mid_n in2_n \
    $sense_cap mid_p cm1 mid_n cm1 \
    $output_sense_cap outp cm2 outn cm2 \
    $load_bias_cap load_bias1 vdd load_bias2 vdd] {
    lappend columns [list [mim_cell {*}$size] $p_top $p_bottom $n_top $n_bottom]
}

set height 0.0
foreach column $columns {
    lassign $column cell
    lassign [lindex $made($cell) 2] x1 y1 x2 y2
    set height [expr {$height + $y2 - $y1 + 4.5}]
}
set cap_y [expr {$res_middle + $height / 2}]
set cap_places {}
foreach column $columns {
    lassign $column cell
    lassign [lindex $made($cell) 2] x1 y1 x2 y2
    set center [expr {$cap_y - 1.5 - $y2}]
    lappend cap_places $center
    set cap_y [expr {$center + $y1 - 3.0}]
}
set bottom [expr {min(0.0, $cap_y)}]
set top [expr {max($top, $res_middle + $height / 2)}]

finish $columns $cap_places $bottom $top $ports

# output
file mkdir $out_dir
select top cell
puts "preamp: [expr {[box width] * 0.005}] um by [expr {[box height] * 0.005}] um"
gds write $out_dir/preamp.gds
lef write $out_dir/preamp.lef -hide
quit -noprompt
