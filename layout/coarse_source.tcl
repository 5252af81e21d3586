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
proc rect {type x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}

# via1 cuts in a 0.2 um column at x from y1 to y2
proc cut {x y1 y2} {
    rect via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# one via1 with 0.05 um of metal around it on both sides
proc via {x y} {
    cut $x [expr {$y - 0.1}] [expr {$y + 0.1}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc pin {name type x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $type
    port make
}

# A kit MOS generator places the device's bounding box at the box corner. That box
# reaches 0.31 um past the diffusion (the PMOS well) and the gate contacts 0.37 um.
proc fet {name kind sizes x y {topc 1} {botc 0}} {
    global fets
    dict with sizes {}
    set ruleset $sg13g2::ruleset
    set pad [expr {[dict get $ruleset gate_to_polycont] + [dict get $ruleset poly_surround] \
                   + [dict get $ruleset contact_size] / 2.0}]
    set well [expr {$kind eq "pmos" ? [dict get $ruleset sub_surround] : 0}]
    set below [expr {$botc ? $pad : ($kind eq "pmos" ? $well : [dict get $ruleset gate_extension])}]
    box values [expr {$x - $well}]um [expr {$y - $below}]um [expr {$x - $well}]um [expr {$y - $below}]um
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf $nf topc $topc botc $botc \
        conn_gates 0 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0
    dict set fets $name [list x $x y $y w $w l $l nf $nf]
}

# Contacts are centred 0.15 um inside the diffusion, and gates begin 0.19 um past them.

# diffusion strip i of a device: contact centre
proc sx {name i} {
    global fets
    dict with fets $name {}
    return [expr {$x + 0.15 + $i * ($l + 0.38)}]
}

# gate i of a device: centre
proc gx {name i} {
    global fets
    dict with fets $name {}
    return [expr {$x + 0.34 + $l / 2.0 + $i * ($l + 0.38)}]
}

# strip i carried on in metal1 past the diffusion up or down to height to
proc strip {name i to} {
    global fets
    dict with fets $name {}
    set c [sx $name $i]
    if {$to < $y} {
        rect m1 [expr {$c - 0.13}] $to [expr {$c + 0.13}] [expr {$y + 0.1}]
    } else {
        rect m1 [expr {$c - 0.13}] [expr {$y + $w - 0.1}] [expr {$c + 0.13}] $to
    }
}

# gate contact row, 0.14 to 0.30 um past the diffusion
proc padrow {name side} {
    global fets
    dict with fets $name {}
    if {$side eq "top"} {
        return [list [expr {$y + $w + 0.14}] [expr {$y + $w + 0.30}]]
    }
    return [list [expr {$y - 0.30}] [expr {$y - 0.14}]]
}

proc padhalf {name} {
    global fets
    dict with fets $name {}
    return [expr {max($l - 0.14, 0.16) / 2.0 + 0.05}]
}

# metal1 bar over gate contacts first to last, grown by extra away from the gates,
# reaching x = right at least
proc gatebar {name first last side {extra 0} {right 0}} {
    lassign [padrow $name $side] y1 y2
    if {$side eq "top"} {set y2 [expr {$y2 + $extra}]} else {set y1 [expr {$y1 - $extra}]}
    set x2 [expr {max([gx $name $last] + [padhalf $name], $right)}]
    rect m1 [expr {[gx $name $first] - [padhalf $name]}] $y1 $x2 $y2
}

# a dummy's gate contact joined to the outer strip beside it
proc dummytie {name gate i side} {
    lassign [padrow $name $side] y1 y2
    set c [sx $name $i]
    set g [gx $name $gate]
    set h [padhalf $name]
    strip $name $i [expr {$side eq "top" ? $y2 : $y1}]
    rect m1 [expr {min($c - 0.13, $g - $h)}] $y1 [expr {max($c + 0.13, $g + $h)}] $y2
}

# START
drc off
load coarse_source -silent
set fets [dict create]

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
select top cell
gds write coarse_source.gds
quit -noprompt
