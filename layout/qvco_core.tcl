# DEVICE SIZES (um)
set nx_size {w 10 l 0.13}     ;# MN*, NMOS cross-coupled pairs
set px_size {w 10 l 0.13}     ;# MP*, PMOS cross-coupled pairs
set mc_size {w 12 l 0.13}     ;# MC*, coupling pairs
set mx_size {w 7.5 l 0.5}     ;# MXA*, MXB*, coupling varactors
set vn_size {w 14 l 0.5}      ;# MVN*, NMOS tuning varactors
set vp_size {w 14 l 0.5}      ;# MVP*, PMOS tuning varactors
set mr_size {w 1.6 l 0.13}    ;# MR*, PMOS gate bias
set mm_size {w 5 l 0.5}       ;# MM*, PMOS gate bias sink
set sw_size {w 10 l 0.13}     ;# band switch unit
set b0_units 5                ;# MB0*, 50 um
set b1_units 10               ;# MB1*, 100 um
set rg_size {w 0.5 l 20}      ;# RG*, PMOS gate bias
set rb_size {w 0.5 l 20}      ;# RB*, band switch bias
set rt_size {w 0.5 l 5}       ;# RT*, centre-node feeds
set rc_size {w 1 l 1.5}       ;# RC*, coupling gate bias
set ca_side 12                ;# CA*, PMOS gate coupling
set cf_side 7.3               ;# CF*, fixed tank
set cb0_side 10.1             ;# CB0*
set cb1_side 14.3             ;# CB1*

# DRAWING RULES (um)
set track_width 0.3
set power_width 0.6
set track_space 0.3
set rf_space 1.0              ;# beside any track or spine of an RF net
set spine_width 0.4
set unit_space 0.3            ;# least gap between the outlines of two units
set row_gap 0.45              ;# device outline to the nearest track
set channel_gap 1.5
set cap_gap 1.0
set well_margin 0.5

# NETS
# Spines run from the core outwards in this order, the Q side mirroring the
# I side, with the capacitor column between the tank spines and the rest. The
# coupling nets ct* and gc* stay inside the core and have none.
set left_nets {
    i_p vtune_p i_n caps trim_i vtune_n vcpl nb_core pb_i
    gpi_n band1 gpi_p band0 b1i_p vdd b1i_n vss b0i_p b0i_n
}
set right_nets [string map {_i _q i_ q_ gpi gpq b0i b0q b1i b1q} $left_nets]
set rf_nets {
    i_p i_n q_p q_n cti_p cti_n ctq_p ctq_n gci_p gci_n gcq_p gcq_n gpi_p gpi_n gpq_p gpq_n
    b0i_p b0i_n b0q_p b0q_n b1i_p b1i_n b1q_p b1q_n
}
set ports {vdd vss i_p i_n q_p q_n vtune_p vtune_n band0 band1 trim_i trim_q nb_core vcpl}

# HELPERS
proc on_grid {value} { format %.3f [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell name x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $name
}

proc width_of {net} {
    expr {$net in {vdd vss} ? $::power_width : $::track_width}
}

proc space_between {net other} {
    expr {$net in $::rf_nets || $other in $::rf_nets ? $::rf_space : $::track_space}
}

# One cell for each device type, size and gate end, with its outline and pin
# places. Gates are contacted at one end only, and sources and drains carry no
# metal 2, both for the capacitance of the tank nets.
proc device {type size {gate top}} {
    global devices
    set key "$type $size $gate"
    if {![dict exists $devices $key]} {
        switch $type {
            rppd { set params [concat $size {bar 0 guard 0}]; set pins {R1 R2} }
            cap_cmim { set params $size; set pins {} }
            default {
                set params [concat $size [expr {$gate eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}] {viasrc 0 viadrn 0}]
                set pins {D G S}
            }
        }
        set cell [magic::gencell_makecell sg13g2::$type {*}$params]
        load $cell
        select top cell
        set info [dict create cell $cell bbox [select bbox]]
        foreach pin $pins {
            findlabel $pin
            dict set info $pin [lrange [box values] 0 1]
        }
        dict set devices $key $info
        load qvco_core
    }
    return [dict get $devices $key]
}

# UNIT ORDERS
# Four halves in the order A B C D D C B A, repeated.
proc centroid {halves count} {
    set order {}
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend order {*}$halves {*}[lreverse $halves]
    }
    return $order
}

proc alternate {first second count} {
    set order {}
    for {set k 0} {$k < $count} {incr k} { lappend order $first $second }
    return $order
}

# {name pins size} for each unit of the order, numbered downwards as in the schematic.
proc unit_list {order halves size} {
    set left [dict create]
    foreach name $order { dict incr left $name }
    set found {}
    foreach name $order {
        dict incr left $name -1
        lappend found [list $name[dict get $left $name] [dict get $halves $name] $size]
    }
    return $found
}

# Centres of the units of a row at pitch, and apart by unit_space where a
# unit of another size is wider.
proc unit_places {type gate pitch units} {
    set places {}
    set x 0
    set previous ""
    foreach unit $units {
        set info [device $type [lindex $unit 2] $gate]
        set right [lindex [dict get $info bbox] 2]
        if {$previous ne ""} {
            lassign $previous cell edge
            set step [expr {$cell eq [dict get $info cell] ? $pitch : max($pitch, $edge + $right + $::unit_space)}]
            set x [expr {$x + $step}]
        }
        lappend places $x
        set previous [list [dict get $info cell] $right]
    }
    set middle [expr {$x / 2.0}]
    lmap x $places { expr {$x - $middle} }
}

# SPINES
# Places every spine and the capacitor column; returns the outer edge.
proc spine_places {} {
    global spines left_nets right_nets core_half channel_gap spine_width cap_gap cap_inner cap_column
    foreach side {left right} sign {-1 1} {
        set x [expr {$core_half + $channel_gap}]
        set previous ""
        foreach net [expr {$side eq "left" ? $left_nets : $right_nets}] {
            if {$net eq "caps"} {
                set cap_inner [expr {$x + $spine_width / 2 + $cap_gap}]
                set x [expr {$cap_inner + $cap_column + $cap_gap + $spine_width / 2}]
                set previous ""
                continue
            }
            if {$previous ne ""} { set x [expr {$x + $spine_width + [space_between $net $previous]}] }
            dict set spines "$side $net" [expr {$sign * $x}]
            set previous $net
        }
    }
    return $x
}

proc spine_x {side net} {
    if {[dict exists $::spines "$side $net"]} { return [dict get $::spines "$side $net"] }
    return ""
}

proc land {side net y} {
    dict lappend ::landings "$side $net" $y
}

# A horizontal wire of net at y, out to its spines and inwards as far as the
# units of its group reach. Drawn at the end, once every group is placed.
proc track {net y group {layer m3}} {
    lappend ::wires [list $net $y $group $layer]
    foreach side {left right} {
        if {[spine_x $side $net] ne ""} { land $side $net $y }
    }
}

proc reach {group x} {
    dict set ::extents $group [expr {max([dict_get $::extents $group 0], abs($x))}]
}

proc dict_get {dictionary key default} {
    if {[dict exists $dictionary $key]} { return [dict get $dictionary $key] }
    return $default
}

proc draw_track {net y group layer} {
    global spine_width
    set inner [expr {[dict_get $::extents $group 0] + 0.5}]
    set x1 -$inner
    set x2 $inner
    set ends {}
    foreach side {left right} {
        set x [spine_x $side $net]
        if {$x eq ""} continue
        if {$side eq "left"} { set x1 [expr {$x - $spine_width / 2}] } else { set x2 [expr {$x + $spine_width / 2}] }
        lappend ends $x
    }
    set half [expr {[width_of $net] / 2}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    foreach x $ends {
        if {$layer eq "m1"} {
            square m2 $x $y 0.2
            square m3 $x $y 0.2
            square via1 $x $y 0.1
            square via2 $x $y 0.1
        }
        square via3 $x $y 0.1
    }
}

# A substrate or well tie along the core, wired on metal 1 to its spines.
proc tap {net y} {
    global core_half
    if {$net eq "vss"} { lassign {psd psc} diffusion contact } else { lassign {nsd nsc} diffusion contact }
    rect $diffusion -$core_half [expr {$y - 0.22}] $core_half [expr {$y + 0.22}]
    rect $contact [expr {0.07 - $core_half}] [expr {$y - 0.15}] [expr {$core_half - 0.07}] [expr {$y + 0.15}]
    track $net $y tie m1
    dict set ::taps $net $y
}

# BANDS AND ROWS
# The core is a stack, from the top down, of bands of horizontal tracks and
# rows of devices. Gates and upper resistor heads reach the band above, lower
# resistor heads the band below, on vertical metal 2; drains and sources reach
# tracks drawn over the row itself; where the row's tracks begin with above,
# they also join the same stripe of the row above. A net:tap entry in a band
# is a tie, and a number is extra space.
proc tracks_height {nets} {
    set height 0
    set previous ""
    foreach entry $nets {
        if {[string is double $entry]} { set height [expr {$height + $entry}]; continue }
        set net [lindex [split $entry :] 0]
        if {$previous ne ""} { set height [expr {$height + [space_between $net $previous]}] }
        set height [expr {$height + [width_of $net]}]
        set previous $net
    }
    return $height
}

proc tracks {nets top group} {
    set y $top
    set previous ""
    set found [dict create]
    foreach entry $nets {
        if {[string is double $entry]} { set y [expr {$y - $entry}]; continue }
        lassign [split $entry :] net kind
        set half [expr {[width_of $net] / 2}]
        if {$previous ne ""} { set y [expr {$y - [space_between $net $previous]}] }
        set y [expr {$y - $half}]
        if {$kind eq "tap"} { tap $net $y } else { track $net $y $group; dict set found $net $y }
        set y [expr {$y - $half}]
        set previous $net
    }
    return [list $found $y]
}

proc band {nets} {
    global y above pending row_gap
    set group band[llength $::wires]
    lassign [tracks $nets [expr {$y - $row_gap}] $group] found y
    dict set found group $group
    foreach pin $pending { stub {*}$pin [list $found] }
    set pending {}
    set above [list $found {*}$above]
    set y [expr {$y - $row_gap}]
}

# Metal 2 from a pin at from to the first of the places, bands or rows from
# the nearest on, that holds a track of its net.
proc stub {net x from places} {
    global stubs
    foreach found $places {
        if {[dict exists $found $net]} break
    }
    set to [dict get $found $net]
    reach [dict get $found group] $x
    foreach other $stubs {
        lassign $other other_net other_x other_low other_high
        if {$other_net ne $net && abs($other_x - $x) < 0.41 && $other_low < max($from, $to) && min($from, $to) < $other_high} {
            error "stubs of $net and $other_net meet at x = $x"
        }
    }
    lappend stubs [list $net $x [expr {min($from, $to)}] [expr {max($from, $to)}]]
    if {$to > $from} { lassign [list [expr {$from - 0.1}] [expr {$to + 0.15}]] y1 y2 } else { lassign [list [expr {$to - 0.15}] [expr {$from + 0.1}]] y1 y2 }
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    square via2 $x $to 0.1
}

proc row {name type gate pitch unit_names body} {
    global y above pending rows
    set units [set ::$unit_names]
    set top 0
    set bottom 0
    foreach unit $units {
        lassign [dict get [device $type [lindex $unit 2] $gate] bbox] left low right high
        set top [expr {max($top, $high)}]
        set bottom [expr {min($bottom, $low)}]
    }
    set center [expr {$y - $top}]

    # tracks over the devices, centred on the row
    set joined [expr {[lindex $body 0] eq "above"}]
    if {$joined} { set body [lrange $body 1 end] }
    set tracks [lindex [tracks $body [expr {$center + [tracks_height $body] / 2}] $name] 0]
    set stripes [dict create]

    foreach unit $units x [unit_places $type $gate $pitch $units] {
        lassign $unit unit_name pins size
        set info [device $type $size $gate]
        place [dict get $info cell] $unit_name $x $center
        dict for {pin net} $pins {
            lassign [dict get $info $pin] px py
            set pin_y [expr {$center + $py}]
            if {$pin eq "D" && $net eq [dict get $pins G]} {
                # diode: drain to gate pad on metal 1, beside the gate
                set gate_y [expr {$center + [lindex [dict get $info G] 1]}]
                rect m1 [expr {$x + $px - 0.13}] $pin_y [expr {$x + $px + 0.13}] [expr {$gate_y + 0.105}]
            } elseif {$pin in {D S}} {
                set via_x [on_grid [expr {$x + $px}]]
                set end [expr {[dict get $size w] / 2 - 0.25}]
                if {$joined} {
                    # metal 2 up to the same stripe of the unit above
                    lassign [dict get $::stripes $via_x] upper_net upper_y
                    if {$upper_net ne $net} { error "$unit_name: $net under $upper_net at x = $via_x" }
                    rect m2 [expr {$via_x - 0.1}] [expr {$pin_y + $end - 0.15}] [expr {$via_x + 0.1}] [expr {$upper_y + 0.15}]
                    square via1 $via_x [expr {$pin_y + $end}] 0.1
                    square via1 $via_x $upper_y 0.1
                }
                if {[dict exists $tracks $net]} {
                    set via_y [dict get $tracks $net]
                    reach $name $via_x
                    rect m2 [expr {$via_x - 0.1}] [expr {$via_y - 0.36}] [expr {$via_x + 0.1}] [expr {$via_y + 0.36}]
                    square via1 $via_x $via_y 0.1
                    square via2 $via_x $via_y 0.1
                }
                dict set stripes $via_x [list $net [expr {$pin_y - $end}]]
            } elseif {$py > 0} {
                stub $net $x $pin_y $::above
            } else {
                lappend pending [list $net $x $pin_y]
            }
        }
    }
    dict set tracks group $name
    set above [list $tracks {*}$above]
    set ::stripes $stripes
    dict set rows $name [list [expr {$center + $top}] [expr {$center + $bottom}]]
    set y [expr {$center + $bottom}]
}

# CAPACITORS
# A top plate leaves on top metal 1 and drops to its spine through a via
# stack; a bottom plate leaves on metal 5 along its lower edge.
proc capacitor {name side size top_net bottom_net} {
    global cap_y cap_inner spine_width
    set info [device cap_cmim "w $size l $size"]
    set half [expr {$size / 2 + 0.6}]
    set sign [expr {$side eq "left" ? -1 : 1}]
    set x [expr {$sign * ($cap_inner + $half)}]
    set center [expr {$cap_y - $half}]
    place [dict get $info cell] $name $x $center

    set spine [spine_x $side $top_net]
    set strap [expr {$center + $size / 2 - 0.2 - 0.82}]
    rect metal6 $x [expr {$strap - 0.82}] [expr {$spine + ($spine > $x ? 0.63 : -0.63)}] [expr {$strap + 0.82}]
    square via5 $spine $strap 0.31
    square via4 $spine $strap 0.1
    land $side $top_net $strap

    set spine [spine_x $side $bottom_net]
    set strap [expr {$center - $half + 0.3}]
    rect m5 $x [expr {$strap - 0.3}] [expr {$spine + ($spine > $x ? 0.2 : -0.2)}] [expr {$strap + 0.3}]
    square via4 $spine $strap 0.1
    land $side $bottom_net $strap

    set cap_y [expr {$center - $half - $::cap_gap}]
}

# CELL
drc off
cellname create qvco_core
load qvco_core
set devices [dict create]
set landings [dict create]
set spines [dict create]
set taps [dict create]
set rows [dict create]
set wires {}
set stubs {}
set extents [dict create]
set pending {}
set above {}
set stripes [dict create]

# UNITS
# Ordered so that each column of the cross-coupled pairs has the tank net of
# the PMOS varactors above it on its gate.
set halves {
    MNQP {D q_p G q_n S vss}  MNIP {D i_p G i_n S vss}  MNQN {D q_n G q_p S vss}  MNIN {D i_n G i_p S vss}
}
set nx_units [concat [list [list MMI {D pb_i G nb_core S vss} $mm_size]] \
    [unit_list [centroid [dict keys $halves] 2] $halves $nx_size] \
    [list [list MMQ {D pb_q G nb_core S vss} $mm_size]]]

set halves {
    MPIP {D i_p G gpi_n S vdd}  MPQP {D q_p G gpq_n S vdd}  MPIN {D i_n G gpi_p S vdd}  MPQN {D q_n G gpq_p S vdd}
}
set px_units [concat [list [list MRI {D pb_i G pb_i S vdd} $mr_size]] \
    [unit_list [centroid [dict keys $halves] 4] $halves $px_size] \
    [list [list MRQ {D pb_q G pb_q S vdd} $mr_size]]]

# MVN, MXA, MXB and MC share their columns: one tank net on the gates of the
# first two, one centre node on the varactors of the middle two, one coupling
# gate net on the last two.
set halves {
    MCIP {D i_p G gci_p S vss}  MCQN {D q_n G gcq_n S vss}  MCIN {D i_n G gci_n S vss}  MCQP {D q_p G gcq_p S vss}
}
set mc_units [unit_list [centroid [dict keys $halves] 2] $halves $mc_size]

set halves {
    MXAQP {D ctq_p G i_p S ctq_p}  MXAIN {D cti_n G q_p S cti_n}
    MXAQN {D ctq_n G i_n S ctq_n}  MXAIP {D cti_p G q_n S cti_p}
}
set xa_units [unit_list [centroid [dict keys $halves] 4] $halves $mx_size]

set halves {
    MXBQP {D ctq_p G gcq_p S ctq_p}  MXBIN {D cti_n G gci_n S cti_n}
    MXBQN {D ctq_n G gcq_n S ctq_n}  MXBIP {D cti_p G gci_p S cti_p}
}
set xb_units [unit_list [centroid [dict keys $halves] 4] $halves $mx_size]

set halves {
    MVNIP {D vtune_p G i_p S vtune_p}  MVNQP {D vtune_p G q_p S vtune_p}
    MVNIN {D vtune_p G i_n S vtune_p}  MVNQN {D vtune_p G q_n S vtune_p}
}
set vn_units [unit_list [centroid [dict keys $halves] 4] $halves $vn_size]

set halves {
    MVPIP {D vtune_n G i_p S vtune_n}  MVPQP {D vtune_n G q_p S vtune_n}
    MVPIN {D vtune_n G i_n S vtune_n}  MVPQN {D vtune_n G q_n S vtune_n}
}
set vp_units [unit_list [centroid [dict keys $halves] 4] $halves $vp_size]

# Each band switch is drawn as parallel units of sw_size.
set halves {
    MB1I_ {D b1i_p G band1 S b1i_n}  MB1Q_ {D b1q_p G band1 S b1q_n}
    MB0I_ {D b0i_p G band0 S b0i_n}  MB0Q_ {D b0q_p G band0 S b0q_n}
}
set b1_switch [unit_list [alternate MB1I_ MB1Q_ $b1_units] $halves $sw_size]
set b0_switch [unit_list [alternate MB0I_ MB0Q_ $b0_units] $halves $sw_size]

# Upside down: the heads of the centre-node feeds reach up between the
# coupling units to the tracks over the varactors, those of the coupling gate
# feeds to the band of the coupling gates.
set feed_units {}
foreach {name top bottom size} [list \
    RTIP cti_p trim_i $rt_size  RCIP gci_p vcpl $rc_size  RTQP ctq_p trim_q $rt_size  RCQP gcq_p vcpl $rc_size \
    RTIN cti_n trim_i $rt_size  RCIN gci_n vcpl $rc_size  RTQN ctq_n trim_q $rt_size  RCQN gcq_n vcpl $rc_size] {
    lappend feed_units [list $name [list R1 $top R2 $bottom] $size]
}
set rb_units {}
foreach {name top} {RB0IP b0i_p RB1IP b1i_p RB1QP b1q_p RB0QP b0q_p RB0IN b0i_n RB1IN b1i_n RB1QN b1q_n RB0QN b0q_n} {
    lappend rb_units [list $name [list R1 $top R2 vss] $rb_size]
}
set rg_units {}
foreach {name top bottom} {RGIP pb_i gpi_n RGQP pb_q gpq_n RGIN pb_i gpi_p RGQN pb_q gpq_p} {
    lappend rg_units [list $name [list R1 $top R2 $bottom] $rg_size]
}

# STACK
# Tank tracks take rotations of one order, so that each pair of tank nets is
# neighbours about equally often.
set stack {
    {band {vtune_n:tap}}
    {row varp sg13_lv_pmos bottom 1.5 vp_units {vtune_n}}
    {band {i_p q_p i_n q_n nb_core}}
    {row nmos sg13_lv_nmos top 1.5 nx_units {q_p i_n pb_i vss pb_q q_n i_p}}
    {band {vss:tap gpi_n gpq_n gpi_p gpq_p pb_i pb_q}}
    {row pmos sg13_lv_pmos top 1.2 px_units {q_p i_n vdd q_n i_p}}
    {band {vdd:tap pb_i pb_q}}
    {row gate rppd top 2.4 rg_units {}}
    {band {gpi_n gpq_n gpi_p gpq_p vss:tap}}
    {row varn sg13_lv_nmos bottom 2.25 vn_units {vtune_p}}
    {band {i_n q_n i_p q_p}}
    {row vara sg13_lv_nmos top 2.25 xa_units {}}
    {band {vss:tap}}
    {row varb sg13_lv_nmos bottom 2.25 xb_units {above cti_p 0.5 cti_n 0.5 ctq_p 0.5 ctq_n}}
    {band {gci_p 1.0 gci_n 1.0 gcq_n 1.0 gcq_p}}
    {row coupling sg13_lv_nmos top 2.25 mc_units {i_p q_p vss i_n q_n}}
    {band {vss:tap}}
    {row feed rppd top 4.5 feed_units {}}
    {band {trim_i trim_q vcpl b0i_p b1i_p b1q_p b0q_p b0i_n b1i_n b1q_n b0q_n}}
    {row bias rppd top 2.0 rb_units {}}
    {band {vss band1}}
    {row switch1 sg13_lv_nmos top 1.2 b1_switch {b1i_p b1q_p b1i_n b1q_n}}
    {band {vss:tap band0}}
    {row switch0 sg13_lv_nmos top 1.2 b0_switch {b0i_p b0q_p b0i_n b0q_n}}
    {band {vss:tap}}
}

# Half the width of the core, set by its widest row.
set core_half 0
foreach item $stack {
    if {[lindex $item 0] ne "row"} continue
    lassign $item kind name type gate pitch units
    set units [set $units]
    set width [lindex [dict get [device $type [lindex $units 0 2] $gate] bbox] 2]
    set core_half [expr {max($core_half, [lindex [unit_places $type $gate $pitch $units] end] + $width + 1.0)}]
}
set cap_column [expr {max($ca_side, $cf_side, $cb0_side, $cb1_side) + 1.2}]
spine_places

# ROWS AND TRACKS
set y 0
foreach item $stack { {*}$item }
foreach wire $wires { draw_track {*}$wire }

# WELLS
# Each PMOS row sits in its own n-well with the tie of its bulk net.
lassign [dict get $rows varp] top bottom
rect nwell [expr {-$core_half - $well_margin}] [expr {[dict get $taps vtune_n] + 0.22 + $well_margin}] \
    [expr {$core_half + $well_margin}] [expr {$bottom - $well_margin}]
lassign [dict get $rows pmos] top bottom
rect nwell [expr {-$core_half - $well_margin}] [expr {$top + $well_margin}] \
    [expr {$core_half + $well_margin}] [expr {[dict get $taps vdd] - 0.22 - $well_margin}]

# CAPACITOR COLUMNS
# The column ends level with the coupling pairs, the last row on the tank.
set caps [list CF ${cf_side} p vss CF ${cf_side} n vss CA ${ca_side} p gp_n CA ${ca_side} n gp_p \
    CB0 ${cb0_side} p b0_p CB0 ${cb0_side} n b0_n CB1 ${cb1_side} p b1_p CB1 ${cb1_side} n b1_n]
set height 0
foreach {kind size polarity bottom} $caps { set height [expr {$height + $size + 1.2 + $cap_gap}] }
foreach {side core} {left i right q} {
    set cap_y [expr {[lindex [dict get $rows coupling] 1] + $height}]
    foreach {kind size polarity bottom} $caps {
        set top_net [expr {$kind eq "CA" ? "${core}_[string map {p n n p} $polarity]" : "${core}_$polarity"}]
        set bottom_net [string map [list _ ${core}_] $bottom]
        if {$bottom eq "vss"} { set bottom_net vss }
        capacitor $kind[string toupper $core$polarity] $side $size $top_net $bottom_net
    }
}

# SPINES AND PORTS
dict for {key places} $landings {
    lassign $key side net
    set x [spine_x $side $net]
    set high [tcl::mathfunc::max {*}$places]
    rect m4 [expr {$x - $spine_width / 2}] [expr {[tcl::mathfunc::min {*}$places] - 0.2}] \
        [expr {$x + $spine_width / 2}] [expr {$high + 0.2}]
    if {$net in $ports} {
        box [on_grid $x]um [on_grid $high]um [on_grid $x]um [on_grid $high]um
        label $net c m4
    }
}

select top cell
writeall force
gds write qvco_core_drawn
quit -noprompt
