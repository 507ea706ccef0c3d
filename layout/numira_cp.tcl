# Numira charge pump layout

cellname rename (UNNAMED) numira_cp
load numira_cp

# Define drawing helpers

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1 {x y} {rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]}
proc via2 {x y} {rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
proc via3 {x y} {rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}

# Place a transistor with its diffusion bottom at yb and register its pins.
# Source and drain strips rise to the zone above the row, the gate drops to the zone below.
# The offsets are those of the kit's generator with guard 0 and topc 0.
proc fet {name model w l nf x yb left right gate up down} {
    global pins
    set pfet [string match *pfet* $model]
    if {$nf == 1} {
        set strip [expr {$l / 2.0 + 0.145}]
        set half [expr {$l / 2.0 + ($pfet ? 0.47 : 0.29)}]
    } else {
        set strip [expr {$l + 0.29}]
        set half [expr {$strip + ($pfet ? 0.325 : 0.145)}]
    }
    set below [expr {$pfet ? 0.32 : 0.285}]
    box [um [expr {$x - $half}]] [um [expr {$yb - $below}]] [um [expr {$x - $half}]] [um [expr {$yb - $below}]]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 topc 0

    set top [expr {$yb + $w + ($pfet ? 0.18 : 0.155)}]
    set pad [expr {$yb - ($pfet ? 0.14 : 0.12)}]

    # Join the finger gates of a two-finger device
    if {$nf == 2} {
        set padx [expr {$l / 2.0 + 0.145}]
        rect metal1 [expr {$x - $padx - 0.095}] [expr {$pad - 0.115}] [expr {$x + $padx + 0.095}] [expr {$pad + 0.115}]
        lappend pins($up,$left) [list [expr {$x - $strip}] $top]
        lappend pins($up,$right) [list $x $top]
        lappend pins($up,$left) [list [expr {$x + $strip}] $top]
    } else {
        lappend pins($up,$left) [list [expr {$x - $strip}] $top]
        lappend pins($up,$right) [list [expr {$x + $strip}] $top]
    }
    if {$gate eq "tie"} {
        # Tie a dummy's gate to its left strip
        rect metal1 [expr {$x - $strip - 0.115}] [expr {$pad - 0.115}] $x [expr {$yb + 0.3}]
    } else {
        lappend pins($down,$gate) [list $x $pad]
    }
}

# Place a row left to right from x, each entry {name model w l nf left right gate extra_gap}
proc row {x yb up down gap devices} {
    foreach device $devices {
        lassign $device name model w l nf left right gate extra
        if {$extra ne ""} {set x [expr {$x + $extra}]}
        set pfet [string match *pfet* $model]
        if {$nf == 1} {
            set half [expr {$l / 2.0 + ($pfet ? 0.47 : 0.29)}]
        } else {
            set half [expr {$l + 0.29 + ($pfet ? 0.325 : 0.145)}]
        }
        set x [expr {$x + $half}]
        fet $name $model $w $l $nf $x $yb $left $right $gate $up $down
        set x [expr {$x + $half + $gap}]
    }
    return [expr {$x - $gap}]
}

set nstd nfet_01v8
set nlvt nfet_01v8_lvt
set pstd pfet_01v8
set plvt pfet_01v8_lvt
set pitch 0.6

# Assign the wiring slots of each zone, bottom to top
# z*g zones take the gates of the row above, z*s zones the sources and drains of the row below.
# Empty slots keep dn, dnb, up, upb, up_common and down_drain away from their neighbours. Coupling on
# the PFD lines raised the dead zone of the first drawing to 9.5 % at tt.
array set slots {
    z0g {nbias_cp 0}
    z1s {vss 0 replica_down_drain 1 down_drain 3}
    z1g {enable 0 nbias_cp 1 replica 2 out 3 amp_fold 4 dump 5 preset 6 vmid 7 preset_b 8 dnb 10 dn 12}
    z2s {vss 0
         down_common 1 amp_tail_drain 1 buffer_tail_drain 1 follower_tail_drain 1 enable_b 1
         out 2 amp_tail 2 buffer_tail 2 follower_tail 2 preset_b 2
         dump 3
         down_drain 4 amp_left 4 buffer_left 4 follower_gate 4
         replica_down_drain 5 amp_right 5 follower_mirror 5
         replica_down_common 6 amp_fold 6 follower_sink_drain 6
         replica 7 pgate 7 follower_drive 7}
    z2g {enable_b 0 enable 1 preset 2 preset_b 3
         amp_left 4 buffer_left 4 follower_mirror 4
         amp_right 5 follower_gate 5
         up 7 upb 9}
    z3s {vdd 0
         up_supply 1 amp_left 1 follower_gate 1
         replica_up_supply 2 amp_right 2 follower_mirror 2
         replica_up_common 3 amp_fold 3 follower_drive 3
         pgate 4 enable_b 4
         up_common 5
         dump 7 out 8
         replica 9 buffer_left 9 preset_b 9}
    z3g {pgate 0}
    z4s {vdd 0 up_supply 1 replica_up_supply 2 replica_up_common 3 up_common 5}
}

proc zone_top {zone} {
    global base slots pitch
    set count 0
    foreach {net slot} $slots($zone) {set count [expr {max($count, $slot + 1)}]}
    return [expr {$base($zone) + ($count - 1) * $pitch}]
}

proc slot_y {zone net} {
    global base slots pitch
    set index [dict get $slots($zone) $net]
    return [expr {$base($zone) + $index * $pitch}]
}

# Stack the rows and zones, bottom to top
set x0 1.5
set base(z0g) 2.8
set yb(nm) 4.8
set base(z1s) [expr {$yb(nm) + 9.25 + 0.8}]
set base(z1g) [expr {[zone_top z1s] + 0.9}]
set tap(no) [expr {[zone_top z1g] + 0.5}]
set yb(no) [expr {$tap(no) + 1.3}]
set base(z2s) [expr {$yb(no) + 4 + 0.8}]
set base(z2g) [expr {[zone_top z2s] + 0.9}]
set tap(po) [expr {[zone_top z2g] + 0.5}]
set yb(po) [expr {$tap(po) + 1.3}]
set base(z3s) [expr {$yb(po) + 8 + 0.8}]
set base(z3g) [expr {[zone_top z3s] + 0.9}]
set tap(pm) [expr {[zone_top z3g] + 0.5}]
set yb(pm) [expr {$tap(pm) + 1.3}]
set base(z4s) [expr {$yb(pm) + 8 + 0.8}]
set vdd_bar [expr {[zone_top z4s] + 1.0}]
set cap_base [expr {$vdd_bar + 4.0}]
set tap(nm) [expr {$yb(nm) - 1.3}]

# Place the steering, amplifier, buffer, follower and inverter nfets
set no_end [row $x0 $yb(no) z2s z1g 0.9 [list \
    [list xdown_out $nlvt 3 0.15 1 out down_common dn] \
    [list xdown_dump $nlvt 3 0.15 1 down_common dump dnb] \
    [list xreplica_down_switch $nlvt 3 0.15 1 replica replica_down_common enable] \
    [list xdown_enable $nstd 4 0.35 1 down_common down_drain enable 0.6] \
    [list xreplica_down_enable $nstd 4 0.35 1 replica_down_common replica_down_drain enable] \
    [list xamp_tail $nstd 4 1 2 vss amp_tail_drain nbias_cp] \
    [list xamp_tail_enable $nstd 2 0.15 1 amp_tail_drain amp_tail enable] \
    [list xamp_in_replica $nlvt 4 1 1 amp_left amp_tail replica 0.6] \
    [list xamp_in_out $nlvt 4 1 1 amp_tail amp_right out] \
    [list xamp_fold_diode $nstd 4 1 1 vss amp_fold amp_fold 0.6] \
    [list xamp_sink $nstd 4 1 1 pgate vss amp_fold] \
    [list xbuffer_tail0 $nstd 4 1 1 vss buffer_tail_drain nbias_cp] \
    [list xbuffer_tail1 $nstd 4 1 1 buffer_tail_drain vss nbias_cp] \
    [list xbuffer_tail_enable $nstd 2 0.15 1 buffer_tail_drain buffer_tail enable] \
    [list xbuffer_in_out $nlvt 4 1 1 buffer_left buffer_tail out 0.6] \
    [list xbuffer_in_dump $nlvt 4 1 1 buffer_tail dump dump] \
    [list xfollower_tail0 $nstd 4 1 1 vss follower_tail_drain nbias_cp 0.6] \
    [list xfollower_tail1 $nstd 4 1 1 follower_tail_drain vss nbias_cp] \
    [list xfollower_tail_enable $nstd 2 0.15 1 follower_tail_drain follower_tail preset] \
    [list xfollower_in_mid $nlvt 4 1 1 follower_gate follower_tail vmid 0.6] \
    [list xfollower_in_out $nlvt 4 1 1 follower_tail follower_mirror out] \
    [list xfollower_sink0 $nstd 4 1 1 vss follower_sink_drain nbias_cp 0.6] \
    [list xfollower_sink1 $nstd 4 1 1 follower_sink_drain vss nbias_cp] \
    [list xfollower_sink2 $nstd 4 1 1 vss follower_sink_drain nbias_cp] \
    [list xfollower_sink3 $nstd 4 1 1 follower_sink_drain vss nbias_cp] \
    [list xfollower_sink_enable $nstd 4 0.15 1 follower_sink_drain follower_drive preset] \
    [list xfollower_drive_off $nstd 0.42 0.15 1 follower_drive vss preset_b] \
    [list xenable_inv_n $nstd 0.5 0.15 1 vss enable_b enable] \
    [list xpreset_inv_n $nstd 0.5 0.15 1 vss preset_b preset] \
]]

# Place the steering, enable, amplifier, buffer, follower and inverter pfets
set po_end [row $x0 $yb(po) z3s z2g 0.9 [list \
    [list xup_out $plvt 4 0.35 1 out up_common upb] \
    [list xup_dump $plvt 4 0.35 1 up_common dump up] \
    [list xreplica_up_switch $plvt 4 0.35 1 replica_up_common replica enable_b] \
    [list xup_enable $pstd 8 0.35 2 vdd up_supply enable_b 0.6] \
    [list xreplica_up_enable $pstd 8 0.35 2 vdd replica_up_supply enable_b] \
    [list xamp_load_left $plvt 8 1 1 vdd amp_left amp_left 0.6] \
    [list xamp_source $plvt 8 1 1 pgate vdd amp_left] \
    [list xamp_load_right $plvt 8 1 1 vdd amp_right amp_right] \
    [list xamp_fold_p $plvt 8 1 1 amp_fold vdd amp_right] \
    [list xbuffer_load_left $plvt 8 2 2 vdd buffer_left buffer_left] \
    [list xbuffer_load_dump $plvt 8 2 2 vdd dump buffer_left] \
    [list xfollower_load_mirror $plvt 8 1 1 vdd follower_mirror follower_mirror] \
    [list xfollower_load_gate $plvt 8 1 1 follower_gate vdd follower_mirror] \
    [list xfollower_source0 $plvt 8 1 1 vdd follower_drive follower_gate] \
    [list xfollower_source1 $plvt 8 1 1 follower_drive vdd follower_gate] \
    [list xfollower_source2 $plvt 8 1 1 vdd follower_drive follower_gate] \
    [list xfollower_source3 $plvt 8 1 1 follower_drive vdd follower_gate] \
    [list xfollower_switch $plvt 8 0.35 2 follower_drive out preset_b] \
    [list xfollower_gate_off $pstd 1 0.15 1 vdd follower_gate preset 0.6] \
    [list xfollower_mirror_off $pstd 1 0.15 1 follower_mirror vdd preset] \
    [list xenable_inv_p $pstd 1 0.15 1 vdd enable_b enable] \
    [list xpreset_inv_p $pstd 1 0.15 1 vdd preset_b preset] \
]]

# Centre the matched rows on the nfet row, or further right where the source row (14 units at
# 5.9 um) would pass the left edge
set matched_axis [expr {max(($x0 + $no_end) / 2.0, $x0 + 13 * 5.9 / 2.0 + 2.6)}]
set matched_end [expr {$matched_axis + 13 * 5.9 / 2.0 + 2.6}]

# Group the main units on the matched axis with the replica units either side
# Both sets still share one centroid, so a linear gradient moves them alike. Keeping the six
# main units together shortens the up_common and down_drain tracks by a quarter, because
# their charge is shared at every switching edge while the replica's nodes stay still.
set axis $matched_axis
set order {d b b b a a a a a a b b b d}
set unit(a) 0
set unit(b) 0
set dummy 0

set pitch_nm 5.3
# 9.25/4 sinks, 4.58 um of device and 0.72 um between
set x [expr {$axis - ([llength $order] - 1) * $pitch_nm / 2.0}]
foreach kind $order {
    switch $kind {
        a {fet xdown_sink$unit(a) $nstd 9.25 4 1 $x $yb(nm) vss down_drain nbias_cp z1s z0g; incr unit(a)}
        b {fet xreplica_down_sink$unit(b) $nstd 9.25 4 1 $x $yb(nm) vss replica_down_drain nbias_cp z1s z0g; incr unit(b)}
        d {fet xsink_dummy$dummy $nstd 9.25 4 1 $x $yb(nm) vss vss tie z1s z0g; incr dummy}
    }
    set x [expr {$x + $pitch_nm}]
}

set unit(a) 0
set unit(b) 0
set dummy 0
set pitch_pm 5.9
# 16/2 sources as two 8/2 fingers on a shared drain, 5.23 um of device and 0.67 um between
set x [expr {$axis - ([llength $order] - 1) * $pitch_pm / 2.0}]
foreach kind $order {
    switch $kind {
        a {fet xup_source$unit(a) $pstd 8 2 2 $x $yb(pm) up_supply up_common pgate z4s z3g; incr unit(a)}
        b {fet xreplica_up_source$unit(b) $pstd 8 2 2 $x $yb(pm) replica_up_supply replica_up_common pgate z4s z3g; incr unit(b)}
        d {fet xsource_dummy$dummy $pstd 8 2 2 $x $yb(pm) vdd vdd tie z4s z3g; incr dummy}
    }
    set x [expr {$x + $pitch_pm}]
}

# Set the block edge and supply straps
set right [expr {max($no_end, $po_end, $matched_end) + 1.4}]
set width [expr {$right + 4.6}]
set strap(vss) [expr {$right + 3.6}]
set strap(vdd) [expr {$right + 1.0}]
set vss_top [expr {$base(z2s) + 0.5}]
set vdd_bottom [expr {$tap(po) - 0.5}]

# List the metal3 risers, each {net x zones}
set risers {
    {out 0.9 {z1g z2s z3s}}
    {dump 4.9 {z2s z3s}}
    {replica 6.0 {z1g z2s z3s}}
    {down_drain 7.9 {z1s z2s}}
    {replica_down_drain 9.7 {z1s z2s}}
    {nbias_cp 10.6 {z0g z1g}}
    {up_supply 12.0 {z3s z4s}}
    {replica_up_supply 12.9 {z3s z4s}}
    {replica_up_common 13.8 {z3s z4s}}
    {up_common 15.6 {z3s z4s}}
    {amp_left 17.3 {z2s z2g z3s}}
    {pgate 20.1 {z2s z3s z3g}}
    {amp_right 21.0 {z2s z2g z3s}}
    {amp_fold 22.9 {z1g z2s z3s}}
    {buffer_left 28.7 {z2s z2g z3s}}
    {follower_mirror 41.0 {z2s z2g z3s}}
    {dump 44.1 {z1g z2s z3s}}
    {follower_gate 46.6 {z2s z2g z3s}}
    {follower_drive 58.0 {z2s z3s}}
    {enable 64.3 {z1g z2g}}
    {enable_b 65.1 {z2s z2g z3s}}
    {preset 66.4 {z1g z2g}}
    {preset_b 67.7 {z1g z2s z2g z3s}}
    {dump 68.9 {z3s}}
    {vss 69.9 {z2s}}
}
foreach riser $risers {
    lassign $riser net x zones
    foreach zone $zones {lappend ends($zone,$net) $x}
}

# Extend tracks to the supply straps and ports
foreach zone {z1s z2s} {
    foreach x $strap(vss) {lappend ends($zone,vss) $x; lappend ties($zone,vss) $x}
}
foreach zone {z3s z4s} {
    foreach x $strap(vdd) {lappend ends($zone,vdd) $x; lappend ties($zone,vdd) $x}
}
foreach net {dn dnb enable preset} {lappend ends(z1g,$net) 0.0}
foreach net {up upb} {lappend ends(z2g,$net) 0.0}
foreach net {out vmid} {lappend ends(z1g,$net) $width}

# Draw metal2 tracks, with a via and a metal1 drop at every pin
set used {}
foreach zone [lsort [array names slots]] {
    foreach {net slot} $slots($zone) {
        set y [slot_y $zone $net]
        set xs {}
        if {[info exists pins($zone,$net)]} {
            foreach pin $pins($zone,$net) {
                lassign $pin x ypin
                lappend xs $x
                rect metal1 [expr {$x - 0.115}] $ypin [expr {$x + 0.115}] $y
                via1 $x $y
            }
        }
        if {[info exists ends($zone,$net)]} {set xs [concat $xs $ends($zone,$net)]}
        if {[info exists ties($zone,$net)]} {foreach x $ties($zone,$net) {via1 $x $y}}
        if {[llength $xs] == 0} {error "no pins for $net in $zone"}
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set right_end [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect metal2 [expr {max($left, 0.0)}] [expr {$y - 0.2}] [expr {min($right_end, $width)}] [expr {$y + 0.2}]
        foreach other $used {
            lassign $other ozone oslot onet oleft oright
            if {$ozone eq $zone && $oslot == $slot && $onet ne $net && $left < $oright + 0.3 && $oleft < $right_end + 0.3} {
                error "tracks $net and $onet collide in $zone slot $slot"
            }
        }
        lappend used [list $zone $slot $net $left $right_end]
    }
}

# Draw metal3 risers, with a via at each zone
foreach riser $risers {
    lassign $riser net x zones
    set ys {}
    foreach zone $zones {
        set y [slot_y $zone $net]
        lappend ys $y
        via2 $x $y
    }
    set y_low($net,$x) [tcl::mathfunc::min {*}$ys]
    set y_high($net,$x) [tcl::mathfunc::max {*}$ys]
}

# Drop the bias input to the bottom edge
set y_low(nbias_cp,10.6) 0.0

# Place the capacitors above the pfets: amplifier compensation, follower compensation, dump
# The 2 pF capacitors are two 30 x 16.5 units each, because the generator stops at 30 um a side.
proc mim {name w l x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
}

# Join a capacitor's bottom plate to a riser on metal3
proc bottom_riser {net x y_plate} {
    global y_high
    set y_high($net,$x) [expr {$y_plate + 0.6}]
}

# Join a capacitor's top plate to a riser through metal4
proc top_riser {net x y_plate} {
    global y_high
    set y_via [expr {$y_plate - 2.0}]
    set y_high($net,$x) $y_via
    via3 $x $y_via
    rect metal4 [expr {$x - 0.3}] [expr {$y_via - 0.3}] [expr {$x + 0.3}] [expr {$y_plate + 1.0}]
}

set unit_gap 1.5
set cap_x(amp) $x0
set cap_x(follower) [expr {$cap_x(amp) + 31.86 + 1.5}]
set cap_x(dump) [expr {$cap_x(follower) + 23.86 + 1.5}]

foreach {name x} [list amp_comp $cap_x(amp) dump_cap $cap_x(dump)] {
    mim x${name}0 30 16.5 $x $cap_base
    mim x${name}1 30 16.5 $x [expr {$cap_base + 16.9 + $unit_gap}]
    # Join the bottom plates at the right end and the top plates near the left end
    rect metal3 [expr {$x + 28.0}] [expr {$cap_base + 16.8}] [expr {$x + 31.86}] [expr {$cap_base + 16.9 + $unit_gap + 0.1}]
    rect metal4 [expr {$x + 1.0}] [expr {$cap_base + 16.3}] [expr {$x + 8.0}] [expr {$cap_base + 16.9 + $unit_gap + 0.6}]
}
mim xfollower_comp 22 22 $cap_x(follower) $cap_base

bottom_riser replica 6.0 $cap_base
top_riser pgate 20.1 $cap_base
bottom_riser follower_drive 58.0 $cap_base
top_riser follower_gate 46.6 $cap_base
top_riser dump 68.9 $cap_base
bottom_riser vss 69.9 $cap_base

foreach name [array names y_low] {
    lassign [split $name ,] net x
    rect metal3 [expr {$x - 0.2}] [expr {$y_low($name) - 0.2}] [expr {$x + 0.2}] [expr {$y_high($name) + 0.2}]
}

# Check riser spacing
set checked {}
foreach name [array names y_low] {
    lassign [split $name ,] net x
    foreach other $checked {
        lassign $other onet ox olow ohigh
        if {abs($x - $ox) < 0.75 && $y_low($name) < $ohigh + 0.5 && $olow < $y_high($name) + 0.5} {
            error "risers $net and $onet collide"
        }
    }
    lappend checked [list $net $x $y_low($name) $y_high($name)]
}

# Draw supply bars and straps on metal1
rect metal1 0 0 $width 2.0
rect metal1 0 $vdd_bar [expr {$width - 2.6}] [expr {$vdd_bar + 2.0}]
foreach x $strap(vss) {rect metal1 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] $vss_top}
foreach x $strap(vdd) {rect metal1 [expr {$x - 1.0}] $vdd_bottom [expr {$x + 1.0}] [expr {$vdd_bar + 2.0}]}

# Tap the substrate and wells under every row
proc tap_row {diff contact y x_left x_right straps} {
    rect $diff $x_left $y $x_right [expr {$y + 0.6}]
    rect $contact [expr {$x_left + 0.2}] [expr {$y + 0.2}] [expr {$x_right - 0.2}] [expr {$y + 0.4}]
    rect locali $x_left $y $x_right [expr {$y + 0.6}]
    foreach x $straps {rect mcon [expr {$x - 0.7}] [expr {$y + 0.15}] [expr {$x + 0.7}] [expr {$y + 0.45}]}
}
tap_row psubdiff psubdiffcont $tap(nm) 0.2 [expr {$width - 0.2}] $strap(vss)
tap_row psubdiff psubdiffcont $tap(no) 0.2 [expr {$width - 0.2}] $strap(vss)
tap_row nsubdiff nsubdiffcont $tap(po) 0.4 [expr {$width - 2.8}] $strap(vdd)
tap_row nsubdiff nsubdiffcont $tap(pm) 0.4 [expr {$width - 2.8}] $strap(vdd)
rect nwell 0 [expr {$tap(po) - 0.4}] [expr {$width - 2.2}] [expr {$vdd_bar + 2.0}]

# Label the ports in the schematic's order
proc port_label {name layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}
port_label vdd metal1 10.0 $vdd_bar 12.0 [expr {$vdd_bar + 2.0}]
port_label vss metal1 10.0 0 12.0 2.0
foreach {net zone} {enable z1g up z2g upb z2g dn z1g dnb z1g nbias_cp z0g preset z1g vmid z1g out z1g} {
    if {$net eq "nbias_cp"} {
        port_label nbias_cp metal3 10.4 0 10.8 0.4
    } elseif {$net in {vmid out}} {
        set y [slot_y $zone $net]
        port_label $net metal2 [expr {$width - 0.4}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    } else {
        set y [slot_y $zone $net]
        port_label $net metal2 0 [expr {$y - 0.15}] 0.4 [expr {$y + 0.15}]
    }
}

# Write the layout
puts "numira_cp: writing numira_cp.gds"
gds write numira_cp.gds
quit -noprompt
