# Layout of vco_core, drawn with the kit's device generators
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_core.tcl

# Device sizes
# kind: nlvt, nsvt, plvt, psvt (nfet/pfet_01v8 with or without _lvt), res (res_high_po_0p35), mim (cap_mim_m3_1)
# w is the total width of one schematic device and units the number of equal fingers it is drawn as.
# For a resistor w and l are the body, for a MIM the plate.
set sizes {
    gm1         {nlvt  20    0.25  4}
    gm1_cap     {mim   8     8     1}
    gm1_res     {res   0.35  40    1}
    gm1_gate_r  {res   0.35  0.8   2}
    gm1_lead_r  {res   0.35  9     1}
    gm1_lift    {psvt  7     0.5   1}
    gm2         {nlvt  120   0.15  12}
    xload       {plvt  20    0.35  2}
    tankload    {plvt  160   0.35  8}
    cpgx        {mim   5.3   5.3   1}
    negm        {nlvt  30    0.15  2}
    var_mos     {nsvt  64    1.0   32}
    var_cap     {mim   30    30    1}
    var_res     {res   0.35  5     1}
    var_feed    {psvt  8     0.5   1}
    var_diode   {nsvt  40    0.5   4}
    var_follow  {nsvt  80    0.5   8}
    var_ref_r   {res   0.35  10.6  1}
    var_switch  {nsvt  8     0.15  2}
    var_sink    {nsvt  8     0.5   2}
    var_sense   {nsvt  50    0.5   5}
    var_pull_p  {psvt  8     0.5   1}
    var_pull    {nsvt  4     0.5   1}
    cm_sense_r  {res   0.35  20    1}
    cm_ref_r    {res   0.35  26    1}
    cm_ref_drop {res   0.35  22    1}
    cm_ref_p    {psvt  8     0.5   1}
    cm_ref_n    {nlvt  2     0.15  1}
    cm_pair     {nlvt  2     0.75  2}
    cm_mirror   {plvt  4     0.35  2}
    cm_enable   {nsvt  4     0.15  1}
    cm_cascode  {nsvt  8     0.5   2}
    cm_source   {nsvt  4     0.5   2}
    cm_pullup   {psvt  1     0.15  1}
    cm_park     {psvt  1     0.15  1}
    cm_cap      {mim   6     6     1}
}

set ports {VDD VSS TP TN XP XN VTUNE TAIL1 TAIL2 TAIL3 VBN VBNC VBP BIAS_EN AOUT_T PGT AOUT_X PGX}

# Spine order, mirrored about VSS
# A quiet net sits between any two signal nets: coupling from P to N counts twice in
# the differential mode, and it cost about a fifth of the top frequency.
set spine_order {GP VTUNE G1P VBN F1P TAIL1 XP VBP TP VSS TN VDD XN TAIL2 F1N VBNC G1N TAIL3 GN PGT PGX AOUT_T AOUT_X CMT CMX BIAS_EN}
set signal_nets {TP TN XP XN F1P F1N G1P G1N GP GN}

set generator {
    nlvt sky130_fd_pr__nfet_01v8_lvt
    nsvt sky130_fd_pr__nfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
    psvt sky130_fd_pr__pfet_01v8
    res  sky130_fd_pr__res_high_po_0p35
    mim  sky130_fd_pr__cap_mim_m3_1
}

# Start from empty cells, as load would read an earlier run's files and draw over them.
file mkdir build/layout
foreach old [glob -nocomplain build/layout/vco_core*.mag] { file delete $old }
drc off
addpath build/layout

# Rows from top to bottom, each a list of units {kind w l nets}
# The divider's rows (res, mim) sit next to Gm1 to keep F1 and G1 short
set row_names {pmos nmos_cmfb nmos_core res mim var_a var_b}
foreach name $row_names { set rows($name) {} }

proc size {device} {
    global sizes
    return [dict get $sizes $device]
}

proc unit {device nets} {
    lassign [size $device] kind w l units
    if {$kind eq "res" || $kind eq "mim"} {
        return [list $kind $w $l $nets]
    }
    return [list $kind [expr {$w / double($units)}] $l $nets]
}

proc dummy {device rail} {
    return [unit $device [list g $rail s $rail d $rail b $rail]]
}

# A pair as ABBA groups between two dummies. A flipped pair starts with B, and a pair
# with rows = 2 is split over two rows.
proc pair {row device nets_a nets_b rail {flip 0} {rows 1}} {
    upvar #0 rows($row) list
    lassign [size $device] kind w l units
    set a [unit $device $nets_a]
    set b [unit $device $nets_b]
    if {$flip} { lassign [list $b $a] a b }
    lappend list [dummy $device $rail]
    for {set i 0} {$i < $units / 2 / $rows} {incr i} {
        lappend list $a $b $b $a
    }
    lappend list [dummy $device $rail]
}

proc single {row device nets} {
    upvar #0 rows($row) list
    lassign [size $device] kind w l units
    for {set i 0} {$i < $units} {incr i} {
        lappend list [unit $device $nets]
    }
}

proc mos {g s d b} { return [list g $g s $s d $d b $b] }

# Groups

proc negm {} {
    pair nmos_core negm [mos TN TAIL3 TP VSS] [mos TP TAIL3 TN VSS] VSS
}

proc gyrator {} {
    pair nmos_core gm1 [mos G1P TAIL1 XN VSS] [mos G1N TAIL1 XP VSS] VSS
    pair nmos_core gm2 [mos XP TAIL2 TP VSS] [mos XN TAIL2 TN VSS] VSS
    pair pmos xload [mos PGX VDD XP VDD] [mos PGX VDD XN VDD] VDD
    pair pmos tankload [mos PGT VDD TP VDD] [mos PGT VDD TN VDD] VDD
    single pmos gm1_lift [mos VBP VDD F1M VDD]
    upvar #0 rows(mim) caps rows(res) resistors
    lappend caps [unit gm1_cap {top TP bot F1P}] [unit gm1_cap {top TN bot F1N}]
    lappend resistors [unit gm1_res {top TP bot F1P b VSS}] [unit gm1_res {top TN bot F1N b VSS}]
    foreach copy {1 2} {
        lappend resistors [unit gm1_gate_r {top F1P bot G1P b VSS}] [unit gm1_gate_r {top F1N bot G1N b VSS}]
    }
    lappend resistors [unit gm1_lead_r {top F1P bot F1M b VSS}] [unit gm1_lead_r {top F1M bot F1N b VSS}]
    lappend caps [unit cpgx {top XP bot PGX}] [unit cpgx {top XN bot PGX}]
}

proc varactor {} {
    pair var_a var_mos [mos VTUNE GP GP VSS] [mos VTUNE GN GN VSS] VSS 0 2
    pair var_b var_mos [mos VTUNE GP GP VSS] [mos VTUNE GN GN VSS] VSS 1 2
    upvar #0 rows(mim) caps rows(res) resistors
    lappend caps [unit var_cap {top TP bot GP}] [unit var_cap {top TN bot GN}]
    lappend resistors [unit var_res {top GP bot VB b VSS}] [unit var_res {top GN bot VB b VSS}]
    lappend resistors [unit var_ref_r {top VB_SRC bot VSS b VSS}]

    # VB source, with the diode's four fingers spread through the follower's eight
    single pmos var_feed [mos VBP VDD VB_REF VDD]
    upvar #0 rows(nmos_core) core
    set diode [unit var_diode [mos VB_REF VB_SRC VB_REF VSS]]
    set follower [unit var_follow [mos VB_REF VB VDD VSS]]
    lappend core [dummy var_diode VSS]
    for {set i 0} {$i < 4} {incr i} {
        lappend core $follower $diode $follower
    }
    single nmos_core var_sense [mos VB_REF VB VB_PULL VSS]
    lappend core [dummy var_diode VSS]
    single nmos_cmfb var_switch [mos BIAS_EN VB_SINK VB VSS]
    single nmos_cmfb var_sink [mos VBN VSS VB_SINK VSS]

    # feed and pull-down of the flipped follower
    single pmos var_pull_p [mos VBP VDD VB_PULL VDD]
    single nmos_cmfb var_pull [mos VB_PULL VSS VB_SINK VSS]
}

# One common-mode amplifier. Its inner nets get the prefix, as in the extracted netlist.
proc cmfb {prefix inp inn cms aout pgate} {
    set ref ${prefix}_REF
    set rd ${prefix}_RD
    set rs ${prefix}_RS
    set d1 ${prefix}_D1
    set tail ${prefix}_TAIL
    set ns ${prefix}_NS
    set nc ${prefix}_NC
    upvar #0 rows(res) resistors rows(mim) caps
    lappend resistors [unit cm_sense_r [list top $cms bot $inp b VSS]]
    lappend resistors [unit cm_sense_r [list top $cms bot $inn b VSS]]
    lappend resistors [unit cm_ref_r [list top $rs bot VSS b VSS]]
    lappend resistors [unit cm_ref_drop [list top $rd bot $ref b VSS]]
    lappend caps [unit cm_cap [list top $inp bot $pgate]] [unit cm_cap [list top $inn bot $pgate]]
    single pmos cm_ref_p [mos VBP VDD $rd VDD]
    pair pmos cm_mirror [mos $d1 VDD $d1 VDD] [mos $d1 VDD $aout VDD] VDD
    single pmos cm_pullup [mos BIAS_EN VDD $aout VDD]
    single pmos cm_park [mos BIAS_EN VDD $inp VDD]
    single pmos cm_park [mos BIAS_EN VDD $inn VDD]
    single nmos_cmfb cm_ref_n [mos $ref $rs $ref VSS]
    pair nmos_cmfb cm_pair [mos $cms $tail $d1 VSS] [mos $ref $tail $aout VSS] VSS
    single nmos_cmfb cm_enable [mos BIAS_EN $ns $tail VSS]
    single nmos_cmfb cm_cascode [mos VBNC $nc $ns VSS]
    single nmos_cmfb cm_source [mos VBN VSS $nc VSS]
}

negm
gyrator
varactor
cmfb xcmfb_tank TP TN CMT AOUT_T PGT
cmfb xcmfb_x XP XN CMX AOUT_X PGX

# Drawing helpers, in um on the 5 nm grid

proc grid {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Half extents of a unit around its origin: left, right, below, above
proc extent {kind w l} {
    switch $kind {
        res { return [list 1.0 1.0 [expr {$l / 2 + 2.9}] [expr {$l / 2 + 2.9}]] }
        mim { return [list [expr {$w / 2 + 0.95}] [expr {$w / 2 + 0.95}] [expr {$l / 2 + 0.3}] [expr {$l / 2 + 0.3}]] }
        default { return [list [expr {$l / 2 + 1.0}] [expr {$l / 2 + 1.0}] [expr {$w / 2 + 0.95}] [expr {$w / 2 + 0.95}]] }
    }
}

# Each size is drawn once as its own cell, because the generators draw at the origin.
proc unit_cell {kind w l} {
    global generator drawn
    set name [string map {. p} "vco_core_${kind}_w${w}_l${l}"]
    if {[info exists drawn($name)]} { return $name }
    set device [dict get $generator $kind]
    set base [sky130::${device}_defaults]
    load $name
    box values 0 0 0 0
    switch $kind {
        mim {
            sky130::${device}_draw [dict merge $base [list w $w l $l]]
        }
        res {
            sky130::${device}_draw [dict merge $base [list l $l full_metal 0 \
                glc 1 grc 0 gtc 0 gbc 0 viagl 100]]
        }
        default {
            sky130::${device}_draw [dict merge $base [list w $w l $l nf 1 m 1 \
                guard 1 full_metal 0 topc 1 botc 0 glc 1 grc 0 gtc 0 gbc 0 viagl 100]]
        }
    }
    save build/layout/$name
    set drawn($name) 1
    return $name
}

# Places one unit at (x, y) and returns its stubs {net layer x y0 direction}
proc place_unit {kind w l nets x y} {
    set name [unit_cell $kind $w $l]
    load vco_core
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $name child 0 0
    switch $kind {
        mim {
            return [list \
                [list [dict get $nets top] m4 [expr {$x - 0.73}] $y down] \
                [list [dict get $nets bot] m3 [expr {$x + $w / 2 + 0.68}] $y down]]
        }
        res {
            return [list \
                [list [dict get $nets top] m1 $x [expr {$y + $l / 2 + 1.0}] up] \
                [list [dict get $nets bot] m1 $x [expr {$y - $l / 2 - 1.0}] down] \
                [list [dict get $nets b] m1 [expr {$x - 0.74}] $y down]]
        }
        default {
            set sd [expr {$l / 2 + 0.145}]
            return [list \
                [list [dict get $nets g] m1 $x [expr {$y + $w / 2 + 0.05}] up] \
                [list [dict get $nets s] m1 [expr {$x - $sd}] $y down] \
                [list [dict get $nets d] m1 [expr {$x + $sd}] $y down] \
                [list [dict get $nets b] m1 [expr {$x - $l / 2 - 0.715}] $y down]]
        }
    }
}

# Tracks of a channel in spine order, with an empty slot between two signal nets
proc track_order {nets} {
    global spine_order signal_nets
    set keyed {}
    foreach net [lsort -unique $nets] {
        set index [lsearch $spine_order $net]
        lappend keyed [list [expr {$index < 0 ? 1000 : $index}] $net]
    }
    set ordered {}
    set previous ""
    foreach item [lsort -integer -index 0 [lsort -index 1 $keyed]] {
        set net [lindex $item 1]
        if {$net in $signal_nets && $previous in $signal_nets} { lappend ordered - }
        lappend ordered $net
        set previous $net
    }
    return $ordered
}

# Placement

load vco_core

set track_pitch 0.9
set spine_pitch 1.3
set row_left 3.0
set cursor 0.0
set channels {}

foreach name $row_names {
    set units $rows($name)
    set above 0.0
    set below 0.0
    set x $row_left
    set placed {}
    set previous_right 0.0
    foreach item $units {
        lassign $item kind w l nets
        lassign [extent $kind $w $l] left right down up
        set gap [expr {$kind eq "mim" ? 2.0 : 0.4}]
        if {[llength $placed] > 0} {
            set x [expr {$x + $previous_right + $gap + $left}]
        } else {
            set x [expr {$row_left + $left}]
        }
        set previous_right $right
        lappend placed [list $kind $w $l $nets $x]
        set above [expr {max($above, $up)}]
        set below [expr {max($below, $down)}]
    }

    # nets of the two channels
    set up_nets {}
    set down_nets {}
    foreach item $placed {
        lassign $item kind w l nets
        switch $kind {
            mim { foreach key {top bot} { lappend down_nets [dict get $nets $key] } }
            res { lappend up_nets [dict get $nets top]; lappend down_nets [dict get $nets bot] [dict get $nets b] }
            default { lappend up_nets [dict get $nets g]; lappend down_nets [dict get $nets s] [dict get $nets d] [dict get $nets b] }
        }
    }
    set up_nets [track_order $up_nets]
    set down_nets [track_order $down_nets]

    set up_tracks {}
    foreach net $up_nets {
        set cursor [expr {$cursor - $track_pitch}]
        if {$net ne "-"} { lappend up_tracks $net $cursor }
    }
    set y [expr {$cursor - 1.2 - $above}]
    set clearance [expr {[string match mim $name] ? 2.6 : 1.2}]
    set cursor [expr {$y - $below - $clearance + $track_pitch}]
    set down_tracks {}
    foreach net $down_nets {
        set cursor [expr {$cursor - $track_pitch}]
        if {$net ne "-"} { lappend down_tracks $net $cursor }
    }
    set cursor [expr {$cursor - 2.0}]

    # devices
    set stubs {}
    foreach item $placed {
        lassign $item kind w l nets x
        lappend stubs {*}[place_unit $kind $w $l $nets $x $y]
    }

    # one well for each PMOS row
    set first [lindex $placed 0]
    set last [lindex $placed end]
    if {[string match p* [lindex $first 0]]} {
        lassign [extent {*}[lrange $first 0 2]] left
        lassign [extent {*}[lrange $last 0 2]] - right
        rect nwell [expr {[lindex $first 4] - $left}] [expr {$y - $below}] \
            [expr {[lindex $last 4] + $right}] [expr {$y + $above}]
    }

    lappend channels [list $up_tracks $down_tracks $stubs]
}

# Stubs, tracks and spines
# The stubs run vertically in m1 (m3 or m4 from a MIM), the tracks horizontally in m2,
# the spines vertically in m3 left of every row.

# Every port and every net with tracks in two channels gets a spine.
array set channel_count {}
foreach channel $channels {
    foreach {net ty} [concat [lindex $channel 0] [lindex $channel 1]] {
        incr channel_count($net)
    }
}
foreach net [lsort [array names channel_count]] {
    if {$channel_count($net) > 1 && [lsearch $spine_order $net] < 0} {
        lappend spine_order $net
    }
}
foreach net $ports {
    if {[lsearch $spine_order $net] < 0} { lappend spine_order $net }
}

proc spine_x {net} {
    global spine_order spine_pitch channel_count ports
    set index [lsearch $spine_order $net]
    if {$index < 0} { return "" }
    if {$channel_count($net) < 2 && [lsearch $ports $net] < 0} { return "" }
    return [expr {-($index + 1) * $spine_pitch}]
}

array set spine_low {}
array set spine_high {}
array set track_ends {}

foreach channel $channels {
    lassign $channel up_tracks down_tracks stubs
    array unset reach
    foreach stub $stubs {
        lassign $stub net layer x y0 direction
        set tracks [expr {$direction eq "up" ? $up_tracks : $down_tracks}]
        set ty [dict get $tracks $net]
        switch $layer {
            m1 {
                # Run the stub 0.2 um past the via, as via1 needs 0.085 um of m1 at two ends.
                if {$direction eq "up"} {
                    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$ty + 0.2}]
                } else {
                    rect metal1 [expr {$x - 0.13}] [expr {$ty - 0.2}] [expr {$x + 0.13}] $y0
                }
                square via1 $x $ty 0.26
            }
            m3 {
                rect metal3 [expr {$x - 0.25}] [expr {$ty - 0.25}] [expr {$x + 0.25}] $y0
                square via2 $x $ty 0.4
            }
            m4 {
                set via_y [expr {$ty + 0.6}]
                rect metal4 [expr {$x - 0.25}] [expr {$via_y - 0.25}] [expr {$x + 0.25}] $y0
                square via3 $x $via_y 0.4
                rect metal3 [expr {$x - 0.25}] [expr {$ty - 0.25}] [expr {$x + 0.25}] [expr {$via_y + 0.25}]
                square via2 $x $ty 0.4
            }
        }
        lappend reach($net,$ty) $x
    }
    foreach key [array names reach] {
        lassign [split $key ,] net ty
        set xs $reach($key)
        set sx [spine_x $net]
        if {$sx ne ""} {
            lappend xs $sx
            square via2 $sx $ty 0.4
            set spine_low($net) [expr {[info exists spine_low($net)] ? min($spine_low($net), $ty) : $ty}]
            set spine_high($net) [expr {[info exists spine_high($net)] ? max($spine_high($net), $ty) : $ty}]
        }
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$ty - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$ty + 0.2}]
    }
}

foreach net [array names spine_low] {
    set sx [spine_x $net]
    rect metal3 [expr {$sx - 0.3}] [expr {$spine_low($net) - 0.3}] [expr {$sx + 0.3}] [expr {$spine_high($net) + 0.3}]
}

# Port labels on the spines, in the order of the schematic
set index 0
foreach net $ports {
    incr index
    set sx [spine_x $net]
    box values [grid [expr {$sx - 0.3}]]um [grid $spine_high($net)]um [grid [expr {$sx + 0.3}]]um [grid [expr {$spine_high($net) + 0.3}]]um
    label $net c metal3
    port make $index
}

select top cell
box values 0 0 0 0
save build/layout/vco_core
quit -noprompt
