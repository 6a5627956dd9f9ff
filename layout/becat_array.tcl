# typical sheet resistance (ohm/sq) and one cut (ohm), the kit's figures
array set sheet_ohm {metal1 0.124 metal2 0.124 metal3 0.046 metal4 0.046 metal5 0.0275}
array set cut_ohm {mcon 9.3 via1 4.5 via2 3.41 via3 3.41 via4 0.38}

# resistance of a bus: segments {metal length width} in series, cut groups
# {cut count} in series, each group's cuts in parallel
proc wiring_resistance {segments cuts} {
    global sheet_ohm cut_ohm
    if {[llength $segments] == 0 && [llength $cuts] == 0} {
        error "wiring_resistance: no segments and no cuts"
    }
    set total 0.0
    foreach segment $segments {
        if {[llength $segment] != 3} { error "wiring_resistance: segment '$segment' is not {metal length width}" }
        lassign $segment metal length width
        if {![info exists sheet_ohm($metal)]} { error "wiring_resistance: unknown metal '$metal'" }
        if {!([string is double -strict $length] && [string is double -strict $width]) || $length < 0 || $width <= 0} {
            error "wiring_resistance: segment '$segment' needs a length and a positive width"
        }
        set total [expr {$total + $sheet_ohm($metal) * $length / $width}]
    }
    foreach group $cuts {
        if {[llength $group] != 2} { error "wiring_resistance: cut group '$group' is not {cut count}" }
        lassign $group cut count
        if {![info exists cut_ohm($cut)]} { error "wiring_resistance: unknown cut '$cut'" }
        if {![string is integer -strict $count] || $count <= 0} {
            error "wiring_resistance: cut group '$group' needs a positive count"
        }
        set total [expr {$total + $cut_ohm($cut) / double($count)}]
    }
    return $total
}

# a network of parallel elements, each {conductance own_wiring}: element i
# lowers the conductance G by g_i^2 r_i (first order), as a resistance of
# sum(g_i^2 r_i) / G^2 in series with the whole network would
proc element_share {elements} {
    if {[llength $elements] == 0} { error "element_share: no elements" }
    set total 0.0
    set weighted 0.0
    foreach element $elements {
        if {[llength $element] != 2} { error "element_share: '$element' is not {conductance resistance}" }
        lassign $element g r
        if {!([string is double -strict $g] && [string is double -strict $r]) || $g <= 0 || $r < 0} {
            error "element_share: '$element' needs a positive conductance and a resistance"
        }
        set total [expr {$total + $g}]
        set weighted [expr {$weighted + $g * $g * $r}]
    }
    return [expr {$weighted / ($total * $total)}]
}

# a strip or plate of length l and width w fed at its middle, its load spread
# along it: lumped from the port to the load's middle in each half, the two
# halves in parallel
proc fed_at_middle {metal length width} {
    return [list $metal [expr {$length / 8.0}] $width]
}

# cuts that Magic's GDS output places in a contact area (border, size, spacing
# of the technology's squares-grid rule)
array set cut_rule {mcon {0 0.17 0.19} via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2} via4 {0.19 0.8 0.8}}
proc cut_count {cut width height} {
    global cut_rule
    lassign $cut_rule($cut) border size spacing
    set n 1
    foreach side [list $width $height] {
        set fit [expr {int(floor(($side - 2 * $border + $spacing) / ($size + $spacing) + 1e-6))}]
        set n [expr {$n * max($fit, 0)}]
    }
    return $n
}

# the rest draws; a test that only wants the procedures stops here
if {[info exists becat_procedures_only]} { return }

set spice_file [expr {[info exists env(BECAT_ARRAY_SPICE)] ? $env(BECAT_ARRAY_SPICE) : "spice/becat_array.spice"}]
set out_dir [expr {[info exists env(BECAT_LAYOUT_DIR)] ? $env(BECAT_LAYOUT_DIR) : "build/layout"}]

# lengths from the schematic's .param lines only
proc read_lengths {path} {
    set file [open $path]
    set lengths [dict create]
    while {[gets $file line] >= 0} {
        if {[regexp {^\.param\s+(\w+)\s*=\s*([0-9.eE+-]+)\s*$} $line -> name value]} {
            dict set lengths $name $value
        }
    }
    close $file
    set names {base_length bank_length half_length replica_leg_length}
    for {set n 0} {$n < 30} {incr n} { lappend names leg${n}_length }
    foreach name $names {
        if {![dict exists $lengths $name]} { error "no .param $name in $path" }
        if {[dict get $lengths $name] < 50} { error "$name under 50 um in $path" }
    }
    return $lengths
}
set lengths [read_lengths $spice_file]
proc length {name} { global lengths; return [expr {round([dict get $lengths ${name}_length] / 0.005) * 0.005}] }

# geometry in um
set width 2.0                ;# poly stripe and switch finger
set plain_pitch 2.5          ;# stripe to stripe: poly resistor to poly 0.48
set stack_pitch 2.75         ;# with the gate contact channel on the right
set slot 0.5                 ;# gate 0.15 and contacted diffusion 0.35
set head 0.6                 ;# poly head beyond the resistor body
set gap 0.4                  ;# head to head along a column
set ring 0.8
set gate_line_pitch 0.8

# every shape goes through rect; the top edge is drawn mirrored, in its own
# frame measured down from the array's top
set mirror ""
proc flip {y} { global mirror; return [expr {$mirror eq "" ? $y : $mirror - $y}] }
# coordinates on Magic's 5 nm grid, so that equal lengths stay equal
proc um {value} { return "[format %.3f [expr {round($value / 0.005) * 0.005}]]um" }
proc rect {layer x1 y1 x2 y2} {
    set a [flip $y1]
    set b [flip $y2]
    box [um $x1] [um [expr {min($a, $b)}]] [um $x2] [um [expr {max($a, $b)}]]
    paint $layer
}
proc label_at {name layer x1 y1 x2 y2} {
    set a [flip $y1]
    set b [flip $y2]
    box [um $x1] [um [expr {min($a, $b)}]] [um $x2] [um [expr {max($a, $b)}]]
    label $name c $layer
    port make
}
# inner net named for the benches' probes, not a port: a flat extraction
# cannot tell parallel units apart, so only a label names their nets
proc net_label {name layer x y} {
    set a [flip $y]
    box [um [expr {$x - 0.1}]] [um [expr {$a - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$a + 0.1}]]
    label $name c $layer
}
# a contact area centred on (x, y), side s
proc contact {layer x y s} { rect $layer [expr {$x - $s/2}] [expr {$y - $s/2}] [expr {$x + $s/2}] [expr {$y + $s/2}] }
proc via1_at {x y} { rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]; rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]; contact via1 $x $y 0.26 }
# via1 inside the 0.29 um gate channel, which alone encloses it on metal1
proc channel_via1 {x y} { rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]; contact via1 $x $y 0.26 }
proc via2_at {x y} { rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]; rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]; contact via2 $x $y 0.28 }

# elements: top net, gate, source, fingers, segments, segment length
set elements [dict create]
proc element {name top gate source fingers segments length} {
    global elements
    dict set elements $name [dict create top $top gate $gate source $source fingers $fingers segments $segments length $length]
}
for {set i 0} {$i < 16} {incr i} { element base$i pad base vss 12 1 [length base] }
element half pad base vss 2 4 [length half]
set leg_fingers {5 5 5 5 6 6 6 6 7 7 7 7 8 8 8 8 9 9 10 10 11 11 12 12 13 13 14 15 16}
for {set n 0} {$n < 29} {incr n} { element leg$n pad leg$n vss [lindex $leg_fingers $n] 1 [length leg$n] }
element leg29_0 pad leg29 vss 9 1 [length leg29]
element leg29_1 pad leg29 vss 9 1 [length leg29]
set bank_units {}
foreach {bit count} {5 8 4 4 3 2 2 1} {
    for {set i 0} {$i < $count} {incr i} { element bank${bit}_$i pad bank$bit vss 12 1 [length bank]; lappend bank_units bank${bit}_$i }
}
element bank1_0 pad bank1 vss 6 2 [length bank]
element bank0_0 pad bank0 vss 3 4 [length bank]
for {set i 0} {$i < 6} {incr i} { element replica_base$i zq replica vss_replica 4 3 [length base] }
for {set i 0} {$i < 4} {incr i} { element replica_leg$i zq replica vss_replica 3 2 [length replica_leg] }
foreach {bit count fingers segments} {5 4 3 4 4 2 3 4 3 1 3 4 2 1 2 8 1 1 1 16 0 1 1 32} {
    for {set i 0} {$i < $count} {incr i} { element trial${bit}_$i zq trial$bit vss_replica $fingers $segments [length bank] }
}

# spread the shorter list evenly through the longer one
proc interleave {many few} {
    set result {}
    set n [llength $many]
    set k [llength $few]
    set taken 0
    for {set i 0} {$i < $n} {incr i} {
        lappend result [lindex $many $i]
        while {$taken < $k && ($taken + 0.5) * $n <= ($i + 1) * $k} {
            lappend result [lindex $few $taken]
            incr taken
        }
    }
    while {$taken < $k} { lappend result [lindex $few $taken]; incr taken }
    return $result
}

# floorplan: one band of columns, each a bottom group of segments stacked up
# from the lower edge and a top group stacked down from the upper edge; an
# element whose last segment sits at an edge has its switch stack there
set columns {}
proc column {bottom top} { global columns; lappend columns [list $bottom $top] }
proc one {name} { return [list [list $name 1]] }
# a string folded through the top groups of adjacent columns, down from the
# upper edge and back up in turns, so it enters and ends at the upper edge
proc string_columns {name depths hosts} {
    global elements
    set k [dict get $elements $name segments]
    set total 0
    foreach d $depths { incr total $d }
    if {$total != $k || [llength $depths] % 2 || [llength $depths] != [llength $hosts]} {
        error "string $name: $k segments do not fill columns of $depths"
    }
    set first 1
    set j 0
    foreach d $depths host $hosts {
        set cells {}
        for {set n 0} {$n < $d} {incr n} { lappend cells [list $name [expr {$first + $n}]] }
        if {$j % 2} { set cells [lreverse $cells] }
        column $host $cells
        incr first $d
        incr j
    }
}
# units below the replica bank's strings: bank units spread by bit, and
# main base units placed about the replica base columns' middle
set banks [interleave [lrange $bank_units 0 7] [lrange $bank_units 8 end]]
set units [concat [lrange $banks 0 7] base6 base7 base8 base9 base10 base11 base12 base13 base14 base15 [lrange $banks 8 end]]
proc unit {} { global units; set name [lindex $units 0]; set units [lrange $units 1 end]; return [one $name] }
proc replica_leg_pair {i short1 short2} {
    column [one $short1] [list [list replica_leg$i 1]]
    column [one $short2] [list [list replica_leg$i 2]]
}
proc replica_base_column {i} {
    column [one base$i] [list [list replica_base$i 3] [list replica_base$i 2] [list replica_base$i 1]]
}
# legs: long legs low, short legs high, replica legs between
column [one leg0] [one leg28]
column [one leg1] [one leg27]
replica_leg_pair 0 leg15 leg16
column [one leg2] [one leg26]
column [one leg3] [one leg25]
string_columns trial2_0 {2 2 2 2} [list [one leg8] [one leg9] [one leg10] [one leg11]]
replica_leg_pair 1 leg17 leg18
string_columns trial5_0 {2 2} [list [one leg12] [one leg13]]
string_columns trial5_1 {2 2} [list [one leg14] [unit]]
# half-LSB element: four segments up and down the bottom groups
string_columns trial4_0 {2 2} [list [list {half 1}] [list {half 2}]]
string_columns trial4_1 {2 2} [list [list {half 3}] [list {half 4}]]
# base row: replica base columns in two groups of three about the middle
string_columns trial0_0 {4 4 3 3 3 3 3 3 3 3} [list {} {} [unit] [unit] [unit] [unit] [unit] [unit] [unit] [unit]]
foreach i {0 1 2} { replica_base_column $i }
string_columns trial1_0 {2 2 2 2 2 2 2 2} [list [unit] [unit] [unit] [unit] [unit] [unit] [unit] [unit]]
foreach i {3 4 5} { replica_base_column $i }
string_columns trial5_2 {2 2} [list [unit] [unit]]
string_columns trial5_3 {2 2} [list [unit] [unit]]
string_columns trial3_0 {2 2} [list [unit] [unit]]
string_columns bank0_0 {2 2} [list [unit] [unit]]
column {} [list {bank1_0 2} {bank1_0 1}]
replica_leg_pair 2 leg19 leg20
column [one leg4] [one leg24]
column [one leg5] [one leg23]
replica_leg_pair 3 leg29_0 leg29_1
column [one leg6] [one leg22]
column [one leg7] [one leg21]
if {[llength $units]} { error "units left over: $units" }

# every segment placed once
set placed [dict create]
set c 0
foreach col $columns {
    foreach group {0 1} {
        set n 0
        foreach cell [lindex $col $group] {
            lassign $cell name i
            if {![dict exists $elements $name]} { error "unknown element $name" }
            if {[dict exists $placed "$name $i"]} { error "segment $name $i placed twice" }
            dict set placed "$name $i" [list $c $group $n]
            incr n
        }
    }
    incr c
}
dict for {name e} $elements {
    for {set i 1} {$i <= [dict get $e segments]} {incr i} {
        if {![dict exists $placed "$name $i"]} { error "segment $name $i not placed" }
    }
}

# edges: stacks, lines over them, taps; local frame, 0 at the array's edge
proc edge_fingers {group} {
    global columns elements
    set fmax 1
    foreach col $columns {
        set cells [lindex $col $group]
        if {![llength $cells]} { continue }
        lassign [lindex $cells 0] name i
        if {$i == [dict get $elements $name segments]} { set fmax [expr {max($fmax, [dict get $elements $name fingers])}] }
    }
    return $fmax
}
foreach group {0 1} {
    set fmax($group) [edge_fingers $group]
    set y_top($group) [expr {$ring + 0.5 + $fmax($group) + 0.265 + 0.1}]
    set y_body($group) [expr {$y_top($group) + 1.15 + $head}]
}

# cell positions in a group's frame: body from y to y + length
proc cell_y {cells n group} {
    global elements y_body head gap
    set y $y_body($group)
    for {set m 0} {$m < $n} {incr m} {
        lassign [lindex $cells $m] name i
        set y [expr {$y + [dict get $elements $name length] + 2 * $head + $gap}]
    }
    return $y
}
proc group_end {cells group} {
    global elements head y_body
    if {![llength $cells]} { return [expr {$y_body($group) - $head}] }
    set n [expr {[llength $cells] - 1}]
    lassign [lindex $cells $n] name i
    return [expr {[cell_y $cells $n $group] + [dict get $elements $name length] + $head}]
}
set height 0
foreach col $columns {
    set height [expr {max($height, [group_end [lindex $col 0] 0] + $gap + [group_end [lindex $col 1] 1])}]
}

# column x: stack pitch where a group ends in a stack
set x [expr {$ring + 0.9}]
set columns_x0 $x
set dummy_x [list $x]
set x [expr {$x + $plain_pitch}]
set column_x {}
set c 0
foreach col $columns {
    lappend column_x $x
    set has_stack 0
    foreach group {0 1} {
        set cells [lindex $col $group]
        if {[llength $cells]} {
            lassign [lindex $cells 0] name i
            if {$i == [dict get $elements $name segments]} { set has_stack 1 }
        }
    }
    set x [expr {$x + ($has_stack ? $stack_pitch : $plain_pitch)}]
    incr c
}
lappend dummy_x $x
set columns_x1 [expr {$x + $width}]
set bar_x [expr {$columns_x1 + 0.4}]
set array_x1 [expr {$bar_x + 0.4 + 0.6 + $ring}]
set array_y1 $height

# ends of a segment, in its group's frame: outer (towards the edge) and inner
proc segment_ends {name i} {
    global placed columns elements head
    lassign [dict get $placed "$name $i"] c group n
    set cells [lindex [lindex $columns $c] $group]
    set y [cell_y $cells $n $group]
    set length [dict get $elements $name length]
    return [dict create outer [expr {$y - 0.35}] inner [expr {$y + $length + 0.35}] c $c group $group n $n y $y]
}

# links: walk each string back from its stack; returns its entry end
set links {}
set entries {}
dict for {name e} $elements {
    set k [dict get $e segments]
    set last [segment_ends $name $k]
    if {[dict get $last n] != 0} { error "$name: last segment is not at an edge" }
    set free inner
    for {set i [expr {$k - 1}]} {$i >= 1} {incr i -1} {
        set next [segment_ends $name [expr {$i + 1}]]
        set this [segment_ends $name $i]
        set y_link [dict get $next $free]
        if {[dict get $this c] == [dict get $next c] && [dict get $this group] == [dict get $next group]} {
            set step [expr {[dict get $this n] - [dict get $next n]}]
            if {!(($free eq "inner" && $step == 1) || ($free eq "outer" && $step == -1))} {
                error "$name: segments $i and [expr {$i + 1}] are not neighbours in their column"
            }
            set used [expr {$step == 1 ? "outer" : "inner"}]
            lappend links [list bridge [dict get $this c] [dict get $this group] [expr {min([dict get $this n], [dict get $next n])}]]
        } elseif {[dict get $this group] == [dict get $next group] && abs([dict get $this c] - [dict get $next c]) == 1} {
            set used ""
            foreach end {outer inner} {
                if {abs([dict get $this $end] - $y_link) < 1e-6} { set used $end }
            }
            if {$used eq ""} { error "$name: segments $i and [expr {$i + 1}] have no ends level" }
            lappend links [list across [expr {min([dict get $this c], [dict get $next c])}] [dict get $this group] $y_link $used]
        } else {
            error "$name: segments $i and [expr {$i + 1}] are neither stacked nor side by side"
        }
        set free [expr {$used eq "outer" ? "inner" : "outer"}]
    }
    set first [segment_ends $name 1]
    if {$k == 1} { set free inner }
    lappend entries [list $name [dict get $first c] [dict get $first group] [dict get $first n] $free]
}

# which edge holds each net's stacks; a net on one stack gets a stub to the
# array's edge, several stacks one line over the stacks
set stacks_of_net [dict create]
set c 0
foreach col $columns {
    foreach group {0 1} {
        set cells [lindex $col $group]
        if {![llength $cells]} { continue }
        lassign [lindex $cells 0] name i
        if {$i == [dict get $elements $name segments]} {
            set gate [dict get $elements $name gate]
            dict lappend stacks_of_net $gate $group
        }
    }
    incr c
}
set gate_lines [dict create 0 {} 1 {}]
dict for {net groups} $stacks_of_net {
    if {[llength [lsort -unique $groups]] > 1} { error "gate net $net has stacks on both edges" }
    if {[llength $groups] > 1} { dict lappend gate_lines [lindex $groups 0] $net }
}

# lines in each edge's frame {net y1 y2}: gate lines outermost, then vss,
# then vss_replica and zq on the upper edge; zq reaches over the taps
proc edge_lines {group} {
    global y_top fmax gate_lines gate_line_pitch
    set lines {}
    set y [expr {$y_top($group) - $fmax($group) + 0.1}]
    foreach net [lsort [dict get $gate_lines $group]] {
        lappend lines [list $net [expr {$y - 0.15}] [expr {$y + 0.15}]]
        set y [expr {$y + $gate_line_pitch}]
    }
    set vss_low [expr {[llength [dict get $gate_lines $group]] ? $y - $gate_line_pitch + 0.7 : $y}]
    if {$group == 0} {
        lappend lines [list vss $vss_low [expr {$y_top($group) - 0.2}]]
    } else {
        # zq as wide as its sizing asks, vss_replica next to it
        global zq_width zq_top
        set z1 [expr {$zq_top - 0.15 - $zq_width}]
        set r2 [expr {$z1 - 0.45}]
        lappend lines [list vss $vss_low [expr {$r2 - 3.45}]]
        lappend lines [list vss_replica [expr {$r2 - 3.0}] $r2]
        lappend lines [list zq $z1 $zq_top]
    }
    return $lines
}
set lines(0) [edge_lines 0]
set zq_top [expr {$y_top(1) + 0.55}]
set top_inner [expr {$zq_top - 0.15}]
proc line_of {group net} {
    global lines
    foreach line $lines($group) { if {[lindex $line 0] eq $net} { return [lrange $line 1 2] } }
    error "no $net line on edge $group"
}

# one column of a poly stripe: body from y_body to y_body+length, heads at both ends
proc stripe {x y_body length} {
    global width head poly_area
    set poly_area [expr {$poly_area + $width * $length}]
    rect poly $x [expr {$y_body - $head}] [expr {$x + $width}] $y_body
    rect mrp1 $x $y_body [expr {$x + $width}] [expr {$y_body + $length}]
    rect poly $x [expr {$y_body + $length}] [expr {$x + $width}] [expr {$y_body + $length + $head}]
    foreach y [list [expr {$y_body - $head + 0.08}] [expr {$y_body + $length + $head - 0.25}]] {
        rect pc [expr {$x + 0.08}] $y [expr {$x + $width - 0.08}] [expr {$y + 0.17}]
        rect locali [expr {$x + 0.08}] [expr {$y - 0.08}] [expr {$x + $width - 0.08}] [expr {$y + 0.25}]
        rect viali [expr {$x + 0.08}] $y [expr {$x + $width - 0.08}] [expr {$y + 0.17}]
    }
    rect metal1 $x [expr {$y_body - $head}] [expr {$x + $width}] [expr {$y_body - 0.1}]
    rect metal1 $x [expr {$y_body + $length + 0.1}] [expr {$x + $width}] [expr {$y_body + $length + $head}]
}

# switch stack of f fingers, diffusion top at y_top; rows from the top:
# D M S M D ...; gates G1 (vdd) G2 G2 G1 ...; returns the rows' centres
proc stack {x y_top fingers} {
    global width slot
    set rows [expr {2 * $fingers + 1}]
    # the last row is cut short so that the next vdd gate line clears it
    set g [expr {$y_top - ($rows - 1) * $slot}]
    rect ndiff $x [expr {$g - 0.265}] [expr {$x + $width}] $y_top
    set centres {}
    for {set k 0} {$k < $rows} {incr k} {
        set yc [expr {$y_top - $k * $slot - 0.175}]
        set li_half 0.165
        if {$k == $rows - 1} { set yc [expr {$g - 0.14}]; set li_half 0.085 }
        rect ndiffc [expr {$x + 0.08}] [expr {$yc - 0.085}] [expr {$x + $width - 0.08}] [expr {$yc + 0.085}]
        rect locali [expr {$x + 0.08 - ($li_half < 0.1 ? 0.08 : 0)}] [expr {$yc - $li_half}] [expr {$x + $width - 0.08 + ($li_half < 0.1 ? 0.08 : 0)}] [expr {$yc + $li_half}]
        rect viali [expr {$x + 0.08}] [expr {$yc - 0.085}] [expr {$x + $width - 0.08}] [expr {$yc + 0.085}]
        rect metal1 [expr {$x + 0.02}] [expr {$yc - 0.13}] [expr {$x + $width - 0.02}] [expr {$yc + 0.13}]
        set kind [expr {$k % 2 ? "M" : ($k % 4 == 0 ? "D" : "S")}]
        dict lappend centres $kind $yc
    }
    # code gates, contacted in the channel on the right
    for {set k 0} {$k < 2 * $fingers} {incr k} {
        if {$k % 4 == 0 || $k % 4 == 3} { continue }
        set y1 [expr {$y_top - $k * $slot - 0.5}]
        rect poly [expr {$x - 0.13}] $y1 [expr {$x + 2.41}] [expr {$y1 + 0.15}]
        rect poly [expr {$x + 2.14}] [expr {$y1 - 0.09}] [expr {$x + 2.41}] [expr {$y1 + 0.24}]
        rect pc [expr {$x + 2.19}] [expr {$y1 - 0.01}] [expr {$x + 2.36}] [expr {$y1 + 0.16}]
        rect locali [expr {$x + 2.19}] [expr {$y1 - 0.09}] [expr {$x + 2.36}] [expr {$y1 + 0.24}]
        rect viali [expr {$x + 2.19}] [expr {$y1 - 0.01}] [expr {$x + 2.36}] [expr {$y1 + 0.16}]
        if {$k % 4 == 2} {
            rect poly [expr {$x + 2.14}] [expr {$y1 + 0.15}] [expr {$x + 2.41}] [expr {$y1 + $slot}]
        }
        dict lappend centres G [expr {$y1 + 0.075}]
    }
    # D and M rows joined on metal2 columns; S rows on a wider one
    foreach {kind offset half_width} {D 0.3 0.15 M 1.0 0.15 S 1.7 0.2} {
        if {![dict exists $centres $kind]} { continue }
        set ys [dict get $centres $kind]
        if {[llength $ys] > 1} {
            rect metal2 [expr {$x + $offset - $half_width}] [lindex $ys end] [expr {$x + $offset + $half_width}] [lindex $ys 0]
        }
        foreach y $ys { via1_at [expr {$x + $offset}] $y }
    }
    return $centres
}

# entry of a string: from the head's contact row (li is too resistive to
# spread further) up through metal1 to metal3 over the head and its body
# side; pad goes on to the metal4 plate, zq along metal3 to its line
proc entry {x s direction net} {
    # s: head-body boundary; direction +1 when the body lies above the head
    set d $direction
    foreach {layer a b inset} {metal1 -0.6 1.2 0.0 via1 -0.35 1.05 0.15 metal2 -0.45 1.15 0.05 via2 -0.3 1.0 0.2 metal3 -0.4 1.1 0.1} {
        set y1 [expr {$s + $a * $d}]
        set y2 [expr {$s + $b * $d}]
        rect $layer [expr {$x + $inset}] [expr {min($y1, $y2)}] [expr {$x + 2.0 - $inset}] [expr {max($y1, $y2)}]
    }
    set cuts [list mcon [cut_count mcon 1.84 0.17] via1 [cut_count via1 1.7 1.4] via2 [cut_count via2 1.6 1.3]]
    if {$net eq "pad"} {
        set y1 [expr {$s - 0.25 * $d}]
        set y2 [expr {$s + 0.95 * $d}]
        rect via3 [expr {$x + 0.25}] [expr {min($y1, $y2)}] [expr {$x + 1.75}] [expr {max($y1, $y2)}]
        lappend cuts via3 [cut_count via3 1.5 1.2]
    }
    return $cuts
}

load becat_array -silent
box values 0 0 0 0
select top cell
erase *
set poly_area 0.0
set stripe_count 0

# stripes, links and entries
set c 0
foreach col $columns {
    set x [lindex $column_x $c]
    foreach group {0 1} {
        set mirror [expr {$group ? $height : ""}]
        set cells [lindex $col $group]
        for {set n 0} {$n < [llength $cells]} {incr n} {
            lassign [lindex $cells $n] name i
            stripe $x [cell_y $cells $n $group] [dict get $elements $name length]
            incr stripe_count
        }
    }
    incr c
}
foreach link $links {
    lassign $link kind c group a b
    set mirror [expr {$group ? $height : ""}]
    set x [lindex $column_x $c]
    if {$kind eq "bridge"} {
        set cells [lindex [lindex $columns $c] $group]
        lassign [lindex $cells $a] name i
        set y1 [expr {[cell_y $cells $a $group] + [dict get $elements $name length] + 0.1}]
        set y2 [expr {[cell_y $cells [expr {$a + 1}] $group] - 0.1}]
        rect metal1 $x $y1 [expr {$x + $width}] $y2
    } else {
        set x2 [lindex $column_x [expr {$c + 1}]]
        rect metal1 [expr {$x + $width - 0.1}] [expr {$a - 0.25}] [expr {$x2 + 0.1}] [expr {$a + 0.25}]
    }
}
# pad plate on metal4 over the stripes, with a slot above each zq entry that
# lies away from the upper edge: its path runs up on metal3 and metal4
set plate_x1 [expr {$columns_x1 - 0.25}]
set pad_y1 [expr {$y_body(0) - 0.9}]
set pad_y2 [expr {$height - $y_body(1) + 0.9}]
set mirror ""
rect metal4 0 $pad_y1 $plate_x1 $pad_y2
proc entry_place {item} {
    global columns column_x elements
    lassign $item name c group n end
    set cells [lindex [lindex $columns $c] $group]
    set y [cell_y $cells $n $group]
    set length [dict get $elements $name length]
    if {$end eq "outer"} { return [list [lindex $column_x $c] $y 1] }
    return [list [lindex $column_x $c] [expr {$y + $length}] -1]
}
foreach item $entries {
    lassign $item name c group n end
    if {[dict get $elements $name top] ne "zq" || ($n == 0 && $end eq "outer")} { continue }
    lassign [entry_place $item] x s d
    set mirror $height
    box [um [expr {$x - 0.1}]] [um [flip [expr {$s + 0.75}]]] [um [expr {$x + 2.1}]] [um [flip [expr {$y_body(1) - 0.9}]]]
    erase metal4
}
set mirror ""
# label at the middle of the plate's lower end, clear of the slots
label_at pad metal4 [expr {$plate_x1 / 2 - 0.5}] [expr {$pad_y1 + 0.2}] [expr {$plate_x1 / 2 + 0.5}] [expr {$pad_y1 + 1.2}]

# entry cuts and own wiring of each string, by net
set entry_ohm [dict create]
foreach item $entries {
    lassign $item name c group n end
    set mirror [expr {$group ? $height : ""}]
    set cells [lindex [lindex $columns $c] $group]
    lassign [entry_place $item] x s d
    set net [dict get $elements $name top]
    set cuts [entry $x $s $d $net]
    set groups {}
    foreach {cut count} $cuts { lappend groups [list $cut $count] }
    set r [wiring_resistance {} $groups]
    if {$net eq "zq"} {
        if {$group != 1} { error "$name: a zq entry must be in a top group" }
        # to the zq line over this string's own segments only
        for {set m 0} {$m < $n} {incr m} {
            if {[lindex [lindex $cells $m] 0] ne $name} { error "$name: zq path crosses [lindex $cells $m]" }
        }
        set z2 $zq_top
        rect metal3 [expr {$x + 0.1}] [expr {$z2 - 0.1}] [expr {$x + 1.9}] [expr {$s + ($d > 0 ? 1.1 : 0.4)}]
        set run [expr {max(0.0, $s + 0.3 * $d - $z2)}]
        set on_metal3 [wiring_resistance [list [list metal3 $run 1.8]] {}]
        if {!($n == 0 && $end eq "outer")} {
            # metal4 beside it in the plate's slot, from cuts on the entry
            set y1 [expr {$s - 0.95}]
            set y2 [expr {$s + 0.25}]
            rect via3 [expr {$x + 0.45}] [expr {min($y1, $y2)}] [expr {$x + 1.55}] [expr {max($y1, $y2)}]
            rect metal4 [expr {$x + 0.35}] [expr {$y_body(1) - 1.5}] [expr {$x + 1.65}] [expr {$s + 0.35}]
            set on_metal4 [wiring_resistance [list [list metal4 $run 1.3]] [list [list via3 [cut_count via3 1.1 1.2]]]]
            set on_metal3 [expr {1.0 / (1.0 / $on_metal3 + 1.0 / $on_metal4)}]
        }
        set r [expr {$r + $on_metal3}]
    }
    dict set entry_ohm $name $r
}

# figures at the 50 ohm setting, code 28: base, half-LSB, legs 0 to 14,
# bank bits 4, 3, 2 and the replica with its trials 4, 3, 2 on; each
# element's conductance from its poly alone, switches left out
set on_gates {base replica bank4 bank3 bank2 trial4 trial3 trial2}
for {set n 0} {$n < 15} {incr n} { lappend on_gates leg$n }
set shares [dict create pad {} zq {} vss {} vss_replica {}]
set on_edges [dict create vss {} vss_replica {}]
set conductance [dict create]
dict for {name e} $elements {
    if {[dict get $e gate] ni $on_gates} { continue }
    dict set conductance $name [expr {1.0 / ([dict get $e segments] * [dict get $e length])}]
    dict lappend shares [dict get $e top] [list [dict get $conductance $name] [dict get $entry_ohm $name]]
}
proc share {net} { global shares; return [element_share [dict get $shares $net]] }
# pad: the plate fed at its middle, then each element's own cuts
set wiring [dict create]
dict set wiring pad [expr {[wiring_resistance [list [fed_at_middle metal4 $plate_x1 [expr {$pad_y2 - $pad_y1}]]] {}] + [share pad]}]
# zq: its metal3 line and a metal4 strip over it, in parallel and fed at the
# middle; their width is chosen so that zq comes to 8 times pad
set via3_x0 [expr {$columns_x0 + 0.1}]
set via3_x1 [expr {$plate_x1 - 0.2}]
proc zq_wiring {w} {
    global plate_x1 via3_x0 via3_x1
    set lateral [fed_at_middle metal4 $plate_x1 [expr {2 * $w + 0.15}]]
    set n [cut_count via3 [expr {$via3_x1 - $via3_x0}] [expr {$w - 0.2}]]
    return [expr {[wiring_resistance [list $lateral] [list [list via3 $n]]] + [share zq]}]
}
proc sized {procedure target low high} {
    if {[$procedure $high] > $target} { return $high }
    if {[$procedure $low] < $target} { return $low }
    for {set k 0} {$k < 40} {incr k} {
        set w [expr {($low + $high) / 2.0}]
        if {[$procedure $w] > $target} { set low $w } else { set high $w }
    }
    return $high
}
set zq_width [sized zq_wiring [expr {8.0 * [dict get $wiring pad]}] 0.6 3.2]
dict set wiring zq [zq_wiring $zq_width]
set lines(1) [edge_lines 1]

# edges
set source_ohm [dict create]
foreach group {0 1} {
    set mirror [expr {$group ? $height : ""}]
    set yt $y_top($group)
    set f $fmax($group)
    # stacks
    set c 0
    foreach col $columns {
        set cells [lindex $col $group]
        set x [lindex $column_x $c]
        incr c
        if {![llength $cells]} { continue }
        lassign [lindex $cells 0] name i
        if {$i != [dict get $elements $name segments]} { continue }
        set e [dict get $elements $name]
        set centres [stack $x $yt [dict get $e fingers]]
        net_label x${name}_drain metal2 [expr {$x + 0.3}] [lindex [dict get $centres D] 0]
        net_label x${name}_middle metal2 [expr {$x + 1.0}] [lindex [dict get $centres M] 0]
        # drain up to the outer head of the last segment
        set y_head [expr {$y_body($group) - 0.35}]
        rect metal2 [expr {$x + 0.15}] [lindex [dict get $centres D] 0] [expr {$x + 0.45}] $y_head
        via1_at [expr {$x + 0.3}] $y_head
        # source column down to its line, cuts where they cross
        set source [dict get $e source]
        lassign [line_of $group $source] l1 l2
        set s_rows [dict get $centres S]
        set s_low [tcl::mathfunc::min {*}$s_rows]
        set s_high [tcl::mathfunc::max {*}$s_rows]
        rect metal2 [expr {$x + 1.5}] [expr {min($s_low, $l1)}] [expr {$x + 1.9}] [expr {max($s_high, $l2)}]
        set v1 $l1
        set v2 $l2
        rect via2 [expr {$x + 1.56}] [expr {$v1 + 0.1}] [expr {$x + 1.84}] [expr {$v2 - 0.1}]
        set n_via2 [cut_count via2 0.28 [expr {$v2 - $v1 - 0.2}]]
        # rows off the line reach it along the column: their mean distance,
        # taken as one path
        set distance 0.0
        foreach y $s_rows { set distance [expr {$distance + max(0.0, $v1 - $y, $y - $v2)}] }
        set s [llength $s_rows]
        set r [wiring_resistance [list [list metal2 [expr {$distance / $s}] 0.4]] \
            [list [list mcon [expr {$s * [cut_count mcon 1.84 0.17]}]] [list via1 $s] [list via2 $n_via2]]]
        dict set source_ohm $name $r
        # code gates down the channel to their line, or to the array's edge
        set gate [dict get $e gate]
        set g_top [expr {[lindex [dict get $centres G] 0] + 0.2}]
        set g_low [expr {[lindex [dict get $centres G] end] - 0.2}]
        if {$gate in [dict get $gate_lines $group]} {
            lassign [line_of $group $gate] g1 g2
            set gy [expr {($g1 + $g2) / 2.0}]
            rect metal1 [expr {$x + 2.13}] [expr {min($gy, $g_low) - 0.16}] [expr {$x + 2.42}] $g_top
            channel_via1 [expr {$x + 2.275}] $gy
            via2_at [expr {$x + 2.275}] $gy
        } else {
            set gy [expr {$yt - $f - 0.2}]
            rect metal1 [expr {$x + 2.13}] [expr {min($gy, $g_low) - 0.16}] [expr {$x + 2.42}] $g_top
            channel_via1 [expr {$x + 2.275}] $gy
            rect metal2 [expr {$x + 2.125}] 0 [expr {$x + 2.425}] $gy
            label_at $gate metal2 [expr {$x + 2.125}] 0 [expr {$x + 2.425}] 0.3
        }
    }
    # lines over the stacks
    foreach line $lines($group) {
        lassign $line net y1 y2
        set xa [expr {$net in [dict get $gate_lines $group] ? 0 : $columns_x0}]
        rect metal3 $xa $y1 [expr {$columns_x1 - 0.15}] $y2
        if {$xa == 0} { label_at $net metal3 0 $y1 0.3 $y2 }
    }
    # vdd gates: poly lines across the edge, a bar at the right end
    for {set k 0} {$k < 2 * $f} {incr k} {
        if {!($k % 4 == 0 || $k % 4 == 3)} { continue }
        set y1 [expr {$yt - $k * $slot - 0.5}]
        rect poly [expr {$columns_x0 - 0.3}] $y1 [expr {$bar_x + 0.4}] [expr {$y1 + 0.15}]
    }
    set g_low [expr {$yt - (2 * $f - 1) * $slot - 0.5}]
    rect poly $bar_x [expr {$g_low - 0.1}] [expr {$bar_x + 0.4}] [expr {$yt - 0.25}]
    set yv [expr {$yt - 0.5 + 0.075}]
    set xv [expr {$bar_x + 0.2}]
    rect pc [expr {$bar_x + 0.115}] [expr {$yv - 0.085}] [expr {$bar_x + 0.285}] [expr {$yv + 0.085}]
    rect locali [expr {$bar_x + 0.115}] [expr {$yv - 0.165}] [expr {$bar_x + 0.285}] [expr {$yv + 0.165}]
    rect viali [expr {$bar_x + 0.115}] [expr {$yv - 0.085}] [expr {$bar_x + 0.285}] [expr {$yv + 0.085}]
    via1_at $xv $yv
    via2_at $xv $yv
    contact via3 $xv $yv 0.32
    set vdd_y($group) $yv
    # substrate tap strip between the stacks and the stripes, joined to the ring
    set yt1 [expr {$yt + 0.45}]
    rect psd 0 $yt1 $array_x1 [expr {$yt1 + 0.45}]
    rect locali 0 $yt1 $array_x1 [expr {$yt1 + 0.45}]
    rect psc [expr {$ring + 0.2}] [expr {$yt1 + 0.14}] [expr {$array_x1 - $ring - 0.2}] [expr {$yt1 + 0.31}]
    # dummies: full-height stripes, heads tied to vss
    lassign [line_of $group vss] l1 l2
    set vss_mid [expr {($l1 + $l2) / 2.0}]
    foreach xd $dummy_x {
        set yh [expr {$y_body($group) - 0.35}]
        rect metal2 [expr {$xd + 0.85}] $vss_mid [expr {$xd + 1.15}] $yh
        via1_at [expr {$xd + 1.0}] $yh
        via2_at [expr {$xd + 1.0}] $vss_mid
    }
    # ring ties to the vss strip
    foreach xd $dummy_x {
        set yr [expr {$ring / 2.0}]
        via1_at [expr {$xd + 1.0}] $yr
        via2_at [expr {$xd + 1.0}] $yr
        contact via3 [expr {$xd + 1.0}] $yr 0.32
        rect metal4 [expr {$xd + 0.75}] [expr {$yr - 0.25}] [expr {$xd + 1.25}] [expr {$yr + 0.25}]
    }
}
set mirror ""
foreach xd $dummy_x {
    set y1 $y_body(0)
    set y2 [expr {$height - $y_body(1)}]
    set poly_area [expr {$poly_area + $width * ($y2 - $y1)}]
    rect poly $xd [expr {$y1 - $head}] [expr {$xd + $width}] $y1
    rect mrp1 $xd $y1 [expr {$xd + $width}] $y2
    rect poly $xd $y2 [expr {$xd + $width}] [expr {$y2 + $head}]
    foreach y [list [expr {$y1 - $head + 0.08}] [expr {$y2 + $head - 0.25}]] {
        rect pc [expr {$xd + 0.08}] $y [expr {$xd + $width - 0.08}] [expr {$y + 0.17}]
        rect locali [expr {$xd + 0.08}] [expr {$y - 0.08}] [expr {$xd + $width - 0.08}] [expr {$y + 0.25}]
        rect viali [expr {$xd + 0.08}] $y [expr {$xd + $width - 0.08}] [expr {$y + 0.17}]
    }
    rect metal1 $xd [expr {$y1 - $head}] [expr {$xd + $width}] [expr {$y1 - 0.1}]
    rect metal1 $xd [expr {$y2 + 0.1}] [expr {$xd + $width}] [expr {$y2 + $head}]
    incr stripe_count
}

# substrate guard ring on vss
foreach {x1 y1 x2 y2} [list 0 0 $array_x1 $ring 0 [expr {$array_y1 - $ring}] $array_x1 $array_y1 \
        0 0 $ring $array_y1 [expr {$array_x1 - $ring}] 0 $array_x1 $array_y1] {
    rect psd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
set h [expr {$ring / 2.0}]
foreach {x1 y1 x2 y2} [list 1.0 [expr {$h - 0.085}] [expr {$array_x1 - 1.0}] [expr {$h + 0.085}] \
        1.0 [expr {$array_y1 - $h - 0.085}] [expr {$array_x1 - 1.0}] [expr {$array_y1 - $h + 0.085}] \
        [expr {$h - 0.085}] 1.0 [expr {$h + 0.085}] [expr {$array_y1 - 1.0}] \
        [expr {$array_x1 - $h - 0.085}] 1.0 [expr {$array_x1 - $h + 0.085}] [expr {$array_y1 - 1.0}]] {
    rect psc $x1 $y1 $x2 $y2
    rect viali $x1 $y1 $x2 $y2
}

# vss strips over both edges on metal4 under a metal5 plate; zq and
# vss_replica strips over their lines on the upper edge
dict for {name e} $elements {
    if {[dict get $e gate] ni $on_gates} { continue }
    dict lappend shares [dict get $e source] [list [dict get $conductance $name] [dict get $source_ohm $name]]
    dict lappend on_edges [dict get $e source] [lindex [dict get $placed "$name [dict get $e segments]"] 1]
}
foreach net {vss vss_replica} {
    if {[lsort -unique [dict get $on_edges $net]] ne [expr {$net eq "vss" ? 0 : 1}]} {
        error "$net: the stacks on at 50 ohm are not all on its edge"
    }
}
# via3 between a strip and its line, over the columns
proc via3_count {y1 y2 l1 l2} {
    global via3_x0 via3_x1
    set o1 [expr {max($y1, $l1) + 0.1}]
    set o2 [expr {min($y2, $l2) - 0.1}]
    return [list $o1 $o2 [cut_count via3 [expr {$via3_x1 - $via3_x0}] [expr {$o2 - $o1}]]]
}
# vss: along the lower edge on metal5, metal4 and the metal3 line in
# parallel (as metal5 of the width that conducts alike), through the lower
# strip's via4 and via3, then each element's source path
set strip_y2 [expr {$pad_y1 - 0.45}]
lassign [line_of 0 vss] l1 l2
lassign [via3_count 0 $strip_y2 $l1 $l2] o1 o2 vss_via3
set vss_via4 [cut_count via4 [expr {$plate_x1 - 0.4}] [expr {$strip_y2 - 0.4}]]
set vss_width [expr {$strip_y2 * (1 + $sheet_ohm(metal5) / $sheet_ohm(metal4)) + ($l2 - $l1) * $sheet_ohm(metal5) / $sheet_ohm(metal3)}]
dict set wiring vss [expr {[wiring_resistance [list [fed_at_middle metal5 $plate_x1 $vss_width]] [list [list via4 $vss_via4] [list via3 $vss_via3]]] + [share vss]}]
# vss_replica: its line and a metal4 strip over part of it, in parallel and
# fed at the middle; the strip's width brings it to 8 times vss
lassign [line_of 1 vss_replica] r1 r2
lassign [line_of 1 vss] v1 v2
proc vss_replica_wiring {w} {
    global plate_x1 r1 r2
    lassign [via3_count [expr {$r2 - $w}] $r2 $r1 $r2] o1 o2 n
    set lateral [fed_at_middle metal4 $plate_x1 [expr {$r2 - $r1 + $w}]]
    return [expr {[wiring_resistance [list $lateral] [list [list via3 $n]]] + [share vss_replica]}]
}
set vr_width [sized vss_replica_wiring [expr {8.0 * [dict get $wiring vss]}] 0.6 [expr {$r2 - $r1}]]
dict set wiring vss_replica [vss_replica_wiring $vr_width]

set strips(0) [list [list vss 0 $strip_y2]]
set strips(1) [list [list zq [expr {$top_inner - $zq_width}] $top_inner] [list vss_replica [expr {$r2 - $vr_width}] $r2] [list vss 0 $v2]]
foreach group {0 1} {
    set mirror [expr {$group ? $height : ""}]
    foreach strip $strips($group) {
        lassign $strip net y1 y2
        rect metal4 0 $y1 $plate_x1 $y2
        lassign [line_of $group $net] l1 l2
        lassign [via3_count $y1 $y2 $l1 $l2] o1 o2 n
        rect via3 $via3_x0 $o1 $via3_x1 $o2
        if {$net eq "vss"} {
            rect via4 0.2 [expr {$y1 + 0.2}] [expr {$plate_x1 - 0.2}] [expr {$y2 - 0.2}]
        } else {
            label_at $net metal4 [expr {$plate_x1 / 2 - 0.5}] $y1 [expr {$plate_x1 / 2 + 0.5}] $y2
        }
    }
}
set mirror ""
rect metal5 0 0 $array_x1 $array_y1
label_at vss metal5 [expr {$array_x1 / 2 - 1}] 1 [expr {$array_x1 / 2 + 1}] 3
set yv0 $vdd_y(0)
set yv1 [expr {$height - $vdd_y(1)}]
rect metal4 [expr {$bar_x - 0.2}] [expr {$yv0 - 0.3}] [expr {$bar_x + 0.6}] [expr {$yv1 + 0.3}]
label_at vdd metal4 [expr {$bar_x - 0.2}] [expr {($yv0 + $yv1) / 2 - 0.5}] [expr {$bar_x + 0.6}] [expr {($yv0 + $yv1) / 2 + 0.5}]

set area [expr {$array_x1 * $array_y1}]
puts "columns = [llength $columns], fingers low [set fmax(0)], high [set fmax(1)]"
puts [format "area = %.1f um2 (%.4f mm2), %.1f x %.1f um" $area [expr {$area * 1e-6}] $array_x1 $array_y1]
puts "stripes = $stripe_count"
puts [format "poly area = %.1f um2 (%.4f mm2), dummies included" $poly_area [expr {$poly_area * 1e-6}]]

# main base units and replica base strings about one middle
set base_x {}
set replica_x {}
set c 0
foreach col $columns {
    foreach cell [concat {*}$col] {
        set name [lindex $cell 0]
        if {[string match base* $name]} { lappend base_x [expr {[lindex $column_x $c] + 1.0}] }
        if {[string match replica_base* $name]} { lappend replica_x [expr {[lindex $column_x $c] + 1.0}] }
    }
    incr c
}
proc mean {values} { return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}] }
puts [format "base centroid = %.2f um, replica base centroid = %.2f um" [mean $base_x] [mean $replica_x]]

file mkdir $out_dir
cd $out_dir
set file [open becat_array_wiring.spice w]
puts $file "* wiring resistance of becat_array's buses at typical, from the drawn widths,"
puts $file "* lengths and cuts; each as an equivalent length of metal4 10 um wide"
puts $file ".subckt becat_array_wiring pad pad_array zq zq_array vss vss_array vss_replica_array"
foreach {name net a b} {rpad pad pad pad_array rzq zq zq zq_array rvss vss vss vss_array rvss_replica vss_replica vss vss_replica_array} {
    set r [dict get $wiring $net]
    puts $file "* $net [format %.4f $r] ohm"
    puts $file "$name $a $b sky130_fd_pr__res_generic_m4 w=10 l=[format %.4f [expr {$r * 10 / $sheet_ohm(metal4)}]]"
    puts [format "wiring_%s_ohm = %.4f" $net $r]
}
puts $file ".ends"
close $file
puts [format "wiring_zq_ratio = %.3f" [expr {[dict get $wiring zq] / [dict get $wiring pad]}]]
puts [format "wiring_vss_replica_ratio = %.3f" [expr {[dict get $wiring vss_replica] / [dict get $wiring vss]}]]
foreach net {pad zq vss vss_replica} { puts [format "element share %s = %.4f ohm" $net [share $net]] }
puts [format "strip widths: zq %.2f um, vss_replica %.2f um" $zq_width $vr_width]

save becat_array
gds write becat_array
quit -noprompt
