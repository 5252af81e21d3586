# SIZES (um)
set mp0 {w 6 l 0.5 nf 8}    ;# current source, 48u/0.5u in 8 fingers
set mp1 {w 3 l 0.3 nf 8}    ;# cascode, 24u/0.3u in 8 fingers
set mu0 {w 2 l 0.13 nf 2}   ;# cascode gate pull-up
set mt1 {w 1 l 0.13 nf 1}   ;# TG, PMOS half
set mt0 {w 2 l 0.3 nf 1}    ;# TG, NMOS half
set mi1 {w 2 l 0.13 nf 1}   ;# en inverter
set mi0 {w 1 l 0.13 nf 1}

set tie 0.30                ;# substrate and well tie width
set width 11.96
set height 15.88

# GEOMETRY HELPERS
source [file join [file dirname [info script]] draw.tcl]

# START
begin coarse_source

# DEVICES
# The current source sits above its cascode, and nd runs between them in one bar.
# Dummies end both rows, gates tied to their own diffusion. The cascode's stand apart
# on vdd: one in its row would have nd on both sides, and Magic then gives it the whole
# of nd's junction area a second time.
fet mp0 pmos [dict replace $mp0 nf 10] 1.43 8.25
fet mp1 pmos $mp1 3.11 4.50 0 1
fet mp1left pmos [dict replace $mp1 nf 1] 1.92 4.50 0 1
fet mp1right pmos [dict replace $mp1 nf 1] 9.06 4.50 0 1
fet mu0 pmos $mu0 3.20 1.45
fet mi1 pmos $mi1 4.92 1.45
fet mt1 pmos $mt1 6.13 2.45 0 1
fet mi0 nmos $mi0 8.20 1.65
fet mt0 nmos $mt0 9.41 0.65

# WELL AND TIES
# The well leaves a notch at the lower right for the NMOS, so its tie ring is an L.
proc well {action type grow} {
    global width
    foreach {x1 y1 x2 y2} [list 0.54 0.54 7.83 15.34 0.54 3.31 [expr {$width - 0.54}] 15.34] {
        box values [expr {$x1 + $grow}]um [expr {$y1 + $grow}]um [expr {$x2 - $grow}]um [expr {$y2 - $grow}]um
        $action $type
    }
}
well paint nwell 0
well paint nsc 0.24
well erase nsc [expr {0.24 + $tie}]
foreach {x1 y1 x2 y2} [list 0 0 $width $tie 0 [expr {$height - $tie}] $width $height \
                          0 0 $tie $height [expr {$width - $tie}] 0 $width $height] {
    rect psc $x1 $y1 $x2 $y2
}

# VDD
dummytie mp0 0 0 top
dummytie mp0 9 10 top
rect m2 0.78 10.75 [expr {$width - 0.78}] 11.75
foreach x [list [sx mp0 0] [sx mp0 1] [sx mp0 3] [sx mp0 5] [sx mp0 7] [sx mp0 9] [sx mp0 10] \
               0.93 [expr {$width - 0.93}]] {
    cut $x 10.85 11.65
}
foreach name {mp1left mp1right} edge [list 0.90 [expr {$width - 0.90}]] {
    lassign [padrow $name bottom] y1 y2
    strip $name 0 $y1
    strip $name 1 $y1
    rect m1 [expr {min([sx $name 0] - 0.13, $edge)}] $y1 [expr {max([sx $name 1] + 0.13, $edge)}] $y2
}
foreach {name i} {mu0 0 mu0 2 mi1 0} {strip $name $i 0.95}

# VSS
strip mi0 1 0.15

# VBP
gatebar mp0 1 8 top

# ND
set ndbar {7.63 7.97}
rect m1 [expr {[sx mp1 0] - 0.13}] [lindex $ndbar 0] [expr {[sx mp1 8] + 0.13}] [lindex $ndbar 1]
foreach i {2 4 6 8} {strip mp0 $i [lindex $ndbar 0]}
foreach i {0 2 4 6 8} {strip mp1 $i [lindex $ndbar 1]}

# OUT
# out is short and wide, straight over the cascode's drains.
set outbus {5.50 6.50}
rect m2 [expr {[sx mp1 1] - 0.15}] [lindex $outbus 0] [expr {[sx mp1 7] + 0.15}] [lindex $outbus 1]
foreach i {1 3 5 7} {
    cut [sx mp1 $i] [expr {[lindex $outbus 0] + 0.1}] [expr {[lindex $outbus 1] - 0.1}]
}

# CG
# The pull-up rises to the cascode's gate bar in metal2, the TG's PMOS in metal1.
gatebar mp1 0 7 bottom 0.10
lassign [padrow mp1 bottom] y1 y2
set cgbar [expr {($y1 - 0.10 + $y2) / 2.0}]
strip mt1 0 $y1
set x [sx mu0 1]
cut $x 1.80 3.20
cut $x [expr {$cgbar - 0.1}] [expr {$cgbar + 0.1}]
rect m2 [expr {$x - 0.15}] 1.70 [expr {$x + 0.15}] [expr {$cgbar + 0.15}]

# TG TO ITS NMOS HALF
# cg and vbpc cross the well's edge in metal2, cg above vbpc.
foreach i {0 1} y {3.23 2.67} name {cg vbpc} {
    set xp [sx mt1 $i]
    set xn [sx mt0 [expr {1 - $i}]]
    cut $xp [expr {$y - 0.1}] [expr {$y + 0.1}]
    cut $xn 2.25 2.45
    rect m2 [expr {$xp - 0.15}] [expr {$y - 0.15}] [expr {$xn + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$xn - 0.15}] 2.15 [expr {$xn + 0.15}] [expr {$y + 0.15}]
}

# EN
# Both gate rows meet in one metal2 line over the TG.
gatebar mu0 0 1 top 0.10 [expr {[gx mi1 0] + [padhalf mi1]}]
gatebar mi0 0 0 top 0 10.95
set x [expr {[gx mi1 0] - 0.25}]
cut $x 3.63 3.83
via 10.80 [expr {[lindex [padrow mi0 top] 0] + 0.08}]
rect m2 [expr {$x - 0.15}] 3.60 10.95 3.86
rect m2 10.65 2.72 10.95 3.86

# ENB
lassign [padrow mt1 bottom] y1 y2
rect m1 [expr {[sx mi1 1] - 0.13}] $y1 [expr {[gx mt1 0] + 0.13}] $y2
foreach {name i} {mi1 1 mi0 0} {
    cut [sx $name $i] 1.85 2.05
}
rect m2 [expr {[sx mi1 1] - 0.15}] 1.80 [expr {[sx mi0 0] + 0.15}] 2.10

# PORTS
pin vdd m2 0.78 10.75 [expr {$width - 0.78}] 11.75
pin vss m1 0 0 $width $tie
lassign [padrow mp0 top] y1 y2
pin vbp m1 [expr {[gx mp0 1] - 0.2}] $y1 [expr {[gx mp0 1] + 0.2}] $y2
pin vbpc m2 7.80 2.52 8.20 2.82
pin en m2 7.80 3.60 8.20 3.86
pin out m2 [expr {[sx mp1 1] - 0.15}] [lindex $outbus 0] [expr {[sx mp1 7] + 0.15}] [lindex $outbus 1]

# OUTPUT
finish coarse_source
