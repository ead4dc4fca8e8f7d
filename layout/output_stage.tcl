# Output stage layout

# Rows hold 54 fingers of 10 um on the generator's 0.83 um contact pitch, with a
# dummy at each end. Contacts 0 and 54 and every odd contact are the rail.
set pitch 0.83
set last 54
set width [expr {$last * $pitch}]
set middle [expr {$width / 2}]

# A row's gate contacts lie 5.125 um above its origin. The row above is flipped
# onto the same contacts, and the taps lie 5.995 um out on the other side.
set gate_line 5.125
set tap_line 5.995
set pair [expr {2 * $gate_line}]
set nmos_y 9.0
set pmos_y {40.0 62.24 84.48}

# TopMetal1 carries 15 mA/um, so 6 um rails and 4 um straps hold the 44 mA peak.
# The straps are symmetric about the middle, which is left to the sense wires.
set vss_rail {0 6}
set out_rail {27.6 33.6}
set vdd_rail {97.0 103.0}
set straps {-17.5 -11.5 -5.5 5.5 11.5 17.5}
set sense_wire [list [expr {$middle - 1.36}] [expr {$middle + 1.36}]]
set left -2.2

proc cx {j} { return [expr {$j * $::pitch}] }

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Make each generator cell once. Source and drain vias cover 96 % so that their Metal2
# clears the gate strip (M2.b), and a dummy's gate pad has no via so that it can reach the rail.
proc unit {type nf} {
    if {![info exists ::units($type/$nf)]} {
        set many [expr {$nf > 1}]
        set ::units($type/$nf) [magic::gencell_makecell sg13g2::$type w 10 l 0.45 nf $nf m 1 \
            topc 1 botc 0 conn_gates $many viagate [expr {$many * 100}] viasrc 96 viadrn 96]
    }
    return $::units($type/$nf)
}

# Place nf fingers from contact j
proc fingers {type j nf y flip} {
    set x [cx [expr {$j + $nf / 2.0}]]
    getcell [unit $type $nf] [expr {$flip ? "v" : "0"}] child 0 0 parent ${x}um ${y}um
}

# Draw a row with its sense fingers from contact sense_at; return its rail and drain bars
proc row {type y flip sense_at sense_count sense} {
    set after [expr {$sense_at + $sense_count}]
    fingers $type 0 1 $y $flip
    if {$sense_count > 0} {
        fingers $type 1 [expr {$sense_at - 1}] $y $flip
        fingers $type $sense_at $sense_count $y $flip
        fingers $type $after [expr {$::last - 1 - $after}] $y $flip
    } else {
        fingers $type 1 [expr {$::last - 2}] $y $flip
    }
    fingers $type [expr {$::last - 1}] 1 $y $flip

    # Lay Metal3 bars over the row, the rail on the tap side and the drains on the gate side.
    # A 4.35 um bar carries 8.7 mA, above the 5.6 mA at most that flows along one to a strap.
    set s [expr {$flip ? -1 : 1}]
    set rail [lsort -real [list [expr {$y - $s * 4.7}] [expr {$y - $s * 0.35}]]]
    set drain [lsort -real [list [expr {$y + $s * 0.25}] [expr {$y + $s * 4.6}]]]
    rect m3 -0.3 [lindex $rail 0] [expr {$::width + 0.3}] [lindex $rail 1]
    rect m3 -0.3 [lindex $drain 0] [expr {$::width + 0.3}] [lindex $drain 1]

    # Cut the sense drains' own piece out of the drain bar
    if {$sense_count > 0} {
        box values [expr {[cx $sense_at] - 0.5}]um [lindex $drain 0]um [expr {[cx $after] + 0.5}]um [lindex $drain 1]um
        erase m3
        set piece [list [expr {[cx $sense_at] + 0.3}] [lindex $drain 0] [expr {[cx $after] - 0.3}] [lindex $drain 1]]
        rect m3 {*}$piece
        lappend ::pieces($sense) $piece
    }

    # Drop each contact's Metal2 onto its bar through Via2, and tie the rail contacts to the tap
    for {set j 0} {$j <= $::last} {incr j} {
        set x [cx $j]
        if {$j % 2 == 1 || $j == 0 || $j == $::last} {
            rect via2 [expr {$x - 0.1}] [expr {[lindex $rail 0] + 0.05}] [expr {$x + 0.1}] [expr {[lindex $rail 1] - 0.05}]
            set ends [lsort -real [list [expr {$y - $s * 5.85}] [expr {$y - $s * 5.0}]]]
            rect m1 [expr {$x - 0.13}] [lindex $ends 0] [expr {$x + 0.13}] [lindex $ends 1]
        } else {
            rect via2 [expr {$x - 0.1}] [expr {[lindex $drain 0] + 0.05}] [expr {$x + 0.1}] [expr {[lindex $drain 1] - 0.05}]
        }
    }
    return [list $rail $drain]
}

# Draw a tap strip with contacts along its whole length
proc tap {contact diffusion y} {
    box values [expr {$::width / 2}]um ${y}um [expr {$::width / 2}]um ${y}um
    sg13g2::draw_contact [expr {$::width + 0.3}] 0.16 0.07 0.05 0.16 $diffusion $contact m1 horz
    rect m1 -0.3 [expr {$y - 0.2}] [expr {$::width + 0.3}] [expr {$y + 0.2}]
}

# Draw a pair of rows with taps on both sides, and tie the dummies' gates to the end contacts
proc pair {type y sense_at sense_count sense contact diffusion} {
    lassign [row $type $y 0 $sense_at $sense_count $sense] rail_low drain_low
    lassign [row $type [expr {$y + $::pair}] 1 [expr {$sense_at + 2}] $sense_count $sense] rail_high drain_high
    tap $contact $diffusion [expr {$y - $::tap_line}]
    tap $contact $diffusion [expr {$y + $::pair + $::tap_line}]
    set line [expr {$y + $::gate_line}]
    foreach {outer pad} [list 0 0.5 $::last [expr {$::last - 0.5}]] {
        set xo [cx $outer]
        set xp [cx $pad]
        rect m1 [expr {$xo - 0.13}] [expr {$line - 0.29}] [expr {$xo + 0.13}] [expr {$line + 0.29}]
        rect m1 [expr {min($xo, $xp) - 0.205}] [expr {$line - 0.08}] [expr {max($xo, $xp) + 0.205}] [expr {$line + 0.08}]
    }
    return [list rail $rail_low drain $drain_low drain $drain_high rail $rail_high]
}

# Stack Metal3 up to TopMetal1 in a box
proc stack {x1 y1 x2 y2} {
    rect m4 $x1 $y1 $x2 $y2
    rect m5 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via5 [expr {$x1 + 0.32}] [expr {$y1 + 0.32}] [expr {$x2 - 0.32}] [expr {$y2 - 0.32}]
}

# Draw an array's straps, each stacked onto every bar of its own net
proc straps {bars roles spans} {
    foreach offset $::straps role $roles {
        set x1 [expr {$::middle + $offset - 2.0}]
        set x2 [expr {$::middle + $offset + 2.0}]
        rect m6 $x1 [lindex [dict get $spans $role] 0] $x2 [lindex [dict get $spans $role] 1]
        foreach {bar_role bar} $bars {
            if {$bar_role eq $role} { stack $x1 [lindex $bar 0] $x2 [lindex $bar 1] }
        }
    }
}

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

load output_stage
drc off

# Draw MN as 100 units with MNS, 2 + 2, at the centroid
puts "output_stage: NMOS array"
set nmos_bars [pair sg13_hv_nmos $nmos_y 25 2 ns hvpsc hvpsd]

# Draw MP as 300 units with MPS, 6 + 6, at the centroid in the middle pair
puts "output_stage: PMOS array"
set pmos_bars {}
foreach y $pmos_y sense_count {0 6 0} {
    lappend pmos_bars {*}[pair sg13_hv_pmos $y 23 $sense_count ps hvnsc hvnsd]
}

# Cover the PMOS array and its taps with one well
rect nwell -1.0 [expr {[lindex $pmos_y 0] - 6.85}] [expr {$width + 1.0}] [expr {[lindex $pmos_y end] + $pair + 6.85}]

# Gather the gates on Metal2 at the left side
foreach y [concat $nmos_y $pmos_y] {
    rect m2 $left [expr {$y + 4.98}] [cx 1] [expr {$y + 5.27}]
}
rect m2 $left [expr {[lindex $pmos_y 0] + 4.98}] [expr {$left + 1.0}] [expr {[lindex $pmos_y end] + 5.27}]

# Run the sense wires on Metal4 from the middle to the cell's edges, with Via3 only onto the sense pieces
puts "output_stage: wiring"
lassign $sense_wire x1 x2
foreach piece [concat $pieces(ns) $pieces(ps)] {
    lassign $piece px1 py1 px2 py2
    rect via3 [expr {max($px1, $x1) + 0.1}] [expr {$py1 + 0.1}] [expr {min($px2, $x2) - 0.1}] [expr {$py2 - 0.1}]
}
rect m4 $x1 [lindex $vss_rail 0] $x2 [lindex $pieces(ns) end 3]
rect m4 $x1 [lindex $pieces(ps) 0 1] $x2 [lindex $vdd_rail 1]

# Draw the straps and rails; a strap stops 1.64 um short of the other nets' rails
set out_span [list [expr {[lindex $vss_rail 1] + 1.64}] [expr {[lindex $vdd_rail 0] - 1.64}]]
straps $nmos_bars {rail drain rail rail drain rail} \
    [dict create rail [list [lindex $vss_rail 0] [expr {[lindex $out_rail 0] - 1.64}]] drain $out_span]
straps $pmos_bars {rail drain rail rail drain rail} \
    [dict create rail [list [expr {[lindex $out_rail 1] + 1.64}] [lindex $vdd_rail 1]] drain $out_span]
foreach rail [list $vss_rail $out_rail $vdd_rail] {
    rect m6 $left [lindex $rail 0] [expr {$width + 1.0}] [lindex $rail 1]
}

# Label the ports on metal in the top cell
pin VDD m6 $left [lindex $vdd_rail 0] [expr {$left + 6}] [lindex $vdd_rail 1]
pin VSS m6 $left [lindex $vss_rail 0] [expr {$left + 6}] [lindex $vss_rail 1]
pin OUT m6 $left [lindex $out_rail 0] [expr {$left + 6}] [lindex $out_rail 1]
pin gp m2 $left [expr {[lindex $pmos_y 1] + 4.98}] [expr {$left + 1.0}] [expr {[lindex $pmos_y 1] + 5.27}]
pin gn m2 $left [expr {$nmos_y + 4.98}] [expr {$left + 1.0}] [expr {$nmos_y + 5.27}]
pin ps m4 $x1 [expr {[lindex $vdd_rail 1] - 1.0}] $x2 [lindex $vdd_rail 1]
pin ns m4 $x1 [lindex $vss_rail 0] $x2 [expr {[lindex $vss_rail 0] + 1.0}]

# Write the GDS
select top cell
puts "output_stage: [box values] um"
gds write output_stage.gds
quit -noprompt
