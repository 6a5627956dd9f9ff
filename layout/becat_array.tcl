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
# fed at one end: lumped from the port to the load's middle
proc fed_at_end {metal length width} {
    return [list $metal [expr {$length / 2.0}] $width]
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

# fingers, poly width and segment count of each element, from its becat_leg
# line and its segment lines
proc read_switches {path lengths} {
    set file [open $path]
    set switches [dict create]
    set segments [dict create]
    while {[gets $file line] >= 0} {
        if {[regexp {^x(\w+)\s.*\sbecat_leg\s(.*)$} $line -> name values]} {
            if {![regexp {fingers=(\d+)} $values -> fingers]} { error "$name: no fingers in $path" }
            set width 2.0
            if {[regexp {width=\{?([\w.]+)\}?} $values -> width] && ![string is double -strict $width]} {
                set width [dict get $lengths $width]
            }
            dict set switches $name [dict create fingers $fingers width $width segments 1]
        } elseif {[regexp {^x(\w+)_segment\d+\s} $line -> name]} {
            dict incr segments $name
        }
    }
    close $file
    dict for {name count} $segments {
        if {![dict exists $switches $name]} { error "segments of $name without its becat_leg line in $path" }
        dict set switches $name segments [expr {$count + 1}]
    }
    return $switches
}
set switches [read_switches $spice_file $lengths]

# geometry in um
set finger 2.0               ;# switch finger
set dummy_width 2.0
set poly_space 0.5           ;# poly resistor to poly 0.48
set stack_pitch 2.75         ;# with the gate contact channel on the right
set slot 0.5                 ;# gate 0.15 and contacted diffusion 0.35
set head 0.6                 ;# poly head beyond the resistor body
set gap 0.4                  ;# head to head along a column
set ring 0.8

# every shape goes through rect; the top edge is drawn mirrored, in its own
# frame measured down from the array's top; the array sits lifted over the
# routing band below it
set mirror ""
set lift 0.0
proc flip {y} { global mirror lift; return [expr {($mirror eq "" ? $y : $mirror - $y) + $lift}] }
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

# elements: top net, gate, source, segments, segment length; fingers and
# poly width from the schematic
set elements [dict create]
proc element {name top gate source segments length} {
    global elements switches
    if {![dict exists $switches $name]} { error "no element $name in the schematic" }
    set switch [dict get $switches $name]
    if {[dict get $switch segments] != $segments} { error "$name: $segments segments, the schematic has [dict get $switch segments]" }
    dict set elements $name [dict create top $top gate $gate source $source segments $segments length $length \
        fingers [dict get $switch fingers] width [dict get $switch width]]
}
for {set i 0} {$i < 16} {incr i} { element base$i pad base vss 1 [length base] }
element half pad base vss 4 [length half]
for {set n 0} {$n < 29} {incr n} { element leg$n pad leg$n vss 1 [length leg$n] }
element leg29_0 pad leg29 vss 1 [length leg29]
element leg29_1 pad leg29 vss 1 [length leg29]
set bank_units {}
foreach {bit count} {5 8 4 4 3 2 2 1} {
    for {set i 0} {$i < $count} {incr i} { element bank${bit}_$i pad bank$bit vss 1 [length bank]; lappend bank_units bank${bit}_$i }
}
element bank1_0 pad bank1 vss 2 [length bank]
element bank0_0 pad bank0 vss 4 [length bank]
for {set i 0} {$i < 6} {incr i} { element replica_base$i zq replica vss_replica 3 [length base] }
for {set i 0} {$i < 4} {incr i} { element replica_leg$i zq replica vss_replica 2 [length replica_leg] }
foreach {bit count segments} {5 4 4 4 2 4 3 1 4 2 1 8 1 1 16 0 1 32} {
    for {set i 0} {$i < $count} {incr i} { element trial${bit}_$i zq trial$bit vss_replica $segments [length bank] }
}
if {[dict size $elements] != [dict size $switches]} { error "the schematic has elements that are not drawn" }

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
# the upper edge's stack top moves in once its lines are sized
foreach group {0 1} {
    set fmax($group) [edge_fingers $group]
    set y_top($group) [expr {$ring + 0.5 + $fmax($group) + 0.265 + 0.1}]
}
set stack_top $y_top(1)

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
proc frames {} {
    global y_top y_body head columns height gap
    foreach group {0 1} { set y_body($group) [expr {$y_top($group) + 1.15 + $head}] }
    set height 0
    foreach col $columns {
        set height [expr {max($height, [group_end [lindex $col 0] 0] + $gap + [group_end [lindex $col 1] 1])}]
    }
}
frames

# column x: the widest stripe plus the poly resistor space, at least the
# stack pitch where a group ends in a stack
set x [expr {$ring + 0.9}]
set columns_x0 $x
set dummy_x [list $x]
set x [expr {$x + $dummy_width + $poly_space}]
set column_x {}
set column_width {}
foreach col $columns {
    lappend column_x $x
    set has_stack 0
    set w 0
    foreach group {0 1} {
        set cells [lindex $col $group]
        if {[llength $cells]} {
            lassign [lindex $cells 0] name i
            if {$i == [dict get $elements $name segments]} { set has_stack 1 }
        }
        foreach cell $cells { set w [expr {max($w, [dict get $elements [lindex $cell 0] width])}] }
    }
    lappend column_width $w
    set x [expr {$x + max($w + $poly_space, $has_stack ? $stack_pitch : 0)}]
}
lappend dummy_x $x
set columns_x1 [expr {$x + $dummy_width}]
set bar_x [expr {$columns_x1 + 0.4}]
set array_x1 [expr {$bar_x + 0.4 + 0.6 + $ring}]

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
            lappend links [list bridge [dict get $this c] [dict get $this group] [expr {min([dict get $this n], [dict get $next n])}] {} [dict get $e width]]
        } elseif {[dict get $this group] == [dict get $next group] && abs([dict get $this c] - [dict get $next c]) == 1} {
            set used ""
            foreach end {outer inner} {
                if {abs([dict get $this $end] - $y_link) < 1e-6} { set used $end }
            }
            if {$used eq ""} { error "$name: segments $i and [expr {$i + 1}] have no ends level" }
            lappend links [list across [expr {min([dict get $this c], [dict get $next c])}] [dict get $this group] \
                [expr {$y_link - $y_body([dict get $this group])}] $used [dict get $e width]]
        } else {
            error "$name: segments $i and [expr {$i + 1}] are neither stacked nor side by side"
        }
        set free [expr {$used eq "outer" ? "inner" : "outer"}]
    }
    set first [segment_ends $name 1]
    if {$k == 1} { set free inner }
    lappend entries [list $name [dict get $first c] [dict get $first group] [dict get $first n] $free]
}

# which edge holds each net's stacks, and in which columns
set stacks_of_net [dict create]
set c 0
foreach col $columns {
    foreach group {0 1} {
        set cells [lindex $col $group]
        if {![llength $cells]} { continue }
        lassign [lindex $cells 0] name i
        if {$i == [dict get $elements $name segments]} {
            dict lappend stacks_of_net [dict get $elements $name gate] [list $group $c]
        }
    }
    incr c
}
set edge_nets [dict create 0 {} 1 {}]
dict for {net stacks} $stacks_of_net {
    set groups [lsort -unique [lmap stack $stacks {lindex $stack 0}]]
    if {[llength $groups] > 1} { error "gate net $net has stacks on both edges" }
    dict lappend edge_nets $groups $net
}

# gate pins: one slot a driver along the lower edge, in the drivers' order
set slot_pitch 3.68          ;# becat_driver 2.6 wide, in a row
set slot_nets {base base}    ;# two drivers on the base
for {set n 29} {$n >= 0} {incr n -1} { lappend slot_nets leg$n }
for {set n 5} {$n >= 0} {incr n -1} { lappend slot_nets bank$n }
lappend slot_nets replica
for {set n 5} {$n >= 0} {incr n -1} { lappend slot_nets trial$n }
if {[lsort -unique $slot_nets] ne [lsort [dict keys $stacks_of_net]]} { error "slots and gate nets differ" }
set upper_nets {}
foreach net $slot_nets {
    if {$net in [dict get $edge_nets 1] && $net ni $upper_nets} { lappend upper_nets $net }
}

# lines in each edge's frame {net y1 y2}; metal3 0.34 holds a via2 cut,
# 0.45 apart beside a line over 3 um wide
set line_half 0.17
set line_pitch 0.64
set lines(0) [list [list vss [expr {$y_top(0) - $fmax(0) + 0.1}] [expr {$y_top(0) - 0.2}]]]
# upper edge, inwards: vss over the ring, gate lines, vss_replica over the
# replica stacks' sources, zq where the strings' risers reach it; on metal4
# the vss strip, then vss_replica's out over the gate lines and zq's over
# the vss_replica line, both as wide as the room between
proc upper_lines {} {
    global y_top upper_nets line_half line_pitch
    set yt $y_top(1)
    set lines [list [list vss 0.3 1.6]]
    set y [expr {1.9 + $line_half}]
    foreach net [lreverse $upper_nets] {
        lappend lines [list $net [expr {$y - $line_half}] [expr {$y + $line_half}]]
        set y [expr {$y + $line_pitch}]
    }
    lappend lines [list vss_replica [expr {$y - $line_pitch + $line_half + 0.45}] [expr {$yt - 0.95}]] [list zq [expr {$yt - 0.5}] [expr {$yt + 0.55}]]
    return $lines
}
# metal4 strips of the upper edge {net y1 y2}
proc upper_strips {zq_width} {
    global y_top vr_strip
    set top_inner [expr {$y_top(1) + 0.4}]
    set z1 [expr {$top_inner - $zq_width}]
    set r1 [expr {$vr_strip eq "" ? 2.05 : $z1 - 0.45 - $vr_strip}]
    return [list [list vss 0 1.6] [list vss_replica $r1 [expr {$z1 - 0.45}]] [list zq $z1 $top_inner]]
}
set vr_strip ""
proc line_of {group net} {
    global lines
    foreach line $lines($group) { if {[lindex $line 0] eq $net} { return [lrange $line 1 2] } }
    error "no $net line on edge $group"
}

# one column of a poly stripe: body from y_body to y_body+length, heads at both ends
# head contact row across the stripe, 0.08 um inside each side: five cuts
# in a 2 um head, seven in a 2.5 um one
proc head_row {width} { return [expr {$width - 0.16}] }
proc stripe {x y_body length width} {
    global head poly_area
    set poly_area [expr {$poly_area + $width * $length}]
    rect poly $x [expr {$y_body - $head}] [expr {$x + $width}] $y_body
    rect mrp1 $x $y_body [expr {$x + $width}] [expr {$y_body + $length}]
    rect poly $x [expr {$y_body + $length}] [expr {$x + $width}] [expr {$y_body + $length + $head}]
    set x1 [expr {$x + 0.08}]
    set x2 [expr {$x1 + [head_row $width]}]
    foreach y [list [expr {$y_body - $head + 0.08}] [expr {$y_body + $length + $head - 0.25}]] {
        rect pc $x1 $y $x2 [expr {$y + 0.17}]
        rect locali $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.25}]
        rect viali $x1 $y $x2 [expr {$y + 0.17}]
    }
    rect metal1 $x [expr {$y_body - $head}] [expr {$x + $width}] [expr {$y_body - 0.1}]
    rect metal1 $x [expr {$y_body + $length + 0.1}] [expr {$x + $width}] [expr {$y_body + $length + $head}]
}

# rows of a switch stack of f fingers, diffusion top at y_top, from the top:
# D M S M D ...; gates G1 (vdd) G2 G2 G1 ...; the last row is cut short so
# that the next vdd gate line clears it
proc stack_rows {y_top fingers} {
    global slot
    set rows [expr {2 * $fingers + 1}]
    set g [expr {$y_top - ($rows - 1) * $slot}]
    set centres [dict create]
    for {set k 0} {$k < $rows} {incr k} {
        set yc [expr {$k == $rows - 1 ? $g - 0.14 : $y_top - $k * $slot - 0.175}]
        dict lappend centres [expr {$k % 2 ? "M" : ($k % 4 == 0 ? "D" : "S")}] $yc
    }
    for {set k 0} {$k < 2 * $fingers} {incr k} {
        if {$k % 4 == 0 || $k % 4 == 3} { continue }
        dict lappend centres G [expr {$y_top - $k * $slot - 0.425}]
    }
    return $centres
}
# the stack drawn; returns its rows' centres
proc stack {x y_top fingers} {
    global finger slot
    set width $finger
    set rows [expr {2 * $fingers + 1}]
    set g [expr {$y_top - ($rows - 1) * $slot}]
    rect ndiff $x [expr {$g - 0.265}] [expr {$x + $width}] $y_top
    for {set k 0} {$k < $rows} {incr k} {
        set yc [expr {$y_top - $k * $slot - 0.175}]
        set li_half 0.165
        if {$k == $rows - 1} { set yc [expr {$g - 0.14}]; set li_half 0.085 }
        rect ndiffc [expr {$x + 0.08}] [expr {$yc - 0.085}] [expr {$x + $width - 0.08}] [expr {$yc + 0.085}]
        rect locali [expr {$x + 0.08 - ($li_half < 0.1 ? 0.08 : 0)}] [expr {$yc - $li_half}] [expr {$x + $width - 0.08 + ($li_half < 0.1 ? 0.08 : 0)}] [expr {$yc + $li_half}]
        rect viali [expr {$x + 0.08}] [expr {$yc - 0.085}] [expr {$x + $width - 0.08}] [expr {$yc + 0.085}]
        rect metal1 [expr {$x + 0.02}] [expr {$yc - 0.13}] [expr {$x + $width - 0.02}] [expr {$yc + 0.13}]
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
    }
    # D and M rows joined on metal2 columns; S rows on a wider one
    set centres [stack_rows $y_top $fingers]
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
# source rows to their line up a metal2 column, cut where it crosses the
# line; rows off the line reach it along the column: their mean distance,
# taken as one path
proc source_wiring {rows l1 l2} {
    set distance 0.0
    foreach y $rows { set distance [expr {$distance + max(0.0, $l1 - $y, $y - $l2)}] }
    set s [llength $rows]
    return [wiring_resistance [list [list metal2 [expr {$distance / $s}] 0.4]] \
        [list [list mcon [expr {$s * [cut_count mcon 1.84 0.17]}]] [list via1 $s] [list via2 [cut_count via2 0.28 [expr {$l2 - $l1 - 0.2}]]]]]
}

# entry of a string: from the head's contact row (li is too resistive to
# spread further) up through metal1 to metal3 over the head and its body
# side; pad goes on to the metal4 plate, zq along metal3 to its line
proc entry {x s direction net width} {
    # s: head-body boundary; direction +1 when the body lies above the head
    set d $direction
    foreach {layer a b inset} {metal1 -0.6 1.2 0.0 via1 -0.35 1.05 0.15 metal2 -0.45 1.15 0.05 via2 -0.3 1.0 0.2 metal3 -0.4 1.1 0.1} {
        set y1 [expr {$s + $a * $d}]
        set y2 [expr {$s + $b * $d}]
        rect $layer [expr {$x + $inset}] [expr {min($y1, $y2)}] [expr {$x + $width - $inset}] [expr {max($y1, $y2)}]
    }
    if {$net eq "pad"} {
        set y1 [expr {$s - 0.25 * $d}]
        set y2 [expr {$s + 0.95 * $d}]
        rect via3 [expr {$x + 0.25}] [expr {min($y1, $y2)}] [expr {$x + $width - 0.25}] [expr {max($y1, $y2)}]
    }
}
proc entry_place {item} {
    global columns column_x elements
    lassign $item name c group n end
    set cells [lindex [lindex $columns $c] $group]
    set y [cell_y $cells $n $group]
    set length [dict get $elements $name length]
    if {$end eq "outer"} { return [list [lindex $column_x $c] $y 1] }
    return [list [lindex $column_x $c] [expr {$y + $length}] -1]
}
# a string's own wiring: its entry's cuts, and for zq the riser on metal3
# to the zq line, with metal4 beside it in the plate's slot
proc entry_wiring {item} {
    global elements columns zq_top
    lassign $item name c group n end
    set net [dict get $elements $name top]
    set w [dict get $elements $name width]
    lassign [entry_place $item] x s d
    set cuts [list [list mcon [cut_count mcon [head_row $w] 0.17]] [list via1 [cut_count via1 [expr {$w - 0.3}] 1.4]] \
        [list via2 [cut_count via2 [expr {$w - 0.4}] 1.3]]]
    if {$net eq "pad"} { lappend cuts [list via3 [cut_count via3 [expr {$w - 0.5}] 1.2]] }
    set r [wiring_resistance {} $cuts]
    if {$net ne "zq"} { return $r }
    if {$group != 1} { error "$name: a zq entry must be in a top group" }
    # to the zq line over this string's own segments only
    set cells [lindex [lindex $columns $c] $group]
    for {set m 0} {$m < $n} {incr m} {
        if {[lindex [lindex $cells $m] 0] ne $name} { error "$name: zq path crosses [lindex $cells $m]" }
    }
    set run [expr {max(0.0, $s + 0.3 * $d - $zq_top)}]
    set on_metal3 [wiring_resistance [list [list metal3 $run [expr {$w - 0.2}]]] {}]
    if {!($n == 0 && $end eq "outer")} {
        set on_metal4 [wiring_resistance [list [list metal4 $run [expr {$w - 0.7}]]] [list [list via3 [cut_count via3 [expr {$w - 0.9}] 1.2]]]]
        set on_metal3 [expr {1.0 / (1.0 / $on_metal3 + 1.0 / $on_metal4)}]
    }
    return [expr {$r + $on_metal3}]
}

# figures at the 50 ohm setting, code 28: base, half-LSB, legs 0 to 14,
# bank bits 4, 3, 2 and the replica with its trials 4, 3, 2 on; each
# element's conductance from its poly alone, switches left out
set on_gates {base replica bank4 bank3 bank2 trial4 trial3 trial2}
for {set n 0} {$n < 15} {incr n} { lappend on_gates leg$n }
set conductance [dict create]
set on_edges [dict create vss {} vss_replica {}]
dict for {name e} $elements {
    if {[dict get $e gate] ni $on_gates} { continue }
    dict set conductance $name [expr {1.0 / ([dict get $e segments] * [dict get $e length])}]
    dict lappend on_edges [dict get $e source] [lindex [dict get $placed "$name [dict get $e segments]"] 1]
}
foreach net {vss vss_replica} {
    if {[lsort -unique [dict get $on_edges $net]] ne [expr {$net eq "vss" ? 0 : 1}]} {
        error "$net: the stacks on at 50 ohm are not all on its edge"
    }
}
set zq_top [expr {$y_top(1) + 0.55}]
set shares [dict create pad {} zq {} vss {} vss_replica {}]
foreach item $entries {
    set name [lindex $item 0]
    if {![dict exists $conductance $name]} { continue }
    dict lappend shares [dict get $elements $name top] [list [dict get $conductance $name] [entry_wiring $item]]
}
proc share {net} { global shares; return [element_share [dict get $shares $net]] }
proc source_shares {} {
    global elements placed y_top conductance shares
    foreach net {vss vss_replica} { dict set shares $net {} }
    dict for {name e} $elements {
        if {![dict exists $conductance $name]} { continue }
        set group [lindex [dict get $placed "$name [dict get $e segments]"] 1]
        lassign [line_of $group [dict get $e source]] l1 l2
        set rows [dict get [stack_rows $y_top($group) [dict get $e fingers]] S]
        dict lappend shares [dict get $e source] [list [dict get $conductance $name] [source_wiring $rows $l1 $l2]]
    }
}

set plate_x1 [expr {$columns_x1 - 0.25}]
set via3_x0 [expr {$columns_x0 + 0.1}]
set via3_x1 [expr {$plate_x1 - 0.2}]
# via3 between a strip and its line, over the columns
proc via3_count {y1 y2 l1 l2} {
    global via3_x0 via3_x1
    set o1 [expr {max($y1, $l1) + 0.1}]
    set o2 [expr {min($y2, $l2) - 0.1}]
    return [list $o1 $o2 [cut_count via3 [expr {$via3_x1 - $via3_x0}] [expr {$o2 - $o1}]]]
}
proc sized {procedure target low high} {
    if {[$procedure $high] > $target || [$procedure $low] < $target} {
        error "$procedure: no width from $low to $high um gives [format %.4f $target] ohm"
    }
    for {set k 0} {$k < 40} {incr k} {
        set w [expr {($low + $high) / 2.0}]
        if {[$procedure $w] > $target} { set low $w } else { set high $w }
    }
    return $high
}
# a strip and its line on the upper edge, in parallel where via3 joins
# them, fed at the left end where the macro joins them
proc upper_wiring {net zq_width} {
    global plate_x1
    lassign [line_of 1 $net] l1 l2
    foreach strip [upper_strips $zq_width] { if {[lindex $strip 0] eq $net} { lassign [lrange $strip 1 2] y1 y2 } }
    lassign [via3_count $y1 $y2 $l1 $l2] o1 o2 n
    set width [expr {$l2 - $l1}]
    set cuts {}
    if {$y2 - $y1 >= 0.3 && $n > 0} {
        set width [expr {$width + $y2 - $y1}]
        set cuts [list [list via3 $n]]
    }
    return [expr {[wiring_resistance [list [fed_at_end metal4 $plate_x1 $width]] $cuts] + [share $net]}]
}
proc zq_wiring {w} { return [upper_wiring zq $w] }
# vss_replica as the upper stacks' top moves in
proc vss_replica_wiring {yt} {
    global y_top lines zq_width
    set y_top(1) $yt
    set lines(1) [upper_lines]
    source_shares
    return [upper_wiring vss_replica $zq_width]
}
# vss: along the lower edge on metal5, metal4 and the metal3 line in
# parallel (as metal5 of the width that conducts alike), through the lower
# strip's via4 and via3, then each element's source path
set pad_y1 [expr {$y_body(0) - 0.9}]
set strip_y2 [expr {$pad_y1 - 0.45}]
lassign [line_of 0 vss] l1 l2
lassign [via3_count 0 $strip_y2 $l1 $l2] o1 o2 vss_via3
set vss_via4 [cut_count via4 [expr {$plate_x1 - 0.4}] [expr {$strip_y2 - 0.4}]]
set vss_width [expr {$strip_y2 * (1 + $sheet_ohm(metal5) / $sheet_ohm(metal4)) + ($l2 - $l1) * $sheet_ohm(metal5) / $sheet_ohm(metal3)}]

# zq's strip sized to 8 times pad, then the upper stacks' top moved in
# until vss_replica comes to 8 times vss; the plate's height feeds back
# into pad, so until nothing moves
set wiring [dict create]
set zq_width 1.0
set lines(1) [upper_lines]
source_shares
dict set wiring vss [expr {[wiring_resistance [list [fed_at_middle metal5 $plate_x1 $vss_width]] [list [list via4 $vss_via4] [list via3 $vss_via3]]] + [share vss]}]
for {set pass 0} {1} {incr pass} {
    if {$pass > 8} { error "the upper edge does not settle" }
    set top $y_top(1)
    frames
    set zq_top [expr {$y_top(1) + 0.55}]
    set pad_y2 [expr {$height - $y_body(1) + 0.9}]
    # pad: the plate fed at its middle, then each element's own cuts
    dict set wiring pad [expr {[wiring_resistance [list [fed_at_middle metal4 $plate_x1 [expr {$pad_y2 - $pad_y1}]]] {}] + [share pad]}]
    set zq_width [sized zq_wiring [expr {8.0 * [dict get $wiring pad]}] 0.6 40]
    set yt [sized vss_replica_wiring [expr {8.0 * [dict get $wiring vss]}] $stack_top [expr {$stack_top + 60}]]
    vss_replica_wiring [expr {ceil($yt / 0.005 - 1e-6) * 0.005}]
    if {abs($y_top(1) - $top) < 1e-6} { break }
}
# the vss_replica strip trimmed from the gate lines' side, off the grid step
proc vr_trim {w} { global vr_strip zq_width; set vr_strip $w; return [upper_wiring vss_replica $zq_width] }
lassign [lindex [upper_strips $zq_width] 1] net y1 y2
set vr_strip [expr {floor([sized vr_trim [expr {8.0 * [dict get $wiring vss]}] 0.6 [expr {$y2 - $y1}]] / 0.005) * 0.005}]
dict set wiring zq [zq_wiring $zq_width]
dict set wiring vss_replica [upper_wiring vss_replica $zq_width]
set array_y1 $height

# right channel: a metal2 track an upper gate net beyond the vdd bar, the
# innermost line's leftmost
set channel_pitch 0.4        ;# metal2 0.2, pads 0.3, space 0.14
set channel_of [dict create]
set k 0
foreach net $upper_nets {
    dict set channel_of $net [expr {$bar_x + 0.75 + $k * $channel_pitch}]
    incr k
}
set cell_x1 [expr {max($array_x1, $bar_x + 0.75 + ($k - 1) * $channel_pitch + 0.2)}]
# the lower stacks' stubs, to the band below the ring
set stubs {}
set line_start [dict create]
dict for {net stacks} $stacks_of_net {
    foreach stack $stacks {
        lassign $stack group c
        set x [expr {[lindex $column_x $c] + 2.275}]
        if {$group == 0} { lappend stubs [list $net $x] }
        if {![dict exists $line_start $net] || $x < [dict get $line_start $net]} { dict set line_start $net $x }
    }
}
# band tracks from the array down: a net's track above every net whose
# slot's drop passes its stubs, otherwise in slot order
set clearance 0.45           ;# metal2 0.3 wide, space 0.14
proc track_order {x0} {
    global slot_nets slot_pitch stubs clearance
    set above [dict create]
    foreach net $slot_nets { dict set above $net {} }
    set i 0
    foreach net $slot_nets {
        set xp [expr {$x0 + $i * $slot_pitch}]
        foreach stub $stubs {
            lassign $stub other xs
            if {$other ne $net && abs($xs - $xp) < $clearance} { dict lappend above $net $other }
        }
        incr i
    }
    set order {}
    while {[llength $order] < [dict size $above]} {
        set next ""
        foreach net $slot_nets {
            if {$net in $order} { continue }
            set free 1
            foreach other [dict get $above $net] { if {$other ni $order} { set free 0; break } }
            if {$free} { set next $net; break }
        }
        if {$next eq ""} { return {} }
        lappend order $next
    }
    return $order
}
# the slots centred under the columns, nudged until the tracks can be ordered
set slot_count [llength $slot_nets]
set x_centre [expr {round((($columns_x0 + $columns_x1) / 2.0 - ($slot_count - 1) * $slot_pitch / 2.0) / 0.005) * 0.005}]
set order {}
for {set k 0} {$k < 150 && ![llength $order]} {incr k} {
    set slot_x0 [expr {$x_centre + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.05}]
    set order [track_order $slot_x0]
}
if {![llength $order]} { error "no slot offset lets the band's tracks be ordered" }
set track_y [dict create]
set t 0
foreach net $order {
    dict set track_y $net [expr {-0.35 - $t * $line_pitch}]
    incr t
}
set lift [expr {round((0.35 + ($t - 1) * $line_pitch + 0.5) / 0.005) * 0.005}]
# metal2 onto a metal3 line or track
proc line_via2 {x y} { rect metal2 [expr {$x-0.15}] [expr {$y-0.2}] [expr {$x+0.15}] [expr {$y+0.2}]; contact via2 $x $y 0.28 }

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
            stripe $x [cell_y $cells $n $group] [dict get $elements $name length] [dict get $elements $name width]
            incr stripe_count
        }
    }
    incr c
}
foreach link $links {
    lassign $link kind c group a b width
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
        set a [expr {$a + $y_body($group)}]
        rect metal1 [expr {$x + $width - 0.1}] [expr {$a - 0.25}] [expr {$x2 + 0.1}] [expr {$a + 0.25}]
    }
}
# pad plate on metal4 over the stripes, with a slot above each zq entry that
# lies away from the upper edge: its path runs up on metal3 and metal4
set mirror ""
rect metal4 0 $pad_y1 $plate_x1 $pad_y2
foreach item $entries {
    lassign $item name c group n end
    if {[dict get $elements $name top] ne "zq" || ($n == 0 && $end eq "outer")} { continue }
    lassign [entry_place $item] x s d
    set w [dict get $elements $name width]
    set mirror $height
    box [um [expr {$x - 0.1}]] [um [flip [expr {$s + 0.75}]]] [um [expr {$x + $w + 0.1}]] [um [flip [expr {$y_body(1) - 0.9}]]]
    erase metal4
}
set mirror ""
# label at the middle of the plate's lower end, clear of the slots
label_at pad metal4 [expr {$plate_x1 / 2 - 0.5}] [expr {$pad_y1 + 0.2}] [expr {$plate_x1 / 2 + 0.5}] [expr {$pad_y1 + 1.2}]

# entries; zq ones run on to the zq line
foreach item $entries {
    lassign $item name c group n end
    set mirror [expr {$group ? $height : ""}]
    lassign [entry_place $item] x s d
    set net [dict get $elements $name top]
    set w [dict get $elements $name width]
    entry $x $s $d $net $w
    if {$net ne "zq"} { continue }
    rect metal3 [expr {$x + 0.1}] [expr {$zq_top - 0.1}] [expr {$x + $w - 0.1}] [expr {$s + ($d > 0 ? 1.1 : 0.4)}]
    if {!($n == 0 && $end eq "outer")} {
        # metal4 beside it in the plate's slot, from cuts on the entry
        set y1 [expr {$s - 0.95}]
        set y2 [expr {$s + 0.25}]
        rect via3 [expr {$x + 0.45}] [expr {min($y1, $y2)}] [expr {$x + $w - 0.45}] [expr {max($y1, $y2)}]
        rect metal4 [expr {$x + 0.35}] [expr {$y_body(1) - 1.5}] [expr {$x + $w - 0.35}] [expr {$s + 0.35}]
    }
}

# edges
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
        # source column to its line, cuts where they cross
        lassign [line_of $group [dict get $e source]] l1 l2
        set s_rows [dict get $centres S]
        set s_low [tcl::mathfunc::min {*}$s_rows]
        set s_high [tcl::mathfunc::max {*}$s_rows]
        rect metal2 [expr {$x + 1.5}] [expr {min($s_low, $l1)}] [expr {$x + 1.9}] [expr {max($s_high, $l2)}]
        rect via2 [expr {$x + 1.56}] [expr {$l1 + 0.1}] [expr {$x + 1.84}] [expr {$l2 - 0.1}]
        # code gate down the channel: onto its line on the upper edge, on
        # metal2 to its band track from the lower
        set gate [dict get $e gate]
        set g_top [expr {[lindex [dict get $centres G] 0] + 0.2}]
        set g_low [expr {[lindex [dict get $centres G] end] - 0.2}]
        if {$group} {
            lassign [line_of 1 $gate] g1 g2
            set gy [expr {($g1 + $g2) / 2.0}]
        } else {
            set gy [expr {$yt - $f - 0.2}]
        }
        rect metal1 [expr {$x + 2.13}] [expr {min($gy, $g_low) - 0.16}] [expr {$x + 2.42}] $g_top
        channel_via1 [expr {$x + 2.275}] $gy
        if {$group} {
            line_via2 [expr {$x + 2.275}] $gy
        } else {
            set yb [dict get $track_y $gate]
            rect metal2 [expr {$x + 2.125}] [expr {$yb - 0.2}] [expr {$x + 2.425}] $gy
            line_via2 [expr {$x + 2.275}] $yb
        }
    }
    # lines over the stacks; upper gate lines on to the channel
    foreach line $lines($group) {
        lassign $line net y1 y2
        if {[dict exists $channel_of $net]} {
            set xc [dict get $channel_of $net]
            rect metal3 [expr {[dict get $line_start $net] - 0.2}] $y1 [expr {$xc + 0.2}] $y2
            line_via2 $xc [expr {($y1 + $y2) / 2.0}]
        } else {
            rect metal3 $columns_x0 $y1 [expr {$columns_x1 - 0.15}] $y2
        }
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
set width $dummy_width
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

# band: metal3 tracks, the stubs' and the channel's ends cut onto them,
# metal2 down from each track to its slots
set mirror ""
set slot_x [dict create]
set i 0
foreach net $slot_nets {
    dict lappend slot_x $net [expr {$slot_x0 + $i * $slot_pitch}]
    incr i
}
foreach net $order {
    set y [dict get $track_y $net]
    set xs [dict get $slot_x $net]
    foreach stub $stubs { if {[lindex $stub 0] eq $net} { lappend xs [lindex $stub 1] } }
    if {[dict exists $channel_of $net]} {
        set xc [dict get $channel_of $net]
        lappend xs $xc
        lassign [line_of 1 $net] l1 l2
        set yl [expr {$height - ($l1 + $l2) / 2.0}]
        rect metal2 [expr {$xc - 0.1}] [expr {$y - 0.2}] [expr {$xc + 0.1}] [expr {$yl + 0.2}]
        line_via2 $xc $y
    }
    # at least metal3's least area
    set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 0.2, [tcl::mathfunc::max {*}$xs] - 0.6)}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $x1 + 0.8)}]
    rect metal3 $x1 [expr {$y - $line_half}] $x2 [expr {$y + $line_half}]
    foreach xp [dict get $slot_x $net] {
        rect metal2 [expr {$xp - 0.15}] -$lift [expr {$xp + 0.15}] $y
        line_via2 $xp $y
        label_at $net metal2 [expr {$xp - 0.15}] -$lift [expr {$xp + 0.15}] [expr {0.4 - $lift}]
    }
}

# vss strips over both edges on metal4 under a metal5 plate; zq and
# vss_replica strips over their lines on the upper edge, their pins at the
# strips' left ends
set strips(0) [list [list vss 0 $strip_y2]]
set strips(1) [upper_strips $zq_width]
set pin_y [dict create]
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
            label_at $net metal4 0 $y1 1.0 $y2
            dict set pin_y $net [list [expr {[flip $y2] }] [expr {[flip $y1]}]]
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

set cell_y1 [expr {$array_y1 + $lift}]
set area [expr {$cell_x1 * $cell_y1}]
puts "columns = [llength $columns], fingers low [set fmax(0)], high [set fmax(1)]"
puts [format "area = %.1f um2 (%.4f mm2), %.1f x %.1f um; band %.2f um below the ring, channel %.2f um beside it" \
    $area [expr {$area * 1e-6}] $cell_x1 $cell_y1 $lift [expr {$cell_x1 - $array_x1}]]
puts "stripes = $stripe_count"
puts [format "poly area = %.1f um2 (%.4f mm2), dummies included" $poly_area [expr {$poly_area * 1e-6}]]
puts [format "gate pins = %d slots on metal2, y 0 to 0.4 um, x %.3f + k * %.2f um to %.3f um" \
    $slot_count $slot_x0 $slot_pitch [expr {$slot_x0 + ($slot_count - 1) * $slot_pitch}]]
foreach net {zq vss_replica} {
    lassign [dict get $pin_y $net] y1 y2
    puts [format "corner pin %s = metal4, x 0 to 1 um, y %.3f to %.3f um" $net $y1 $y2]
}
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
foreach strip [upper_strips $zq_width] {
    lassign $strip net y1 y2
    if {$net ne "vss"} { lassign [line_of 1 $net] l1 l2; lappend widths "$net [format %.2f [expr {$l2 - $l1}]] and [format %.2f [expr {$y2 - $y1}]] um" }
}
puts "strip widths: [join $widths {, }] (metal3 line and metal4 strip)"

save becat_array
gds write becat_array
quit -noprompt
