# Numira PFD layout

cellname rename (UNNAMED) numira_pfd
load numira_pfd

# Set the floorplan in um
# Each flop half sits 4 um further from the centre than at first, room for the 8 um trigger
# pull-down stacks between the half's edge and its vss strap.
# The dn half mirrors the up half about y = 0. The centre row pair's channel sits on that
# line, so up_int and dn_int arrive over equal lengths and the reset trunk is tapped there.
set width 21.8
set top 28.8
set vdd_strap 28.0
set vss_strap 8.5
set half_pedge 21.0
set half_nedge 17.4
set centre_edge 1.8
set centre_vss 6.8
set centre_vdd -6.8

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc pad_via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc tag {name layer x y} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name FreeSans 0.3um 0 0 0 c $layer
}

# Place a generator device with its centre at x and its channel-side diffusion edge at
# edge. face is +1 when the channel lies above the device, -1 when below, and the gate
# contact is drawn on that side.
proc device {name type w l x edge face} {
    set top_contact [expr {$face > 0}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 guard 0 \
        topc $top_contact botc [expr {1 - $top_contact}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set height [expr {($y2 - $y1) * 0.005}]
    set width [expr {($x2 - $x1) * 0.005}]
    set far [expr {$type eq "pfet" ? 0.31 : 0.13}]
    if {$face > 0} {
        set bottom [expr {$edge - $w - $far}]
    } else {
        set bottom [expr {$edge + $w + $far - $height}]
    }
    move to [um [expr {$x - $width / 2.0}]] [um $bottom]
    select clear
}

# Give the bar edges of a device of length l from its centre
proc bar_in {l} { return [expr {$l / 2.0 + 0.03}] }
proc bar_out {l} { return [expr {$l / 2.0 + 0.26}] }

# Tie one source bar to its supply strap
proc source {x l side edge face strap} {
    set sign [expr {$side eq "L" ? -1 : 1}]
    set inner [expr {$x + $sign * [bar_in $l]}]
    set outer [expr {$x + $sign * [bar_out $l]}]
    set start [expr {$edge - $face * 0.05}]
    set end [expr {$strap + $face * 0.3}]
    rect metal1 $inner $start $outer $end
}

# Carry one bar out into the channel on a strip beside the gate contact and return the
# strip's centre. The strip clears the gate contact by 0.16 um.
proc strip {x l side edge face to} {
    set sign [expr {$side eq "L" ? -1 : 1}]
    set inner [expr {$x + $sign * [bar_in $l]}]
    set centre [expr {$x + $sign * (max(0.145, $l / 2.0 - 0.02) + 0.275)}]
    set outer [expr {$centre + $sign * 0.115}]
    rect metal1 $inner $edge $outer [expr {$edge - $face * 0.3}]
    rect metal1 [expr {$centre - 0.115}] [expr {$edge - $face * 0.3}] \
        [expr {$centre + 0.115}] $to
    return $centre
}

# Join the gate contacts of a column, or run one contact out to a track
proc gate {x from to} {
    rect metal1 [expr {$x - 0.145}] $from [expr {$x + 0.145}] $to
}

proc pad_centre {type edge face} {
    if {$type eq "pfet"} {
        return [expr {$edge + $face * 0.32}]
    }
    return [expr {$edge + $face * 0.275}]
}

proc strap {y kind} {
    global width
    rect metal1 0 [expr {$y - 0.6}] $width [expr {$y + 0.6}]
    if {$kind eq "n"} {
        rect nsd 0.2 [expr {$y - 0.4}] [expr {$width - 0.2}] [expr {$y + 0.4}]
        rect nsc 0.4 [expr {$y - 0.2}] [expr {$width - 0.4}] [expr {$y + 0.2}]
    } else {
        rect psd 0.2 [expr {$y - 0.4}] [expr {$width - 0.2}] [expr {$y + 0.4}]
        rect psc 0.4 [expr {$y - 0.2}] [expr {$width - 0.4}] [expr {$y + 0.2}]
    }
    rect locali 0.3 [expr {$y - 0.3}] [expr {$width - 0.3}] [expr {$y + 0.3}]
    rect viali 0.4 [expr {$y - 0.2}] [expr {$width - 0.4}] [expr {$y + 0.2}]
}

proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

# Draw one flop half. s is +1 for the up half and -1 for the dn half.
proc half {s name clock comp_p_w comp_n_w true_p_w true_n_w} {
    global half_pedge half_nedge vdd_strap vss_strap width
    set pe [expr {$s * $half_pedge}]
    set ne [expr {$s * $half_nedge}]
    set vdd [expr {$s * $vdd_strap}]
    set vss [expr {$s * $vss_strap}]
    set pf [expr {-$s}]
    set nf $s
    for {set k 1} {$k <= 5} {incr k} {
        set t($k) [expr {$pe - $s * (0.3 + 0.5 * $k)}]
    }
    set ppad [pad_centre pfet $pe $pf]
    set npad [pad_centre nfet $ne $nf]
    set x {2.0 3.3 4.6 5.9 8.1 10.2 12.2 13.5 14.8 16.1 17.4 18.7 20.0}

    # Place the flop
    set c [lindex $x 0]
    device x${name}_arm_reset_p pfet 1 0.15 $c $pe $pf
    device x${name}_arm_reset_n nfet 4 0.15 $c $ne $nf
    source $c 0.15 L $pe $pf $vdd
    source $c 0.15 L $ne $nf $vss
    gate $c $ppad $npad
    set c1 [lindex $x 1]
    device x${name}_arm_clk_p pfet 1 0.15 $c1 $pe $pf
    device x${name}_trig_clk_n nfet 8 0.15 $c1 $ne $nf
    gate $c1 $ppad $npad
    set c2 [lindex $x 2]
    device x${name}_trig_p pfet 5 0.15 $c2 $pe $pf
    device x${name}_trig_arm_n nfet 8 0.15 $c2 $ne $nf
    source $c2 0.15 L $pe $pf $vdd
    source $c2 0.15 R $ne $nf $vss
    gate $c2 $ppad $npad

    # Bridge the series stacks
    rect metal1 [expr {$c + 0.105}] $pe [expr {$c1 - 0.105}] [expr {$pe - $pf * 1.0}]
    rect metal1 [expr {$c1 + 0.105}] $ne [expr {$c2 - 0.105}] [expr {$ne - $nf * 8.0}]

    # Hold the armed node
    set c3 [lindex $x 3]
    device x${name}_sense_p pfet 0.42 0.15 $c3 $pe $pf
    device x${name}_sense_n nfet 0.42 0.15 $c3 $ne $nf
    source $c3 0.15 L $pe $pf $vdd
    source $c3 0.15 L $ne $nf $vss
    gate $c3 $ppad $npad
    set arm_bar [strip $c3 0.15 R $pe $pf $ne]
    strip $c3 0.15 R $ne $nf $pe
    set c4 [lindex $x 4]
    device x${name}_keep_p pfet 0.42 1 $c4 $pe $pf
    device x${name}_keep_n nfet 0.42 2 $c4 $ne $nf
    source $c4 1 L $pe $pf $vdd
    source $c4 2 L $ne $nf $vss
    gate $c4 $ppad $npad
    set keep [strip $c4 2 R $ne $nf $pe]
    rect metal1 [expr {$c4 + [bar_in 1]}] $pe [expr {$keep + 0.115}] [expr {$pe - $pf * 0.3}]

    # Carry the flop nets on the channel tracks
    set arm_n [strip $c 0.15 R $ne $nf $t(2)]
    set arm_p [strip $c1 0.15 R $pe $pf $t(2)]
    set trig_n [strip $c1 0.15 L $ne $nf $t(4)]
    set trig_p [strip $c2 0.15 R $pe $pf $t(4)]
    track $t(1) 0 [expr {$c1 + 0.16}]
    via1 $c1 $t(1)
    track $t(2) [expr {$arm_n - 0.16}] [expr {$keep + 0.16}]
    foreach xv [list $arm_n $arm_p $c2 $c3 $keep] { via1 $xv $t(2) }
    track $t(1) [expr {$arm_bar - 0.16}] [expr {$c4 + 0.16}]
    via1 $arm_bar $t(1)
    via1 $c4 $t(1)

    # Take reset from the centre trunk
    stack $c $t(5)

    # Drive the reset tap and complement output
    set c5 [lindex $x 5]
    device x${name}_tap_p pfet 4 0.15 $c5 $pe $pf
    device x${name}_tap_n nfet 2 0.15 $c5 $ne $nf
    source $c5 0.15 L $pe $pf $vdd
    source $c5 0.15 L $ne $nf $vss
    gate $c5 $ppad $npad
    set int [strip $c5 0.15 R $pe $pf $ne]
    strip $c5 0.15 R $ne $nf $pe
    set comp_x [lindex $x 8]
    device x${name}_comp_p pfet $comp_p_w 0.15 $comp_x $pe $pf
    device x${name}_comp_n nfet $comp_n_w 0.15 $comp_x $ne $nf
    source $comp_x 0.15 L $pe $pf $vdd
    source $comp_x 0.15 L $ne $nf $vss
    gate $comp_x $ppad $npad
    set compb [strip $comp_x 0.15 R $pe $pf $ne]
    strip $comp_x 0.15 R $ne $nf $pe
    track $t(3) [expr {$int - 0.16}] [expr {$comp_x + 0.16}]
    via1 $int $t(3)
    via1 $comp_x $t(3)
    via2 [expr {$c5 + 0.75}] $t(3)

    # Pass the trigger node to the true side
    set c6 [lindex $x 6]
    device x${name}_pass_p pfet 1 0.15 $c6 $pe $pf
    device x${name}_pass_n nfet 0.5 0.15 $c6 $ne $nf
    set trig [strip $c6 0.15 L $pe $pf $ne]
    strip $c6 0.15 L $ne $nf $pe
    set pass [strip $c6 0.15 R $pe $pf $ne]
    strip $c6 0.15 R $ne $nf $pe
    track $t(4) [expr {$trig_n - 0.16}] [expr {$trig + 0.16}]
    foreach xv [list $trig_n $trig_p $c5 $trig] { via1 $xv $t(4) }

    # Tie the pass gates across to the opposite supplies
    pad_via $c6 $ppad
    rect metal2 [expr {$c6 - 0.65}] [expr {$ppad - 0.16}] $c6 [expr {$ppad + 0.16}]
    via2 [expr {$c6 - 0.45}] $ppad
    rect metal3 [expr {$c6 - 0.6}] $ppad [expr {$c6 - 0.3}] $vss
    stack [expr {$c6 - 0.45}] $vss
    pad_via $c6 $npad
    rect metal2 $c6 [expr {$npad - 0.16}] [expr {$c6 + 0.65}] [expr {$npad + 0.16}]
    via2 [expr {$c6 + 0.45}] $npad
    rect metal3 [expr {$c6 + 0.3}] $npad [expr {$c6 + 0.6}] $vdd
    stack [expr {$c6 + 0.45}] $vdd

    # Drive the true output next to the pass gate, so the pass node stays short
    set true_x [lindex $x 7]
    device x${name}_true_p pfet $true_p_w 0.15 $true_x $pe $pf
    device x${name}_true_n nfet $true_n_w 0.15 $true_x $ne $nf
    source $true_x 0.15 L $pe $pf $vdd
    source $true_x 0.15 L $ne $nf $vss
    gate $true_x $ppad $npad
    set true [strip $true_x 0.15 R $pe $pf $ne]
    strip $true_x 0.15 R $ne $nf $pe
    rect metal1 $pass [expr {$t(2) - 0.115}] $true_x [expr {$t(2) + 0.115}]

    # Hang the sense buffer on the true line and the dummy on the complement line
    set sizes {1 0.5 1 0.5 2 1 2 1}
    set names {${name}_monitor_in ${name}b_dummy_in ${name}_monitor_out ${name}b_dummy_out}
    set outputs {}
    for {set k 0} {$k < 4} {incr k} {
        set cx [lindex $x [expr {9 + $k}]]
        set base [subst [lindex $names $k]]
        set pw [lindex $sizes [expr {2 * $k}]]
        set nw [lindex $sizes [expr {2 * $k + 1}]]
        device x${base}_p pfet $pw 0.15 $cx $pe $pf
        device x${base}_n nfet $nw 0.15 $cx $ne $nf
        source $cx 0.15 L $pe $pf $vdd
        source $cx 0.15 L $ne $nf $vss
        gate $cx $ppad $npad
        lappend outputs [strip $cx 0.15 R $pe $pf $ne]
        strip $cx 0.15 R $ne $nf $pe
    }

    # Run both switch lines to the right edge over equal lengths
    set start [expr {$true - 0.16}]
    track $t(4) $start $width
    track $t(5) $start $width
    via1 $compb $t(4)
    via1 [lindex $x 10] $t(4)
    via1 $true $t(5)
    via1 [lindex $x 9] $t(5)
    track $t(1) [expr {[lindex $outputs 0] - 0.16}] [expr {[lindex $x 11] + 0.16}]
    via1 [lindex $outputs 0] $t(1)
    via1 [lindex $x 11] $t(1)
    track $t(2) [expr {[lindex $outputs 1] - 0.16}] [expr {[lindex $x 12] + 0.16}]
    via1 [lindex $outputs 1] $t(2)
    via1 [lindex $x 12] $t(2)

    # Send the sense output up to the top edge
    set sense [lindex $outputs 2]
    global top
    if {$s > 0} {
        stack $sense $t(3)
        rect metal3 [expr {$sense - 0.15}] $t(3) [expr {$sense + 0.15}] $top
        tag ${name}_sense metal3 $sense [expr {$top - 0.1}]
    } else {
        set riser [expr {$sense + 0.8}]
        via1 $sense $t(3)
        track $t(3) $sense [expr {$riser + 0.2}]
        via2 $riser $t(3)
        rect metal3 [expr {$riser - 0.15}] $t(3) [expr {$riser + 0.15}] $top
        tag ${name}_sense metal3 $riser [expr {$top - 0.1}]
    }

    # Label the inner nets and the switch lines
    tag $clock metal2 0.1 $t(1)
    tag ${name}_trig metal2 $trig $t(4)
    tag ${name}_pass metal1 $pass $t(2)
    tag ${name}_int metal2 $int $t(3)
    tag ${name}b metal2 [expr {$width - 0.1}] $t(4)
    tag $name metal2 [expr {$width - 0.1}] $t(5)

    # Cover the pfet row with n-well
    rect nwell 0 [expr {$pe - $s * 1.0}] $width [expr {$vdd + $s * 0.8}]
}

# Draw the supply straps
strap $vdd_strap n
strap -$vdd_strap n
strap $centre_vdd n
strap $vss_strap p
strap -$vss_strap p
strap $centre_vss p
rect nwell 0 [expr {$centre_vdd - 0.8}] $width [expr {1.0 - $centre_edge}]

half 1 up ref 2.1 1.5 1.5 1.5
half -1 dn fb 3 0.75 3 0.75

# Join the straps on the left
rect metal3 0.25 -$vdd_strap 0.55 $vdd_strap
rect metal3 0.95 -$vss_strap 1.25 $vss_strap
foreach y [list $vdd_strap $centre_vdd -$vdd_strap] { stack 0.4 $y }
foreach y [list $vss_strap $centre_vss -$vss_strap] { stack 1.1 $y }

# Place the centre row pair with nfets above the channel and pfets below
set ne $centre_edge
set pe -$centre_edge
for {set k 1} {$k <= 5} {incr k} {
    set t($k) [expr {$pe + 0.3 + 0.5 * $k}]
}
set npad [pad_centre nfet $ne -1]
set ppad [pad_centre pfet $pe 1]

# Place the reset driver
set enable_column 3.3
set reset_column 4.6
device xreset_p2 pfet 2 0.15 $enable_column $pe 1
device xreset_n2 nfet 2 0.15 $enable_column $ne -1
device xreset_p1 pfet 4 0.15 $reset_column $pe 1
device xreset_n1 nfet 2 0.15 $reset_column $ne -1
foreach column [list $enable_column $reset_column] {
    source $column 0.15 L $pe 1 $centre_vdd
    gate $column $ppad $npad
}
source $enable_column 0.15 L $ne -1 $centre_vss
rect metal1 [expr {$enable_column + 0.105}] $ne [expr {$reset_column - 0.105}] [expr {$ne + 2.0}]
set reset_p2 [strip $enable_column 0.15 R $pe 1 $t(3)]
set reset [strip $reset_column 0.15 R $pe 1 $ne]
strip $reset_column 0.15 R $ne -1 $pe

# Place the both-set stacks
set up_a 5.9
set dn_a 7.2
set dn_b 8.5
set up_b 9.8
device xboth_p1 pfet 1 0.15 $up_a $pe 1
device xboth_n1a nfet 1.3 0.15 $up_a $ne -1
device xboth_n2a nfet 1.3 0.15 $dn_a $ne -1
device xboth_p2 pfet 1 0.15 $dn_b $pe 1
device xboth_n1b nfet 1.3 0.15 $dn_b $ne -1
device xboth_n2b nfet 1.3 0.15 $up_b $ne -1
foreach column [list $up_a $dn_b] {
    source $column 0.15 L $pe 1 $centre_vdd
    gate $column $ppad $npad
}
foreach column [list $dn_a $up_b] {
    source $column 0.15 R $ne -1 $centre_vss
}
gate $dn_a $npad $t(2)
gate $up_b $npad $t(4)
rect metal1 [expr {$up_a + 0.105}] $ne [expr {$dn_a - 0.105}] [expr {$ne + 1.3}]
rect metal1 [expr {$dn_b + 0.105}] $ne [expr {$up_b - 0.105}] [expr {$ne + 1.3}]

# Gather both_bar on the lowest track
set both_bar {}
foreach column [list $up_a $dn_b] {
    lappend both_bar [strip $column 0.15 R $pe 1 $t(1)]
    lappend both_bar [strip $column 0.15 L $ne -1 $t(1)]
}
track $t(1) [expr {$reset_column - 0.16}] [expr {[lindex $both_bar 2] + 0.16}]
foreach xv [concat $reset_column $both_bar] { via1 $xv $t(1) }
tag both_bar metal2 [lindex $both_bar 0] $t(1)

# Bring in the int nodes at equal distances from the centre line
track $t(4) [expr {$up_a - 0.16}] 11.1
via1 $up_a $t(4)
via1 $up_b $t(4)
via2 10.95 $t(4)
tag up_int metal2 10.95 $t(4)
track $t(2) [expr {$dn_a - 0.16}] 11.1
via1 $dn_a $t(2)
via1 $dn_b $t(2)
via2 10.95 $t(2)
tag dn_int metal2 10.95 $t(2)

# Collect reset on the centre track and take enable in from the left
track $t(3) 1.8 [expr {$reset + 0.16}]
via1 $reset_p2 $t(3)
via1 $reset $t(3)
via2 2.0 $t(3)
track $t(5) 0 [expr {$enable_column + 0.16}]
via1 $enable_column $t(5)
tag enable metal2 0.1 $t(5)

# Run the reset trunk from the centre to both halves
set reset_end [expr {$half_pedge - 2.8}]
rect metal3 1.85 -$reset_end 2.15 $reset_end
tag reset metal3 2.0 0

# Join the int nodes to the centre
set int_end [expr {$half_pedge - 1.8}]
rect metal3 10.8 $int_end 11.1 $t(4)
rect metal3 10.8 -$int_end 11.1 $t(2)

# Label the supplies
tag vdd metal1 1.5 $vdd_strap
tag vss metal1 1.5 $vss_strap

# Make the ports in the schematic's order
set index 0
foreach name {vdd vss enable ref fb up upb dn dnb up_sense dn_sense} {
    select clear
    findlabel $name
    port make [incr index]
}
select clear

gds write numira_pfd.gds
quit -noprompt
