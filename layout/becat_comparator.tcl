source [file join [file dirname [info script]] draw.tcl]

# the cell is drawn about x = 0, the plus side on the left and the minus
# side its mirror on the right

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }
proc via1_at {x y} { square metal1 $x $y 0.16; square metal2 $x $y 0.16; square via1 $x $y 0.13 }

# sides: a net of the plus side and its mirror
array set mirror_net {
    plus_gate minus drain_plus drain_minus latch_plus latch_minus fired_plus fired_minus
    set_low reset_low decision not_decision
}
foreach {a b} [array get mirror_net] { set mirror_net($b) $a }
proc swap {net} { global mirror_net; return [expr {[info exists mirror_net($net)] ? $mirror_net($net) : $net}] }

# one diffusion strip: pattern is contact, gate, contact, ... nets ("-" for a
# bare junction); ends is u or d for each, the side its metal1 stub leaves;
# cr is the contacted gap between gates
set stubs {}
proc mos {kind x y w l cr pattern ends} {
    global stubs
    if {[llength $pattern] % 2 == 0 || [llength $pattern] != [llength $ends]} { error "mos: pattern $pattern with ends $ends" }
    set n [expr {([llength $pattern] - 1) / 2}]
    set diff [expr {$kind eq "nfet" ? "ndiff" : "pdiff"}]
    set pitch [expr {$l + $cr}]
    rect $diff $x $y [expr {$x + $cr + $n * $pitch}] [expr {$y + $w}]
    for {set k 0} {$k <= $n} {incr k} {
        set net [lindex $pattern [expr {2 * $k}]]
        if {$net eq "-"} { continue }
        set xc [expr {$x + $cr / 2.0 + $k * $pitch}]
        rect ${diff}c [expr {$xc - 0.085}] [expr {$y + 0.06}] [expr {$xc + 0.085}] [expr {$y + $w - 0.06}]
        rect locali [expr {$xc - 0.085}] [expr {$y - 0.02}] [expr {$xc + 0.085}] [expr {$y + $w + 0.02}]
        rect viali [expr {$xc - 0.085}] [expr {$y + 0.06}] [expr {$xc + 0.085}] [expr {$y + $w - 0.06}]
        rect metal1 [expr {$xc - 0.13}] $y [expr {$xc + 0.13}] [expr {$y + $w}]
        set end [lindex $ends [expr {2 * $k}]]
        lappend stubs [list $net $xc [expr {$end eq "u" ? $y + $w : $y}] $end]
    }
    for {set k 1} {$k <= $n} {incr k} {
        set net [lindex $pattern [expr {2 * $k - 1}]]
        set end [lindex $ends [expr {2 * $k - 1}]]
        set xg [expr {$x + $cr + ($k - 1) * $pitch}]
        set xm [expr {$xg + $l / 2.0}]
        set yp [expr {$end eq "u" ? $y + $w + 0.45 : $y - 0.45}]
        rect poly $xg [expr {$end eq "u" ? $y - 0.13 : $yp}] [expr {$xg + $l}] [expr {$end eq "u" ? $yp : $y + $w + 0.13}]
        set half [expr {max($l, 0.27) / 2.0}]
        rect poly [expr {$xm - $half}] [expr {$yp - 0.165}] [expr {$xm + $half}] [expr {$yp + 0.165}]
        rect $kind $xg $y [expr {$xg + $l}] [expr {$y + $w}]
        square pc $xm $yp 0.085
        rect locali [expr {$xm - 0.085}] [expr {$yp - 0.165}] [expr {$xm + 0.085}] [expr {$yp + 0.165}]
        square viali $xm $yp 0.085
        square metal1 $xm $yp 0.16
        lappend stubs [list $net $xm $yp $end]
    }
    return [expr {$x + $cr + $n * $pitch}]
}
# a plus-side strip and its mirror about x = 0
proc mirrored {kind x y w l cr pattern ends} {
    set x2 [mos $kind $x $y $w $l $cr $pattern $ends]
    mos $kind [expr {-$x2}] $y $w $l $cr [lmap net [lreverse $pattern] {swap $net}] [lreverse $ends]
}

load becat_comparator -silent
box values 0 0 0 0
select top cell
erase *

# rows and the channels between them, from the bottom: tracks {net y} on
# metal2, rails on metal1; a stub runs from its device to its net's track
set y_rail_vss 0.3
set channels(compare) {{compare 1.2}}
set y_tail 2.1
# gate and drain tracks change places at the axis, so that each input and
# each drain sees the same neighbours; a vss shield between gates and tail
set channels(tail) {{minus 4.6 left} {plus_gate 4.6 right} {plus_gate 5.3 left} {minus 5.3 right} {vss 6.0} {tail 6.7}}
set y_pair 7.75
set channels(drain) {{drain_plus 17.05 left} {drain_minus 17.05 right} {drain_minus 17.75 left} {drain_plus 17.75 right}
    {vss 18.45}}
set shield_y 16.35
set y_nfet 19.15
set channels(latch) {{fired_plus 21.15} {fired_minus 21.15} {set_low 21.85} {reset_low 21.85} {not_decision 22.55}
    {decision 23.25} {drain_plus 23.95} {drain_minus 23.95} {latch_minus 24.65} {latch_plus 25.35}}
set y_pfet 26.35
set channels(reset) {{compare 28.35}}
set y_rail_vdd 29.25
set rail_half 0.3

# a row of strips: each stub goes to the channel below or above it
set stub_channel [dict create]
proc row {below above body} {
    global stubs stub_channel
    set first [llength $stubs]
    uplevel 1 $body
    for {set i $first} {$i < [llength $stubs]} {incr i} {
        dict set stub_channel $i [expr {[lindex $stubs $i 3] eq "u" ? $above : $below}]
    }
}
# tail switch: 4/0.5 in two fingers on the axis
row compare tail {
    mos nfet -1.25 $y_tail 2 0.5 0.5 {vss compare tail compare vss} {d d u d d}
}
# input pair: 8 fingers a side of 8/1, units A B B A A B B A with one
# dummy finger (gate, source and drain on tail) at each end
set pattern {tail tail tail}
set ends {d d d}
foreach unit {A B B A A B B A} {
    set gate [expr {$unit eq "A" ? "plus_gate" : "minus"}]
    set drain [expr {$unit eq "A" ? "drain_plus" : "drain_minus"}]
    lappend pattern $gate $drain $gate tail
    lappend ends d u d d
}
lappend pattern tail tail
lappend ends d d
set pair_x1 -13.75
row tail drain {
    mos nfet $pair_x1 $y_pair 8 1 0.5 $pattern $ends
}
# nmos row: latch pair, first inverters' pull-downs, nand stacks
row drain latch {
    mirrored nfet -5.75 $y_nfet 1 0.5 1.0 {drain_plus latch_minus latch_plus latch_minus drain_plus} {d u u u d}
    mirrored nfet -9.6 $y_nfet 0.5 0.15 0.8 {fired_plus latch_plus vss fired_plus set_low} {u u d u u}
    mirrored nfet -13.55 $y_nfet 1 0.15 0.8 {decision set_low - not_decision vss} {u u u u d}
}
# pmos row in one well: latch pair, reset switches, hvt pull-ups
row latch reset {
    mirrored pfet -5.75 $y_pfet 1 0.5 1.0 {vdd latch_minus latch_plus latch_minus vdd} {u d d d u}
    mirrored pfet -9.1 $y_pfet 1 0.15 0.8 {latch_plus compare vdd compare drain_plus} {d u u u d}
    mirrored pfethvt -12.6 $y_pfet 1 0.15 0.8 {fired_plus latch_plus vdd fired_plus set_low} {d d u d d}
    mirrored pfethvt -16.0 $y_pfet 1 0.15 0.8 {decision set_low vdd not_decision decision} {d d u d d}
}
set core_x 16.5

# the track of a net in a channel on the side of x: {y key}
proc track {channel net x} {
    global channels
    foreach entry $channels($channel) {
        lassign $entry name y side
        if {$name ne $net} { continue }
        if {$side eq "" || ($side eq "left") == ($x < 0)} { return [list $y "$channel $net $y"] }
    }
    error "no track for $net in channel $channel at x $x"
}

# stubs: metal1 from the device to its track (via1) or rail
set rails [dict create vss $y_rail_vss vdd $y_rail_vdd]
set track_x [dict create]
set drawn {}
dict for {i channel} $stub_channel {
    lassign [lindex $stubs $i] net x y end
    set yt ""
    if {[dict exists $rails $net] && (($net eq "vss" && $channel eq "compare") || ($net eq "vdd" && $channel eq "reset"))} {
        set yr [dict get $rails $net]
        set yt [expr {$end eq "u" ? $yr - $rail_half : $yr + $rail_half}]
        set via 0
    } else {
        lassign [track $channel $net $x] yt key
        set via 1
    }
    rect metal1 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $yt
    if {$via} {
        via1_at $x $yt
        dict lappend track_x $key $x
    }
    lappend drawn [list $net $x [expr {min($y, $yt)}] [expr {max($y, $yt)}]]
}
# two stubs of different nets must clear each other on metal1
foreach a $drawn {
    foreach b $drawn {
        lassign $a na xa a1 a2
        lassign $b nb xb b1 b2
        if {$na ne $nb && abs($xa - $xb) < 0.46 && $a1 < $b2 + 0.14 && $b1 < $a2 + 0.14 && $xa < $xb} {
            error "stubs $na at $xa and $nb at $xb collide"
        }
    }
}

# spines on metal3: {net x channels}
set spines [list [list compare -15.6 {compare reset}] [list compare 15.6 {compare reset}] \
    [list drain_plus -6.2 {drain latch}] [list drain_minus 6.2 {drain latch}] \
    [list vss -14.5 {tail drain}] [list vss 14.5 {tail drain}]]
foreach spine $spines {
    lassign $spine net x list
    foreach channel $list { dict lappend track_x [lindex [track $channel $net $x] 1] $x }
}
# ports and the copy network reach out along their tracks
set resistor_x -19.0
dict lappend track_x [lindex [track tail plus_gate $resistor_x] 1] $resistor_x
dict lappend track_x [lindex [track tail minus [expr {-$resistor_x}]] 1] [expr {-$resistor_x}]
dict lappend track_x [lindex [track compare compare 1] 1] [expr {-$resistor_x}]
dict lappend track_x [lindex [track latch decision 1] 1] [expr {-$resistor_x}]
# crossovers at the axis: the left track of one net meets its right track
# on the other line; gates: plus_gate over metal3, minus on metal2;
# drains: drain_plus over metal1, drain_minus on metal2
# every half track reaches the pair's outer units, so both nets carry as much
foreach {channel x} {tail 12.75 drain 10.5} {
    foreach entry $channels($channel) {
        lassign $entry net y side
        if {$side eq "left"} { dict lappend track_x "$channel $net $y" -$x }
        if {$side eq "right"} { dict lappend track_x "$channel $net $y" $x }
    }
}
foreach {channel over under x_over x_under} {tail plus_gate minus 1.1 0 drain drain_plus drain_minus 0.8 0.2} {
    dict lappend track_x [lindex [track $channel $over -1] 1] [expr {-$x_over}]
    dict lappend track_x [lindex [track $channel $over 1] 1] $x_over
    dict lappend track_x [lindex [track $channel $under -1] 1] $x_under
    dict lappend track_x [lindex [track $channel $under 1] 1] $x_under
}

# tracks, and no two tracks of different nets on one line may touch
set lines {}
dict for {key xs} $track_x {
    lassign $key channel net y
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    foreach other $lines {
        lassign $other n y0 u1 u2
        if {abs($y - $y0) < 0.1 && $x1 < $u2 + 0.14 && $u1 < $x2 + 0.14} { error "tracks $net and $n touch at y $y" }
    }
    lappend lines [list $net $y $x1 $x2]
    net_label $net metal2 [expr {($x1 + $x2) / 2}] $y
}
foreach spine $spines {
    lassign $spine net x list
    set ys {}
    foreach channel $list { lappend ys [lindex [track $channel $net $x] 0] }
    if {$net eq "vss"} { lappend ys $y_rail_vss $shield_y; via1_at $x $y_rail_vss }
    foreach y $ys { via2_at $x $y }
    rect metal3 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
}

lassign [track tail plus_gate -1] y_left
lassign [track tail plus_gate 1] y_right
via2_at -1.1 $y_left
via2_at 1.1 $y_right
rect metal3 -1.35 [expr {$y_left - 0.25}] 1.35 [expr {$y_left + 0.25}]
rect metal3 0.85 $y_right 1.35 $y_left
rect metal2 -0.16 [lindex [track tail minus -1] 0] 0.16 [lindex [track tail minus 1] 0]
lassign [track drain drain_plus -1] y_left
lassign [track drain drain_plus 1] y_right
via1_at -0.8 $y_left
via1_at 0.8 $y_right
rect metal1 -0.96 $y_left -0.64 $y_right
rect metal1 -0.96 [expr {$y_right - 0.16}] 0.96 [expr {$y_right + 0.16}]
rect metal2 0.04 [lindex [track drain drain_minus -1] 0] 0.36 [lindex [track drain drain_minus 1] 0]

# the shield over a substrate tap strip, within reach of the nmos row
rect metal2 -14.7 [expr {$shield_y - 0.16}] 14.7 [expr {$shield_y + 0.16}]
rect psd -14.6 [expr {$shield_y - 0.15}] 14.6 [expr {$shield_y + 0.15}]
rect psc -14.4 [expr {$shield_y - 0.085}] 14.4 [expr {$shield_y + 0.085}]
rect locali -14.48 [expr {$shield_y - 0.085}] 14.48 [expr {$shield_y + 0.085}]
foreach x {-14.1 14.1} {
    square viali $x $shield_y 0.085
    via1_at $x $shield_y
}

# plus side's copy network: res_high_po 2.85/18.9 from plus to plus_gate,
# its lower head on the plus_gate track; the MIM to the left, its top
# plate brought down on metal4 beside its bottom plate
set plus_gate_y 5.3
set resistor_y [expr {$plus_gate_y + 10.4}]
box [um [expr {$resistor_x - 1.425}]] [um [expr {$resistor_y - 11.53}]] [um [expr {$resistor_x - 1.425}]] [um [expr {$resistor_y - 11.53}]]
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 plus_resistor w 2.85 l 18.9 guard 0
via1_at $resistor_x $plus_gate_y
set plus_y [expr {$resistor_y + 10.45}]
set capacitor_x1 -22.0
set capacitor_y1 7.5
set capacitor_x0 [expr {$capacitor_x1 - 28.86}]
box [um $capacitor_x0] [um $capacitor_y1] [um $capacitor_x0] [um $capacitor_y1]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 plus_capacitor w 27 l 29.2 ccov 10
select clear
set tab_x [expr {$capacitor_x0 + 13.7}]
rect metal4 [expr {$tab_x - 0.4}] [expr {$plus_gate_y - 0.3}] [expr {$tab_x + 0.4}] [expr {$capacitor_y1 + 1.0}]
via3_at $tab_x $plus_gate_y
rect metal3 [expr {$tab_x - 0.25}] [expr {$plus_gate_y - 0.25}] [expr {$tab_x + 0.95}] [expr {$plus_gate_y + 0.25}]
via2_at [expr {$tab_x + 0.7}] $plus_gate_y
rect metal2 [expr {$tab_x + 0.5}] [expr {$plus_gate_y - 0.16}] [expr {$resistor_x + 0.16}] [expr {$plus_gate_y + 0.16}]
# bottom plate to the vss rail on metal3
set bottom_x [expr {$capacitor_x1 - 0.5}]
rect metal3 [expr {$bottom_x - 0.4}] $y_rail_vss [expr {$bottom_x + 0.4}] [expr {$capacitor_y1 + 1.0}]
via2_at $bottom_x $y_rail_vss
via1_at $bottom_x $y_rail_vss

# substrate tap and vss rail along the bottom; well tap and vdd rail along
# the top, in the pmos row's well
set x_left [expr {$capacitor_x0 - 0.3}]
set x_right [expr {-$resistor_x + 0.6}]
rect psd $x_left [expr {$y_rail_vss - 0.225}] $x_right [expr {$y_rail_vss + 0.225}]
rect locali $x_left [expr {$y_rail_vss - 0.225}] $x_right [expr {$y_rail_vss + 0.225}]
rect psc [expr {$x_left + 0.2}] [expr {$y_rail_vss - 0.085}] [expr {$x_right - 0.2}] [expr {$y_rail_vss + 0.085}]
rect viali [expr {$x_left + 0.2}] [expr {$y_rail_vss - 0.085}] [expr {$x_right - 0.2}] [expr {$y_rail_vss + 0.085}]
rect metal1 $x_left [expr {$y_rail_vss - $rail_half}] $x_right [expr {$y_rail_vss + $rail_half}]
rect nwell [expr {-$core_x}] [expr {$y_pfet - 0.6}] $core_x [expr {$y_rail_vdd + 0.6}]
rect nsd [expr {-$core_x + 0.4}] [expr {$y_rail_vdd - 0.225}] [expr {$core_x - 0.4}] [expr {$y_rail_vdd + 0.225}]
rect locali [expr {-$core_x + 0.4}] [expr {$y_rail_vdd - 0.225}] [expr {$core_x - 0.4}] [expr {$y_rail_vdd + 0.225}]
rect nsc [expr {-$core_x + 0.6}] [expr {$y_rail_vdd - 0.085}] [expr {$core_x - 0.6}] [expr {$y_rail_vdd + 0.085}]
rect viali [expr {-$core_x + 0.6}] [expr {$y_rail_vdd - 0.085}] [expr {$core_x - 0.6}] [expr {$y_rail_vdd + 0.085}]
rect metal1 [expr {-$core_x + 0.4}] [expr {$y_rail_vdd - $rail_half}] [expr {$core_x - 0.4}] [expr {$y_rail_vdd + $rail_half}]

# ports, in the schematic's order
rect metal1 [expr {$resistor_x - 1.4}] [expr {$plus_y - 1.0}] [expr {$resistor_x + 1.4}] [expr {$plus_y + 1.0}]
label_at plus metal1 [expr {$resistor_x - 0.5}] [expr {$plus_y - 0.5}] [expr {$resistor_x + 0.5}] [expr {$plus_y + 0.5}]
proc track_end {net channel} {
    global resistor_x
    set x [expr {-$resistor_x}]
    lassign [track $channel $net $x] y
    return [list [expr {$x - 0.3}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]]
}
label_at minus metal2 {*}[track_end minus tail]
label_at compare metal2 {*}[track_end compare compare]
label_at decision metal2 {*}[track_end decision latch]
label_at vdd metal1 -1 [expr {$y_rail_vdd - 0.2}] 1 [expr {$y_rail_vdd + 0.2}]
label_at vss metal1 -1 [expr {$y_rail_vss - 0.2}] 1 [expr {$y_rail_vss + 0.2}]

select top cell
set bbox [box values]
set scale [expr {[cif scale out] * 1.0}]
set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) * $scale}]
set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) * $scale}]
puts [format "area = %.1f um2, %.2f x %.2f um" [expr {$width * $height}] $width $height]

file mkdir $out_dir
cd $out_dir
save becat_comparator
gds write becat_comparator
quit -noprompt
