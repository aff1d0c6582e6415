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
set unit_space 0.3
set row_gap 0.45              ;# device outline to the nearest track
set channel_gap 1.5
set cap_gap 1.0
set well_margin 0.5
set well_space 1.8            ;# NW.b1, between wells of different nets
set well_pitch 1.5            ;# units sharing a well
set middle_gap 7.0
set tie_gap 0.4               ;# varactor diffusion to its well tie
set end_space 1.2             ;# widest row to the resistors at the band ends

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

proc place {cell name x y {flip 0}} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $name
    if {$flip} { sideways }
}

# A shield is a vss track of signal width.
proc width_of {net {kind ""}} {
    if {$kind eq "shield"} { return $::track_width }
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

# Four units each of A, its twin B, C and its twin D, in an order whose mirror
# image is the twin of each unit, with every centroid in the middle.
proc twin_centroid {a b c d} {
    list $a $c $b $d $b $d $a $c $d $b $c $a $c $a $d $b
}

# Four halves in pairs, A A B B C C D D D D C C B B A A.
proc paired {halves} {
    set order {}
    foreach half $halves { lappend order $half $half }
    concat $order [lreverse $order]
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

# Centres of units in wells of their drain net: pairs of neighbours on one
# net share a well, and wells keep well_space apart. The two middle wells keep
# middle_gap apart instead, so that they face no neighbour on their inner side
# as the end wells face none on their outer side; nearer together, the nets of
# the middle and end wells differed by about 0.5 fF.
proc well_places {type gate units} {
    set half [lindex [dict get [device $type [lindex $units 0 2] $gate] bbox] 2]
    set places {}
    set x 0
    set runs [runs $units]
    foreach run $runs {
        lassign $run net first last
        for {set k $first} {$k <= $last} {incr k} {
            lappend places $x
            set x [expr {$x + $::well_pitch}]
        }
        set gap [expr {$run eq [lindex $runs [expr {[llength $runs] / 2 - 1}]] ? $::middle_gap : $::well_space}]
        set x [expr {$x - $::well_pitch + 2 * $half + $gap}]
    }
    set middle [expr {([lindex $places 0] + [lindex $places end]) / 2.0}]
    lmap x $places { expr {$x - $middle} }
}

# Runs of up to two neighbouring units on one drain net: {net first last}.
proc runs {units} {
    set found {}
    set first 0
    for {set k 1} {$k <= [llength $units]} {incr k} {
        set net [dict get [lindex $units $first 1] D]
        if {$k == [llength $units] || $k - $first == 2 || [dict get [lindex $units $k 1] D] ne $net} {
            lappend found [list $net $first [expr {$k - 1}]]
            set first $k
        }
    }
    return $found
}

proc places_of {name type gate pitch units} {
    if {[dict exists $::columns $name]} { return [dict get $::columns $name] }
    unit_places $type $gate $pitch $units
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
proc track {net y group {layer m3} {width ""}} {
    if {$width eq ""} { set width [width_of $net] }
    lappend ::wires [list $net $y $group $layer $width]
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

# From metal 1 up to a spine on metal 4.
proc spine_stack {x y} {
    square m2 $x $y 0.2
    square m3 $x $y 0.2
    square via1 $x $y 0.1
    square via2 $x $y 0.1
    square via3 $x $y 0.1
}

proc draw_track {net y group layer width} {
    global spine_width
    set inner [expr {[dict_get $::extents $group 0] + 0.5}]
    set x1 -$inner
    set x2 $inner
    set anchor [dict_get $::anchors "$group $net" ""]
    if {$anchor ne ""} {
        if {$anchor < 0} { set x1 [expr {$anchor - 0.3}] } else { set x2 [expr {$anchor + 0.3}] }
    }
    set ends {}
    foreach side {left right} {
        set x [spine_x $side $net]
        if {$x eq ""} continue
        if {$side eq "left"} { set x1 [expr {$x - $spine_width / 2}] } else { set x2 [expr {$x + $spine_width / 2}] }
        lappend ends $x
    }
    set half [expr {$width / 2}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    foreach x $ends {
        if {$layer eq "m1"} { spine_stack $x $y } else { square via3 $x $y 0.1 }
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
# tracks drawn over the row itself. In a row of varactor wells the gates of a
# well are strapped and reach their band from its middle, and drains and
# sources run on to the well tie at the other end, which reaches the band on
# that side from each unit or from the middle of the well. A net:tap entry in
# a band is a tie, net:shield a wire of track width, and a number is extra
# space. A band that begins with through has every stub run on across all its
# tracks, so that each stub is as long as any other.
proc tracks_height {nets} {
    set height 0
    set previous ""
    foreach entry $nets {
        if {[string is double $entry]} { set height [expr {$height + $entry}]; continue }
        lassign [split $entry :] net kind
        if {$previous ne ""} { set height [expr {$height + [space_between $net $previous]}] }
        set height [expr {$height + [width_of $net $kind]}]
        set previous $net
    }
    return $height
}

proc tracks {nets top group} {
    set y $top
    set previous ""
    set found [dict create]
    set ys {}
    foreach entry $nets {
        if {[string is double $entry]} { set y [expr {$y - $entry}]; continue }
        lassign [split $entry :] net kind
        set half [expr {[width_of $net $kind] / 2}]
        if {$previous ne ""} { set y [expr {$y - [space_between $net $previous]}] }
        set y [expr {$y - $half}]
        switch $kind {
            tap { tap $net $y }
            shield { track $net $y $group m3 [width_of $net $kind]; lappend ys $y }
            default { track $net $y $group; dict set found $net $y; lappend ys $y }
        }
        set y [expr {$y - $half}]
        set previous $net
    }
    if {$ys ne ""} { dict set found span [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]] }
    return [list $found $y]
}

proc band {nets} {
    global y above pending row_gap
    set through [expr {[lindex $nets 0] eq "through"}]
    if {$through} { set nets [lrange $nets 1 end] }
    set group band[llength $::wires]
    lassign [tracks $nets [expr {$y - $row_gap}] $group] found y
    dict set found group $group
    dict set found through $through
    foreach pin $pending { stub {*}$pin [list $found] }
    set pending {}
    set above [list $found {*}$above]
    set y [expr {$y - $row_gap}]
}

# Metal 2 from a pin at from to the first of the places, bands or rows from
# the nearest on, that holds a track of its net. The band's tracks are drawn
# out to the stub, or with extend 0, only the track of its own net.
proc stub {net x from places {extend 1}} {
    global stubs
    foreach found $places {
        if {[dict exists $found $net]} break
    }
    set to [dict get $found $net]
    set end $to
    if {[dict_get $found through 0]} {
        lassign [dict get $found span] low high
        set end [expr {$to > $from ? $high : $low}]
    }
    if {$extend} { reach [dict get $found group] $x } else { dict set ::anchors "[dict get $found group] $net" $x }
    set low [expr {min($from, $end)}]
    set high [expr {max($from, $end)}]
    foreach other $stubs {
        lassign $other other_net other_x other_low other_high
        if {$other_net ne $net && abs($other_x - $x) < 0.41 && $other_low < $high && $low < $other_high} {
            error "stubs of $net and $other_net meet at x = $x"
        }
    }
    lappend stubs [list $net $x $low $high]
    if {$end > $from} { lassign [list [expr {$from - 0.1}] [expr {$end + 0.15}]] y1 y2 } else { lassign [list [expr {$end - 0.15}] [expr {$from + 0.1}]] y1 y2 }
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    square via2 $x $to 0.1
}

# Metal 1 to metal 2 on a well tie, for a stub to start from.
proc pad {x y} {
    square via1 $x $y 0.1
    square m2 $x $y 0.15
}

proc row {name type gate pitch unit_names body} {
    global y above pending rows
    set units [set ::$unit_names]
    set wells [expr {[lindex $body 0] eq "wells"}]
    if {$wells} { set stubs_per [lindex $body 1]; set body {} }
    set top 0
    set bottom 0
    foreach unit $units {
        lassign [dict get [device $type [lindex $unit 2] $gate] bbox] left low right high
        set top [expr {max($top, $high)}]
        set bottom [expr {min($bottom, $low)}]
    }

    # well ties beyond the diffusion ends away from the gate contacts
    if {$wells} {
        set info [device $type [lindex $units 0 2] $gate]
        set sign [expr {$gate eq "bottom" ? 1 : -1}]
        set diffusion_end [expr {[lindex [dict get $info D] 1] + $sign * [dict get [lindex $units 0 2] w] / 2}]
        set tie_inner [expr {$diffusion_end + $sign * $::tie_gap}]
        set tie_y [expr {$tie_inner + $sign * 0.22}]
        set well_end [expr {$tie_y + $sign * 0.52}]
        if {$sign > 0} { set top $well_end } else { set bottom $well_end }
    }
    set center [expr {$y - $top}]

    # tracks over the devices, centred on the row
    set tracks [lindex [tracks $body [expr {$center + [tracks_height $body] / 2}] $name] 0]

    set places [places_of $name $type $gate $pitch $units]
    set flips [dict_get $::flips $name {}]
    foreach unit $units x $places flip $flips {
        lassign $unit unit_name pins size
        set info [device $type $size $gate]
        place [dict get $info cell] $unit_name $x $center [expr {$flip eq 1}]
        dict for {pin net} $pins {
            lassign [dict get $info $pin] px py
            if {$flip eq 1} { set px [expr {-$px}] }
            set pin_y [expr {$center + $py}]
            if {$pin eq "G" && $wells} {
                continue
            } elseif {$pin in {D S} && $wells} {
                # source and drain strips on to the well tie
                set strip_x [expr {$x + $px}]
                rect m1 [expr {$strip_x - 0.13}] [expr {$center + $diffusion_end - $sign * 0.1}] \
                    [expr {$strip_x + 0.13}] [expr {$center + $tie_y}]
            } elseif {$pin eq "D" && $net eq [dict get $pins G]} {
                # diode: drain to gate pad on metal 1, beside the gate
                set gate_y [expr {$center + [lindex [dict get $info G] 1]}]
                rect m1 [expr {$x + $px - 0.13}] $pin_y [expr {$x + $px + 0.13}] [expr {$gate_y + 0.105}]
            } elseif {$pin in {D S}} {
                set via_x [on_grid [expr {$x + $px}]]
                set via_y [dict get $tracks $net]
                reach $name $via_x
                rect m2 [expr {$via_x - 0.1}] [expr {$via_y - 0.36}] [expr {$via_x + 0.1}] [expr {$via_y + 0.36}]
                square via1 $via_x $via_y 0.1
                square via2 $via_x $via_y 0.1
            } elseif {$py > 0} {
                stub $net $x $pin_y $::above
            } else {
                lappend pending [list $net $x $pin_y]
            }
        }
    }

    # one well and tie for each run, reaching the next band from each unit or
    # from the middle of the run
    if {$wells} {
        set half [lindex [dict get $info bbox] 2]
        set tie_y [expr {$center + $tie_y}]
        foreach run [runs $units] {
            lassign $run net first last
            set x1 [lindex $places $first]
            set x2 [lindex $places $last]
            set well_y [expr {$center + $well_end}]
            set device_y [expr {$center + ($sign > 0 ? $bottom : $top)}]
            rect nwell [expr {$x1 - $half}] [expr {min($well_y, $device_y)}] [expr {$x2 + $half}] [expr {max($well_y, $device_y)}]
            rect nsd [expr {$x1 - $half + 0.3}] [expr {$tie_y - 0.22}] [expr {$x2 + $half - 0.3}] [expr {$tie_y + 0.22}]
            rect nsc [expr {$x1 - $half + 0.37}] [expr {$tie_y - 0.15}] [expr {$x2 + $half - 0.37}] [expr {$tie_y + 0.15}]
            rect m1 [expr {$x1 - $half + 0.3}] [expr {$tie_y - 0.22}] [expr {$x2 + $half - 0.3}] [expr {$tie_y + 0.22}]
            set middle [expr {($x1 + $x2) / 2}]
            set starts [expr {$stubs_per eq "unit" ? [lrange $places $first $last] : $middle}]
            foreach x $starts {
                pad $x $tie_y
                if {$sign > 0} { stub $net $x $tie_y $::above } else { lappend pending [list $net $x $tie_y] }
            }

            # gates strapped on metal 2, with one stub from the middle
            set gate_net [dict get [lindex $units $first 1] G]
            set gate_y [expr {$center + [lindex [dict get $info G] 1]}]
            rect m2 [expr {$x1 - 0.14}] [expr {$gate_y - 0.14}] [expr {$x2 + 0.14}] [expr {$gate_y + 0.14}]
            if {$sign > 0} { lappend pending [list $gate_net $middle $gate_y] } else { stub $gate_net $middle $gate_y $::above }
        }
    }

    dict set tracks group $name
    set above [list $tracks {*}$above]
    dict set rows $name [list [expr {$center + $top}] [expr {$center + $bottom}]]
    set y [expr {$center + $bottom}]
}

# RESISTORS AT THE BAND ENDS
# The resistors of a band stand beyond both ends of its units, innermost
# first, with the head on the band's net at the middle of the band and that
# net's track drawn out to it. On the left they hang down and their nets'
# tracks lie above the middle; on the right they stand up, with the tracks
# below, so no stub passes the other head. The other heads run out on metal 1
# to the spine of their feed net, and the metal 1 turns by jog before it
# climbs, clear of the band's shields.
proc ends {size jog left right} {
    global above ends_x
    set found [lindex $above 0]
    lassign [dict get $found span] low high
    set middle [expr {($low + $high) / 2}]
    set info [device rppd $size]
    set head [lindex [dict get $info R1] 1]
    set half [lindex [dict get $info bbox] 2]
    set pitch [expr {2 * $half + 1.0}]
    foreach side {left right} sign {-1 1} resistors [list $left $right] {
        set k 0
        foreach {name band_net feed_net} $resistors {
            set x [expr {$sign * ($ends_x + $half + $k * $pitch)}]
            place [dict get $info cell] $name $x [expr {$middle + $sign * $head}]
            stub $band_net $x $middle [list $found] 0
            square m2 $x [expr {$middle + 2 * $sign * $head}] 0.2 ;# M2.d on the narrow heads
            if {$k == 0} { set inner $x }
            incr k
        }
        set feed_y [expr {$middle + 2 * $sign * $head}]
        set spine [spine_x $side $feed_net]
        set stack_y [expr {$feed_y + $sign * $jog}]
        rect m1 [expr {min($inner, $spine)}] [expr {$feed_y - 0.15}] [expr {max($inner, $spine)}] [expr {$feed_y + 0.15}]
        rect m1 [expr {$spine - 0.15}] [expr {min($feed_y, $stack_y) - 0.15}] [expr {$spine + 0.15}] [expr {max($feed_y, $stack_y) + 0.15}]
        spine_stack $spine $stack_y
        land $side $feed_net $stack_y
    }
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
set columns [dict create]
set flips [dict create]
set anchors [dict create]
set wires {}
set stubs {}
set extents [dict create]
set pending {}
set above {}

# UNITS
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
    [unit_list [twin_centroid {*}[dict keys $halves]] $halves $px_size] \
    [list [list MRQ {D pb_q G pb_q S vdd} $mr_size]]]

# The coupling varactors stand in pairs, each pair in a well of its drain net.
# MVN, MXA and MXB share their columns, MC the middle of each pair: one tank
# net on the gates of MVN and the wells of MXA, one centre node on the gates
# of MXA and MXB, one coupling gate net on the wells of MXB and the gate of MC.
# Twins of the I and Q halves stand side by side.
set halves {
    MXAIP {D q_n G cti_p S q_n}  MXAQP {D i_p G ctq_p S i_p}
    MXAIN {D q_p G cti_n S q_p}  MXAQN {D i_n G ctq_n S i_n}
}
set order [paired [dict keys $halves]]
set xa_units [unit_list $order $halves $mx_size]
dict set columns vara [well_places sg13_lv_pmos bottom $xa_units]
foreach name {varn varb} { dict set columns $name [dict get $columns vara] }

set halves {
    MXBIP {D gci_p G cti_p S gci_p}  MXBQP {D gcq_p G ctq_p S gcq_p}
    MXBIN {D gci_n G cti_n S gci_n}  MXBQN {D gcq_n G ctq_n S gcq_n}
}
set xb_units [unit_list [string map {MXA MXB} $order] $halves $mx_size]

set halves {
    MVNQN {D vtune_p G q_n S vtune_p}  MVNIP {D vtune_p G i_p S vtune_p}
    MVNQP {D vtune_p G q_p S vtune_p}  MVNIN {D vtune_p G i_n S vtune_p}
}
set vn_units [unit_list [string map {MXAIP MVNQN MXAQP MVNIP MXAIN MVNQP MXAQN MVNIN} $order] $halves $vn_size]

set halves {
    MCIP {D i_p G gci_p S vss}  MCQP {D q_p G gcq_p S vss}  MCIN {D i_n G gci_n S vss}  MCQN {D q_n G gcq_n S vss}
}
set mc_units [unit_list [centroid [dict keys $halves] 2] $halves $mc_size]
dict set columns coupling [lmap run [runs $xb_units] {
    expr {([lindex [dict get $columns varb] [lindex $run 1]] + [lindex [dict get $columns varb] [lindex $run 2]]) / 2}
}]

set halves {
    MVPIP {D vtune_n G i_p S vtune_n}  MVPQP {D vtune_n G q_p S vtune_n}
    MVPIN {D vtune_n G i_n S vtune_n}  MVPQN {D vtune_n G q_n S vtune_n}
}
set vp_units [unit_list [twin_centroid {*}[dict keys $halves]] $halves $vp_size]

# The cross-coupled pairs and their bias sinks stand halfway between the
# columns of the PMOS varactors, so that the stubs of both rows run through
# the band between them without meeting.
dict set columns nmos [lmap k {-5 -4 -3 -2 -1 1 2 3 4 5} { expr {1.5 * $k} }]

# Each band switch is drawn as parallel units of sw_size.
set halves {
    MB1I_ {D b1i_p G band1 S b1i_n}  MB1Q_ {D b1q_p G band1 S b1q_n}
    MB0I_ {D b0i_p G band0 S b0i_n}  MB0Q_ {D b0q_p G band0 S b0q_n}
}
set b1_switch [unit_list [alternate MB1I_ MB1Q_ $b1_units] $halves $sw_size]
set b0_switch [unit_list [alternate MB0I_ MB0Q_ $b0_units] $halves $sw_size]

# Resistor rows mirror I onto Q about the middle.
set rb_units {}
foreach {name top} {RB0IP b0i_p RB1IP b1i_p RB0IN b0i_n RB1IN b1i_n RB1QN b1q_n RB0QN b0q_n RB1QP b1q_p RB0QP b0q_p} {
    lappend rb_units [list $name [list R1 $top R2 vss] $rb_size]
}
set rg_units {}
foreach {name top bottom} {RGIP pb_i gpi_n RGIN pb_i gpi_p RGQN pb_q gpq_p RGQP pb_q gpq_n} {
    lappend rg_units [list $name [list R1 $top R2 $bottom] $rg_size]
}

# STACK
# Every band and every row's tracks read the same from either end once I and
# Q are exchanged, with the I nets above the Q nets and a supply between them,
# so each net of one half has a twin in the other with the same neighbours.
set stack {
    {band {vtune_n:tap}}
    {row varp sg13_lv_pmos bottom 1.5 vp_units {vtune_n}}
    {band {through i_p nb_core i_n vss:shield q_n nb_core q_p}}
    {row nmos sg13_lv_nmos top 1.5 nx_units {i_p 0.45 i_n pb_i vss pb_q q_n 0.45 q_p}}
    {band {through gpi_n gpi_p pb_i vss:tap pb_q gpq_p gpq_n}}
    {row pmos sg13_lv_pmos top 1.2 px_units {i_p 1.0 i_n vdd q_n 1.0 q_p}}
    {band {through pb_i vdd:tap pb_q}}
    {row gate rppd top 2.4 rg_units {}}
    {band {through gpi_n gpi_p vss:tap gpq_p gpq_n}}
    {row varn sg13_lv_nmos bottom 0 vn_units {vtune_p}}
    {band {i_p 1.5 i_n vss:shield q_n 1.5 q_p}}
    {row vara sg13_lv_pmos bottom 0 xa_units {wells unit}}
    {band {vss:shield cti_p vss:shield cti_n vss:shield ctq_n vss:shield ctq_p vss:shield}}
    {ends {$rt_size} 1.0 {RTIP cti_p trim_i RTIN cti_n trim_i} {RTQP ctq_p trim_q RTQN ctq_n trim_q}}
    {row varb sg13_lv_pmos top 0 xb_units {wells run}}
    {band {vss:shield gci_p gci_n vss:shield gcq_n gcq_p vss:shield}}
    {ends {$rc_size} 0 {RCIP gci_p vcpl RCIN gci_n vcpl} {RCQP gcq_p vcpl RCQN gcq_n vcpl}}
    {row coupling sg13_lv_nmos top 0 mc_units {i_p 1.5 i_n vss q_n 1.5 q_p}}
    {band {through vcpl b0i_p b1i_p b0i_n b1i_n vss:tap b1q_n b0q_n b1q_p b0q_p vcpl}}
    {row bias rppd top 2.0 rb_units {}}
    {band {vss band1}}
    {row switch1 sg13_lv_nmos top 1.2 b1_switch {b1i_p b1i_n vss:shield b1q_n b1q_p}}
    {band {vss:tap band0}}
    {row switch0 sg13_lv_nmos top 1.2 b0_switch {b0i_p b0i_n vss:shield b0q_n b0q_p}}
    {band {vss:tap}}
}

# Units right of the middle are drawn mirrored, so that each row of units
# with drain and source on different nets is its own mirror image.
foreach {name units} {nmos nx_units pmos px_units coupling mc_units switch1 b1_switch switch0 b0_switch} {
    set count [llength [set $units]]
    set flip {}
    for {set k 0} {$k < $count} {incr k} { lappend flip [expr {2 * $k >= $count}] }
    dict set flips $name $flip
}

# Half the width of the core, set by its widest row or the resistors at the
# band ends.
set core_half 0
foreach item $stack {
    if {[lindex $item 0] ne "row"} continue
    lassign $item kind name type gate pitch units
    set units [set $units]
    set width [lindex [dict get [device $type [lindex $units 0 2] $gate] bbox] 2]
    set core_half [expr {max($core_half, [lindex [places_of $name $type $gate $pitch $units] end] + $width)}]
}
set ends_x [expr {$core_half + $end_space}]
foreach item $stack {
    if {[lindex $item 0] ne "ends"} continue
    set half [lindex [dict get [device rppd [subst [lindex $item 1]]] bbox] 2]
    set core_half [expr {max($core_half, $ends_x + 4 * $half + 1.0)}]
}
set core_half [expr {$core_half + 1.0}]
set cap_column [expr {max($ca_side, $cf_side, $cb0_side, $cb1_side) + 1.2}]
spine_places

# ROWS AND TRACKS
set y 0
foreach item $stack { {*}[subst $item] }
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
# A spine and its twin on the other side run over the same heights.
set twins [dict create]
foreach left $left_nets right $right_nets { dict set twins "left $left" "right $right"; dict set twins "right $right" "left $left" }
dict for {key places} $landings {
    lassign $key side net
    set x [spine_x $side $net]
    set places [concat $places [dict_get $landings [dict get $twins $key] {}]]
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
