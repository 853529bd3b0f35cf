# Folding stage layout

# Device sizes, as in xschem/folding_stage.py
set pair_w 36
set pair_l 1.2
set pair_nf 4
set tail_w 7.5
set tail_l 7.5
set tail_nf 2
set load_w 4
set load_l 96
set segment_w 1
set segment_l 29.6
set coarse_w 1
set coarse_l 36
set reset_w 4
set reset_l 0.35
set reset_nf 1
set coarse_reset_w 0.42
set coarse_reset_l 4

# Folder transitions, as in the schematic generator
set folder_cells {{-16 0 16 32 48 64 80} {-12 4 20 36 52 68} {-8 8 24 40 56 72} {-4 12 28 44 60 76}}
set coarse_transitions {16 32 48}
set balance_tap r17

# Write into build/layout
set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
puts "folding_stage: drawing into $out"

# List the ports in subcircuit order
set ports {inp inn}
for {set k 0} {$k < 25} {incr k} { lappend ports r$k }
foreach f {0 1 2 3} { lappend ports tail$f }
for {set k 0} {$k < 16} {incr k} { lappend ports s${k}p s${k}n }
foreach b {0 1 2} { lappend ports c${b}p c${b}n }
lappend ports rstb vdd vss

# Draw in um on the 5 nm grid
proc grid {value} { format %.3f [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.4}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc via {layer x y} {
    set half [dict get {mcon 0.15 via1 0.16 via2 0.2 via3 0.2} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stack {x y} {
    via via1 $x $y
    via via2 $x $y
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

proc port_label {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}

# Draw a tie strip under its m1 rail
proc tie {kind x1 x2 y1 y2} {
    set contact [dict get {psd psc nsd nsc} $kind]
    rect $kind $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m1 $x1 $y1 $x2 $y2
}

# Collect the taps on the output band
# Each output's p and n lines lie side by side, so their risers and neighbours match.
set band_nets {s0p s0n s4p s4n s8p s8n s12p s12n}
set band_taps [dict create]
proc to_band {net x y} {
    global band_y band_taps
    set top [dict get $band_y $net]
    vwire m3 $x $y $top
    via via2 $x $top
    dict lappend band_taps $net $x
}

# Generate the device cells
# Each pair and tail device is drawn as two units of half its fingers, and each load as two
# branches of two strips in series.
set unit_nf [expr {$pair_nf / 2}]
set tail_unit_nf [expr {$tail_nf / 2}]
set pair_finger [expr {double($pair_w) / $pair_nf}]
set tail_finger [expr {double($tail_w) / $tail_nf}]
if {$unit_nf * 2 != $pair_nf || $tail_unit_nf * 2 != $tail_nf || $reset_nf != 1} {
    error "pair and tail fingers must be even and the reset switch a single finger"
}
set mos_options {guard 0 full_metal 1 viasrc 100 viadrn 100 viagate 100}
set pair_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w $pair_finger l $pair_l nf $unit_nf topc 1 botc 0 {*}$mos_options]
set tail_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $tail_finger l $tail_l nf $tail_unit_nf topc 0 botc 1 {*}$mos_options]
set reset_up [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w $reset_w l $reset_l nf 1 topc 1 botc 0 {*}$mos_options]
set reset_down [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w $reset_w l $reset_l nf 1 topc 0 botc 1 {*}$mos_options]
set coarse_reset [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w $coarse_reset_w l $coarse_reset_l nf 1 topc 0 botc 1 {*}$mos_options]

# Make the resistor cells without the generator's checks, which would round the width to 0.69 um.
set resistor_options {guard 0 nx 1 m 1 vias 0}
set load_strip_w [expr {$load_w / 2.0}]
set load_strip_l [expr {$load_l / 2.0}]
set segment_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w $segment_w l $segment_l {*}$resistor_options]
set load_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w $load_strip_w l $load_strip_l {*}$resistor_options]
set coarse_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w $coarse_w l $coarse_l {*}$resistor_options]

# Measure where each diffusion sits in its cell.
# The gate contacts are on one side only, so the cell origin is off the diffusion centre.
proc centre {cell contact} {
    load $cell
    select top cell
    select area $contact
    lassign [select bbox] x1 y1 x2 y2
    expr {($y1 + $y2) / 2.0}
}
units microns
set pair_offset [centre $pair_cell ndc]
set tail_offset [centre $tail_cell ndc]
set reset_up_offset [centre $reset_up pdc]
set reset_down_offset [centre $reset_down pdc]
set coarse_reset_sd [centre $coarse_reset pdc]
set coarse_reset_gate [centre $coarse_reset polycont]

load folding_stage -silent
box values 0 0 0 0

# Set the pitches
set pair_pitch [expr {$pair_l + 0.29}]
set tail_pitch [expr {$tail_l + 0.29}]
set pair_step [expr {ceil(($unit_nf * $pair_pitch + 0.29 + 0.7) * 20) / 20.0}]
set tail_step [expr {ceil(($tail_unit_nf * $tail_pitch + 0.29 + 0.7) * 20) / 20.0}]
set cell_width [expr {ceil(max(10 * $pair_step, 6 * $tail_step) + 2)}]
set slot_step 3.2

# Set the heights in a folder row
set half_pair [expr {$pair_finger / 2}]
set half_tail [expr {$tail_finger / 2}]
set y_tail_gate 1.62
set y_tail [expr {2.0 + $half_tail}]
set y_tail_in [expr {$y_tail - 0.7}]
set y_tail_ref [expr {$y_tail + 0.7}]
set y_tie [expr {$y_tail + $half_tail + 0.6}]
set y_pair [expr {$y_tie + 1.4 + $half_pair}]
set pair_track_step [expr {min(1.2, (2 * $half_pair - 0.9) / 5)}]
set y_pair_tracks {}
foreach k {0 1 2 3 4 5} { lappend y_pair_tracks [expr {$y_pair + ($k - 2.5) * $pair_track_step}] }
# Keep the two tracks of each pair apart, since coupling between them loads the outputs twice over.
# The outputs run inside the two source tracks, so both see the gate lines alike.
lassign $y_pair_tracks y_in y_sp y_cp y_cn y_sn y_ref
set y_strap [expr {$y_pair + $half_pair + 0.16}]
set y_gates {}
foreach k {0 1 2 3} { lappend y_gates [expr {$y_pair + $half_pair + 1.3 + 0.8 * $k}] }
lassign $y_gates y_inp y_a y_b y_inn
set row_height [expr {$y_inn + 1.0}]
set bus_top [expr {0.6 + 0.8 * 24 + 1.0}]
proc row_base {folder} { expr {$::bus_top + (3 - $folder) * $::row_height} }

set x_end [expr {7 * $cell_width}]
set x_channel [expr {$x_end + 1.0}]
set band_base [expr {[row_base 0] + $row_height + 1.0}]
set band_y [dict create]
foreach net $band_nets { dict set band_y $net [expr {$band_base + 1.2 * [lsearch $band_nets $net]}] }

# Follow the generator's cell logic
proc rising {folder transition} { expr {(($transition - 4 * $folder) / 16) % 2 == 0} }
proc tap {level} { return r[expr {12 + $level}] }

proc balance_side {folder} {
    set cells [lindex $::folder_cells $folder]
    set excess 0
    foreach j $cells { incr excess [expr {[rising $folder $j] ? -1 : 1}] }
    set wanted [expr {[rising $folder [lindex $cells 0]] ? -1 : 1}]
    expr {$excess + 1 == $wanted ? "n" : "p"}
}

# Plan the taps, gates and drains of one cell
proc cell_plan {folder column} {
    set cells [lindex $::folder_cells $folder]
    if {$column < [llength $cells]} {
        set j [lindex $cells $column]
        set level [expr {($j - 32) / 4}]
        set high [expr {[rising $folder $j] ? "n" : "p"}]
        set coarse [lsearch $::coarse_transitions $j]
        set drain_high [expr {$coarse >= 0 ? "cn" : "s$high"}]
        set drain_low [expr {$coarse >= 0 ? "cp" : ($high eq "n" ? "sp" : "sn")}]
        return [dict create a [tap $level] b [tap [expr {-$level}]] coarse $coarse \
            gate {inp inp rhi a rlo b inn inn} drain [dict create inp $drain_high rlo $drain_high rhi $drain_low inn $drain_low]]
    }
    set on s[balance_side $folder]
    set off [expr {$on eq "sn" ? "sp" : "sn"}]
    return [dict create a r0 b $::balance_tap coarse -1 \
        gate {inp b rhi a rlo b inn a} drain [dict create inp $on rlo $on rhi $off inn $off]]
}

# Draw a pair unit and its wiring
proc pair_unit {x base gate_y drain_y source_y} {
    global pair_cell pair_offset unit_nf pair_pitch pair_l half_pair y_pair y_strap y_tie
    place $pair_cell $x [expr {$base + $y_pair - $pair_offset}]
    set strap [expr {($unit_nf - 1) * $pair_pitch / 2 + ($pair_l - 0.04) / 2}]
    set top [expr {$base + $y_strap + 0.44}]
    for {set k 0} {$k <= $unit_nf} {incr k} {
        set column [expr {$x + ($k - $unit_nf / 2.0) * $pair_pitch}]
        if {$gate_y eq ""} {
            vwire m1 $column [expr {$base + $y_tie + 0.4}] [expr {$base + $y_pair - $half_pair + 0.1}] 0.23
        } else {
            via via1 $column [expr {$base + ($k % 2 ? $drain_y : $source_y)}]
        }
    }
    if {$gate_y eq ""} {
        set reach [expr {$unit_nf * $pair_pitch / 2 + 0.115}]
        rect m1 [expr {$x - $reach}] [expr {$base + $y_pair + $half_pair - 0.1}] [expr {$x + $reach}] $top
        return
    }
    rect m1 [expr {$x - $strap}] [expr {$base + $y_strap}] [expr {$x + $strap}] $top
    vwire m1 $x $top [expr {$base + $gate_y + 0.16}] 0.32
    via via1 $x [expr {$base + $gate_y}]
}

# Draw a tail unit and its wiring
proc tail_unit {x base source_y} {
    global tail_cell tail_offset tail_unit_nf tail_pitch tail_l half_tail y_tail y_tie y_tail_gate
    place $tail_cell $x [expr {$base + $y_tail - $tail_offset}]
    set strap [expr {($tail_unit_nf - 1) * $tail_pitch / 2 + ($tail_l - 0.04) / 2}]
    set bottom [expr {$base + $y_tail - $half_tail}]
    rect m1 [expr {$x - $strap}] [expr {$bottom - 0.6}] [expr {$x + $strap}] [expr {$bottom - 0.16}]
    for {set k 0} {$k <= $tail_unit_nf} {incr k} {
        set column [expr {$x + ($k - $tail_unit_nf / 2.0) * $tail_pitch}]
        if {$k % 2 && $source_y ne ""} {
            via via1 $column [expr {$base + $source_y}]
        } else {
            vwire m1 $column [expr {$bottom + 2 * $half_tail - 0.1}] [expr {$base + $y_tie + 0.1}] 0.23
        }
    }
    if {$source_y eq ""} {
        vwire m1 $x [expr {$base + 0.4}] [expr {$bottom - 0.5}]
    } else {
        via via1 $x [expr {$base + $y_tail_gate}]
    }
}

# Draw the folders
set tap_drops [dict create]
set coarse_centres {}
for {set folder 0} {$folder < 4} {incr folder} {
    puts "folding_stage: folder F$folder"
    set base [row_base $folder]
    set track [dict create sp $y_sp sn $y_sn cp $y_cp cn $y_cn inp $y_inp inn $y_inn a $y_a b $y_b in $y_in ref $y_ref]

    # Run the ties and lines along the row
    tie psd -5.0 [expr {$x_channel + 9.5}] $base [expr {$base + 0.8}]
    tie psd -5.0 [expr {$x_channel + 9.5}] [expr {$base + $y_tie}] [expr {$base + $y_tie + 0.8}]
    hwire m2 -6.5 [expr {$x_end - 0.5}] [expr {$base + $y_tail_gate}]
    port_label tail$folder m2 -6.0 [expr {$base + $y_tail_gate}]
    hwire m2 -2.2 [expr {$x_end - 0.5}] [expr {$base + $y_inp}]
    hwire m2 -3.2 [expr {$x_end - 0.5}] [expr {$base + $y_inn}]
    foreach side {sp sn} offset {0 4} {
        set x [expr {$x_channel + $folder + $offset}]
        hwire m2 0.5 [expr {$x + 0.2}] [expr {$base + [dict get $track $side]}]
        via via2 $x [expr {$base + [dict get $track $side]}]
        to_band s[expr {4 * $folder}][string index $side 1] $x [expr {$base + [dict get $track $side]}]
    }

    for {set column 0} {$column < 7} {incr column} {
        set plan [cell_plan $folder $column]
        set centre [expr {($column + 0.5) * $cell_width}]
        set left [expr {$centre - $cell_width / 2 + 0.5}]
        set right [expr {$centre + $cell_width / 2 - 0.5}]
        foreach name {in ref a b} { hwire m2 $left $right [expr {$base + [dict get $track $name]}] }
        foreach y [list $y_tail_in $y_tail_ref] { hwire m2 $left $right [expr {$base + $y}] }

        # Place the common-centroid pairs
        set gates [dict get $plan gate]
        set roles {dummy inp rhi rlo inn inn rlo rhi inp dummy}
        set drains [dict create]
        for {set u 0} {$u < 10} {incr u} {
            set role [lindex $roles $u]
            set x [expr {$centre + ($u - 4.5) * $pair_step}]
            if {$role eq "dummy"} {
                pair_unit $x $base "" "" ""
                continue
            }
            set source [expr {$role in {inp rhi} ? $y_in : $y_ref}]
            set drain [dict get $track [dict get $plan drain $role]]
            pair_unit $x $base [dict get $track [dict get $gates $role]] $drain $source
            dict lappend drains [dict get $plan drain $role] $x
        }

        # Place the tail array
        foreach u {0 1 2 3 4 5} source [list "" $y_tail_in $y_tail_ref $y_tail_ref $y_tail_in ""] {
            tail_unit [expr {$centre + ($u - 2.5) * $tail_step}] $base $source
        }

        # Join the sources to the tails
        set slots {}
        for {set s 0} {$s < 12} {incr s} { lappend slots [expr {$centre + ($s - 5.5) * $slot_step}] }
        foreach s {8 9} low [list $y_tail_in $y_tail_ref] high [list $y_in $y_ref] {
            set x [lindex $slots $s]
            vwire m3 $x [expr {$base + $low}] [expr {$base + $high}]
            via via2 $x [expr {$base + $low}]
            via via2 $x [expr {$base + $high}]
        }

        # Drop the taps from the bus
        foreach s [list [expr {2 * $folder}] [expr {2 * $folder + 1}]] name {a b} {
            set x [lindex $slots $s]
            set level [string range [dict get $plan $name] 1 end]
            set y_bus [expr {0.6 + 0.8 * $level}]
            vwire m3 $x $y_bus [expr {$base + [dict get $track $name]}]
            via via2 $x $y_bus
            via via2 $x [expr {$base + [dict get $track $name]}]
            dict lappend tap_drops $level $x
        }

        # Run the coarse drain tracks over their own units only, narrow between the vias
        if {[dict get $plan coarse] >= 0} {
            foreach side {cp cn} {
                set xs [lsort -real [dict get $drains $side]]
                hwire m2 [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] [expr {$base + [dict get $track $side]}] 0.2
            }
            lappend coarse_centres $centre
        }
    }

    # Tie the rails to both trunks
    foreach y [list [expr {$base + 0.4}] [expr {$base + $y_tie + 0.4}]] x {-4.5 -4.5} {
        stack $x $y
        stack [expr {$x_channel + 9.0}] $y
    }
    via via2 -2.0 [expr {$base + $y_inp}]
    via via2 -3.0 [expr {$base + $y_inn}]
}

# Draw the trunks
set top_row [row_base 0]
vwire m3 -2.0 [expr {[row_base 3] + $y_inp}] [expr {$top_row + $y_inp + 0.2}]
vwire m3 -3.0 [expr {[row_base 3] + $y_inn}] [expr {$top_row + $y_inn + 0.2}]
vwire m3 -4.5 [expr {[row_base 3] + 0.2}] [expr {$top_row + $y_tie + 0.6}]
vwire m3 [expr {$x_channel + 9.0}] [expr {[row_base 3] + 0.2}] [expr {$top_row + $y_tie + 0.6}]
port_label inp m3 -2.0 [expr {$top_row + $y_inp - 1.0}]
port_label inn m3 -3.0 [expr {$top_row + $y_inn - 1.0}]
port_label vss m3 -4.5 [expr {$top_row + $y_tie - 1.0}]

# Draw the reference bus
puts "folding_stage: reference bus"
for {set level 0} {$level < 25} {incr level} {
    set y [expr {0.6 + 0.8 * $level}]
    set xs [lsort -real [dict get $tap_drops $level]]
    hwire m2 -1.5 [expr {[lindex $xs end] + 0.2}] $y
    port_label r$level m2 -1.0 $y
}

# Set the height of the top heads
set head_top [expr {$band_base - 11.0}]

# Find a strip's bottom head
proc bottom_head {length} { expr {$::head_top - $length - 2.0} }

# Draw a resistor strip with pads on both heads
# A dummy is shorted by m1 over its body and tied to the supply rail at height tie.
# Left floating, its net would have no DC path, and every cold-started DC point of a bench would fall back to gmin stepping.
proc strip {cell length x {tie ""} {top ""}} {
    if {$top eq ""} { set top $::head_top }
    set bottom [expr {$top - $length - 2.0}]
    place $cell $x [expr {($top + $bottom) / 2}]
    foreach head [list $top $bottom] {
        rect mcon [expr {$x - 0.3}] [expr {$head - 0.8}] [expr {$x + 0.3}] [expr {$head + 0.8}]
        rect m1 [expr {$x - 0.4}] [expr {$head - 0.9}] [expr {$x + 0.4}] [expr {$head + 0.9}]
    }
    if {$tie ne ""} {
        vwire m1 $x [expr {max($top - 0.9, $tie)}] [expr {min($bottom + 0.9, $tie)}] 0.8
    }
}

# Draw a reset switch row
proc switch_row {x1 x2 head dir} {
    rect nwell $x1 [expr {$head + $dir * 2.4}] $x2 [expr {$head + $dir * 10.0}]
    set y1 [expr {$head + $dir * 8.8}]
    set y2 [expr {$head + $dir * 9.6}]
    tie nsd [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]
    hwire m2 [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] [expr {$head + $dir * 8.0}]
}

# Join the heads of one node
# The p heads meet on an m1 strap beside the heads and the n heads on an m2 strap over them.
# The reset switch sits just past the last p strip.
proc node {net_p net_n p_x n_x head dir {switch 1} {up_p ""} {up_n ""} {labelled 1}} {
    set y_p [expr {$head + $dir * 1.6}]
    set p_left [tcl::mathfunc::min {*}$p_x {*}$up_p]
    set p_right [tcl::mathfunc::max {*}$p_x {*}$up_p]
    set n_left [tcl::mathfunc::min {*}$n_x {*}$up_n]
    set n_right [tcl::mathfunc::max {*}$n_x {*}$up_n]
    if {$switch} {
        set last [tcl::mathfunc::max {*}$p_x]
        set next [tcl::mathfunc::min {*}[lmap x $n_x { expr {$x > $last ? $x : 1e9} }]]
        set x [expr {($last + $next) / 2}]
        set p_right [expr {max($p_right, $x - 0.32)}]
        set n_left [expr {min($n_left, $x + 0.32)}]
        set cell [expr {$dir > 0 ? "up" : "down"}]
        place [set ::reset_$cell] $x [expr {$head + $dir * 5.0 - [set ::reset_${cell}_offset]}]
        vwire m1 [expr {$x - 0.32}] $y_p [expr {$head + $dir * 3.1}] 0.23
        via via1 [expr {$x + 0.32}] [expr {$head + $dir * 3.5}]
        vwire m2 [expr {$x + 0.32}] $head [expr {$head + $dir * 3.66}]
        vwire m1 $x [expr {$head + $dir * 7.205}] [expr {$head + $dir * 8.2}]
        via via1 $x [expr {$head + $dir * 8.0}]
    }
    hwire m1 [expr {$p_left - 0.2}] [expr {$p_right + 0.2}] $y_p
    foreach x $p_x { vwire m1 $x [expr {$head + $dir * 0.8}] [expr {$y_p + $dir * 0.2}] }
    hwire m2 [expr {$n_left - 0.2}] [expr {$n_right + 0.2}] $head
    foreach x $n_x { via via1 $x $head }
    if {$up_p ne ""} {
        stack $up_p $y_p
        to_band $net_p $up_p $y_p
    }
    if {$up_n ne ""} {
        via via2 $up_n $head
        to_band $net_n $up_n $head
    }
    if {$labelled} {
        port_label $net_p m1 $p_left $y_p
        port_label $net_n m2 [expr {($n_left + $n_right) / 2}] $head
    }
}

# Draw the interpolation ring
# Its p and n segments alternate, and the ring runs from s0p to s15p and on from s0n to s15n.
# Even nodes join at the top and odd nodes at the bottom.
puts "folding_stage: interpolation strings"
set x_ring [expr {$x_channel + 11.0}]
set ring_step [expr {$segment_w + 1.5}]
proc ring_x {q} { expr {$::x_ring + 1.5 + ($q + 1) * $::ring_step} }
set bottom [bottom_head $segment_l]
for {set q -1} {$q <= 32} {incr q} {
    strip $segment_cell $segment_l [ring_x $q] [expr {$q < 0 || $q > 31 ? $bottom - 9.2 : ""}]
}
switch_row [expr {[ring_x -1] - 1.5}] [expr {[ring_x 32] + 1.5}] $bottom -1
for {set k 1} {$k < 16} {incr k} {
    set p [list [ring_x [expr {2 * $k - 2}]] [ring_x [expr {2 * $k}]]]
    set n [list [ring_x [expr {2 * $k - 1}]] [ring_x [expr {2 * $k + 1}]]]
    if {$k % 2} {
        node s${k}p s${k}n $p $n $bottom -1
    } elseif {$k % 4} {
        node s${k}p s${k}n $p $n $head_top 1
    } else {
        node s${k}p s${k}n $p $n $head_top 1 1 [lindex $p 0] [expr {[lindex $n 1] + 0.8}] 0
    }
}

# Join s0p and s0n at both ends of the ring, through the band
node s0p s0n [ring_x 0] [ring_x 1] $head_top 1 1 [ring_x 0] [expr {[ring_x 1] + 0.8}] 0
node s0n s0p [ring_x 30] [ring_x 31] $head_top 1 0 [ring_x 30] [expr {[ring_x 31] + 0.8}] 0

# Link the two switch rows
foreach x [list [expr {[ring_x 5] + $ring_step / 2}] [expr {[ring_x 3] + $ring_step / 2}]] y [list -9.2 -8.0] {
    vwire m3 $x [expr {$bottom + $y}] [expr {$head_top - $y}]
    if {$y < -8.5} {
        stack $x [expr {$bottom + $y}]
        stack $x [expr {$head_top - $y}]
    } else {
        via via2 $x [expr {$bottom + $y}]
        via via2 $x [expr {$head_top - $y}]
    }
}

# Draw the loads
# Each branch runs from its output down one strip and up the next to vdd on the upper switch row's tie.
# The branches are mirrored about the array centre.
puts "folding_stage: loads"
set x_load [expr {[ring_x 32] + 5.0}]
set load_step [expr {$load_strip_w + 1.5}]
proc load_x {k} { expr {$::x_load + $k * $::load_step} }
set y_vdd [expr {$head_top + 9.2}]
set bottom [bottom_head $load_strip_l]
set branches {s0p s0n s4p s4n s8p s8n s12p s12n s12n s12p s8n s8p s4n s4p s0n s0p}
strip $load_cell $load_strip_l [load_x 0] $y_vdd
strip $load_cell $load_strip_l [load_x [expr {2 * [llength $branches] + 1}]] $y_vdd
foreach net $branches k [lsearch -all $branches *] {
    set output [load_x [expr {2 * $k + 1}]]
    set supply [load_x [expr {2 * $k + 2}]]
    strip $load_cell $load_strip_l $output
    strip $load_cell $load_strip_l $supply
    hwire m1 $output $supply $bottom 0.8
    vwire m1 $supply [expr {$head_top + 0.8}] $y_vdd
    stack $output $head_top
    to_band $net $output $head_top
}

# Draw the upper switch row and lead its rails to the edge
set x_rows_end [expr {[load_x [expr {2 * [llength $branches] + 1}]] + 1.5}]
set x_right [expr {$x_rows_end + 3.0}]
switch_row [expr {[ring_x -1] - 1.5}] $x_rows_end $head_top 1

# Shield the band from the rstb rail
# Without it the lowest band line, s0p, coupled 4.2 fF to rstb against 0.7 fF on s0n, and each release of the
# output reset kicked F0 by about 8 mV differentially.
set y_shield [expr {$band_base - 1.5}]
hwire m2 [expr {[ring_x -1] - 1.0}] [expr {$x_rows_end - 0.5}] $y_shield 0.6
for {set x [expr {[ring_x -1] + 1.0}]} {$x < $x_rows_end - 1.5} {set x [expr {$x + 20.0}]} {
    via via1 $x [expr {$y_shield - 0.1}]
}
hwire m1 [expr {$x_rows_end - 0.5}] [expr {$x_right + 0.3}] $y_vdd 0.8
hwire m2 [expr {$x_rows_end - 0.5}] [expr {$x_right + 0.3}] [expr {$head_top + 8.0}]
port_label vdd m1 [expr {$x_right + 0.1}] $y_vdd
port_label rstb m2 [expr {$x_right + 0.1}] [expr {$head_top + 8.0}]

# Lead vdd and rstb over the band and down beside it to the coarse resistors
# The vdd line takes the place of the coarse line that lay above s12n, so s12n keeps its neighbour, and it keeps
# rstb off the band.
puts "folding_stage: coarse resistors and reset switches"
set y_top_vdd [expr {[dict get $band_y [lindex $band_nets end]] + 1.2}]
set y_top_rstb [expr {$y_top_vdd + 1.2}]
set y_low_vdd [expr {[row_base 0] + $row_height + 0.6}]
set y_low_rstb [expr {$y_low_vdd + 1.1}]
set x_drop_rstb [expr {$x_end - 5.0}]
set x_drop_vdd [expr {$x_end - 3.0}]
set x_corridor [expr {[lindex $coarse_centres 0] - 8.0}]
hwire m2 [expr {$x_drop_vdd - 0.2}] [expr {$x_rows_end + 2.2}] $y_top_vdd
hwire m2 [expr {$x_drop_rstb - 0.2}] [expr {$x_rows_end + 1.2}] $y_top_rstb
hwire m2 $x_corridor [expr {$x_drop_vdd + 0.2}] $y_low_vdd
hwire m2 $x_corridor [expr {$x_drop_rstb + 0.2}] $y_low_rstb
foreach x [list $x_drop_vdd $x_drop_rstb [expr {$x_rows_end + 2.0}] [expr {$x_rows_end + 1.0}]] \
        y1 [list $y_low_vdd $y_low_rstb $y_vdd [expr {$head_top + 8.0}]] y2 [list $y_top_vdd $y_top_rstb $y_top_vdd $y_top_rstb] {
    vwire m3 $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}]
    via via2 $x $y1
    via via2 $x $y2
}
via via1 [expr {$x_rows_end + 2.0}] $y_vdd

# Draw the coarse resistors and their reset switches above F0's coarse cells
# Each coarse node is only its drain tracks, a short riser, the bottom head of its strip and one side of its
# reset switch, because its capacitance delays the coarse current into F0 through Rc. The top heads reach s0p
# and s0n through risers onto F0's own tracks.
# The switches are long and weak, so they never short a coarse pair against Rc while F0 settles.
set half_sd [expr {$coarse_reset_l / 2 + 0.145}]
set y_reset [expr {$y_low_rstb + 1.0}]
set y_well [expr {$y_reset + 0.6}]
set y_coarse [expr {$y_well + 1.5}]
set coarse_top [expr {$y_coarse + $coarse_l + 2.0}]
set coarse_step [expr {$coarse_w + 1.5}]
set y_f0 [row_base 0]
foreach b {0 1 2} centre $coarse_centres {
    set p [expr {$centre - $coarse_step / 2}]
    set n [expr {$centre + $coarse_step / 2}]
    set j [lindex $coarse_transitions $b]
    set high [expr {[rising 0 $j] ? "s0n" : "s0p"}]
    set low [expr {$high eq "s0n" ? "s0p" : "s0n"}]

    # Place the strips, the dummies tied to vdd on the switch's well ties
    rect nwell [expr {$centre - 2 * $coarse_step + 0.25}] [expr {$y_low_vdd - 0.5}] \
        [expr {$centre + 2 * $coarse_step - 0.25}] $y_well
    foreach x [list [expr {$p - $coarse_step}] $p $n [expr {$n + $coarse_step}]] role {dummy p n dummy} {
        if {$role ne "dummy"} {
            strip $coarse_cell $coarse_l $x "" $coarse_top
            continue
        }
        strip $coarse_cell $coarse_l $x [expr {$y_low_vdd - 0.3}] $coarse_top
        tie nsd [expr {$x - 0.3}] [expr {$x + 0.3}] [expr {$y_low_vdd - 0.3}] [expr {$y_low_vdd + 0.3}]
        via via1 $x $y_low_vdd
    }

    # Place the reset switch under the heads, its gate on rstb below
    place $coarse_reset $centre [expr {$y_reset - $coarse_reset_sd}]
    set y_gate [expr {$y_reset - $coarse_reset_sd + $coarse_reset_gate}]
    vwire m1 $centre $y_low_rstb $y_gate 0.3
    via via1 $centre $y_low_rstb
    foreach side {-1 1} head [list $p $n] {
        set x_sd [expr {$centre + $side * $half_sd}]
        vwire m1 $x_sd [expr {$y_reset - 0.2}] [expr {$y_coarse - 0.5}] 0.3
        hwire m1 $x_sd $head [expr {$y_coarse - 0.6}]
    }

    # Lead the drain tracks up to the bottom heads
    foreach side {p n} x [list $p $n] y [list $y_cp $y_cn] {
        vwire m3 $x [expr {$y_f0 + $y - 0.2}] [expr {$y_coarse + 0.2}]
        via via2 $x [expr {$y_f0 + $y}]
        stack $x $y_coarse
        port_label c$b$side m1 $x $y_coarse
    }

    # Lead the top heads down to F0's output tracks
    # Both risers reach down to the lower output track, so they cross the same lines.
    foreach side {-1 1} head [list $p $n] net [list $low $high] {
        set x [expr {$centre + $side * 2.8 * $coarse_step}]
        via via1 $head $coarse_top
        hwire m2 $head $x $coarse_top
        vwire m3 $x [expr {$y_f0 + min($y_sp, $y_sn) - 0.2}] [expr {$coarse_top + 0.2}]
        via via2 $x $coarse_top
        via via2 $x [expr {$y_f0 + ($net eq "s0p" ? $y_sp : $y_sn)}]
    }
}

# Draw the band lines
foreach net $band_nets {
    set xs [lsort -real [dict get $band_taps $net]]
    set y [dict get $band_y $net]
    hwire m2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 1.0}] $y
    port_label $net m2 [expr {[lindex $xs end] + 0.7}] $y
}

# Write the cell and its devices
select top cell
expand
puts "folding_stage: [box width] um by [box height] um"
cd $out
gds write folding_stage.gds
writeall force folding_stage {*}[cellname list children folding_stage]
puts "folding_stage: wrote $out/folding_stage.gds"
quit -noprompt
