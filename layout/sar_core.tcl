set here [file dirname [file normalize [info script]]]
set pdk $env(PDK_ROOT)/ihp-sg13g2
source $here/dac_devices.tcl
source $here/comparator_devices.tcl

drc off
snap internal
gds readonly true
gds rescale false
gds read $pdk/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load sar_core
box values 0 0 0 0

# GEOMETRY HELPERS
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

set dry 0
proc rect {layer x1 y1 x2 y2} {
    global dry
    if {$dry} return
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

# One 0.19 um cut, with end caps on the long side
proc via {layer x y {w 0.2} {h 0.3}} {
    rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# Metal1 up to metal3, with a metal2 pad of legal area
proc stack {x y w h} {
    via via1 $x $y $w $h
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.38}] [expr {$x + 0.1}] [expr {$y + 0.38}]
    via via2 $x $y
}

# Every pin is a metal3 column that runs to its net's track. A bank's riser climbs to its
# tracks in the trim array instead.
set pins {}
set risers {}
proc pin {net x y dir} {
    global pins
    lappend pins [list $net $x $y $dir]
}

# Columns taken by pins that fall from the arrays; no pin from below may share them
set taken {}
proc columns_free {xs} {
    global taken
    foreach x $xs {
        foreach t $taken { if {abs($x - $t) < 0.55} { return 0 } }
    }
    return 1
}

proc label_mag {file} {
    set labels {}
    set f [open $file]
    while {[gets $f line] >= 0} {
        if {[lindex $line 0] eq "rlabel"} {
            dict set labels [lindex $line 7] [list [expr {[lindex $line 2] * 0.005}] [expr {[lindex $line 3] * 0.005}]]
        }
    }
    close $f
    return $labels
}

# MOS ROW
# Devices stand on a common base line. Drain and source drop on metal1 to pads under the
# device, and the gate climbs to a jog line above the row and steps left to a column of its own.
# The generator's own drain and source vias are left out: on narrow devices they sit too close
# to the gate's.
proc mos_device {name type w l base {park -500}} {
    box values $park [g $base] $park [g $base]
    # On narrow thick-oxide devices the drain and source metal reaches up to the gate
    # contact's, so the contact is set further from the gate.
    set extra {}
    if {$type eq "hv_nmos" && $w < 0.5} { set extra {gate_to_polycont 0.45} }
    magic::gencell sg13g2::sg13_$type $name w $w l $l nf 1 botc 0 viasrc 0 viadrn 0 {*}$extra
    select cell $name
    set def [instance list celldef]
    writeall force $def
    set labels [label_mag $def.mag]
    lassign [box values] bx1 by1 bx2 by2
    return [dict create name $name half [expr {($bx2 - $bx1) / 2}] cx [expr {($bx1 + $bx2) / 2}] \
        cy [expr {($by1 + $by2) / 2}] top $by2 bottom $by1 dx [expr {abs([lindex [dict get $labels D] 0])}] \
        dy [lindex [dict get $labels D] 1] gy [lindex [dict get $labels G] 1]]
}

# Moves a device made by mos_device to centre cx
proc mos_move {dev cx} {
    select cell [dict get $dev name]
    set shift [expr {$cx - [dict get $dev cx]}]
    if {$shift >= 0} { move e ${shift}um } else { move w [expr {-$shift}]um }
    dict set dev cx $cx
    return $dev
}

# Drain or source pad under a device, on metal2
proc mos_pad {dev xt pad} {
    rect metal1 [expr {$xt - 0.12}] [expr {$pad - 0.15}] [expr {$xt + 0.12}] [expr {[dict get $dev cy] + [dict get $dev dy]}]
    via via1 $xt $pad 0.24 0.3
    rect metal2 [expr {$xt - 0.12}] [expr {$pad - 0.35}] [expr {$xt + 0.12}] [expr {$pad + 0.35}]
}

# Gate up to a jog line and along it to column xg
proc mos_gate {dev xg jog} {
    set cx [dict get $dev cx]
    rect metal2 [expr {$cx - 0.1}] [expr {[dict get $dev cy] + [dict get $dev gy]}] [expr {$cx + 0.1}] [expr {$jog + 0.15}]
    rect metal2 [expr {min($xg, $cx) - 0.1}] [expr {$jog - 0.15}] [expr {max($xg, $cx) + 0.1}] [expr {$jog + 0.15}]
}

proc mos_row {devices x0 base jog} {
    set placed {}
    set last_column [expr {$x0 - 1.0}]
    set last_right [expr {$x0 - 1.0}]
    foreach item $devices {
        lassign $item name type w l d gate s b
        set dev [mos_device $name $type $w $l $base]
        set dx [dict get $dev dx]
        set half [dict get $dev half]
        set want [expr {max($last_right + 0.4 + $half, $last_column + 1.0 + $dx)}]
        set want [g $want]
        while {![columns_free [list [expr {$want - $dx - 0.5}] [expr {$want - $dx}] [expr {$want + $dx}]]]} {
            set want [expr {$want + 0.1}]
        }
        set dev [mos_move $dev $want]
        set cx $want
        set xd [expr {$cx - $dx}]
        set xs [expr {$cx + $dx}]
        set xg [expr {$xd - 0.5}]
        set pad [expr {$base - 0.5}]
        foreach {xt net} [list $xd $d $xs $s] {
            mos_pad $dev $xt $pad
            via via2 $xt $pad
            pin $net $xt [expr {$pad - 0.15}] up
        }
        mos_gate $dev $xg $jog
        via via2 $xg $jog
        pin $gate $xg [expr {$jog - 0.15}] up
        set last_column [expr {max($xs, $xg)}]
        set last_right [expr {$cx + $half}]
        lappend placed [list $name $cx [dict get $dev bottom] [dict get $dev top] $b]
    }
    return [list $last_right $placed]
}

# Substrate or well tie under a group
proc tie_strip {kind net x1 x2 base {dir up}} {
    set xp [expr {$x1 + 0.4}]
    while {![columns_free [list $xp]]} { set xp [expr {$xp - 0.1}] }
    set x1 [expr {min($x1, $xp - 0.4)}]
    set y1 [expr {$base - 1.45}]
    set y2 [expr {$base - 0.95}]
    if {$kind eq "p"} {
        rect psubdiff $x1 $y1 $x2 $y2
        rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    } else {
        rect nsubdiff $x1 $y1 $x2 $y2
        rect nsc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
    set ym [expr {($y1 + $y2) / 2}]
    stack $xp $ym 0.3 0.22
    if {$dir eq "up"} {
        pin $net $xp [expr {$ym - 0.15}] up
    } else {
        pin $net $xp [expr {$ym + 0.15}] down
    }
    return $x1
}

# STANDARD CELLS
# Access points on each pin, relative to the cell origin, chosen inside the pin's Metal1
array set access {
    inv_1 {A {0.47 1.685} Y {0.97 2.5}}
    and4_1 {A {0.9 1.72} B {1.42 1.72} C {1.92 1.72} D {2.49 1.72} X {3.445 2.6}}
    and3_1 {A {0.6 0.63} B {1.32 1.69} C {1.91 1.67} X {2.92 2.7}}
    nand2b_1 {A_N {0.4 1.68} B {1.02 1.68} Y {1.95 0.96}}
    nand2_1 {B {0.475 1.685} A {1.435 1.685} Y {0.96 2.5}}
    dlygate4sd3_1 {A {0.6 1.72} X {3.84 2.7}}
}
array set cell_width {inv_1 1.44 and4_1 3.84 and3_1 3.36 nand2b_1 2.4 nand2_1 1.92 dlygate4sd3_1 4.32}

proc cell_row {cells x0 base} {
    global access cell_width
    while {1} {
        set xs [list [expr {$x0 - 1.3}] [expr {$x0 - 0.7}]]
        set x $x0
        foreach cell $cells {
            lassign $cell name type nets
            foreach {p net} $nets { lappend xs [expr {$x + [lindex [dict get $access($type) $p] 0]}] }
            set x [expr {$x + $cell_width($type)}]
        }
        if {[columns_free $xs]} break
        set x0 [expr {$x0 + 0.5}]
    }
    # rail taps left of the row
    rect metal1 [expr {$x0 - 1.6}] [expr {$base - 0.22}] $x0 [expr {$base + 0.22}]
    rect metal1 [expr {$x0 - 1.6}] [expr {$base + 3.56}] $x0 [expr {$base + 4.0}]
    stack [expr {$x0 - 1.3}] $base 0.3 0.22
    pin vss [expr {$x0 - 1.3}] [expr {$base - 0.15}] up
    stack [expr {$x0 - 0.7}] [expr {$base + 3.78}] 0.3 0.22
    pin vdd [expr {$x0 - 0.7}] [expr {$base + 3.63}] up
    set x $x0
    foreach cell $cells {
        lassign $cell name type nets
        box values [g $x] [g $base] [g $x] [g $base]
        getcell sg13g2_$type child 0 0
        identify $name
        foreach {p net} $nets {
            lassign [dict get $access($type) $p] px py
            set xp [expr {$x + $px}]
            set yp [expr {$base + $py}]
            stack $xp $yp 0.22 0.3
            pin $net $xp [expr {$yp - 0.15}] up
        }
        set x [expr {$x + $cell_width($type)}]
    }
    return $x
}

# CHANNEL
# Metal4 tracks, shared by nets whose spans do not overlap. The nets of the capacitor arrays
# get tracks of their own, two apart, next to the arrays. The comparator's analog pairs take a
# band of their own nearest the devices (comp_band, with grounded shields). Pins rise on metal3
# from below or fall from above.
proc assign_tracks {y0 critical band} {
    global pins shields shield_span
    set span {}
    foreach p $pins {
        lassign $p net x
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }

    # band rows, and the shields' span between the ground columns either side of the band
    set tracks {}
    set shields {}
    set bx1 1e9
    set bx2 -1e9
    set k 0
    foreach net $band {
        set y [expr {$y0 + 0.6 * $k}]
        if {$net eq "shield"} {
            lappend shields $y
        } else {
            dict set tracks $net $y
            lassign [dict get $span $net] a b
            set bx1 [expr {min($bx1, $a)}]
            set bx2 [expr {max($bx2, $b)}]
        }
        incr k
    }
    set grounds {}
    foreach p $pins {
        lassign $p net x y dir
        if {$net eq "vss" && $dir eq "up"} { lappend grounds $x }
    }
    set left [lindex [lsort -real [lmap x $grounds {expr {$x < $bx1 - 0.2 ? $x : -1e9}}]] end]
    set right [lindex [lsort -real [lmap x $grounds {expr {$x > $bx2 + 0.2 ? $x : 1e9}}]] 0]
    if {$left < -1e8 || $right > 1e8} { error "no ground column on both sides of the comparator band" }
    set shield_span [list $left $right]

    # other nets, lowest row first; outside the shields' span they may share the band's rows
    set band_rows [llength $band]
    set ends {}
    for {set k 0} {$k < $band_rows} {incr k} { lappend ends -1e9 }
    set order {}
    dict for {net ab} $span { if {$net ni $critical && $net ni $band} { lappend order [list $net {*}$ab] } }
    set order [lsort -real -index 1 $order]
    foreach item $order {
        lassign $item net a b
        set k 0
        while {$k < [llength $ends]} {
            set free [expr {[lindex $ends $k] <= $a - 1.2}]
            if {$k < $band_rows && !($b < $left - 1.2 || $a > $right + 1.2)} { set free 0 }
            if {$free} break
            incr k
        }
        if {$k == [llength $ends]} { lappend ends $b } else { lset ends $k $b }
        dict set tracks $net [expr {$y0 + 0.6 * $k}]
    }
    set y [expr {$y0 + 0.6 * [llength $ends] + 0.6}]
    foreach net $critical {
        if {![dict exists $span $net]} continue
        dict set tracks $net $y
        set y [expr {$y + 1.8}]
    }
    return [list $tracks [expr {$y - 1.2}]]
}

# The two nets of a pair in the band (comp_pairs) run over the same length, and the shields over the whole
# comparator, tied to every ground column that rises through them
proc channel {tracks band} {
    global pins shields comp_pairs
    # the columns of a pair's lower net run on to its partner's track, so that both nets carry the
    # same metal3 and cross the same tracks
    set reach {}
    foreach {n m} $comp_pairs {
        set top [expr {max([dict get $tracks $n], [dict get $tracks $m])}]
        dict set reach $n $top
        dict set reach $m $top
    }
    set extent {}
    dict for {n ty} $tracks {
        set yc $ty
        if {[dict exists $reach $n]} { set yc [dict get $reach $n] }
        set xs {}
        foreach p $pins {
            lassign $p net x y dir
            if {$net ne $n} continue
            lappend xs $x
            if {$dir eq "up"} {
                rect metal3 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$yc + 0.15}]
            } else {
                rect metal3 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] $y
            }
            via via3 $x $ty
        }
        set xs [lsort -real $xs]
        dict set extent $n [list [expr {[lindex $xs 0] - 0.15}] [expr {max([lindex $xs end] + 0.15, [lindex $xs 0] + 0.85)}]]
    }
    foreach {n m} $comp_pairs {
        lassign [dict get $extent $n] x1 x2
        lassign [dict get $extent $m] m1 m2
        dict set extent $n [list [expr {min($x1, $m1)}] [expr {max($x2, $m2)}]]
        dict set extent $m [dict get $extent $n]
    }
    dict for {n ab} $extent {
        lassign $ab x1 x2
        set ty [dict get $tracks $n]
        rect metal4 $x1 [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}]
    }
    if {[llength $shields] == 0} return
    global shield_span
    lassign $shield_span left right
    set grounds {}
    foreach p $pins {
        lassign $p net x y dir
        if {$net eq "vss" && $dir eq "up" && $y < [lindex $shields 0]} { lappend grounds $x }
    }
    set tied 0
    foreach ys $shields {
        rect metal4 [expr {$left - 0.15}] [expr {$ys - 0.15}] [expr {$right + 0.15}] [expr {$ys + 0.15}]
        foreach x $grounds {
            if {$x >= $left && $x <= $right} { via via3 $x $ys; incr tied }
        }
    }
    if {$tied < 2 * [llength $shields]} { error "comparator band shields tied at $tied points" }
}

# CAPACITOR ARRAYS
proc cap_unit {name x y size} {
    global dry
    if {$dry} return
    # x y is the center; the cell is 1.2 um wider than the MIM on metal5
    set half [expr {($size + 1.2) / 2}]
    box values [g [expr {$x - $half}]] [g [expr {$y - $half}]] [g [expr {$x - $half}]] [g [expr {$y - $half}]]
    if {$size < 2} {
        global small_fixed
        magic::gencell sg13g2::cap_cmim $name w $size l 1.145 wmin $size lmin $size
        # The generator's top contact is too small for a via at this size: cover the whole
        # MIM with it, which leaves the kit's minimum enclosure of 0.36 um around one cut.
        select cell $name
        set def [instance list celldef]
        if {![info exists small_fixed]} {
            set small_fixed 1
            load $def
            box values -0.57 -0.575 0.57 0.575
            paint mimcc
            load sar_core
        }
    } else {
        magic::gencell sg13g2::cap_cmim $name w $size l $size
    }
}

# Stack from TopMetal2 down to a metal3 column that falls to the channel
proc top_stack {net x y} {
    rect metal7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    via via6 $x $y 1.9 1.9
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    metal6_drop $net $x $y
}

# Stack from Metal6 down to a metal3 column that falls to the channel
proc metal6_drop {net x y} {
    via via5 $x $y 0.62 0.62
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    via via4 $x $y 0.3 0.3
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via3 $x $y 0.3 0.3
    pin $net $x [expr {$y + 0.15}] down
}

# Pump capacitor: top plate and bottom plate each fall to the channel
set pump_size 10.0  ;# about 150 fF
proc pump_cap {name x y top bottom} {
    global pump_size
    set half [expr {($pump_size + 1.2) / 2}]
    cap_unit $name $x $y $pump_size
    set yb [expr {$y - $half}]
    rect metal5 [expr {$x - 0.15}] [expr {$yb - 1.5}] [expr {$x + 0.15}] [expr {$yb + 0.2}]
    via via4 $x [expr {$yb - 1.35}] 0.3 0.3
    rect metal4 [expr {$x - 0.25}] [expr {$yb - 1.6}] [expr {$x + 0.25}] [expr {$yb - 1.1}]
    via via3 $x [expr {$yb - 1.35}] 0.3 0.3
    pin $bottom $x [expr {$yb - 1.2}] down
    set xt [expr {$x + $half + 1.5}]
    rect metal6 [expr {$x + $half - 1.0}] [expr {$y - 1.0}] [expr {$xt + 1.0}] [expr {$y + 1.0}]
    metal6_drop $top $xt $y
}

set balance_w 29.0  ;# wider needs slits
set balance_h 21.0

# C_R (a) and C_L (b) units, ABBA over BAAB, inside a ring of dummies tied to ground. A
# grounded TopMetal1 strip stands between units side by side, and the TopMetal2 lines run in
# the gaps between rows, so that C_R's top meets C_L's top only across ground. Each unit
# reaches its line through one stub of the same length.
proc main_array {x0 y0} {
    set px 20.52
    set py 21.6
    set unit 15.1
    set pattern {{a b b a} {b a a b}}
    set top [expr {$unit / 2 + 0.25}]
    set reach [expr {$py / 2}]
    rect metal5 [expr {$x0 - 1.0}] [expr {$y0 - 1.0}] [expr {$x0 + 6 * $px + 1.0}] [expr {$y0 + 4 * $py + 1.0}]
    set a_last 0
    set b_last 0
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 6} {incr c} {
            set xc [expr {$x0 + $px * ($c + 0.5)}]
            set yc [expr {$y0 + $py * ($r + 0.5)}]
            cap_unit main_${r}_$c $xc $yc $unit
            if {$r == 0 || $r == 3 || $c == 0 || $c == 5} continue
            set kind [lindex $pattern [expr {$r - 1}] [expr {$c - 1}]]
            # row 1 C_R down, row 2 C_R up, C_L towards the middle gap
            if {($kind eq "a") == ($r == 1)} { set dir -1 } else { set dir 1 }
            set yl [expr {$yc + $dir * $reach}]
            rect metal7 [expr {$xc - 1.0}] [expr {min($yc, $yl) - 1.0}] [expr {$xc + 1.0}] [expr {max($yc, $yl) + 1.0}]
            via via6 $xc $yc 1.9 1.9
            if {$kind eq "a"} { set a_last [expr {max($a_last, $xc)}] } else { set b_last [expr {max($b_last, $xc)}] }
            if {$c < 5} {
                set xs [expr {$xc + $px / 2}]
                rect metal6 [expr {$xs - 0.82}] [expr {$yc - $top}] [expr {$xs + 0.82}] [expr {$yc + $top}]
                via via5 $xs $yc 0.62 0.62
            }
        }
    }

    # dummy ring on one TopMetal1 piece, dropped to the ground plane in the gaps
    set ring {}
    foreach c {0 1 2 3 4 5} { lappend ring [list 0 $c] }
    foreach r {1 2 3} { lappend ring [list $r 5] }
    foreach c {4 3 2 1 0} { lappend ring [list 3 $c] }
    foreach r {2 1} { lappend ring [list $r 0] }
    lappend ring [list 0 0]
    for {set i 0} {$i < [llength $ring] - 1} {incr i} {
        lassign [lindex $ring $i] r1 c1
        lassign [lindex $ring [expr {$i + 1}]] r2 c2
        set x1 [expr {$x0 + $px * (min($c1, $c2) + 0.5)}]
        set x2 [expr {$x0 + $px * (max($c1, $c2) + 0.5)}]
        set y1 [expr {$y0 + $py * (min($r1, $r2) + 0.5)}]
        set y2 [expr {$y0 + $py * (max($r1, $r2) + 0.5)}]
        rect metal6 [expr {$x1 - $top}] [expr {$y1 - $top}] [expr {$x2 + $top}] [expr {$y2 + $top}]
        via via5 [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] 0.62 0.62
    }

    # TopMetal2 lines in the row gaps: C_R below row 1 and above row 2, C_L between them.
    # Each line ends left of the array in its own stack, so none crosses another.
    set y01 [expr {$y0 + $py}]
    set y12 [expr {$y0 + $py * 2}]
    set y23 [expr {$y0 + $py * 3}]
    set x01 [expr {$x0 - 3.5}]
    set x23 [expr {$x0 - 7.0}]
    set x12 [expr {$x0 - 10.5}]
    rect metal7 [expr {$x01 - 1.0}] [expr {$y01 - 1.0}] [expr {$a_last + 1.0}] [expr {$y01 + 1.0}]
    rect metal7 [expr {$x23 - 1.0}] [expr {$y23 - 1.0}] [expr {$a_last + 1.0}] [expr {$y23 + 1.0}]
    rect metal7 [expr {$x12 - 1.0}] [expr {$y12 - 1.0}] [expr {$b_last + 1.0}] [expr {$y12 + 1.0}]
    top_stack rtop $x01 $y01

    # Metal4 plate on C_R's top under the ground plane. It stands for the wiring that C_L's top
    # carries to the comparator and to the trim banks that are off. Being wiring, it moves with
    # that wiring over process, where a dummy MIM unit would move with the MIM.
    global balance_w balance_h
    set xb [expr {$x0 + 2.0}]
    rect metal4 [expr {$x01 - 0.25}] [expr {$y01 - 0.25}] [expr {$xb + 0.25}] [expr {$y01 + 0.25}]
    rect metal4 $xb [expr {$y01 - $balance_h / 2}] [expr {$xb + $balance_w}] [expr {$y01 + $balance_h / 2}]
    top_stack rtop $x23 $y23
    top_stack lvl $x12 $y12

    # ground plane to the channel
    set xv [expr {$x0 + 1.0}]
    set yv [expr {$y0 - 0.4}]
    via via4 $xv $yv 0.3 0.3
    rect metal4 [expr {$xv - 0.25}] [expr {$yv - 0.25}] [expr {$xv + 0.25}] [expr {$yv + 0.25}]
    via via3 $xv $yv 0.3 0.3
    pin vss $xv [expr {$yv + 0.15}] down
    return [expr {$x0 + 6 * $px + 6.0}]
}

# Trim units and C_R's fixed twins in rows of one top net each, a bank to a row where it fills
# one. Every bottom plate drops on the same metal5 tab to a metal4 line under its row, and every
# unit owns the same length of that line: a bank's track is one segment under its own units,
# ended half a micron short of the next bank's, so that no two banks' tracks run side by side
# and no tab crosses another bank's track. A bank's track reaches its one riser from its switches
# below without passing another bank's units: the small banks' risers stand under their own
# segments, and those of banks 4 and 5 climb right of the array, where bank 5's rows lie above
# bank 4's so that neither track crosses the other's riser. The twins' net falls to the channel
# on a spine right of those risers, and each row's top net runs on in TopMetal1 to a spine of its
# own, so that no top net runs beside a bank's track. The end units of a row are dummies shorted
# to the row's top net through TopVia1, and the spare unit of row 1 is bridged to its end unit on
# metal5.
set trim_pitch 2.94
set spine_gap 13.5  ;# from the array's last column to the first spine, room for two switch groups
# Units of row 1 from the spines outward (columns 1 to 16). Where two banks meet in it, the gap
# between their plates is wider by trim_widen, so that the two couple by about 0.1 fF, not 0.23.
set trim_small {lvl tb0 tb1 tb1 tb2 tb2 tb2 tb2 tb3 tb3 tb3 tb3 tb3 tb3 tb3 tb3}
set trim_widen 1.0
proc trim_unit_x {x0 c {r 0}} {
    global trim_pitch trim_small trim_widen
    set x [expr {$x0 + $trim_pitch * (17 - $c + 0.5)}]
    if {$r != 1} { return $x }
    for {set b 2} {$b <= min($c, 16)} {incr b} {
        set a [lindex $trim_small [expr {$b - 2}]]
        if {$a ne "lvl" && $a ne [lindex $trim_small [expr {$b - 1}]]} { set x [expr {$x - $trim_widen}] }
    }
    if {$c == 17} { return [expr {[trim_unit_x $x0 16 1] - $trim_pitch}] }
    return $x
}
proc trim_array {x0 y0} {
    global trim_pitch trim_small spine_gap risers bank_tracks
    set xp $trim_pitch
    set yp 8.0
    set rows [list {vss {}} [list lvl $trim_small] {rtop tf} {lvl tb4} {lvl tb5} {lvl tb5} {rtop tf} {vss {}}]
    set bank_tracks {}
    set spines {lvl vss rtop tf}
    set spine_x {}
    set i 0
    foreach n $spines {
        dict set spine_x $n [expr {$x0 + 18 * $xp + $spine_gap + 1.5 * $i}]
        incr i
    }
    set spine_top {}
    set share [expr {$xp / 2 - 0.5}]
    for {set r 0} {$r < 8} {incr r} {
        lassign [lindex $rows $r] top units
        set yc [expr {$y0 + $yp * ($r + 0.5)}]
        set bottoms {}
        for {set c 0} {$c < 16} {incr c} {
            if {[llength $units] == 1} {
                lappend bottoms $units
            } elseif {[llength $units] == 0} {
                lappend bottoms $top
            } else {
                lappend bottoms [lindex $units $c]
            }
        }
        set line1 [expr {$yc - 1.6}]
        set xs_of {}
        for {set c 0} {$c < 18} {incr c} {
            set xc [trim_unit_x $x0 $c $r]
            cap_unit trim_${r}_$c $xc $yc 1.14
            if {($c == 0 || $c == 17) && $top ne "vss"} continue
            if {$c == 0 || $c == 17} {
                set bottom $top
            } else {
                set bottom [lindex $bottoms [expr {$c - 1}]]
            }
            if {$bottom eq $top && $top ne "vss"} {
                rect metal5 [expr {$xc + 1.0}] [expr {$yc - 1.0}] [expr {$xc + $xp - 1.0}] [expr {$yc + 1.0}]
                continue
            }
            rect metal5 [expr {$xc - 0.15}] [expr {$line1 - 0.15}] [expr {$xc + 0.15}] [expr {$yc - 1.0}]
            via via4 $xc $line1 0.3 0.3
            dict lappend xs_of $bottom $xc
        }
        set x_first [trim_unit_x $x0 17 $r]
        set x_last [trim_unit_x $x0 0 $r]
        rect metal6 [expr {$x_first - 0.85}] [expr {$yc - 0.85}] [expr {$x_last + 0.85}] [expr {$yc + 0.85}]
        rect metal6 [expr {$x_first - 2.97}] [expr {$yc - 0.85}] $x_first [expr {$yc + 0.85}]
        rect metal5 [expr {$x_first - 2.97}] [expr {$yc - 1.175}] [expr {$x_first - 1.0}] [expr {$yc + 1.175}]
        via via5 [expr {$x_first - 2.07}] $yc 0.62 0.62
        rect metal6 $x_last [expr {$yc - 0.85}] [expr {$x_last + 2.97}] [expr {$yc + 0.85}]
        rect metal5 [expr {$x_last + 1.0}] [expr {$yc - 1.175}] [expr {$x_last + 2.97}] [expr {$yc + 1.175}]
        via via5 [expr {$x_last + 2.07}] $yc 0.62 0.62
        if {$top ne "vss"} {
            # the top net runs on in TopMetal1 to its spine, far above the banks' tracks
            set xs [dict get $spine_x $top]
            rect metal6 $x_last [expr {$yc - 0.85}] [expr {$xs + 1.0}] [expr {$yc + 0.85}]
            metal6_drop $top $xs $yc
        }
        dict for {n xs} $xs_of {
            set xs [lsort -real $xs]
            set y $line1
            if {$n eq $top} {
                set xl [expr {[lindex $xs 0] - 0.15}]
            } else {
                set xl [expr {[lindex $xs 0] - $share}]
            }
            if {[dict exists $spine_x $n]} {
                set xs [dict get $spine_x $n]
                rect metal4 $xl [expr {$y - 0.15}] [expr {$xs + 0.15}] [expr {$y + 0.15}]
                via via3 $xs $y 0.3 0.3
                if {![dict exists $spine_top $n] || [dict get $spine_top $n] < $y} { dict set spine_top $n $y }
                continue
            }
            # a bank's segment, long enough for its riser
            set xr [expr {[lindex $xs end] + $share}]
            foreach riser $risers {
                lassign $riser net xu
                if {$net ne $n} continue
                set xl [expr {min($xl, $xu - 0.15)}]
                set xr [expr {max($xr, $xu + 0.15)}]
            }
            rect metal4 $xl [expr {$y - 0.15}] $xr [expr {$y + 0.15}]
            dict lappend bank_tracks $n $y
        }
    }
    foreach n $spines {
        if {![dict exists $spine_top $n]} continue
        pin $n [dict get $spine_x $n] [expr {[dict get $spine_top $n] + 0.15}] down
    }
    # Grounded shields on metal4 and metal5 between rows, so that no row's plates reach the next
    # row's track: without them each row boundary coupled two banks by about 0.75 fF. Every unit
    # sees the same shield above it and below its track. The metal5 shield comes down to half a
    # micron above the plates, which takes about 0.24 fF from every unit alike and so lowers the
    # trim step to about 0.10% of C_R. They are tied together left of the array and fall to the
    # channel there.
    set xl [expr {[trim_unit_x $x0 17 1] - 3.9}]
    set xr [expr {[trim_unit_x $x0 0] + 3.2}]
    for {set r 1} {$r < 8} {incr r} {
        set y [expr {$y0 + $yp * $r}]
        rect metal4 [expr {$xl - 0.3}] [expr {$y - 0.2}] $xr [expr {$y + 0.2}]
        rect metal5 [expr {$xl - 0.3}] [expr {$y - $yp / 2 + 1.67}] $xr [expr {$y + 0.2}]
        for {set c 0} {$c < 19} {incr c} { via via4 [expr {[trim_unit_x $x0 $c] + $xp / 2}] $y 0.3 0.3 }
    }
    rect metal5 [expr {$xl - 0.3}] [expr {$y0 + $yp - 0.2}] [expr {$xl + 0.3}] [expr {$y0 + 7 * $yp + 0.2}]
    via via3 $xl [expr {$y0 + $yp}] 0.3 0.3
    pin vss $xl [expr {$y0 + $yp + 0.15}] down
    return [expr {$x0 + $xp * 18 + 2.0}]
}

# FLOORPLAN
# Along the base row from the left: the pumps with the switches they drive, the trim inverters
# with C_L's clear switch and the twins' switch, the comparator under the main array, then the
# retiming logic. The trim banks' ground switches and ties stand in a row of their own under the
# trim array.
set base 0.0
set jog 6.0
set trim_x 4.0
set pump_x [list ghi [expr {$trim_x - 36.0}] gsh [expr {$trim_x - 18.0}]]
set main_x [expr {$trim_x + 18 * $trim_pitch + 30.0}]

proc arrays {y} {
    global trim_x main_x pump_x pump_size
    trim_array $trim_x $y
    main_array $main_x [expr {$y + 4.0}]
    foreach {pump x} $pump_x {
        pump_cap ${pump}_C1 $x [expr {$y + 2.1 + $pump_size / 2}] ${pump}_ct ${pump}_cb
    }
}

set dry 1
arrays 0.0
foreach p $pins { lappend taken [lindex $p 1] }
set pins {}
set dry 0

# DEVICE GROUPS
set thick {MTF Mcl}
set trim_switches {MT0 MU0 MV0 MT1 MU1 MV1 MT2 MU2 MV2 MT3 MU3 MV3 MT4 MU4 MV4 MT5 MU5 MV5}
set driven {ghi {Mhi Mlo} gsh {Msh}}
set by_name {}
foreach dev $dac_mos { dict set by_name [lindex $dev 0] $dev }
set thick_switches {}
foreach n $thick { lappend thick_switches [dict get $by_name $n] }
set pump_nmos {}
set flop_nmos {}
set flop_pmos {}
set pumps {}
foreach dev $dac_mos {
    lassign $dev name type w l d gate s b
    if {$name in $thick || $name in $trim_switches || $name in {Mhi Mlo Msh}} continue
    if {[string match g*_M* $name]} {
        if {$type eq "lv_nmos"} { lappend pump_nmos $dev } else { dict lappend pumps $b $dev }
    } elseif {$type eq "lv_nmos"} {
        lappend flop_nmos $dev
    } else {
        lappend flop_pmos $dev
    }
}
set trim_cells {}
set logic_cells {}
foreach cell $dac_cells {
    if {[string match trimb* [lindex $cell 0]]} { lappend trim_cells $cell } else { lappend logic_cells $cell }
}

proc nmos_group {devices x base jog} {
    lassign [mos_row $devices $x $base $jog] right placed
    tie_strip p vss [expr {$x - 1.5}] [expr {$right + 0.5}] $base
    return $right
}

proc well_group {devices net x base jog} {
    set start $x
    lassign [mos_row $devices $x $base $jog] right placed
    set top $base
    foreach p $placed { set top [expr {max($top, [lindex $p 3])}] }
    set x1 [tie_strip n $net [expr {$start - 1.5}] [expr {$right + 0.3}] $base]
    rect nwell [expr {min($start - 1.9, $x1 - 0.4)}] [expr {$base - 1.9}] [expr {$right + 0.6}] [expr {$top + 0.3}]
    return $right
}

# PLACEMENT
# Each pump stands with the switch it drives and under its capacitor, where the channel's
# lowest tracks keep the boosted nodes short
set right [expr {$trim_x - 44.0}]
foreach pump {ghi gsh} {
    set start [expr {$right + 4.0}]
    set switch {}
    foreach n [dict get $driven $pump] { lappend switch [dict get $by_name $n] }
    set group {}
    foreach dev $pump_nmos { if {[string match ${pump}_* [lindex $dev 0]]} { lappend group $dev } }
    if {[lindex $switch 0 1] eq "hv_nmos"} {
        set right [nmos_group $switch $start $base $jog]
        set right [nmos_group $group [expr {$right + 4.0}] $base $jog]
    } else {
        set right [nmos_group [concat $switch $group] $start $base $jog]
    }
    set boosted {}
    set plain {}
    foreach dev [concat {*}[dict values $pumps]] {
        if {![string match ${pump}_* [lindex $dev 0]]} continue
        if {[lindex $dev 7] eq "vdd"} { lappend plain $dev } else { lappend boosted $dev }
    }
    set right [well_group $boosted ${pump}_ct [expr {$right + 4.0}] $base $jog]
    set right [well_group $plain vdd [expr {$right + 5.0}] $base $jog]
}

# TRIM SWITCHES
# The trim switches stand under the trim array, in one group for each bank: the tie MV and MU,
# then the ground switch MT, with the bank's two drains side by side and joined on metal2 between
# their pads. The bank's one riser leaves from MT's drain and climbs on metal3 to the bank's track.
# The gate columns stand at the two ends of the group, and each gate climbs only just above its
# own devices before it turns outward, so that no static line runs beside the riser; the tie's
# middle node never leaves the group. Only the gates, ground and lvl fall to the channel, which
# must then end below a fixed array height.
proc trim_group {k lo hi prev base top} {
    global by_name risers trim_comp_gap trim_upper_gap
    set devs {}
    set park -500
    foreach name [list MT$k MU$k MV$k] {
        lassign [dict get $by_name $name] name type w l
        dict set devs $name [mos_device $name $type $w $l $base $park]
        set park [expr {$park - 20}]
    }
    set mt [dict get $devs MT$k]
    set mu [dict get $devs MU$k]
    set mv [dict get $devs MV$k]
    # centres and columns relative to the riser (MT's drain)
    set c_mt [dict get $mt dx]
    set c_mu [expr {min($c_mt - [dict get $mt half] - 1.0 - [dict get $mu half], -1.0 - [dict get $mu dx])}]
    set c_mv [expr {min($c_mu - [dict get $mu half] - 0.4 - [dict get $mv half], $c_mu - [dict get $mu dx] - 1.0 - [dict get $mv dx])}]
    set g_mt [expr {$c_mt + [dict get $mt dx] + 0.5}]
    set flank [expr {0.2 + [dict get $trim_comp_gap $k]}]
    set g_mv [expr {$c_mv - [dict get $mv dx] - 0.5}]
    set x [g [expr {max($lo, $prev + 1.8 - $g_mv)}]]
    while {1} {
        set columns [list $x [expr {$x + $g_mt}] [expr {$x + $c_mt + [dict get $mt dx]}] \
            [expr {$x + $g_mv}] [expr {$x + $c_mv - [dict get $mv dx]}] [expr {$x - $flank}]]
        if {[columns_free $columns]} break
        set x [expr {$x + 0.05}]
    }
    if {$x > $hi} { error "bank $k's riser at $x leaves its segment ($lo to $hi)" }
    set mt [mos_move $mt [expr {$x + $c_mt}]]
    set mu [mos_move $mu [expr {$x + $c_mu}]]
    set mv [mos_move $mv [expr {$x + $c_mv}]]
    # pads, left and right: MV on lvl and tu, MU on tu and tb, MT on tb and vss
    set pad [expr {$base - 0.5}]
    foreach dev [list $mv $mu $mt] {
        set cx [dict get $dev cx]
        set dx [dict get $dev dx]
        mos_pad $dev [expr {$cx - $dx}] $pad
        mos_pad $dev [expr {$cx + $dx}] $pad
    }
    # tie's middle node and the bank's drains, each joined between its two pads
    foreach {a b} [list $mv $mu $mu $mt] {
        set xa [expr {[dict get $a cx] + [dict get $a dx]}]
        set xb [expr {[dict get $b cx] - [dict get $b dx]}]
        rect metal2 [expr {$xa - 0.12}] [expr {$pad - 0.12}] [expr {$xb + 0.12}] [expr {$pad + 0.12}]
    }
    via via2 $x $pad
    lappend risers [list tb$k $x [expr {$pad - 0.15}]]
    set x_lvl [expr {[dict get $mv cx] - [dict get $mv dx]}]
    via via2 $x_lvl $pad
    pin lvl $x_lvl [expr {$pad + 0.15}] down
    set x_vss [expr {[dict get $mt cx] + [dict get $mt dx]}]
    via via2 $x_vss $pad
    pin vss $x_vss [expr {$pad + 0.15}] down
    # Up to row 1 every riser climbs between two lvl flanks, which give the bank as much lvl
    # capacitance as it has fixed capacitance to ground: the group's wiring (about 0.37 fF) and
    # the tie's channels and junctions (about 0.7 fF, seen in the bank weights fitted to the trim
    # steps before the flanks). The right flank starts above MT's source pad and joins the left
    # one on metal2 under the riser. Above row 1 the riser of bank 4 or 5 has one lvl flank, as far
    # from it as balances its coupling to the substrate, so that its length adds no fixed weight.
    set y_c [trim_line 1]
    set x_l [expr {$x - $flank}]
    set x_r [expr {$x + $flank}]
    pin lvl $x_l $y_c down
    rect metal3 [expr {$x_r - 0.1}] [expr {$pad + 0.5}] [expr {$x_r + 0.1}] $y_c
    set y_b [expr {$y_c - 0.95}]
    rect metal2 [expr {$x_l - 0.1}] [expr {$y_b - 0.15}] [expr {$x_r + 0.1}] [expr {$y_b + 0.15}]
    via via2 $x_l $y_b
    via via2 $x_r $y_b
    if {$top > $y_c} {
        set x_u [expr {$x - 0.2 - [dict get $trim_upper_gap $k]}]
        rect metal3 [expr {$x_u - 0.1}] [expr {$y_c - 0.2}] [expr {$x_l + 0.1}] $y_c
        rect metal3 [expr {$x_u - 0.1}] [expr {$y_c - 0.2}] [expr {$x_u + 0.1}] $top
    }
    # gates: the tie's two over their own tops to the left end, the ground switch's to the right
    set jog [expr {max([dict get $mu top], [dict get $mv top]) + 0.45}]
    set xg [expr {$x + $g_mv}]
    mos_gate $mv $xg $jog
    mos_gate $mu $xg $jog
    via via2 $xg $jog
    pin trimb$k $xg [expr {$jog + 0.15}] down
    set jog [expr {[dict get $mt top] + 0.45}]
    set xg [expr {$x + $g_mt}]
    mos_gate $mt $xg $jog
    via via2 $xg $jog
    pin trim$k $xg [expr {$jog + 0.15}] down
    tie_strip p vss [expr {$x + $g_mv - 1.1}] [expr {$x + $g_mt + 0.3}] $base down
    return [expr {$x + $g_mt}]
}

# Gaps from each riser to its lvl flanks: both flanks up to row 1, and the one flank of banks 4
# and 5 above. They compensate what is left of each bank's fixed weight, so that the weights
# fitted to trim_steps on the extracted core stand within 0.1 fF of 2^k units. They differ
# where a bank's end units face lvl dummies (bank 0, bank 3, and the row ends of banks 4 and 5)
# and with the length of the risers of banks 4 and 5; a change of 0.01 um on both flanks moves
# a small bank's weight by about 0.03 fF.
set trim_comp_gap {0 0.60 1 0.55 2 0.535 3 0.58 4 0.585 5 0.55}
set trim_upper_gap {4 1.6 5 1.77}
set arrays_y 40.0
set under_base [expr {$arrays_y + 2.0}]
foreach p $pins { lappend taken [lindex $p 1] }
set first_under [llength $pins]
# each small bank's riser under its own segment of row 1, the others right of the array
set share [expr {$trim_pitch / 2 - 0.5}]
set last [expr {max($right, $trim_x)}]
# each riser's top: line 1 of the bank's highest row
proc trim_line {r} {
    global arrays_y
    return [expr {$arrays_y + 8.0 * ($r + 0.5) - 1.6 + 0.15}]
}
foreach k {3 2 1 0} {
    set cs [lsearch -all -exact $trim_small tb$k]
    set lo [expr {[trim_unit_x $trim_x [expr {[lindex $cs end] + 1}] 1] - $share + 0.3}]
    set hi [expr {[trim_unit_x $trim_x [expr {[lindex $cs 0] + 1}] 1] + $share - 0.3}]
    if {$k == 3} { set lo [expr {($lo + $hi) / 2}] }
    set last [trim_group $k $lo $hi $last $under_base [trim_line 1]]
}
set lo [expr {[trim_unit_x $trim_x 0] + $trim_pitch / 2 + 2.6}]
set hi [expr {[trim_unit_x $trim_x 0] + $trim_pitch / 2 + $spine_gap - 3.0}]
foreach {k r} {4 3 5 5} {
    set last [trim_group $k $lo $hi $last $under_base [trim_line $r]]
}
foreach p [lrange $pins $first_under end] { lappend taken [lindex $p 1] }
foreach r $risers { lappend taken [lindex $r 1] }

set x [cell_row $trim_cells [expr {$right + 6.0}] $base]
set right [nmos_group $thick_switches [expr {$x + 3.0}] $base $jog]
set right [nmos_group $comp_delay_nmos [expr {$right + 4.0}] $base $jog]
set right [well_group $comp_delay_pmos vdd [expr {$right + 4.0}] $base $jog]
set x [cell_row $comp_clock_cells [expr {$right + 6.0}] $base]
set right [nmos_group $comp_nmos [expr {$x + 3.0}] $base $jog]
set x [cell_row $comp_cells [expr {$right + 6.0}] $base]
set right [well_group $comp_pmos vdd [expr {$x + 4.0}] $base $jog]
set x [cell_row $logic_cells [expr {$right + 6.0}] $base]
set right [nmos_group $flop_nmos [expr {$x + 3.0}] $base $jog]
set right [well_group $flop_pmos vdd [expr {$right + 4.0}] $base $jog]

# ARRAYS AND WIRES
set device_pins [llength $pins]
set dry 1
arrays 0.0
set dry 0
set channel_y [expr {$jog + 1.0}]
lassign [assign_tracks $channel_y {rtop tf inp lvl} $comp_band] tracks channel_top
if {$channel_top + 3.0 > $arrays_y} { error "the channel reaches [expr {$channel_top + 3.0}] um" }
set pins [lrange $pins 0 [expr {$device_pins - 1}]]
arrays $arrays_y
channel $tracks $comp_band

# BANK RISERS
# A bank's riser climbs to every row of the bank.
foreach riser $risers {
    lassign $riser net x y
    set ys [lsort -real [dict get $bank_tracks $net]]
    rect metal3 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {[lindex $ys end] + 0.15}]
    foreach yt $ys { via via3 $x $yt 0.3 0.3 }
}

# PORTS
set ports {inp lvl vref clk bit charge share clear en comp done trim5 trim4 trim3 trim2 trim1 trim0 nbias vdd vss}
foreach n $ports {
    set ty [dict get $tracks $n]
    set xs {}
    foreach p $pins { if {[lindex $p 0] eq $n} { lappend xs [lindex $p 1] } }
    set xl [lindex [lsort -real $xs] 0]
    box values [g [expr {$xl - 0.15}]] [g [expr {$ty - 0.15}]] [g [expr {$xl + 0.15}]] [g [expr {$ty + 0.15}]]
    label $n c metal4
    port make
}

select top cell
save sar_core
gds write sar_core.gds
quit -noprompt
