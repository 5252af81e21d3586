# Opens the cell with DRC off while it is drawn and an empty table of devices.
proc begin {cell} {
    global fets
    drc off
    load $cell -silent
    set fets [dict create]
}

# Writes the cell's GDS into the folder that Magic runs in, and quits.
proc finish {cell} {
    select top cell
    gds write $cell.gds
    quit -noprompt
}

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
    # A diffusion narrower than 0.3 um widens to 0.3 um at its contacts, and a PMOS well follows it.
    if {$kind eq "pmos" && !$botc} {
        set below [expr {$below + max(0.3 - $w, 0) / 2.0}]
    }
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

# vias from metal1 up to metal2 or metal3 at x y with 0.3 um pads, for heads and tight spots.
# The metal2 pad reaches below and above y, for its least area.
proc slimstack {x y {top 2} {below 0.25} {above 0.25}} {
    via $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - $below}] [expr {$x + 0.15}] [expr {$y + $above}]
    if {$top >= 3} {
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# vias from metal low up to metal high at x y, each metal with a 0.4 um pad
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# A MIM capacitor centred at x y. Its Metal5 bottom plate reaches 0.6 um past the MIM, and
# its TopMetal1 covers it less 0.2 um, or 1.64 um square at least. The generator refuses
# sides under 2 um unless its own minimum is lowered to the rule's 1.14 um.
proc mim {name w x y} {
    set half [expr {$w / 2.0 + 0.6}]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x - $half}]um [expr {$y - $half}]um
    magic::gencell sg13g2::cap_cmim $name w $w l $w wmin 1.14 lmin 1.14 doports 0
}

# TopVia1 from Metal5 to TopMetal1 at x y
proc topvia {x y} {
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

# An rppd turned to run along x, its lower left corner at x y. Each end has a 0.43 um contact
# head, whose metal1 is only the 0.16 um over its contacts, centred 0.15 um in from the end, so
# a via there needs metal1 of its own.
proc res {name w l x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rppd $name w $w l $l guard 0 bar 0 vias 0 doports 0
    clockwise 90
}
