# SIZES
# cells/cap_array_sch.tcl reads these five lines to type out the schematic.
set unit 1.79          ;# MIM side (um), 5.09 fF with the kit's 40 aF/um edge, Cos alone
set cs_units 29        ;# Cs, and Cf the same, 148 fF
set cos_units 1
set block_columns 2    ;# x and xr each take two blocks of this size
set block_rows 15
# END OF SIZES

# A unit's Metal5 reaches 0.6 um past its MIM (MIM.c), and unit plates stand 0.24 um apart
# (Mn.e). TopMetal1 strips are 1.93 um wide, so a TopVia2 fits on them, and 1.64 um apart, which
# sets the pitch for a unit under 2.13 um.
set pitch [expr {max($unit + 1.2 + 0.24, 1.93 + 1.64)}]
set plate [expr {($unit + 1.2) / 2.0}]
set top 0.965
set track 0.9          ;# bs under the left of a column, out under the right, kick in the middle
set busdepth 3.6       ;# room under the array for the bs, out and kick buses

source [file join [file dirname [info script]] draw.tcl]

# FLOORPLAN
# Columns from left to right: ring, A1, gap, B1, gap, B2, gap, A2, ring, where A holds x's units
# and B xr's, and every gap is a column of dummies. B1 and B2 copy A1 and A2 by a shift, so
# both nodes see the same metal, and A1, A2 and B1, B2 each turn into each other about the
# centre.
set columns [expr {4 * $block_columns + 5}]
set rows [expr {$block_rows + 2}]
set starts [list 1 [expr {$block_columns + 2}] [expr {2 * $block_columns + 3}] [expr {3 * $block_columns + 4}]]
lassign $starts a1 b1 b2 a2

proc cx {i} {global pitch; expr {($i + 0.5) * $pitch}}
proc cy {j} {global pitch busdepth; expr {$busdepth + ($j + 0.5) * $pitch}}

# slot kind: dummy, cs, cf, cos, cr; every slot starts a dummy
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {set kind($i,$j) dummy}
}

# A1's slot i j turns into A2's last - i, last - j. The bottom row of A1, from the left, takes
# Cos first and leaves notches (dummies) at the turned slots. The rest is a checkerboard of Cs
# and Cf, each turned slot taking the other.
set slots [expr {2 * $block_columns * $block_rows}]
set notches [expr {$slots - 2 * $cs_units - $cos_units}]
if {$notches < 0 || ($notches + $cos_units) % 2 || ($notches + $cos_units) / 2 > $block_columns} {
    error "$cs_units + $cs_units + $cos_units units do not fit two blocks of $block_columns by $block_rows"
}
set corner {}
for {set n 0} {$n < $cos_units} {incr n} {lappend corner cos}
for {set n 0} {$n < $notches} {incr n} {lappend corner dummy}
for {set c 0} {$c < $block_columns} {incr c} {
    for {set r 0} {$r < $block_rows} {incr r} {
        set i [expr {$a1 + $c}]
        set j [expr {1 + $r}]
        set turned_i [expr {$a2 + $block_columns - 1 - $c}]
        set turned_j [expr {$block_rows - $r}]
        if {$r == 0 && 2 * $c < [llength $corner]} {
            set kind($i,$j) [lindex $corner [expr {2 * $c}]]
            set kind($turned_i,$turned_j) [lindex $corner [expr {2 * $c + 1}]]
        } elseif {($c + $r) % 2 == 0} {
            set kind($i,$j) cs
            set kind($turned_i,$turned_j) cf
        } else {
            set kind($i,$j) cf
            set kind($turned_i,$turned_j) cs
        }
    }
}

# B copies A's slots as cr, and each unit's track below it
foreach {from to} [list $a1 $b1 $a2 $b2] {
    for {set c 0} {$c < $block_columns} {incr c} {
        for {set j 1} {$j <= $block_rows} {incr j} {
            set source $kind([expr {$from + $c}],$j)
            set kind([expr {$to + $c}],$j) [expr {$source eq "dummy" ? "dummy" : "cr"}]
            set copied([expr {$to + $c}],$j) $source
        }
    }
}
foreach {from} [list $a1 $a2] {
    for {set c 0} {$c < $block_columns} {incr c} {
        for {set j 1} {$j <= $block_rows} {incr j} {
            set copied([expr {$from + $c}],$j) $kind([expr {$from + $c}],$j)
        }
    }
}
array set offset [list cs -$track cf $track cos 0]

proc dummy {i j} {
    global kind columns rows
    expr {$i >= 0 && $j >= 0 && $i < $columns && $j < $rows && $kind($i,$j) eq "dummy"}
}

# START
begin cap_array

# UNITS
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        mim u${i}_$j $unit [cx $i] [cy $j]
    }
}

# DUMMY GRID
# The dummies' plates are joined on Metal5 and their tops on TopMetal1 into one vssa grid of
# ring and gap columns, which fences each block in.
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        if {![dummy $i $j]} continue
        set x [cx $i]
        set y [cy $j]
        rect m6 [expr {$x - $top}] [expr {$y - $top}] [expr {$x + $top}] [expr {$y + $top}]
        if {[dummy [expr {$i + 1}] $j]} {
            rect m5 $x [expr {$y - $plate}] [cx [expr {$i + 1}]] [expr {$y + $plate}]
            rect m6 $x [expr {$y - $top}] [cx [expr {$i + 1}]] [expr {$y + $top}]
        }
        if {[dummy $i [expr {$j + 1}]]} {
            rect m5 [expr {$x - $plate}] $y [expr {$x + $plate}] [cy [expr {$j + 1}]]
            rect m6 [expr {$x - $top}] $y [expr {$x + $top}] [cy [expr {$j + 1}]]
        }
        if {[dummy [expr {$i + 1}] $j] && [dummy $i [expr {$j + 1}]] && [dummy [expr {$i + 1}] [expr {$j + 1}]]} {
            rect m5 $x $y [cx [expr {$i + 1}]] [cy [expr {$j + 1}]]
            rect m6 $x $y [cx [expr {$i + 1}]] [cy [expr {$j + 1}]]
        }
    }
}

# The grid's tops reach its plates through TopVia1 between ring units, clear of their MIMs.
foreach i [list 0 [expr {$columns - 1}]] {
    foreach j [list 1 [expr {$rows - 3}]] {
        topvia [cx $i] [expr {[cy $j] + $pitch / 2.0}]
    }
}

# TOP PLATES
# A TopMetal1 strip over each column of units, from its lowest unit to its highest
for {set i 0} {$i < $columns} {incr i} {
    set run {}
    for {set j 0} {$j < $rows} {incr j} {
        if {![dummy $i $j]} {lappend run $j}
    }
    if {$run eq {}} continue
    rect m6 [expr {[cx $i] - $top}] [expr {[cy [lindex $run 0]] - $top}] \
        [expr {[cx $i] + $top}] [expr {[cy [lindex $run end]] + $top}]
}

# BOTTOM PLATES
# Each unit drops through Via4 onto its track in Metal4. A's tracks leave downward for the bs,
# out and kick buses in Metal3. B's tracks are the same and end on the dummy grid, which is vssa.
set buses [dict create cos 0.80 cf 1.80 cs 2.80]
set last 0
for {set i 0} {$i < $columns} {incr i} {
    foreach net {cs cf cos} {
        set ys {}
        for {set j 0} {$j < $rows} {incr j} {
            if {[info exists copied($i,$j)] && $copied($i,$j) eq $net} {lappend ys [cy $j]}
        }
        if {$ys eq {}} continue
        set x [expr {[cx $i] + $offset($net)}]
        foreach y $ys {
            rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        if {$kind($i,1) eq "cr" || $kind($i,$block_rows) eq "cr"} {
            set y [cy 0]
            rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        } else {
            set y [dict get $buses $net]
            rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            set last [expr {max($last, $x)}]
        }
        rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
    }
}
set buswidth 0.40
dict for {net y} $buses {
    rect m3 0.12 [expr {$y - $buswidth / 2.0}] [expr {$last + 0.15}] [expr {$y + $buswidth / 2.0}]
}

# x AND xr
# Both leave to the right on TopMetal2 through the middle of the array, x above xr and each
# the other's mirror image, between two vssa lines. x reaches A's strips and xr B's through
# TopVia2, and the vssa lines the dummy grid's columns.
set yc [expr {$busdepth + $rows * $pitch / 2.0}]
set right [expr {$columns * $pitch + 4.0}]
set lines [dict create x 2.0 xr -2.0 shieldx 6.0 shieldxr -6.0]
dict for {net dy} $lines {
    set y [expr {$yc + $dy}]
    rect m7 0.12 [expr {$y - 1.0}] $right [expr {$y + 1.0}]
    for {set i 0} {$i < $columns} {incr i} {
        set j [expr {$rows / 2}]
        set here [expr {$kind($i,$j) eq "dummy" ? "vssa" : ($kind($i,$j) eq "cr" ? "xr" : "x")}]
        if {$here eq $net || ($here eq "vssa" && [string match shield* $net])} {
            rect via6 [expr {[cx $i] - 0.95}] [expr {$y - 0.95}] [expr {[cx $i] + 0.95}] [expr {$y + 0.95}]
        }
    }
}

# PORTS
pin x m7 [expr {$right - 1.0}] [expr {$yc + 1.0}] $right [expr {$yc + 3.0}]
pin xr m7 [expr {$right - 1.0}] [expr {$yc - 3.0}] $right [expr {$yc - 1.0}]
pin vssa m7 [expr {$right - 1.0}] [expr {$yc + 5.0}] $right [expr {$yc + 7.0}]
pin bs m3 0.12 [expr {2.80 - $buswidth / 2.0}] 0.52 [expr {2.80 + $buswidth / 2.0}]
pin out m3 0.12 [expr {1.80 - $buswidth / 2.0}] 0.52 [expr {1.80 + $buswidth / 2.0}]
pin kick m3 0.12 [expr {0.80 - $buswidth / 2.0}] 0.52 [expr {0.80 + $buswidth / 2.0}]

# OUTPUT
finish cap_array
