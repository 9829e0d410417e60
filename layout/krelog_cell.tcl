# krelog_cell capacitor array

# device  top  bottom  units  length (um)
set devices {
    CSA   A    VSSA  49  5
    CTAR  A    VSSA  1   7.25
    CSB   B    VSSA  49  5
    CTBR  B    VSSA  1   7.25
    CHA1  A    HMA   1   5
    CHA2  HMA  HBA   1   5
    CHB1  B    HMB   1   5
    CHB2  HMB  VSSA  1   5
    CR7   RT7  RB7   494 5
    CR6   RT6  RB6   117 5
    CR5   RT5  RB5   42  5
    CR4   RT4  RB4   18  5
    CR3   RT3  RB3   8   5
    CR3S1 RT3  RM3A  1   5
    CR3S2 RM3A RM3B  1   5
    CR3S3 RM3B RB3   1   5
    CR2   RT2  RB2   4   5
    CR1   RT1  RB1   2   5
    CR0   RT0  RB0   1   5
}
set top_order {A B RT7 RT6 RT5 RT4 RT3 RT2 RT1 RT0 RM3A RM3B HMA HMB VSSA}
set bottom_order {VSSA RB7 RB6 RB5 RB4 RB3 RB2 RB1 RB0 RM3A RM3B HMA HBA HMB}

# Unit cell: capm 5 x 5, met3 plate 0.14 around it and 0.5 below it for the via2 row. The pitch
# keeps every plate 1.34 um from its neighbour's capm (capm.11 as Magic checks it).
set width 5.0
set pitch_x 6.5
set pitch_y 6.9
set rows 27
set cols 30
set top_tracks 8
set bottom_tracks 12
set drawing [expr {![info exists no_drawing]}]

foreach {name top bottom units length} $devices {
    set dev_top($name) $top
    set dev_bottom($name) $bottom
    set dev_units($name) $units
    set dev_length($name) $length
    set placed($name) 0
    set moment_x($name) 0.0
    set moment_y($name) 0.0
}
set dev_top(dummy) VSSA
set dev_bottom(dummy) VSSA
set dev_length(dummy) 5

proc fmt {value} {
    return [format %.3f $value]
}

# Find the centre offset of an inner cell's capm, in um
proc offset {row col length} {
    global pitch_x pitch_y rows cols width
    set x [expr {($col - ($cols - 1) / 2.0) * $pitch_x}]
    set y [expr {($row - ($rows - 1) / 2.0) * $pitch_y + ($length - $width) / 2.0}]
    return [list $x $y]
}

proc admissible {name row col} {
    global dev_top dev_bottom col_top col_bottom top_tracks bottom_tracks
    set top $dev_top($name)
    set bottom $dev_bottom($name)
    if {$top ne "VSSA" && $top ni $col_top($col) && [llength $col_top($col)] >= $top_tracks - 1} {
        return 0
    }
    if {$bottom ne "VSSA" && $bottom ni $col_bottom($col) && [llength $col_bottom($col)] >= $bottom_tracks - 1} {
        return 0
    }
    return 1
}

# Place one unit. Trims span two rows, so the mirrored one is aligned to the top of its pair.
proc place {name row col {shift 0.0}} {
    global cell dev_top dev_bottom dev_length col_top col_bottom units placed moment_x moment_y width
    set cell($row,$col) $name
    set length $dev_length($name)
    if {$length > $width} {
        set cell([expr {$row + 1}],$col) $name
    }
    foreach {x y} [offset $row $col $length] break
    set y [expr {$y + $shift}]
    lappend units [list $name $row $col $shift]
    if {$name eq "dummy"} {
        return
    }
    foreach {var net} [list col_top $dev_top($name) col_bottom $dev_bottom($name)] {
        upvar 0 $var sets
        if {$net ne "VSSA" && $net ni $sets($col)} {
            lappend sets($col) $net
        }
    }
    set area [expr {$width * $length}]
    set moment_x($name) [expr {$moment_x($name) + $area * $x}]
    set moment_y($name) [expr {$moment_y($name) + $area * $y}]
    incr placed($name)
}

# Add the trim's moment, so that the odd storage unit balances it
proc node_moment {axis name} {
    upvar #0 moment_$axis moment
    set total $moment($name)
    foreach {main trim} {CSA CTAR CSB CTBR} {
        if {$name eq $main} {
            set total [expr {$total + $moment($trim)}]
        }
    }
    return $total
}

# List free cell pairs mirrored about the centre, nearest first
proc free_pairs {} {
    global rows cols cell pitch_x pitch_y
    set pairs {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set mirror_row [expr {$rows - 1 - $row}]
            set mirror_col [expr {$cols - 1 - $col}]
            if {$row * $cols + $col >= $mirror_row * $cols + $mirror_col} continue
            if {[info exists cell($row,$col)] || [info exists cell($mirror_row,$mirror_col)]} continue
            foreach {x y} [offset $row $col 5] break
            lappend pairs [list [expr {hypot($x, $y)}] $row $col $mirror_row $mirror_col]
        }
    }
    return [lsort -real -index 0 $pairs]
}

# Place the array
set units {}
for {set col 0} {$col < $cols} {incr col} {
    set col_top($col) {}
    set col_bottom($col) {}
}

# Place the trims beside the centre
set middle [expr {($rows - 1) / 2}]
set centre_col [expr {$cols / 2 - 1}]
place CTAR [expr {$middle - 1}] $centre_col
place CTBR $middle [expr {$centre_col + 1}] [expr {$pitch_y - $dev_length(CTBR) + $width}]

# Place odd units in mirrored pairs
foreach {first second} {CSA CSB CHA1 CHB1 CHA2 CHB2 CR3S1 CR3S3 CR3S2 CR0 CR6 dummy} {
    set best {}
    foreach pair [lrange [free_pairs] 0 11] {
        foreach {distance row col mirror_row mirror_col} $pair break
        foreach {r1 c1 r2 c2} [list $row $col $mirror_row $mirror_col $mirror_row $mirror_col $row $col] {
            if {![admissible $first $r1 $c1] || ![admissible $second $r2 $c2]} continue
            foreach {x y} [offset $r1 $c1 5] break
            set score [expr {hypot([node_moment x $first] + 25 * $x, [node_moment y $first] + 25 * $y)}]
            if {$second ne "dummy"} {
                set score [expr {$score + hypot([node_moment x $second] - 25 * $x, [node_moment y $second] - 25 * $y)}]
            }
            if {$best eq "" || $score < [lindex $best 0] - 1e-9} {
                set best [list $score $r1 $c1 $r2 $c2]
            }
        }
    }
    if {$best eq ""} {
        error "no cell for $first and $second"
    }
    place $first [lindex $best 1] [lindex $best 2]
    place $second [lindex $best 3] [lindex $best 4]
}

# Place the remaining units in pairs
set total 0
foreach {name top bottom count length} $devices {
    set wanted($name) [expr {($count - $placed($name)) / 2}]
    set got($name) 0
    incr total $wanted($name)
}
set spare_pairs [expr {[llength [free_pairs]] - $total}]
set step 0
foreach pair [free_pairs] {
    foreach {distance row col mirror_row mirror_col} $pair break
    set choice dummy
    set best_score -1e9
    foreach {name top bottom count length} $devices {
        if {$got($name) >= $wanted($name)} continue
        if {![admissible $name $row $col] || ![admissible $name $mirror_row $mirror_col]} continue
        set score [expr {$wanted($name) * ($step + 1.0) / $total - $got($name)}]
        if {$top in $col_top($col) && $top in $col_top($mirror_col)} {
            set score [expr {$score + 0.5}]
        }
        if {$score > $best_score} {
            set best_score $score
            set choice $name
        }
    }
    if {$choice eq "dummy"} {
        if {$spare_pairs == 0} {
            error "no admissible capacitor for cells $row,$col and $mirror_row,$mirror_col"
        }
        incr spare_pairs -1
    } else {
        incr got($choice)
        incr step
    }
    place $choice $row $col
    place $choice $mirror_row $mirror_col
}

# Report unit counts and centroids
puts "device  units  centroid dx (um)  dy (um)"
foreach {name top bottom count length} $devices {
    if {$placed($name) != $count} {
        error "$name has $placed($name) units placed, $count wanted"
    }
    set area [expr {$count * $width * $length}]
    puts [format "%-6s %5d %10.3f %10.3f" $name $count \
        [expr {$moment_x($name) / $area}] [expr {$moment_y($name) / $area}]]
}
foreach {node main trim} {A CSA CTAR B CSB CTBR} {
    set area [expr {$width * ($dev_units($main) * $width + $dev_length($trim))}]
    puts [format "node %s (%s + %s) %10.3f %10.3f" $node $main $trim \
        [expr {($moment_x($main) + $moment_x($trim)) / $area}] \
        [expr {($moment_y($main) + $moment_y($trim)) / $area}]]
}
foreach col [lsort -integer [array names col_top]] {
    lappend top_counts [llength $col_top($col)]
}
puts "ratio and storage top nets per column: $top_counts"

if {!$drawing} {
    return
}

# Draw the array
proc rect {layer x1 y1 x2 y2} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

set out_dir [file join [pwd] build layout]
file mkdir $out_dir
drc off
cellname rename (UNNAMED) krelog_cell_caps

# Add the dummy ring in ring coordinates
set grid {}
foreach unit $units {
    foreach {name row col shift} $unit break
    lappend grid [list $name [expr {$row + 1}] [expr {$col + 1}] $shift]
}
for {set row 0} {$row < $rows + 2} {incr row} {
    for {set col 0} {$col < $cols + 2} {incr col} {
        if {$row == 0 || $col == 0 || $row == $rows + 1 || $col == $cols + 1} {
            lappend grid [list dummy $row $col 0.0]
        }
    }
}

# Assign tracks per column
foreach unit $grid {
    foreach {name row col shift} $unit break
    foreach {kind net} [list top $dev_top($name) bottom $dev_bottom($name)] {
        set key $kind,$col,$net
        set y [expr {$row * $pitch_y + $shift}]
        if {![info exists low($key)]} {
            set low($key) $y
            set high($key) $y
            lappend nets($kind,$col) $net
        }
        set low($key) [expr {min($low($key), $y)}]
        set high($key) [expr {max($high($key), $y)}]
    }
}
for {set col 0} {$col < $cols + 2} {incr col} {
    foreach kind {top bottom} order [list $top_order $bottom_order] limit [list $top_tracks $bottom_tracks] {
        set slot 0
        foreach net $order {
            if {$net in $nets($kind,$col)} {
                set track($kind,$col,$net) $slot
                incr slot
            }
        }
        if {$slot > $limit} {
            error "column $col needs $slot $kind tracks"
        }
    }
}

# Draw units
foreach unit $grid {
    foreach {name row col shift} $unit break
    set x0 [expr {$col * $pitch_x}]
    set y0 [expr {$row * $pitch_y + $shift}]
    set length $dev_length($name)
    rect mimcap $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $length}]
    rect m3 [expr {$x0 - 0.14}] [expr {$y0 - 0.5}] [expr {$x0 + $width + 0.14}] [expr {$y0 + $length + 0.14}]

    # Contact the top plate under its met4 track
    set xt [expr {$x0 + 0.08 + 0.64 * $track(top,$col,$dev_top($name))}]
    for {set y [expr {$y0 + 0.5}]} {$y + 0.4 <= $y0 + $length} {set y [expr {$y + 1.84}]} {
        rect mimcc $xt $y [expr {$xt + 0.32}] [expr {$y + 0.32}]
    }

    # Drop the bottom plate onto its met2 track
    set xb [expr {$x0 - 0.115 + 0.42 * $track(bottom,$col,$dev_bottom($name))}]
    rect via2 $xb [expr {$y0 - 0.44}] [expr {$xb + 0.28}] [expr {$y0 - 0.16}]
}

# Draw bus rows above and below the array
set array_top [expr {($rows + 1) * $pitch_y + $width}]
set array_right [expr {($cols + 1) * $pitch_x + $width + 0.14}]
set both {}
foreach net $top_order {
    if {$net in $bottom_order} {
        lappend both $net
    }
}
set bus_left [expr {-1.5 - 1.0 * [llength $both] - 0.5}]
foreach net $top_order {
    set top_bus($net) [expr {$array_top + 1.5 + 1.0 * [lsearch $top_order $net]}]
}
foreach net $bottom_order {
    set bottom_bus($net) [expr {-1.5 - 1.0 * [lsearch $bottom_order $net] - 0.6}]
}
foreach net $top_order {
    rect m3 $bus_left $top_bus($net) $array_right [expr {$top_bus($net) + 0.6}]
    box values [fmt $bus_left]um [fmt $top_bus($net)]um [fmt [expr {$bus_left + 0.6}]]um [fmt [expr {$top_bus($net) + 0.6}]]um
    label $net center m3
}
foreach net $bottom_order {
    rect m3 $bus_left $bottom_bus($net) $array_right [expr {$bottom_bus($net) + 0.6}]
    box values [fmt $bus_left]um [fmt $bottom_bus($net)]um [fmt [expr {$bus_left + 0.6}]]um [fmt [expr {$bottom_bus($net) + 0.6}]]um
    label $net center m3
}

# Run met4 tracks up to the top buses and met2 tracks down to the bottom buses
foreach key [array names track] {
    foreach {kind col net} [split $key ,] break
    set x0 [expr {$col * $pitch_x}]
    set low_y $low($kind,$col,$net)
    set high_y $high($kind,$col,$net)
    if {$kind eq "top"} {
        set x [expr {$x0 + 0.07 + 0.64 * $track($key)}]
        set bus $top_bus($net)
        rect m4 $x [expr {$low_y + 0.49}] [expr {$x + 0.34}] [expr {$bus + 0.51}]
        rect via3 [expr {$x + 0.01}] [expr {$bus + 0.14}] [expr {$x + 0.33}] [expr {$bus + 0.46}]
    } else {
        set x [expr {$x0 - 0.115 + 0.42 * $track($key)}]
        set bus $bottom_bus($net)
        rect m2 $x [expr {$bus + 0.1}] [expr {$x + 0.28}] [expr {$high_y - 0.11}]
        rect via2 $x [expr {$bus + 0.16}] [expr {$x + 0.28}] [expr {$bus + 0.44}]
    }
}

# Join the top and bottom buses of nets that are on both plates
set x [expr {-1.5}]
foreach net $both {
    set x [expr {$x - 1.0}]
    rect m4 $x $bottom_bus($net) [expr {$x + 0.5}] [expr {$top_bus($net) + 0.6}]
    rect via3 [expr {$x + 0.09}] [expr {$bottom_bus($net) + 0.14}] [expr {$x + 0.41}] [expr {$bottom_bus($net) + 0.46}]
    rect via3 [expr {$x + 0.09}] [expr {$top_bus($net) + 0.14}] [expr {$x + 0.41}] [expr {$top_bus($net) + 0.46}]
}

set size_x [expr {$array_right - $bus_left}]
set size_y [expr {$top_bus([lindex $top_order end]) + 0.6 - $bottom_bus([lindex $bottom_order end])}]
puts [format "array size %.2f x %.2f um" $size_x $size_y]

# Save and check
# Save from inside the output folder, because a path given to save becomes the cell name
set work_dir [pwd]
cd $out_dir
save krelog_cell_caps
gds write krelog_cell_caps
cd $work_dir
drc on
drc style drc(full)
select top cell
drc check
drc catchup
puts "magic drc errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "  [llength $boxes] x $why"
}
