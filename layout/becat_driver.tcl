# two inverters side by side, nfets over the vss rail, hvt pfets in an
# nwell under the vdd rail; gates vertical, contacted in the gap between
source [file join [file dirname [info script]] draw.tcl]

# geometry in um
set width 2.6
set nfet_y {0.8 1.8}         ;# W = 1
set pfet_y {2.9 5.9}         ;# W = 3
set gate_y 2.35              ;# poly contacts, mid gap
set stage_x {0.4 1.42}       ;# each inverter's diffusion left edge
set contact 0.17
set side 0.3                 ;# diffusion beside the gate: 0.06 + cut + 0.07

# one inverter: diffusion from x, supply contact on the left, gate, drain on
# the right; returns the left edges of gate, drain and supply contact
proc inverter {x} {
    global nfet_y pfet_y side contact
    set gate [expr {$x + $side}]
    set drain [expr {$gate + 0.15 + 0.07}]
    set supply [expr {$x + 0.06}]
    set end [expr {$gate + 0.15 + $side}]
    lassign $nfet_y n1 n2
    lassign $pfet_y p1 p2
    rect ndiff $x $n1 $end $n2
    rect pdiff $x $p1 $end $p2
    foreach c [list $supply $drain] {
        rect ndiffc $c [expr {$n1 + 0.06}] [expr {$c + $contact}] [expr {$n2 - 0.06}]
        rect pdiffc $c [expr {$p1 + 0.06}] [expr {$c + $contact}] [expr {$p2 - 0.06}]
    }
    rect poly $gate [expr {$n1 - 0.13}] [expr {$gate + 0.15}] [expr {$p2 + 0.13}]
    rect pfethvt $gate $p1 [expr {$gate + 0.15}] $p2
    # drain column on li from nfet to pfet
    rect locali $drain [expr {$n1 - 0.02}] [expr {$drain + $contact}] [expr {$p2 + 0.02}]
    return [list $gate $drain $supply]
}

load becat_driver -silent
box values 0 0 0 0
select top cell
erase *

lassign [inverter [lindex $stage_x 0]] gate1 middle supply1
lassign [inverter [lindex $stage_x 1]] gate2 output supply2

# gate contacts in the gap, each on a poly pad left of its gate, over the
# supply column, which leaves the gap clear
proc gate_contact {gate supply} {
    global gate_y contact
    set y1 [expr {$gate_y - $contact / 2}]
    rect poly [expr {$supply - 0.05}] [expr {$y1 - 0.08}] [expr {$gate + 0.15}] [expr {$y1 + $contact + 0.08}]
    rect pc $supply $y1 [expr {$supply + $contact}] [expr {$y1 + $contact}]
    rect locali $supply [expr {$y1 - 0.08}] [expr {$supply + $contact}] [expr {$y1 + $contact + 0.08}]
}
gate_contact $gate1 $supply1
gate_contact $gate2 $supply2
# middle: first drain column to the second gate's pad
set y1 [expr {$gate_y - $contact / 2 - 0.08}]
rect locali $middle $y1 [expr {$supply2 + $contact}] [expr {$y1 + $contact + 0.16}]

# supply columns to the rails on li
lassign $nfet_y n1 n2
lassign $pfet_y p1 p2
foreach c [list $supply1 $supply2] {
    rect locali $c 0.1 [expr {$c + $contact}] [expr {$n2 + 0.02}]
    rect locali $c [expr {$p1 - 0.02}] [expr {$c + $contact}] 6.68
}

# substrate tap under vss, well tap under vdd, rails on metal1
rect psd 0.3 0.05 2.3 0.43
rect psc 0.46 0.155 2.14 0.325
rect locali 0.3 0.1 2.3 0.38
rect nwell 0 2.4 $width 6.88
rect nsd 0.3 6.3 2.3 6.68
rect nsc 0.46 6.405 2.14 6.575
rect locali 0.3 6.35 2.3 6.63
rect metal1 0 0 $width 0.48
rect metal1 0 6.25 $width 6.73
rect viali 0.46 0.155 2.14 0.325
rect viali 0.46 6.405 2.14 6.575

# input and output on metal1 in the gap
rect viali $supply1 [expr {$gate_y - $contact / 2}] [expr {$supply1 + $contact}] [expr {$gate_y + $contact / 2}]
rect metal1 [expr {$supply1 - 0.06}] [expr {$gate_y - 0.25}] [expr {$supply1 + $contact + 0.06}] [expr {$gate_y + 0.25}]
rect viali $output 2.1 [expr {$output + $contact}] 2.6
rect metal1 [expr {$output - 0.03}] 2.04 [expr {$output + $contact + 0.03}] 2.66

label_at input metal1 [expr {$supply1 - 0.06}] [expr {$gate_y - 0.25}] [expr {$supply1 + $contact + 0.06}] [expr {$gate_y + 0.25}]
label_at output metal1 [expr {$output - 0.03}] 2.04 [expr {$output + $contact + 0.03}] 2.66
label_at vdd metal1 0 6.25 $width 6.73
label_at vss metal1 0 0 $width 0.48

select top cell
lassign [box size] w h
set w [expr {$w * [cif scale out]}]
set h [expr {$h * [cif scale out]}]
puts [format "area = %.2f um2, %.2f x %.2f um" [expr {$w * $h}] $w $h]
drc check
drc catchup
foreach {why boxes} [drc listall why] { puts "drc: $why ([llength $boxes])" }
puts "drc errors = [drc list count total]"

file mkdir $out_dir
cd $out_dir
save becat_driver
gds write becat_driver
quit -noprompt
