source [file join [file dirname [info script]] draw.tcl]

# row of the string from left to right; the tap strap joins the upper ends
# of every live segment, the string's ends are at the lower ends
set order {dummy upper lower lower upper upper lower dummy}

# geometry in um
set ring 0.8
set trunk_x0 1.6             ;# first metal3 trunk in the left channel
set trunk_pitch 0.9
set column_x 8.4             ;# devices start here
set segment_pitch 3.33       ;# the kit generator's stripe pitch at W = 2.85
set head_low 64.975          ;# head metal1 from the resistor's centre
set head_high 67.02

proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# a kit device from the generator, its origin (the device's centre) at x y
set devices 0
proc device {generator x y parameters} {
    global devices
    set name device[incr devices]
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$parameters
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# metal3 trunks in the left channel, one a net; each row reaches its trunk
# on a metal2 track
set trunks {top bottom vdd vss disable enabled enable}
set trunk_span [dict create]
proc trunk_x {net} {
    global trunks trunk_x0 trunk_pitch
    set i [lsearch -exact $trunks $net]
    if {$i < 0} { error "no trunk for $net" }
    return [expr {$trunk_x0 + $i * $trunk_pitch}]
}
proc track {net y x_end} {
    global trunk_span
    set x [trunk_x $net]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.16}] $x_end [expr {$y + 0.16}]
    via2_at $x $y
    dict lappend trunk_span $net $y
}

# a row of nf fingers from the generator; even diffusion stripes on net a,
# odd on net b, gates on net g; returns its top edge
set columns_x1 0
proc row {model w l nf y a b g {b_right 0}} {
    global column_x columns_x1
    set pitch [expr {$nf > 1 && $l < 0.19 ? 0.48 : $l + 0.29}]
    set half [expr {$nf * $pitch / 2.0}]
    set x [expr {$column_x + 0.8 + $half}]
    set cy [expr {$y + $w / 2.0 + 0.45}]
    device sky130_fd_pr__$model $x $cy [list w $w l $l nf $nf guard 0]
    # gate contacts alternate above and below: two bars joined at the left
    set x0 [expr {$x - $half}]
    set x1 [expr {$x + $half}]
    set join [expr {$x0 - 0.115 - 0.16 - 0.13}]
    foreach side {1 -1} {
        set y1 [expr {$cy + $side * ($w / 2.0 + 0.16)}]
        set y2 [expr {$cy + $side * ($w / 2.0 + 0.435)}]
        rect metal1 [expr {$join - 0.13}] $y1 $x1 $y2
    }
    set yg [expr {$cy + $w / 2.0 + 0.2975}]
    rect metal1 [expr {$join - 0.13}] [expr {$cy - $w / 2.0 - 0.435}] [expr {$join + 0.13}] [expr {$cy + $w / 2.0 + 0.435}]
    via1_at $join $yg
    track $g $yg $join
    # source and drain tracks over the diffusion
    set offset [expr {$w >= 2 ? $w / 4.0 : 0.27}]
    set ya [expr {$cy - $offset}]
    set yb [expr {$cy + $offset}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k * $pitch}]
        via1_at $xk [expr {$k % 2 ? $yb : $ya}]
    }
    set last_a [expr {$x0 + ($nf - $nf % 2) * $pitch}]
    set last_b [expr {$x0 + ($nf - 1 + $nf % 2) * $pitch}]
    track $a $ya [expr {$last_a + 0.16}]
    if {$b_right} {
        rect metal2 [expr {$last_b - 0.16}] [expr {$yb - 0.16}] [expr {$x1 + 1.0}] [expr {$yb + 0.16}]
    } else {
        track $b $yb [expr {$last_b + 0.16}]
    }
    set columns_x1 [expr {max($columns_x1, $x1 + 0.5)}]
    return [list [expr {$cy + $w / 2.0 + 0.45}] $x1 $yb]
}

# a substrate or well tap strip on net, diffusion layer d, contact c
proc tap_strip {d c net y x1 x2} {
    rect $d $x1 $y $x2 [expr {$y + 0.45}]
    rect locali $x1 $y $x2 [expr {$y + 0.45}]
    rect $c [expr {$x1 + 0.2}] [expr {$y + 0.14}] [expr {$x2 - 0.2}] [expr {$y + 0.31}]
    rect viali [expr {$x1 + 0.2}] [expr {$y + 0.14}] [expr {$x2 - 0.2}] [expr {$y + 0.31}]
    rect metal1 $x1 [expr {$y + 0.06}] $x2 [expr {$y + 0.39}]
    via1_at [expr {$x1 + 0.3}] [expr {$y + 0.225}]
    track $net [expr {$y + 0.225}] [expr {$x1 + 0.3}]
}

load becat_reference -silent
box values 0 0 0 0
select top cell
erase *

# enable buffer, lower switch and keeper rows from the bottom
set y 1.8
lassign [row nfet_01v8 2 0.15 1 $y vss disable enable] y
lassign [row nfet_01v8 1 0.15 1 [expr {$y + 0.6}] vss enabled disable] y
set nwell_y1 [expr {$y + 0.6}]
# well taps below, among and above the pfets: no diffusion 15 um from one
set ntap_ys [list [expr {$nwell_y1 + 0.4}]]
set y [expr {$nwell_y1 + 1.45}]
lassign [row pfet_01v8 1 1.2 1 $y vdd tap enabled 1] y keeper_x1 keeper_y
lassign [row pfet_01v8_hvt 2 0.15 1 [expr {$y + 0.6}] vdd disable enable] y
lassign [row pfet_01v8_hvt 2 0.15 2 [expr {$y + 0.6}] vdd enabled disable] y
# upper switch: one row of 60 fingers of 20 um, wide fingers so that a
# whole-macro transient evaluates few devices
lappend ntap_ys [expr {$y + 0.6}]
set y [expr {$y + 1.05}]
lassign [row pfet_01v8 20 0.15 60 [expr {$y + 0.6}] vdd top disable] y
lappend ntap_ys [expr {$y + 0.6}]
set nwell_y2 [expr {$y + 0.6 + 0.45 + 0.4}]
set y [expr {$nwell_y2 + 0.5}]
tap_strip psd psc vss $y [expr {$column_x + 0.4}] [expr {$column_x + 29.0}]
set y [expr {$y + 0.45}]
# lower switch: one row of 24 fingers of 20 um
lassign [row nfet_01v8 20 0.25 24 [expr {$y + 0.6}] vss bottom enabled] y
set y [expr {$y + 0.6}]
tap_strip psd psc vss $y [expr {$column_x + 0.4}] [expr {$column_x + 29.0}]
set y [expr {$y + 0.45}]
foreach yt $ntap_ys { tap_strip nsd nsc vdd $yt [expr {$column_x + 0.4}] [expr {$column_x + 29.0}] }
rect nwell [expr {$column_x + 0.1}] $nwell_y1 [expr {$columns_x1 + 0.6}] $nwell_y2

# the string: buses for its two ends, then the row of segments
set bus_bottom [expr {$y + 0.8}]
set bus_top [expr {$bus_bottom + 1.4}]
set segments_x [expr {$column_x + 1.5 + 4 * $segment_pitch}]
set segments_y [expr {$bus_top + 1.0 + 1.0 + $head_high}]
device sky130_fd_pr__res_high_po_2p85 $segments_x $segments_y {w 2.85 l 130 nx 8 guard 0}
set strap_y [expr {$segments_y + ($head_low + $head_high) / 2.0}]
set end_y [expr {$segments_y - ($head_low + $head_high) / 2.0}]
set live_x {}
set i 0
foreach role $order {
    set xs [expr {$segments_x + ($i - 3.5) * $segment_pitch}]
    if {$role eq "dummy"} {
        # both heads to the guard ring
        foreach yh [list $strap_y $end_y] {
            set xr [expr {$i == 0 ? 0 : 1e6}]
            rect metal1 $xs [expr {$yh - 0.8}] $xr [expr {$yh + 0.8}]
        }
    } else {
        lappend live_x $xs
        foreach yh [list $strap_y $end_y] {
            rect via1 [expr {$xs - 1.0}] [expr {$yh - 0.7}] [expr {$xs + 1.0}] [expr {$yh + 0.7}]
        }
        # lower head down to its bus
        set bus [expr {$role eq "upper" ? $bus_top : $bus_bottom}]
        rect metal2 [expr {$xs - 1.1}] [expr {$bus - 0.2}] [expr {$xs + 1.1}] [expr {$end_y + 0.8}]
        rect via2 [expr {$xs - 0.9}] [expr {$bus - 0.14}] [expr {$xs + 0.9}] [expr {$bus + 0.14}]
    }
    incr i
}
set segment_x0 [lindex $live_x 0]
set segment_x1 [lindex $live_x end]
set right_x [expr {$segments_x + 3.5 * $segment_pitch + 1.425}]
rect metal3 [trunk_x bottom] [expr {$bus_bottom - 0.3}] $right_x [expr {$bus_bottom + 0.3}]
rect metal3 [expr {[trunk_x top] - 0.25}] [expr {$bus_top - 0.3}] $right_x [expr {$bus_top + 0.3}]
dict lappend trunk_span bottom $bus_bottom
dict lappend trunk_span top $bus_top
net_label top metal3 [expr {$right_x - 1.0}] $bus_top
net_label bottom metal3 [expr {$right_x - 1.0}] $bus_bottom

# tap strap over the upper heads of the live segments, fed at its centre
set strap_x1 [expr {$segment_x0 - 1.2}]
set strap_x2 [expr {$segment_x1 + 1.2}]
set centre [expr {($segment_x0 + $segment_x1) / 2.0}]
rect metal2 $strap_x1 [expr {$strap_y - 0.8}] $strap_x2 [expr {$strap_y + 0.8}]
label_at tap metal2 $strap_x1 [expr {$strap_y - 0.8}] $strap_x2 [expr {$strap_y + 0.8}]
# cuts wider than the cut grid's pitch, so that Magic writes one wherever
# the row above the switches lands
foreach {layer half} {metal2 0.55 metal3 0.55 metal4 0.55 via2 0.4 via3 0.4} {
    rect $layer [expr {$centre - $half}] [expr {$strap_y - $half}] [expr {$centre + $half}] [expr {$strap_y + $half}]
}

# the MIM above the strap, its top plate reached on metal4 from the centre
set mim_y [expr {$strap_y + 0.8 + 1.2 + 13.7}]
set mim_x [expr {$centre + 0.73}]
device sky130_fd_pr__cap_mim_m3_1 $mim_x $mim_y {w 27 l 27}
rect metal4 [expr {$centre - 1.0}] [expr {$strap_y - 0.25}] [expr {$centre + 1.0}] [expr {$mim_y - 13.0}]

# right channel: the tap on metal4 down to the keeper
set channel_x [expr {max($columns_x1, $right_x, $mim_x + 14.43) + 0.8}]
rect metal4 $centre [expr {$strap_y - 0.25}] [expr {$channel_x + 0.3}] [expr {$strap_y + 0.25}]
rect metal4 [expr {$channel_x - 0.3}] [expr {$keeper_y - 0.25}] [expr {$channel_x + 0.3}] [expr {$strap_y + 0.25}]
rect metal2 $keeper_x1 [expr {$keeper_y - 0.16}] $channel_x [expr {$keeper_y + 0.16}]
via2_at $channel_x $keeper_y
via3_at $channel_x $keeper_y

# cell outline and guard ring on vss
set cell_x1 [expr {$channel_x + 1.0 + $ring}]
set cell_y1 [expr {$mim_y + 13.7 + 1.2 + $ring}]
foreach {x1 y1 x2 y2} [list 0 0 $cell_x1 $ring 0 [expr {$cell_y1 - $ring}] $cell_x1 $cell_y1 \
        0 0 $ring $cell_y1 [expr {$cell_x1 - $ring}] 0 $cell_x1 $cell_y1] {
    rect psd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
set h [expr {$ring / 2.0}]
foreach {x1 y1 x2 y2} [list 1.0 [expr {$h - 0.085}] [expr {$cell_x1 - 1.0}] [expr {$h + 0.085}] \
        1.0 [expr {$cell_y1 - $h - 0.085}] [expr {$cell_x1 - 1.0}] [expr {$cell_y1 - $h + 0.085}] \
        [expr {$h - 0.085}] 1.0 [expr {$h + 0.085}] [expr {$cell_y1 - 1.0}] \
        [expr {$cell_x1 - $h - 0.085}] 1.0 [expr {$cell_x1 - $h + 0.085}] [expr {$cell_y1 - 1.0}]] {
    rect psc $x1 $y1 $x2 $y2
    rect viali $x1 $y1 $x2 $y2
}
# dummies reach the ring on metal1
box [um $cell_x1] 0 [um 1e6] [um $cell_y1]
erase metal1
# MIM bottom plate to the ring on the left, its via2 clear of the
# capacitor, near which Magic writes no via2
set xv [expr {$mim_x - 14.43 - 3.0}]
rect metal3 $xv [expr {$mim_y - 2.0}] [expr {$mim_x - 14.0}] [expr {$mim_y + 2.0}]
rect metal2 0 [expr {$mim_y - 2.0}] [expr {$xv + 0.5}] [expr {$mim_y + 2.0}]
rect via2 [expr {$xv + 0.05}] [expr {$mim_y - 1.8}] [expr {$xv + 0.45}] [expr {$mim_y + 1.8}]
rect via1 [expr {$h - 0.2}] [expr {$mim_y - 1.8}] [expr {$h + 0.2}] [expr {$mim_y + 1.8}]
# vss trunk down to the ring
dict lappend trunk_span vss $h
via1_at [trunk_x vss] $h
via2_at [trunk_x vss] $h

# trunks from their lowest to their highest track
dict for {net ys} $trunk_span {
    set x [trunk_x $net]
    rect metal3 [expr {$x - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$x + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}
foreach net {top bottom disable enabled} {
    set ys [dict get $trunk_span $net]
    net_label $net metal3 [trunk_x $net] [tcl::mathfunc::min {*}$ys]
}
foreach net {enable vdd} {
    set x [trunk_x $net]
    set ys [dict get $trunk_span $net]
    set y0 [tcl::mathfunc::min {*}$ys]
    label_at $net metal3 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] [expr {$y0 + 0.5}]
}
label_at vss metal1 [expr {$cell_x1 / 2 - 1}] 0 [expr {$cell_x1 / 2 + 1}] $ring

set area [expr {$cell_x1 * $cell_y1}]
puts [format "area = %.1f um2 (%.4f mm2), %.1f x %.1f um" $area [expr {$area * 1e-6}] $cell_x1 $cell_y1]
puts [format "segments = %d, pitch %.2f um, tap strap %.2f to %.2f um, centre %.2f um" [llength $order] $segment_pitch $strap_x1 $strap_x2 $centre]

file mkdir $out_dir
cd $out_dir
save becat_reference
gds write becat_reference
quit -noprompt
