# Coeta refgen layout

# Run from build/layout with Magic's sky130A rc file; coordinates are internal units of 5 nm
snap internal
proc u {um} { return [expr {int(round($um * 200))}] }

set grid_pitch [u 0.8]
set drop_half [u 0.1]
set trunk_half [u 0.2]
set spine_pitch [u 0.45]
set row_margin [u 0.7]

# Kit generators

# Generate a device cell, save it, and read its contacts back from the .mag file
proc gen {type args} {
    global cells
    set key [list $type {*}$args]
    if {[info exists cells($key)]} { return $cells($key) }
    set name [magic::gencell_makecell sky130::$type {*}$args]
    load $name
    save $name
    set layer ""
    set vialis {}
    set m3 {}
    set capc {}
    set fh [open $name.mag]
    while {[gets $fh line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set bbox [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            switch $layer {
                viali { lappend vialis [list $x1 $y1 $x2 $y2] }
                metal3 { lappend m3 [list $x1 $y1 $x2 $y2] }
                mimcapcontact { lappend capc [list $x1 $y1 $x2 $y2] }
            }
        }
    }
    close $fh
    load refgen
    set cells($key) [dict create name $name bbox $bbox vialis $vialis m3 $m3 capc $capc]
    return $cells($key)
}

# Contacts of a MOS: source and drain strips left to right, gate strips at top and bottom
proc mos_contacts {cell} {
    set half [lindex [dict get $cell bbox] 2]
    set strips {}
    set top {}
    set bottom {}
    foreach r [dict get $cell vialis] {
        lassign $r x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        set yc [expr {($y1 + $y2) / 2}]
        if {abs($xc) >= $half - 10} { continue }
        if {$y2 - $y1 > $x2 - $x1} {
            lappend strips [list $xc $y1 $y2]
        } elseif {$yc > 0} {
            lappend top [list $xc $yc]
        } else {
            lappend bottom [list $xc $yc]
        }
    }
    return [list [lsort -integer -index 0 $strips] $top $bottom]
}

# Drawing

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    rect metal1 [expr {$x - 36}] [expr {$y - 26}] [expr {$x + 36}] [expr {$y + 26}]
    rect metal2 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    rect metal2 [expr {$x - 28}] [expr {$y - 38}] [expr {$x + 28}] [expr {$y + 38}]
    rect metal3 [expr {$x - 38}] [expr {$y - 33}] [expr {$x + 38}] [expr {$y + 33}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect metal4 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    rect metal3 [expr {$x - 52}] [expr {$y - 52}] [expr {$x + 52}] [expr {$y + 52}]
}

proc place {cell x y} {
    box values $x $y $x $y
    getcell [dict get $cell name] child 0 0
}

# Rows
# A row is a list of devices placed left to right about one centre line. Each contact that
# carries a net becomes a pin, which drops on metal2 to its net's metal3 track in the channel
# below the row (or above, for pins marked up).

set rows {}
set pins {}

proc pin {net x y kind dir row} {
    global pins
    lappend pins [list $net $x $y $kind $dir $row]
}

# Add a MOS; nets is a dict of S, D, G (bottom gate), GT (top gate, an up pin) and RING
proc mos {row x type w l nf nets args} {
    global placements
    set cell [gen $type w $w l $l nf $nf {*}$args]
    lassign [dict get $cell bbox] bx1 by1 bx2 by2
    set x [expr {$x - $bx1}]
    lappend placements($row) [list $cell $x 0]
    lassign [mos_contacts $cell] strips top bottom
    set index 0
    foreach s $strips {
        lassign $s xc y1 y2
        set net [dict get $nets [expr {$index % 2 ? "D" : "S"}]]
        set y [expr {$y1 + min(100, ($y2 - $y1) / 2)}]
        if {$net ne ""} { pin $net [expr {$x + $xc}] $y m1 down $row }
        incr index
    }
    if {[dict exists $nets G]} {
        foreach g $bottom { pin [dict get $nets G] [expr {$x + [lindex $g 0]}] [lindex $g 1] m1 down $row }
    }
    if {[dict exists $nets GT]} {
        foreach g $top { pin [dict get $nets GT] [expr {$x + [lindex $g 0]}] [lindex $g 1] m1 up $row }
    }
    if {[dict exists $nets RING]} {
        pin [dict get $nets RING] [expr {$x + $bx1}] 0 m1 down $row
    }
    row_extent $row $by1 $by2
    return [expr {$x + $bx2}]
}

proc row_extent {row y1 y2} {
    global extent
    if {![info exists extent($row)]} { set extent($row) [list $y1 $y2] }
    lassign $extent($row) a b
    set extent($row) [list [expr {min($a, $y1)}] [expr {max($b, $y2)}]]
}

# Unit array
# 16 units, each a 1.5/12 pfet with its three 4/0.5 switches beside it, common-centroid
# 4 by 4 with a ring of dummy units. Rings of one row abut, so one tap serves the row.
# The dummies are units alone, since every dummy device is simulated in the extracted netlist.
set unit_map {
    {0 8 4 12}
    {10 2 14 6}
    {5 13 1 9}
    {15 7 11 3}
}

proc unit_group {row x index} {
    if {$index < 0} {
        set d {S VDD D VDD G VDD}
        set ring [expr {$x == 0 ? {viagl 100} : {}}]
        set nets [expr {$x == 0 ? [dict merge $d {RING VDD}] : $d}]
        return [mos $row $x sky130_fd_pr__pfet_01v8 1.5 12 1 $nets {*}$ring]
    }
    set x [mos $row $x sky130_fd_pr__pfet_01v8 1.5 12 1 [list S VDD D u$index G PGATE]]
    set x [mos $row $x sky130_fd_pr__pfet_01v8 4 0.5 1 [list S u$index D da GT SA_N$index]]
    set x [mos $row $x sky130_fd_pr__pfet_01v8 4 0.5 1 [list S u$index D vg GT SB_N$index]]
    set x [mos $row $x sky130_fd_pr__pfet_01v8 4 0.5 1 [list S u$index D VCORE GT SC_N$index]]
    return $x
}

# Rows bottom to top: resistors, core pair, small nfets, small pfets, unit array
set row_order {res pair nrow prow u0 u1 u2 u3 u4 u5}

# Resistor array
# Rptat (129), Rout (50) and the amplifier's segment from equal segments in one array,
# Rout spread evenly through Rptat, two dummies at each end
proc chain_nets {segments first last prefix} {
    global pad
    set n [llength $segments]
    set in bottom
    for {set k 0} {$k < $n} {incr k} {
        set s [lindex $segments $k]
        set out [expr {$in eq "bottom" ? "top" : "bottom"}]
        set pad($s,$in) [expr {$k == 0 ? $first : "${prefix}$k"}]
        set pad($s,$out) [expr {$k == $n - 1 ? $last : "${prefix}[expr {$k + 1}]"}]
        set in $out
    }
}

set dummies 2
set active 180
set count [expr {$active + 2 * $dummies}]
set ptat {}
set rout {}
for {set k 0} {$k < $active - 1} {incr k} {
    set s [expr {$dummies + 1 + $k}]
    if {($k + 1) * 50 / 179 > $k * 50 / 179} { lappend rout $s } else { lappend ptat $s }
}
chain_nets $ptat sp VSS rp
chain_nets $rout VCORE g6 ro
set pad($dummies,bottom) ao
set pad($dummies,top) PGATE
for {set k 0} {$k < $dummies} {incr k} {
    foreach s [list $k [expr {$count - 1 - $k}]] { set pad($s,bottom) VSS; set pad($s,top) VSS }
}

set cell [gen sky130_fd_pr__res_high_po_0p35 l 10 nx $count]
lassign [dict get $cell bbox] bx1 by1 bx2 by2
set x [expr {-$bx1}]
lappend placements(res) [list $cell $x 0]
row_extent res $by1 $by2
set contacts [lsort -integer -index 0 [lmap r [dict get $cell vialis] {
    lassign $r x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
}]]
set k 0
foreach {a b} $contacts {
    foreach c [list $a $b] {
        lassign $c xc yc
        set side [expr {$yc > 0 ? "top" : "bottom"}]
        pin $pad($k,$side) [expr {$x + $xc}] $yc m1 [expr {$yc > 0 ? "up" : "down"}] res
    }
    incr k
}
puts "refgen: resistor array of $count segments, [llength $ptat] in Rptat, [llength $rout] in Rout"

# Core pair
# M1 at the centre of ten M2, a dummy at each end; each 80/2 device is two fingers of 40
set x 0
set x [mos pair $x sky130_fd_pr__nfet_01v8 40 2 2 {S VSS D VSS G VSS RING VSS} viagl 100]
foreach k {0 1 2 3 4} { set x [mos pair $x sky130_fd_pr__nfet_01v8 40 2 2 {S sp D da G vg}] }
set x [mos pair $x sky130_fd_pr__nfet_01v8 40 2 2 {S VSS D vg G vg}]
foreach k {5 6 7 8 9} { set x [mos pair $x sky130_fd_pr__nfet_01v8 40 2 2 {S sp D da G vg}] }
set x [mos pair $x sky130_fd_pr__nfet_01v8 40 2 2 {S VSS D VSS G VSS}]

# Small nfets
# M6, loop amplifier, clamp, start-up and power-down devices, each in its own ring
set gap [u 2.0]
set x 0
set x [expr {[mos nrow $x sky130_fd_pr__nfet_01v8 20 2 1 {S VSS D g6 G g6 RING VSS} viagl 100] + $gap}]
set x [expr {[mos nrow $x sky130_fd_pr__nfet_01v8 0.6 2 1 {S VSS D at G vg}] + $gap}]
set x [expr {[mos nrow $x sky130_fd_pr__nfet_01v8_lvt 4 1 1 {S at D am G da}] + $gap}]
set x [expr {[mos nrow $x sky130_fd_pr__nfet_01v8_lvt 4 1 1 {S at D ao G vg}] + $gap}]
set x [expr {[mos nrow $x sky130_fd_pr__nfet_01v8_lvt 1 1 1 {S vg D da G da}] + $gap}]
set x [expr {[mos nrow $x sky130_fd_pr__nfet_01v8 0.42 2 1 {S VSS D y G VCORE}] + $gap}]
set x [expr {[mos nrow $x sky130_fd_pr__nfet_01v8 1 4 1 {S sk D PGATE G y}] + $gap}]
set x [expr {[mos nrow $x sky130_fd_pr__nfet_01v8 1 4 1 {S su_y D PGATE G SU}] + $gap}]
set x [expr {[mos nrow $x sky130_fd_pr__nfet_01v8 1 4 1 {S sk D su_y G y}] + $gap}]
set x [expr {[mos nrow $x sky130_fd_pr__nfet_01v8 1 2 1 {S VSS D sk G PD_N}] + $gap}]
set x [expr {[mos nrow $x sky130_fd_pr__nfet_01v8 1 1 1 {S VSS D vg G PD}] + 2 * $gap}]

# MIM capacitors beside the amplifier
# Each plate reaches a pin outside the capacitor: the bottom plate on a metal3 strap, the top
# plate on a metal4 strap, so no via lands under the capacitor.
proc mim {row x w l top bottom} {
    global placements straps
    set cell [gen sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set x1 1000000000; set y1 1000000000; set y2 -1000000000; set x2 -1000000000
    foreach r [dict get $cell m3] {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    lassign [lindex [dict get $cell capc] 0] c1 c2 c3 c4
    set ox [expr {$x + [u 4.0] - $x1}]
    lappend placements($row) [list $cell $ox 0]
    row_extent $row $y1 $y2
    set pb [expr {$ox + $x1 - [u 1.5]}]
    set yb [expr {$y1 + [u 0.5]}]
    lappend straps [list metal3 $pb [expr {$yb - 40}] [expr {$ox + $x1 + 40}] [expr {$yb + 40}]]
    pin $bottom $pb $yb m3 down $row
    set pt [expr {$ox + $x1 - [u 3.0]}]
    set yt [expr {$c4 - [u 1.0]}]
    lappend straps [list metal4 $pt [expr {$yt - 60}] [expr {$ox + $c1 + [u 1.0]}] [expr {$yt + 60}]]
    pin $top $pt $yt m4 down $row
    return [expr {$ox + $x2}]
}
set straps {}
set x [mim nrow $x 22 22 PGATE da]
set x [mim nrow $x 10 10 VDD y]

# Small pfets, each in its own well
set gap [u 2.5]
set x 0
set x [expr {[mos prow $x sky130_fd_pr__pfet_01v8 1 4 1 {S VDD D am G am RING VDD} viagl 100] + $gap}]
set x [expr {[mos prow $x sky130_fd_pr__pfet_01v8 1 4 1 {S VDD D ao G am RING VDD} viagl 100] + $gap}]
set x [expr {[mos prow $x sky130_fd_pr__pfet_01v8 0.42 16 1 {S VDD D y G PGATE RING VDD} viagl 100] + $gap}]
set x [expr {[mos prow $x sky130_fd_pr__pfet_01v8 1 2 1 {S VDD D y G PD_N RING VDD} viagl 100] + $gap}]
set x [expr {[mos prow $x sky130_fd_pr__pfet_01v8 1 2 1 {S VDD D PGATE G PD_N RING VDD} viagl 100] + $gap}]

# Unit array rows, dummies all round
for {set r 0} {$r < 6} {incr r} {
    set x 0
    set columns [expr {$r == 0 || $r == 5 ? 8 : 6}]
    for {set c 0} {$c < $columns} {incr c} {
        if {$r == 0 || $r == 5 || $c == 0 || $c == 5} {
            set index -1
        } else {
            set index [lindex $unit_map [expr {$r - 1}] [expr {$c - 1}]]
        }
        set x [unit_group u$r $x $index]
    }
}
puts "refgen: [llength $pins] pins in [llength $row_order] rows"

# Channels
# Channel k lies below row k and takes that row's down pins and the up pins of the row below.
# Up pins get the lower tracks and down pins the upper ones, so their drops never meet.
# A net in more than one channel, or a port, also runs to its own metal2 spine on the left.
set ports [list VDD VSS PD PD_N SU]
foreach s {SA_N SB_N SC_N} { for {set k 0} {$k < 16} {incr k} { lappend ports $s$k } }
lappend ports VCORE PGATE

set nrows [llength $row_order]
foreach p $pins {
    lassign $p net x y kind dir row
    set r [lsearch $row_order $row]
    set ch [expr {$dir eq "down" ? $r : $r + 1}]
    dict lappend chan_nets $ch $net
    lappend chan_pins($ch,$net) [list $x $y $kind $dir $r]
    set seen($net,$ch) 1
}
set spine_nets {}
foreach net [lsort -unique [lmap p $pins {lindex $p 0}]] {
    set n [llength [array names seen "$net,*"]]
    if {$n > 1 || [lsearch $ports $net] >= 0} { lappend spine_nets $net }
    if {[llength [lsearch -all -index 0 $pins $net]] < 2 && [lsearch $ports $net] < 0} { error "net $net has one pin" }
}
foreach net $ports { if {[lsearch $spine_nets $net] < 0} { error "port $net has no pin" } }
# Order the spines from the core outwards: the core's own nets, then VDD, VCORE and VSS so
# that the rails shield VCORE, then the logic inputs and the 48 rotation lines outermost.
set spine_x0 [u -3.0]
set inner [list sp vg PGATE da]
foreach net [lsort $spine_nets] {
    if {[lsearch $ports $net] < 0 && [lsearch $inner $net] < 0} { lappend inner $net }
}
set order [concat $inner [list VDD VCORE VSS PD PD_N SU] [lrange $ports 5 52]]
set k 0
foreach net $order { set spine_x($net) [expr {$spine_x0 - $k * $spine_pitch}]; incr k }
set left_edge [expr {$spine_x0 - $k * $spine_pitch - [u 1.0]}]

# Assign tracks by left edge, separately for the up and down groups of a channel
# VCORE goes first and the rails next, so VCORE takes the outer track of its group with a rail
# beside it. Its Cs kick (about 0.5 V each sample) then reaches no core net: 35 fF from VCORE
# to the branch A drain moved DA by 11 mV and left VCORE 1.1 mV low at the sampling edge.
# The rails also shield the rotation lines.
proc assign_tracks {intervals outer} {
    set ends {}
    set result {}
    set sorted [lsort -integer -index 1 $intervals]
    set first [lsearch -all -inline -exact -index 0 $sorted VCORE]
    set rails [lsearch -all -inline -regexp -index 0 $sorted {^(VDD|VSS)$}]
    set others [lsearch -all -inline -not -regexp -index 0 $sorted {^(VDD|VSS|VCORE)$}]
    foreach iv [concat $first $rails $others] {
        lassign $iv net x1 x2
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + [u 0.7] > $x1} { incr t }
        if {$t == [llength $ends]} { lappend ends $x2 } else { lset ends $t $x2 }
        lappend result [list $net $t]
    }
    set n [llength $ends]
    # Count tracks from the top in a down group, whose outer edge is the row above
    if {$outer eq "top"} { set result [lmap r $result { list [lindex $r 0] [expr {$n - 1 - [lindex $r 1]}] }] }
    return [list $result $n]
}

for {set ch 0} {$ch <= $nrows} {incr ch} {
    set up {}
    set down {}
    if {![dict exists $chan_nets $ch]} { set ntracks($ch) 0; continue }
    foreach net [lsort -unique [dict get $chan_nets $ch]] {
        set xs [lmap p $chan_pins($ch,$net) {lindex $p 0}]
        if {[lsearch $spine_nets $net] >= 0} { lappend xs $spine_x($net) }
        set iv [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        if {[lsearch [lmap p $chan_pins($ch,$net) {lindex $p 3}] down] >= 0} { lappend down $iv } else { lappend up $iv }
    }
    lassign [assign_tracks $up bottom] up_tracks nup
    lassign [assign_tracks $down top] down_tracks ndown
    foreach t $up_tracks { set track($ch,[lindex $t 0]) [lindex $t 1] }
    foreach t $down_tracks { set track($ch,[lindex $t 0]) [expr {$nup + [lindex $t 1]}] }
    set ntracks($ch) [expr {$nup + $ndown}]
    set interval_of($ch) [concat $up $down]
}

# Stack rows and channels upwards
set y 0
for {set ch 0} {$ch <= $nrows} {incr ch} {
    set chan_y0($ch) [expr {$y + $row_margin}]
    set y [expr {$y + 2 * $row_margin + $ntracks($ch) * $grid_pitch}]
    if {$ch < $nrows} {
        lassign $extent([lindex $row_order $ch]) e1 e2
        set row_y($ch) [expr {$y - $e1 + [u 0.3]}]
        set y [expr {$row_y($ch) + $e2 + [u 0.3]}]
    }
}
set top_edge $y

# Draw
load refgen
box values 0 0 0 0

foreach row $row_order {
    set r [lsearch $row_order $row]
    foreach pl $placements($row) {
        lassign $pl cell x dy
        place $cell $x [expr {$row_y($r) + $dy}]
    }
}
foreach s $straps {
    lassign $s layer x1 y1 x2 y2
    set r [lsearch $row_order nrow]
    rect $layer $x1 [expr {$y1 + $row_y($r)}] $x2 [expr {$y2 + $row_y($r)}]
}

# Pins and drops
# Pins of one net closer than 0.6 um share one long via2 on their track, since two vias
# side by side would break the via2 spacing.
foreach key [array names chan_pins] {
    lassign [split $key ,] ch net
    set ty [expr {$chan_y0($ch) + $track($ch,$net) * $grid_pitch + $grid_pitch / 2}]
    set xs {}
    foreach p $chan_pins($key) {
        lassign $p x y kind dir r
        set py [expr {$row_y($r) + $y}]
        switch $kind {
            m1 { via1 $x $py }
            m3 { via2 $x $py }
            m4 { via3 $x $py; via2 $x $py }
        }
        rect metal2 [expr {$x - $drop_half}] $py [expr {$x + $drop_half}] $ty
        lappend xs $x
    }
    set xs [lsort -integer $xs]
    set start [lindex $xs 0]
    set prev $start
    foreach x [concat [lrange $xs 1 end] 1000000000] {
        if {$x - $prev >= [u 0.6]} {
            rect via2 [expr {$start - 28}] [expr {$ty - 28}] [expr {$prev + 28}] [expr {$ty + 28}]
            rect metal2 [expr {$start - 28}] [expr {$ty - 38}] [expr {$prev + 28}] [expr {$ty + 38}]
            set start $x
        }
        set prev $x
    }
}

# Tracks
foreach ch [array names interval_of] {
    foreach iv $interval_of($ch) {
        lassign $iv net x1 x2
        set ty [expr {$chan_y0($ch) + $track($ch,$net) * $grid_pitch + $grid_pitch / 2}]
        rect metal3 [expr {$x1 - 38}] [expr {$ty - $trunk_half}] [expr {$x2 + 38}] [expr {$ty + $trunk_half}]
        if {[lsearch $spine_nets $net] >= 0} {
            via2 $spine_x($net) $ty
            lappend spine_ys($net) $ty
        }
    }
}

# Spines, with the ports labelled at their lower ends
set port_y [u 0.5]
foreach net $spine_nets {
    set ys $spine_ys($net)
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    if {[lsearch $ports $net] >= 0} { set y1 $port_y }
    set x $spine_x($net)
    rect metal2 [expr {$x - $drop_half}] [expr {$y1 - 38}] [expr {$x + $drop_half}] [expr {$y2 + 38}]
}
set index 1
foreach net $ports {
    set x $spine_x($net)
    box values [expr {$x - $drop_half}] $port_y [expr {$x + $drop_half}] [expr {$port_y + [u 0.4]}]
    label $net c metal2
    port make $index
    incr index
}

puts "refgen: [llength $spine_nets] spines, block [expr {($top_edge - $left_edge) / 200.0}] um tall from x = [expr {$left_edge / 200.0}] um"

# Write
select top cell
save refgen
gds write ../gds/refgen.gds
puts "refgen: wrote build/gds/refgen.gds"
quit -noprompt
