# Floor amplifier rows and channel

# Devices sit in two rows, each with its own guard ring, and face a channel between
# them that holds one Metal3 track for each net. The lower row reaches its tracks on
# Metal2, the upper row on Metal4, so the two never meet. The cell script sets top,
# lower, upper, ports, switching and shield_net, then sources this file.

# A switching net gets a shield track on each side, tied to shield_net. Without them
# the ready comparator's output coupled back into its own input through the channel,
# and the extracted amplifier oscillated at about 6 MHz as the floor ramp crossed the
# ready threshold.

set track_pitch 0.6
set track_margin 1.5
set lower_gap 1.0
set upper_gap 2.0

# The generator's own ring leaves too little implant past a thick-oxide gate, so the
# ring is pushed out; its centre then lies w/2 + ring_offset um from the device's centre.
set guard_space 0.6
set ring_offset [expr {$guard_space + 0.275}]

# Place a cell or paint a box, except in the pass that only counts nets
proc put {cell turn x y} {
    if {!$::dry} { getcell $cell $turn child 0 0 parent ${x}um ${y}um }
}

proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Row coordinates: x as drawn, y measured from the row's edge towards the channel
proc world {y} { return [expr {$::edge + $::side * $y}] }
proc lrect {layer x1 y1 x2 y2} { rect $layer $x1 [world $y1] $x2 [world $y2] }
proc lvia {layer x y} { lrect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
proc pin {net x y {layer m2}} { lappend ::pins [list $net $x [world $y] $::side $layer] }

# Make each generator cell once and note its extent in um
proc generate {args} {
    if {![info exists ::cells($args)]} {
        set cell [magic::gencell_makecell {*}$args]
        load $cell
        select top cell
        units microns
        set ::extent($cell) [box values]
        load $::top
        set ::cells($args) $cell
    }
    return $::cells($args)
}

# Place a cell with its extent's channel side on the row edge; mirror turns it over first
proc place {cell x mirror} {
    lassign $::extent($cell) x1 y1 x2 y2
    set xc [expr {$x - $x1}]
    set yc [expr {$mirror ? $y1 : -$y2}]
    set turn [expr {$::side * ($mirror ? -1 : 1) < 0 ? "v" : "0"}]
    put $cell $turn $xc [world $yc]
    set ::cursor [expr {$xc + $x2 + $::gap}]
    return [list $xc $yc]
}

# Put Via1 on a ring or gate contact, with Metal1 for its enclosure and area
proc contact_via {x y} {
    lrect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.25}]
    lvia via1 $x $y
}

# Tie a one-finger dummy's terminals to its ring
proc tie {xc yc w l} {
    set half [expr {($l + 0.38) / 2}]
    set ring [expr {$half + 0.51}]
    set diffusion [expr {$yc - 0.095}]
    foreach sign {-1 1} {
        lrect m1 [expr {$xc + $sign * $half}] [expr {$diffusion - 0.15}] [expr {$xc + $sign * $ring}] [expr {$diffusion + 0.15}]
    }
    lrect m1 [expr {$xc - 0.15}] [expr {$yc + $w / 2.0 + 0.125}] [expr {$xc + 0.15}] [expr {$yc + $w / 2.0 + $::ring_offset}]
}

# Draw a MOS of nf fingers of width w; nets are drain, gate, source and body
proc mos {type w l nf nets {dummy 0}} {
    lassign $nets drain gate source body
    set cell [generate sg13g2::$type w $w l $l nf $nf m 1 topc 1 botc 0 guard 1 set_y_to_guard $::guard_space \
        conn_gates [expr {$nf > 1}] viagate 0 viasrc 100 viadrn 100]
    lassign [place $cell $::cursor 0] xc yc
    set pitch [expr {$l + 0.38}]
    set first [expr {$xc - $nf * $pitch / 2}]
    set ring_x [expr {$first - 0.51}]
    set ring_y [expr {$yc + $w / 2.0 + $::ring_offset}]
    contact_via $ring_x $ring_y
    pin $body $ring_x $ring_y
    if {$dummy} {
        tie $xc $yc $w $l
        return
    }

    # Bring out every contact, and the joined gates at the first finger
    for {set j 0} {$j <= $nf} {incr j} {
        pin [expr {$j % 2 ? $source : $drain}] [expr {$first + $j * $pitch}] [expr {$yc - 0.095}]
    }
    set gate_x [expr {$first + $pitch / 2}]
    set gate_y [expr {$yc + $w / 2.0 + 0.125}]
    contact_via $gate_x $gate_y
    pin $gate $gate_x $gate_y
}

# Draw one-finger units stacked with shared rings, from the far end to the edge. Each
# unit is {left right gate} or dummy; Metal3 spines beside the stack gather its nets.
proc stack {type w l units body} {
    set cell [generate sg13g2::$type w $w l $l nf 1 m 1 topc 1 botc 0 guard 1 set_y_to_guard $::guard_space \
        conn_gates 0 viagate 0 viasrc 100 viadrn 100]
    set half [expr {($l + 0.38) / 2}]
    set ring [expr {$half + 0.51}]
    set unit_pitch [expr {$w + 2 * $::ring_offset}]

    set spines {left {} right {} gate {}}
    set order {left {} right {} gate {}}
    set reach {}

    # Give each net its spine: left contacts outside the ring's left, right ones at its right
    foreach unit $units {
        if {$unit eq "dummy"} continue
        foreach role {left right gate} net $unit {
            if {![dict exists $spines $role $net]} { dict lappend order $role $net }
            dict set spines $role $net {}
        }
    }
    set count [llength [dict get $order left]]
    set xc [expr {$::cursor + 0.3 + $ring + $count * 0.7}]
    foreach role {left right gate} {
        set i 0
        foreach net [dict get $order $role] {
            set n [llength [dict get $order $role]]
            switch $role {
                left { set x [expr {$xc - $ring - 0.7 * ($i + 1)}] }
                right { set x [expr {$xc + $ring + 0.7 * ($i + 1)}] }
                gate { set x [expr {$xc + 2.0 * ($i - ($n - 1) / 2.0)}] }
            }
            dict set spines $role $net $x
            incr i
        }
    }

    # Place the units, the last one at the edge
    lassign $::extent($cell) x1 y1 x2 y2
    set last [expr {[llength $units] - 1}]
    set low 0
    foreach unit $units k [lsearch -all $units *] {
        set yc [expr {-$y2 - ($last - $k) * $unit_pitch}]
        put $cell [expr {$::side < 0 ? "v" : "0"}] $xc [world $yc]
        set diffusion [expr {$yc - 0.095}]
        set gate_y [expr {$yc + $w / 2.0 + 0.125}]
        if {$unit eq "dummy"} {
            tie $xc $yc $w $l
            continue
        }
        lassign $unit left right gate
        foreach role {left right} net [list $left $right] sign {-1 1} {
            set x [dict get $spines $role $net]
            lrect m2 [expr {$xc + $sign * $half}] [expr {$diffusion - 0.1}] [expr {$x + $sign * 0.15}] [expr {$diffusion + 0.1}]
            lvia via2 $x $diffusion
            set low [expr {min($low, $diffusion)}]
            dict lappend reach $x $diffusion
        }
        set x [dict get $spines gate $gate]
        contact_via $x $gate_y
        lvia via2 $x $gate_y
        lrect m2 [expr {$x - 0.15}] [expr {$gate_y - 0.25}] [expr {$x + 0.15}] [expr {$gate_y + 0.25}]
        dict lappend reach $x $gate_y
    }

    # Run each spine to the edge and bring it out there
    foreach role {left right gate} {
        dict for {net x} [dict get $spines $role] {
            set from [expr {[tcl::mathfunc::min {*}[dict get $reach $x]] - 0.15}]
            lrect m3 [expr {$x - 0.1}] $from [expr {$x + 0.1}] 0
            lvia via2 $x -0.2
            lrect m2 [expr {$x - 0.1}] -0.8 [expr {$x + 0.1}] -0.05
            pin $net $x -0.2
        }
    }
    set ring_x [expr {$xc - $ring}]
    set ring_y [expr {-$y2 + $w / 2.0 + $::ring_offset}]
    contact_via $ring_x $ring_y
    pin $body $ring_x $ring_y
    set ::cursor [expr {$xc + $ring + 0.7 * [llength [dict get $order right]] + 0.5 + $::gap}]
}

# Draw an rppd snake of nx fingers, both ends towards the channel
proc res {w l nx a b} {
    set key [list sg13g2::rppd w $w l $l nx $nx m 1 snake 1 guard 0 bar 0]
    set fresh [expr {![info exists ::cells($key)]}]
    set cell [generate {*}$key]
    if {$fresh} {
        # The generator leaves 0.13 um of the second end unpainted, which splits the body
        # from that terminal, and writes no EXTBlock; mend both in the cell itself.
        load $cell
        units internal
        findlabel R2
        lassign [box values] x y
        set half [expr {round($w * 100)}]
        box values [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + 56}]
        paint poly
        foreach label {R1 R2} {
            findlabel $label
            set ::ends($cell/$label) [lrange [box values] 0 1]
        }
        select top cell
        lassign [box values] x1 y1 x2 y2
        property MASKHINTS_EXTBLOCK "[expr {$x1 - 36}] [expr {$y1 - 36}] [expr {$x2 + 36}] [expr {$y2 + 36}]"
        units microns
        load $::top
    }
    lassign [place $cell $::cursor 1] xc yc
    foreach label {R1 R2} net [list $a $b] {
        lassign $::ends($cell/$label) x y
        pin $net [expr {$xc + $x / 200.0}] [expr {$yc - $y / 200.0}]
    }
}

# Draw a Metal5 pad with Via4 onto Metal4
proc drop_via {x y} {
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

# Draw the MIM units as one 2 x 2 array; each plate is brought down to Metal4 below it
proc mim {size top_net bottom_net} {
    set cell [generate sg13g2::cap_cmim w $size l $size nx 2 ny 2 wmax 75 lmax 75]
    lassign $::extent($cell) x1 y1 x2 y2
    set xc [expr {$::cursor - $x1}]
    set yc [expr {$::edge + 5.0 - $y1}]
    put $cell 0 $xc $yc
    set unit_pitch [expr {$size + 1.8}]
    set plate_edge [expr {$yc - $unit_pitch / 2 - $size / 2 - 0.6}]
    set drop [expr {$::edge + 1.5}]

    # The generator joins the units of a column only, so each column gets both tabs
    foreach column {-1 1} {
        set x [expr {$xc + $column * $unit_pitch / 2 - 12.0}]
        drop_via $x $drop
        rect m5 [expr {$x - 0.5}] [expr {$plate_edge + 0.5}] [expr {$x + 0.5}] $drop
        lappend ::pins [list $bottom_net $x $drop -1 m4]

        # Take the top plate on TopMetal1 past the bottom plate, then down through TopVia1
        set x [expr {$xc + $column * $unit_pitch / 2 + 12.0}]
        drop_via $x $drop
        rect m6 [expr {$x - 1.0}] [expr {$plate_edge + 1.8}] [expr {$x + 1.0}] [expr {$drop - 1.0}]
        rect via5 [expr {$x - 0.31}] [expr {$drop - 0.31}] [expr {$x + 0.31}] [expr {$drop + 0.31}]
        lappend ::pins [list $top_net $x $drop -1 m4]
    }
    set ::cursor [expr {$xc + $x2 + $::gap}]
}

# Gather each net's pin positions along the channel
proc pin_xs {} {
    set xs {}
    foreach entry $::pins {
        lassign $entry net x
        dict lappend xs $net $x
    }
    return $xs
}

# Order the tracks by their pins' mean x, with a shield on each side of a switching net
proc track_order {xs} {
    set nets [lsort -real -index 1 [lmap net [dict keys $xs] {
        set sum 0
        foreach x [dict get $xs $net] { set sum [expr {$sum + $x}] }
        list $net [expr {$sum / [llength [dict get $xs $net]]}]
    }]]
    set order {}
    foreach entry $nets {
        set net [lindex $entry 0]
        set switching [expr {$net in $::switching}]
        if {$switching && [lindex $order end] ne "shield"} { lappend order shield }
        lappend order $net
        if {$switching} { lappend order shield }
    }
    return $order
}

# Draw a channel track for each net and drop every pin onto its own
proc channel {bottom top_edge} {
    set xs [pin_xs]
    set all [concat {*}[dict values $xs]]
    set strap [expr {[tcl::mathfunc::min {*}$all] - 1.5}]
    set right [expr {[tcl::mathfunc::max {*}$all] + 0.15}]
    set y [expr {$bottom + $::track_margin}]
    set ties {}
    foreach net [track_order $xs] {
        if {$net eq "shield"} {
            rect m3 [expr {$strap - 0.15}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
            lappend ties $y
            set y [expr {$y + $::track_pitch}]
            continue
        }
        set x1 [expr {[tcl::mathfunc::min {*}[dict get $xs $net]] - 0.15}]
        set x2 [expr {max([tcl::mathfunc::max {*}[dict get $xs $net]], $x1 + 2.0) + 0.15}]
        if {$net eq $::shield_net} {
            set x1 [expr {$strap - 0.15}]
            lappend ties $y
        }
        rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        set ::track($net) [list $x1 $y]
        set y [expr {$y + $::track_pitch}]
    }

    # Tie the shields to their net with one Metal2 strap left of every pin
    if {[llength $ties] > 1} {
        rect m2 [expr {$strap - 0.1}] [expr {[tcl::mathfunc::min {*}$ties] - 0.15}] \
            [expr {$strap + 0.1}] [expr {[tcl::mathfunc::max {*}$ties] + 0.15}]
        foreach y $ties {
            rect via2 [expr {$strap - 0.1}] [expr {$y - 0.1}] [expr {$strap + 0.1}] [expr {$y + 0.1}]
        }
    }
    foreach entry $::pins {
        lassign $entry net x from side layer
        set y [lindex $::track($net) 1]
        if {$side > 0} {
            rect m2 [expr {$x - 0.1}] [expr {$from - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            continue
        }
        if {$layer eq "m2"} {
            rect m2 [expr {$x - 0.1}] [expr {$from + 0.15}] [expr {$x + 0.1}] [expr {$top_edge - 0.15}]
            rect via2 [expr {$x - 0.1}] [expr {$top_edge - 0.1}] [expr {$x + 0.1}] [expr {$top_edge + 0.1}]
            rect m3 [expr {$x - 0.1}] [expr {$top_edge - 0.6}] [expr {$x + 0.1}] [expr {$top_edge + 0.15}]
            rect via3 [expr {$x - 0.1}] [expr {$top_edge - 0.1}] [expr {$x + 0.1}] [expr {$top_edge + 0.1}]
            set from $top_edge
        }
        rect m4 [expr {$x - 0.1}] [expr {$from + 0.15}] [expr {$x + 0.1}] [expr {$y - 0.15}]
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Label a port on its track
proc port_label {name} {
    lassign $::track($name) x y
    box values ${x}um [expr {$y - 0.15}]um [expr {$x + 1.0}]um [expr {$y + 0.15}]um
    label $name c m3
    port make
}

# Place a row's devices from its left end
proc row {edge side gap body} {
    set ::edge $edge
    set ::side $side
    set ::gap $gap
    set ::cursor 0.0
    uplevel #0 $body
}

load $top
drc off

# Count the nets in a pass that draws nothing, to size the channel
set dry 1
set pins {}
row 0.0 1 $lower_gap $lower
row 0.0 -1 $upper_gap $upper
set count [llength [track_order [pin_xs]]]
set channel_top [expr {($count - 1) * $track_pitch + 2 * $track_margin}]

# Draw both rows
set dry 0
set pins {}
puts "$top: lower row"
row 0.0 1 $lower_gap $lower
puts "$top: upper row"
row $channel_top -1 $upper_gap $upper

# Wire the channel and label the ports
puts "$top: channel of $count tracks"
channel 0.0 $channel_top
foreach name $ports {
    port_label $name
}

# Write the GDS
select top cell
units microns
puts "$top: [box values] um"
gds write $top.gds
quit -noprompt
