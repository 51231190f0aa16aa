# ------------------------------------------------------------------
# rows.tcl  device rows and channel routing on the kit generators
# ------------------------------------------------------------------

namespace eval rows {
    variable rows     {}
    variable topcell  ""
    variable pitch    0.50
    variable gap      0.30
    variable channel  1.20
    variable here     [file dirname [file normalize [info script]]]
    variable centre   {0 0}
    array set centres {}
}

# ------------------------------------------------------------------
# geometry
# ------------------------------------------------------------------
proc rows::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rows::rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc rows::via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Gate contact distance. The kit's default puts the gate's Metal1 and
# Metal2 under their spacing to the drain and source pads on narrow
# devices, so the contact moves out until both pads clear.
proc rows::gate_distance {w l} {
    set pad [expr {$w - 0.15}]
    if {$l < 0.42 && $w >= 0.58} { set pad [expr {$w - 0.36}] }
    set pad [expr {max($pad, 0.2) / 2.0 + 0.045}]
    return [snap [expr {max(0.22, $pad + 0.37 - $w / 2.0)}]]
}

# ------------------------------------------------------------------
# rows
# ------------------------------------------------------------------
# A row lists its items left to right:
#   {mos NAME TYPE W L DRAIN GATE SOURCE}   one generator device
#   {tap NET}                                well or substrate tap
#   {space UM}                               empty room
#   {cap NAME W L TOP BOTTOM}                kit MIM, pins above its top edge
#   {res NAME W L SEGMENTS A B}              rppd in straight segments in series
# Drain and source pins route down, gates and passives up. A PMOS row
# gets one well.
proc rows::row {name kind items} {
    variable rows
    lappend rows [dict create name $name kind $kind items $items]
}

proc rows::halfwidth {item} {
    switch [lindex $item 0] {
        mos   { return [expr {[lindex $item 4] / 2.0 + 0.34}] }
        tap   { return 0.18 }
        space { return [expr {[lindex $item 1] / 2.0}] }
        cap   { return [expr {[lindex $item 2] / 2.0 + 0.6}] }
        res   {
            lassign $item - name w l segments
            return [expr {($segments * ($w + 0.6) - 0.6) / 2.0 + 0.4}]
        }
    }
}

# Pins of one item at x: {net x dy direction ?layer?}, Metal2 by default
proc rows::pins {item x} {
    switch [lindex $item 0] {
        mos {
            lassign $item - name type w l drain gate source
            set side [expr {$l / 2.0 + 0.19}]
            set gatey [expr {$w / 2.0 + [gate_distance $w $l]}]
            return [list [list $drain  [expr {$x - $side}] 0.0 down] \
                         [list $source [expr {$x + $side}] 0.0 down] \
                         [list $gate   $x $gatey up]]
        }
        tap { return [list [list [lindex $item 1] $x 0.0 down]] }
        cap {
            lassign $item - name w l top bottom
            return [list [list $bottom [expr {$x - $w / 2.0 + 0.3}] 0.3 up metal4] \
                         [list $top    [expr {$x + $w / 2.0 - 0.45}] 1.5 up metal4]]
        }
        res {
            lassign $item - name w l segments a b
            set pitch [expr {$w + 0.6}]
            set first [expr {$x - ($segments - 1) * $pitch / 2.0}]
            return [list [list $a $first 0.0 up] \
                         [list $b [expr {$first + ($segments - 1) * $pitch}] 0.0 up]]
        }
    }
    return {}
}

proc rows::extent {item} {
    switch [lindex $item 0] {
        mos {
            set w [lindex $item 3]
            set l [lindex $item 4]
            return [list [expr {$w / 2.0 + [gate_distance $w $l] + 0.25}] [expr {max($w / 2.0, 0.35) + 0.35}]]
        }
        tap { return {0.75 0.75} }
        cap { return [list 2.3 [expr {[lindex $item 3] + 0.9}]] }
        res {
            lassign $item - name w l segments
            return [list 0.45 [expr {double($l) / $segments + 0.9}]]
        }
    }
    return {0 0}
}

# ------------------------------------------------------------------
# placement and routing
# ------------------------------------------------------------------
# Each channel has an upper half for the pins that come down from the
# row above and a lower half for the pins that come up from the row
# below, so that no two stubs of Metal2 can meet. Buses run in Metal3,
# and a net on more than one bus gets a Metal4 trunk.
proc rows::build {cell ports} {
    variable rows
    variable pitch
    variable gap
    variable channel
    variable topcell
    set topcell $cell
    set nrows [llength $rows]

    # x positions
    set placed {}
    foreach row $rows {
        set x 0.0
        set previous 0.0
        set top 0.0
        set bottom 0.0
        set items {}
        foreach item [dict get $row items] {
            set half [halfwidth $item]
            if {[llength $items] > 0} { set x [snap [expr {$x + $previous + $half + $gap}]] }
            set previous $half
            lassign [extent $item] up down
            set top    [expr {max($top, $up)}]
            set bottom [expr {max($bottom, $down)}]
            lappend items [list $x $item]
        }
        lappend placed [dict create items $items top $top bottom $bottom \
                            width $x kind [dict get $row kind]]
    }
    set frame 0.0
    foreach row $placed { set frame [expr {max($frame, [dict get $row width])}] }

    # pins into slots: slot "c 0" is the upper half of channel c, "c 1" the lower
    set stubs {}
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $placed $r]
        set shift [snap [expr {($frame - [dict get $row width]) / 2.0}]]
        set placed_items {}
        foreach entry [dict get $row items] {
            lassign $entry x item
            set x [snap [expr {$x + $shift}]]
            lappend placed_items [list $x $item]
            foreach pin [pins $item $x] {
                lassign $pin net px dy direction layer
                if {$layer eq ""} { set layer metal2 }
                if {$direction eq "down"} { set slot "[expr {$r + 1}] 0" } else { set slot "$r 1" }
                lappend stubs [list $net $slot $px $r $dy $direction $layer]
            }
        }
        lset placed $r [dict replace $row items $placed_items]
    }
    set tracks [dict create]
    foreach stub $stubs {
        lassign $stub net slot
        dict lappend tracks $slot $net
    }

    # heights, from the top down
    set y 0.0
    set edge 0.0
    set track_y [dict create]
    set row_y {}
    for {set c 0} {$c <= $nrows} {incr c} {
        foreach half {0 1} {
            set y [expr {$y - ($half ? 0.6 : 0.45)}]
            if {[dict exists $tracks "$c $half"]} {
                foreach net [lsort -unique [dict get $tracks "$c $half"]] {
                    dict set track_y "$c $half" $net [snap $y]
                    set y [expr {$y - $pitch}]
                }
                set y [expr {$y + $pitch}]
            }
        }
        set y [expr {$y - 0.45}]
        if {$c < $nrows} {
            set row [lindex $placed $c]
            if {$c > 0} { set y [expr {min($y, $edge - $channel)}] }
            set ry [snap [expr {$y - [dict get $row top]}]]
            lappend row_y $ry
            set edge [expr {$ry - [dict get $row bottom]}]
            set y $edge
        }
    }

    # devices, taps and wells
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $placed $r]
        set ry [lindex $row_y $r]
        set kind [dict get $row kind]
        set xmin 1e9; set xmax -1e9; set hmax 0.0
        foreach entry [dict get $row items] {
            lassign $entry x item
            switch [lindex $item 0] {
                mos {
                    lassign $item - name type w l
                    draw_mos $name $type $x $ry $w $l
                    set xmin [expr {min($xmin, $x - $l / 2.0 - 0.34)}]
                    set xmax [expr {max($xmax, $x + $l / 2.0 + 0.34)}]
                    set hmax [expr {max($hmax, $w / 2.0)}]
                }
                tap {
                    draw_tap $kind $x $ry
                    set xmin [expr {min($xmin, $x - 0.18)}]
                    set xmax [expr {max($xmax, $x + 0.18)}]
                    set hmax [expr {max($hmax, 0.4)}]
                }
                cap {
                    lassign $item - name w l
                    draw_cap $name $x $ry $w $l
                }
                res {
                    lassign $item - name w l segments
                    draw_res $name $x $ry $w $l $segments
                }
            }
        }
        if {$kind eq "pmos"} {
            rect nwell [expr {$xmin - 0.31}] [expr {$ry - $hmax - 0.31}] \
                       [expr {$xmax + 0.31}] [expr {$ry + $hmax + 0.31}]
        }
    }

    # stubs
    set spans [dict create]
    set used {}
    foreach stub $stubs {
        lassign $stub net slot x r dy direction layer
        set ty [dict get $track_y $slot $net]
        set py [expr {[lindex $row_y $r] + $dy}]
        if {$direction eq "down"} {
            rect $layer [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] $py
        } else {
            rect $layer [expr {$x - 0.1}] [expr {$py - 0.15}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
        }
        if {$layer eq "metal4"} {
            via via3 $x $ty
            lappend used $x
        } else {
            via via2 $x $ty
        }
        dict lappend spans $net $slot $x
    }

    # trunks, one per net on two buses or more, spread 0.6 um apart
    # and clear of the Metal4 stubs
    set trunk_x [dict create]
    dict for {net entries} $spans {
        set slots {}
        set xs {}
        foreach {slot x} $entries { lappend slots $slot; lappend xs $x }
        if {[llength [lsort -unique $slots]] < 2} continue
        set xs [lsort -real $xs]
        set centre [lindex $xs [expr {[llength $xs] / 2}]]
        for {set k 0} {1} {incr k} {
            set candidate [snap [expr {$centre + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * 0.6}]]
            set clear 1
            foreach other $used { if {abs($other - $candidate) < 0.595} { set clear 0; break } }
            if {$clear} break
        }
        lappend used $candidate
        dict set trunk_x $net $candidate
    }

    # buses
    set labels [dict create]
    dict for {net entries} $spans {
        set byslot [dict create]
        foreach {slot x} $entries { dict lappend byslot $slot $x }
        set ys {}
        dict for {slot xs} $byslot {
            set ty [dict get $track_y $slot $net]
            if {[dict exists $trunk_x $net]} {
                lappend xs [dict get $trunk_x $net]
                via via3 [dict get $trunk_x $net] $ty
                lappend ys $ty
            }
            set xs [lsort -real $xs]
            set left  [expr {[lindex $xs 0] - 0.15}]
            set right [expr {[lindex $xs end] + 0.15}]
            if {$right - $left < 1.0} {
                set left  [expr {($left + $right) / 2.0 - 0.5}]
                set right [expr {$left + 1.0}]
            }
            rect metal3 $left [expr {$ty - 0.1}] $right [expr {$ty + 0.1}]
            if {![dict exists $labels $net]} { dict set labels $net [list [expr {$left + 0.02}] $ty] }
        }
        if {[llength $ys] > 0} {
            set ys [lsort -real $ys]
            set x [dict get $trunk_x $net]
            rect metal4 [expr {$x - 0.1}] [expr {[lindex $ys 0] - 0.15}] \
                        [expr {$x + 0.1}] [expr {[lindex $ys end] + 0.15}]
        }
    }

    # ports; one that nothing inside uses gets a short piece of Metal3
    set index 1
    set spare 0.0
    foreach net $ports {
        if {![dict exists $labels $net]} {
            rect metal3 $spare 0.3 [expr {$spare + 1.0}] 0.5
            dict set labels $net [list [expr {$spare + 0.5}] 0.4]
            set spare [expr {$spare + 1.5}]
        }
        lassign [dict get $labels $net] x y
        box [snap $x]um [snap [expr {$y - 0.1}]]um [snap $x]um [snap [expr {$y + 0.1}]]um
        label $net c metal3
        port $net make $index
        incr index
    }

    # inner nets keep their schematic names in the extracted netlist
    dict for {net place} $labels {
        if {$net in $ports} continue
        lassign $place x y
        box [snap $x]um [snap [expr {$y - 0.1}]]um [snap $x]um [snap [expr {$y + 0.1}]]um
        label $net c metal3
    }
}

# ------------------------------------------------------------------
# kit devices
# ------------------------------------------------------------------
# The kit's mos_draw centres the bounding box of a device, not its gate,
# on the cell's origin. Its own sizing call is repeated here so that the
# gate centre is known and each cell can be placed by it.
rename sg13g2::mos_draw sg13g2::mos_draw_kit
proc sg13g2::mos_draw {parameters} {
    set saved [units]
    units internal
    set sized [dict merge $parameters \
        [dict create sdcontact_size [dict get $parameters contact_size] evens 1]]
    tech lock *
    set bbox [sg13g2::mos_device $sized]
    tech unlock *
    set across [expr {[lindex $bbox 0] + [lindex $bbox 2]}]
    set along  [expr {[lindex $bbox 1] + [lindex $bbox 3]}]
    pushbox
    box values 0 0 0 0
    box move w [expr {$across / 2.0}]um
    box move e ${across}um
    box move s [expr {$along / 2.0}]um
    set moved [box values]
    popbox
    units {*}$saved
    set ::rows::centre [list [magic::i2u [lindex $moved 0]] [magic::i2u [lindex $moved 1]]]
    return [sg13g2::mos_draw_kit $parameters]
}

# One cell for each size, drawn by the kit's generator about its own
# origin and placed by that origin.
proc rows::draw_mos {name type x y w l} {
    variable topcell
    variable centres
    set cell [string map {. p} "${type}_w${w}_l${l}"]
    if {![info exists centres($cell)]} {
        load $cell
        box 0 0 0 0
        set parameters [dict merge [sg13g2::${type}_defaults] \
            [dict create w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 doports 0 \
                 gate_to_polycont [gate_distance $w $l]]]
        sg13g2::${type}_draw $parameters
        variable centre
        set centres($cell) $centre
        lassign $centre cx cy

        # Drain and source Metal1 reach down, for the area rule on narrow devices
        set side [expr {$l / 2.0 + 0.19}]
        set low [expr {$cy - max($w / 2.0, 0.3) - 0.1}]
        foreach px [list [expr {$cx - $side}] [expr {$cx + $side}]] {
            rect metal1 [expr {$px - 0.1}] $low [expr {$px + 0.1}] $cy
        }
        load $topcell
    }
    lassign $centres($cell) cx cy
    box 0 0 0 0
    getcell $cell child [snap $cx]um [snap $cy]um parent [snap $x]um [snap $y]um
    identify $name
}

proc rows::draw_tap {kind x y} {
    if {$kind eq "pmos"} {
        set diffusion nsd; set contact nsc
    } else {
        set diffusion psd; set contact psc
    }
    rect $diffusion [expr {$x - 0.18}] [expr {$y - 0.4}] [expr {$x + 0.18}] [expr {$y + 0.4}]
    rect $contact   [expr {$x - 0.08}] [expr {$y - 0.3}] [expr {$x + 0.08}] [expr {$y + 0.3}]
    rect metal1     [expr {$x - 0.13}] [expr {$y - 0.36}] [expr {$x + 0.13}] [expr {$y + 0.36}]
    via via1 $x $y
    rect metal2     [expr {$x - 0.1}]  [expr {$y - 0.2}] [expr {$x + 0.1}]  [expr {$y + 0.2}]
}

# The MIM comes from the kit's PCell (read by load_passives). Its top
# plate reaches down through TopMetal1, TopVia1 and a Metal5 island.
proc rows::draw_cap {name x y w l} {
    set cell [string map {. p} "cmim_w${w}_l${l}"]
    set left [expr {$x - $w / 2.0}]
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $left]um [snap [expr {$y - $l}]]um
    identify $name

    via via4 [expr {$left + 0.3}] [expr {$y + 0.3}]

    set tab [expr {$x + $w / 2.0 - 1.5}]
    set island [expr {$y + 1.5}]
    rect metal6 [expr {$tab - 0.82}] [expr {$y - 1.3}] [expr {$tab + 0.82}] [expr {$island + 0.82}]
    rect metal5 [expr {$tab - 0.5}] [expr {$y + 1.0}] [expr {$tab + 1.35}] [expr {$y + 2.0}]
    rect via5 [expr {$tab - 0.31}] [expr {$island - 0.31}] [expr {$tab + 0.31}] [expr {$island + 0.31}]
    via via4 [expr {$tab + 1.05}] $island
}

# Straight rppd segments from the kit's Magic generator, joined end to
# end in Metal2. An even count puts both ends at the top.
proc rows::draw_res {name x y w l segments} {
    variable topcell
    variable centres
    if {$segments % 2} { error "$name needs an even number of segments" }
    set length [expr {double($l) / $segments}]
    set cell [string map {. p} "rppd_w${w}_l[format %g $length]"]
    if {![info exists centres($cell)]} {
        load $cell
        box 0 0 0 0
        sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] \
            [dict create w $w l $length nx 1 guard 0 bar 0 snake 0 doports 0]]
        set centres($cell) {0 0}
        load $topcell
    }
    set pitch [expr {$w + 0.6}]
    set first [expr {$x - ($segments - 1) * $pitch / 2.0}]
    set centre [expr {$y - $length / 2.0 - 0.24}]
    set bottom [expr {$y - $length - 0.48}]
    for {set k 0} {$k < $segments} {incr k} {
        set sx [expr {$first + $k * $pitch}]
        box 0 0 0 0
        getcell $cell child 0 0 parent [snap $sx]um [snap $centre]um
        identify ${name}_$k
        if {$k < $segments - 1} {
            set end [expr {($k % 2) ? $y : $bottom}]
            rect metal2 [expr {$sx - 0.15}] [expr {$end - 0.14}] \
                        [expr {$sx + $pitch + 0.15}] [expr {$end + 0.14}]
        }
    }
}

# Passive cells from the kit's KLayout PCells, read as they are.
proc rows::load_passives {block specs} {
    set file [file normalize ${block}_passives.gds]
    variable here
    set script [file join $here passives.py]
    exec klayout -zz -rd out=$file -rd cells=[join $specs " "] -r $script
    gds readonly true
    gds read $file
}
