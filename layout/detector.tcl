# SIZES (um)
set mirror {w 2 l 1 nf 33}     ;# MB, MT1, MT2 and MT4 in 2 um units, a dummy at each end
set pair {w 4 l 0.5 nf 4}      ;# M1 and M2, two fingers of each in a row
set pairdummy {w 4 l 0.5 nf 1}
set decision {w 1 l 0.3 nf 4}  ;# M5 and M6, ABBA
set cross {w 0.5 l 0.3 nf 2}   ;# M9 and M10 on one rtop strip
set buffer {w 1.5 l 0.2 nf 2}  ;# M17 and M16 on one tn strip
set mirrorp {w 3 l 0.13 nf 2}  ;# M14 and M13 on one top strip
set m12 {w 2 l 0.13 nf 2}
set mh {w 2 l 0.13 nf 4}
set m18 {w 2 l 0.13 nf 1}
set m19 {w 0.5 l 0.13 nf 1}
set mcn {w 0.15 l 0.13 nf 1}
set mi0 {w 1.5 l 0.3 nf 1}
set mi1 {w 0.8 l 0.13 nf 1}
set mi2 {w 0.3 l 0.13 nf 1}
set mj0 {w 1 l 0.13 nf 1}
set mj1 {w 2 l 0.13 nf 1}
set mk0 {w 2 l 0.13 nf 1}
set mk1 {w 4 l 0.13 nf 1}
set mpd {w 0.5 l 0.13 nf 1}

set tie 0.30
set width 47.24
set height 18.80

source [file join [file dirname [info script]] draw.tcl]

# START
begin detector

# DEVICES
fet mirror nmos $mirror 0.70 0.70
fet pairhigh nmos $pair 2.09 12.10 1 0
fet pairlow nmos $pair 2.09 7.10 0 1
fet dummyhighleft nmos $pairdummy 0.70 12.10 1 0
fet dummyhighright nmos $pairdummy 6.12 12.10 1 0
fet dummylowleft nmos $pairdummy 0.70 7.10 0 1
fet dummylowright nmos $pairdummy 6.12 7.10 0 1
res r2 1 20 9.60 5.45
res r4 0.5 16 9.60 6.93
res r3 0.5 16 9.60 15.77
res r1 1 20 9.60 16.75
fet decision nmos $decision 10.60 8.40 1 1
fet buffer nmos $buffer 14.30 8.40 1 1
fet m18 nmos $m18 16.50 8.40
fet m19 nmos $m19 17.90 8.40
fet mcn nmos $mcn 19.30 8.40
fet mi0 nmos $mi0 20.70 8.40
fet mi2 nmos $mi2 22.30 8.40
fet mj0 nmos $mj0 23.70 8.40
fet mk0 nmos $mk0 27.20 8.40
fet mpd nmos $mpd 44.60 5.40
fet cross pmos $cross 10.60 11.40
fet mirrorp pmos $mirrorp 14.44 11.40
fet m12 pmos $m12 17.30 11.40 0 1
fet mi1 pmos $mi1 20.785 11.40 0 1
fet mj1 pmos $mj1 23.70 11.40 0 1
fet mk1 pmos $mk1 27.20 11.40 0 1
fet mh pmos $mh 31.00 11.40 0 1

# SUBSTRATE TIES
# The left column and the column right of the input pair fence the pair in. The right one
# takes vss from the mirror row in metal2.
foreach {x1 y1 x2 y2} [list 0 0 $width $tie 0 0 $tie $height [expr {$width - $tie}] 0 $width $height \
                          0 [expr {$height - $tie}] $width $height 7.70 3.60 8.00 $height] {
    rect psc $x1 $y1 $x2 $y2
}
# Magic sets the last contact of a free tie end 0.04 um from its end, so the end gets more
# diffusion.
rect psd 7.70 3.45 8.00 3.65
set x [sx mirror 5]
cut $x 1.40 1.60
rect m2 [expr {$x - 0.15}] 1.30 [expr {$x + 0.15}] 3.95
rect m2 [expr {$x - 0.15}] 3.65 8.00 3.95
cut 7.85 3.70 3.90

# MIRROR ROW
# Units of two fingers about one drain, vss between units. MT1, MT2 and MT4 share the centroid
# of unit 7, and MB ends the row with its drain beside the right dummy.
set units {1 2 1 4 1 2 1 2 1 2 1 4 1 2 1}
for {set i 1} {$i <= 31} {incr i 2} {strip mirror $i 0.15}
strip mirror 0 0.15
dummytie mirror 0 0 top
set ibiasbar [list [expr {[gx mirror 1] - [padhalf mirror]}] 2.84 [expr {[sx mirror 33] + 0.13}] 3.10]
rect m1 {*}$ibiasbar
rect m1 [gx mirror 31] 2.55 [expr {[sx mirror 33] + 0.13}] 3.10

# TAIL BUSES
# Each drain rises in metal2 over the gate bar to its bus in metal3: tail1 (MT1) on top, then
# tail2 (MT2) and tn (MT4).
set busy {1 4.80 2 4.20 4 3.60}
dict for {kind y} $busy {
    set xs {}
    for {set u 0} {$u < 15} {incr u} {
        if {[lindex $units $u] != $kind} continue
        set x [sx mirror [expr {2 * $u + 2}]]
        lappend xs $x
        cut $x 2.25 2.45
        rect m2 [expr {$x - 0.15}] 2.15 [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
}

# INPUT PAIR
# ABBA over BAAB about the centre (4.00, 11.60). The wiring of inp turns into that of inn
# under a half turn about it, and d1 into d2, so both inputs see the same metal.
set xc 4.00
set yc 11.60

# dummies tied to the fence
foreach {name side x1 x2} {dummyhighleft top 0 1.86 dummyhighright top 6.14 8.00
                           dummylowleft bottom 0 1.86 dummylowright bottom 6.14 8.00} {
    set y [expr {$side eq "top" ? 16.10 + 0.45 : 7.10 - 0.45}]
    foreach i {0 1} {strip $name $i $y}
    lassign [padrow $name $side] y1 y2
    rect m1 $x1 $y1 $x2 $y2
}

# tail1: strips 1 and 3 of both rows, joined across the gap, leaving downward in metal3
foreach i {1 3} {
    set x [sx pairhigh $i]
    rect m1 [expr {$x - 0.13}] 11.00 [expr {$x + 0.13}] 12.20
}
rect m1 [expr {[sx pairhigh 1] - 0.13}] [expr {$yc - 0.13}] [expr {[sx pairhigh 3] + 0.13}] [expr {$yc + 0.13}]
rect m1 4.75 [expr {$yc - 0.15}] 5.15 [expr {$yc + 0.15}]
cut 5.00 [expr {$yc - 0.10}] [expr {$yc + 0.10}]
rect m2 4.85 [expr {$yc - 0.25}] 5.15 [expr {$yc + 0.25}]
rect via2 4.90 [expr {$yc - 0.10}] 5.10 [expr {$yc + 0.10}]
rect m3 4.85 4.65 5.15 [expr {$yc + 0.15}]

# d1 and d2: a metal2 line over each row's outer strips, and a drop to the middle strip of the
# other row. Both lines leave to the right under inn, and run out under inp on the left, so
# that each input crosses both.
foreach {name y} {pairhigh 15.10 pairlow 8.10} {
    foreach i {0 4} {cut [sx $name $i] [expr {$y - 0.10}] [expr {$y + 0.10}]}
}
rect m2 0 14.95 9.35 15.25
rect m2 0 7.95 10.35 8.25
foreach {x y1 y2 ylanding} {3.52 10.10 15.25 10.10 4.48 7.95 13.10 13.10} {
    rect m2 [expr {$x - 0.10}] [expr {min($y1, $ylanding - 0.15)}] [expr {$x + 0.10}] [expr {max($y2, $ylanding + 0.15)}]
    rect m2 [expr {min($x - 0.10, $xc - 0.15)}] [expr {$ylanding - 0.15}] [expr {max($x + 0.10, $xc + 0.15)}] [expr {$ylanding + 0.15}]
    cut $xc [expr {$ylanding - 0.10}] [expr {$ylanding + 0.10}]
}

# inp: A0 and A3 of the high row in a metal2 line above it, the left column in metal3 down to
# the low row, where A1 and A2 share a bar. inn is the same turned half round.
foreach {row gates ylevel} {pairhigh {0 3} 16.39 pairlow {0 3} 6.81} {
    foreach i $gates {
        set g [gx $row $i]
        rect m1 [expr {$g - 0.23}] [expr {$ylevel - 0.15}] [expr {$g + 0.23}] [expr {$ylevel + 0.15}]
        cut $g [expr {$ylevel - 0.10}] [expr {$ylevel + 0.10}]
    }
}
rect m2 0 16.24 [expr {[gx pairhigh 3] + 0.15}] 16.54
rect m2 [expr {[gx pairlow 0] - 0.15}] 6.66 8.00 6.96
gatebar pairhigh 1 2 top 0.10
gatebar pairlow 1 2 bottom 0.10
rect m1 [expr {$xc - 0.15}] 6.20 [expr {$xc + 0.15}] 6.96
rect m1 [expr {$xc - 0.15}] 16.24 [expr {$xc + 0.15}] 17.00
stack $xc 6.20 1 3
stack $xc 17.00 1 3
rect m3 0 6.05 [expr {$xc + 0.20}] 6.35
rect m3 [expr {$xc - 0.20}] 16.85 8.00 17.15
rect m3 0 6.05 0.30 16.54
rect m3 7.70 6.66 8.00 17.15
rect via2 0.05 16.29 0.25 16.49
rect via2 7.75 6.71 7.95 6.91

# LOAD HEADS
# d1 and d2 turn to their loads' heads and the decision pair's gates. d1 turns left of the heads,
# away from e1's riser, d2 right of them, away from inn. e1 leaves its head to the right.
set xhead 9.75
set d1turn 9.25
set d2turn 10.25
slimstack $xhead 17.55
slimstack $xhead 5.65
rect m2 [expr {$d1turn - 0.10}] 9.54 [expr {$d1turn + 0.10}] 17.70
rect m2 [expr {$d1turn - 0.10}] 17.40 $xhead 17.70
rect m2 [expr {$d2turn - 0.10}] 5.50 [expr {$d2turn + 0.10}] 8.25
rect m2 $xhead 5.50 [expr {$d2turn + 0.10}] 5.80
slimstack $xhead 16.02 3
slimstack $xhead 7.18 3

# DECISION PAIR
# d1 reaches A0 and A3 over the top in metal2, d2 the bar of B1 and B2 at the bottom. e1 runs
# in metal3 above the row, kept 0.5 um over d1's line, e2 below it, and tail2 leaves each tail
# strip in metal4.
foreach i {0 3} {via [gx decision $i] 9.69}
rect m2 [expr {$d1turn - 0.10}] 9.54 [expr {[gx decision 3] + 0.15}] 9.84
gatebar decision 1 2 bottom 0.15
rect m2 [expr {$d2turn - 0.10}] 7.95 [expr {[sx decision 2] + 0.15}] 8.25
cut [sx decision 2] 8.00 8.20
foreach i {1 3} {
    set x [sx decision $i]
    stack $x 8.75 1 4
    rect m4 [expr {$x - 0.2}] 4.05 [expr {$x + 0.2}] 8.75
    rect via3 [expr {$x - 0.1}] 4.10 [expr {$x + 0.1}] 4.30
}
set e1y 10.55
rect m3 [expr {[sx decision 0] - 0.15}] [expr {$e1y - 0.15}] [expr {[sx decision 4] + 0.15}] [expr {$e1y + 0.15}]
rect m3 [expr {[sx decision 4] - 0.15}] 10.05 [expr {[gx buffer 0] + 0.20}] 10.35
rect m3 [expr {$xhead - 0.15}] 15.87 [expr {[sx cross 0] + 0.15}] 16.17
foreach i {0 4} {
    set x [sx decision $i]
    stack $x 9.05 1 3
    rect m3 [expr {$x - 0.15}] 9.05 [expr {$x + 0.15}] $e1y
}
set e2y 7.18
rect m3 [expr {$xhead - 0.15}] [expr {$e2y - 0.15}] [expr {[gx buffer 1] + 0.15}] [expr {$e2y + 0.15}]
set x [sx decision 2]
rect m3 [expr {$x - 0.15}] $e2y [expr {$x + 0.15}] 8.90
stack $x 8.90 1 4
rect m4 [expr {$x - 0.2}] 8.90 [expr {$x + 0.2}] 11.65

# CROSS-COUPLED PAIR
# M9's gate takes e2 through metal2, M10's e1 through metal3, and rtop leaves the middle strip
# in metal4.
set x [sx cross 2]
stack $x 11.65 1 4
via [gx cross 0] 12.25
rect m2 [expr {[gx cross 0] - 0.15}] 12.10 [expr {$x + 0.15}] 12.40
rect m2 [expr {$x - 0.15}] 11.65 [expr {$x + 0.15}] 12.40
set x [gx cross 1]
rect m1 [expr {$x - 0.13}] 12.04 [expr {$x + 0.13}] 12.85
stack $x 12.85 1 3
set x [sx cross 0]
slimstack $x 11.65 3 0.40 0.15
rect m3 [expr {$x - 0.15}] $e1y [expr {$x + 0.15}] 16.17
rect m3 [expr {$x - 0.15}] 12.70 [gx cross 1] 13.00
set rtopy 13.80
set x [sx cross 1]
stack $x 11.65 1 4
rect m4 [expr {$x - 0.2}] 11.65 [expr {$x + 0.2}] [expr {$rtopy + 0.15}]

# BUFFER
# M17 and M16 share tn, which leaves in metal4 and reaches M18 in metal3. o leaves M17 to the
# left and nb rises straight to M13, so that neither meets e1's via on M17's gate.
set x [gx buffer 0]
stack $x 10.25 1 3
set x [gx buffer 1]
rect m1 [expr {$x - 0.13}] 7.65 [expr {$x + 0.13}] 8.26
stack $x 7.85 1 3
rect m3 [expr {$x - 0.15}] $e2y [expr {$x + 0.15}] 8.05
set tny 8.75
stack [sx buffer 1] $tny 1 4
rect m4 [expr {[sx buffer 1] - 0.2}] 3.45 [expr {[sx buffer 1] + 0.2}] $tny
rect via3 [expr {[sx buffer 1] - 0.1}] 3.50 [expr {[sx buffer 1] + 0.1}] 3.70
stack [sx m18 0] $tny 1 3
rect m3 [sx buffer 1] [expr {$tny - 0.15}] [sx m18 0] [expr {$tny + 0.15}]

set ohigh 12.00
via [sx buffer 0] 9.15
rect m2 14.00 9.00 [expr {[sx buffer 0] + 0.15}] 9.30
rect m2 14.00 9.00 14.20 [expr {$ohigh + 0.15}]
rect m2 14.00 [expr {$ohigh - 0.15}] [expr {[sx mirrorp 0] + 0.15}] [expr {$ohigh + 0.15}]
cut [sx mirrorp 0] [expr {$ohigh - 0.10}] [expr {$ohigh + 0.10}]
set oy 10.90
stack 14.10 $oy 2 3

set x [sx buffer 2]
via $x 9.55
rect m2 [expr {$x - 0.10}] 9.55 [expr {$x + 0.10}] [expr {$ohigh + 0.15}]
cut $x [expr {$ohigh - 0.10}] [expr {$ohigh + 0.10}]
rect m2 [expr {$x - 0.10}] 10.75 [expr {[gx m18 0] + 0.15}] 11.05
rect m1 [expr {[gx m18 0] - 0.13}] 10.54 [expr {[gx m18 0] + 0.13}] 11.05
via [gx m18 0] 10.90

# M13 is the mirror's diode, its drain tied to the gate bar.
gatebar mirrorp 0 1 top 0 [expr {[sx mirrorp 2] + 0.13}]
strip mirrorp 2 14.70

# TOP NET
set topy 12.60
rect m2 [expr {[sx mirrorp 1] - 0.15}] [expr {$topy - 0.15}] [expr {[sx mi1 0] + 0.15}] [expr {$topy + 0.15}]
cut [sx mirrorp 1] [expr {$topy - 0.10}] [expr {$topy + 0.10}]
cut [sx m12 1] [expr {$topy - 0.10}] [expr {$topy + 0.10}]
set x [sx mi1 0]
cut $x 11.65 11.85
rect m2 [expr {$x - 0.15}] 11.60 [expr {$x + 0.15}] $topy
# MCN's strips are 0.16 um tall, so its via pad hangs below the diffusion.
set x [sx mcn 1]
via $x 8.405
rect m2 [expr {$x - 0.15}] 8.255 20.45 8.555
rect m2 20.25 8.255 20.45 [expr {$topy + 0.15}]

# PD
# pd runs in metal4 between the rows. M19's gate rises in metal1 to the bar of M12's gates.
set pdy 10.20
set x [gx m19 0]
rect m1 [expr {$x - 0.13}] [lindex [padrow m19 top] 0] [expr {$x + 0.13}] 11.26
gatebar m12 0 1 bottom 0.10 [expr {$x + 0.13}]
set x [gx m12 0]
rect m1 [expr {$x - 0.13}] $pdy [expr {$x + 0.13}] 11.26
stack $x $pdy 1 4
rect m4 [expr {$x - 0.2}] [expr {$pdy - 0.15}] [gx mpd 0] [expr {$pdy + 0.15}]
set x [gx mi2 0]
rect m1 [expr {$x - 0.13}] [lindex [padrow mi2 top] 0] [expr {$x + 0.13}] [expr {$pdy + 0.2}]
stack $x $pdy 1 4
gatebar mh 0 3 bottom 0.10
set x [sx mh 2]
rect m1 [expr {$x - 0.13}] $pdy [expr {$x + 0.13}] 11.26
stack $x $pdy 1 4
set x [gx mpd 0]
rect m4 [expr {$x - 0.2}] 6.50 [expr {$x + 0.2}] $pdy
rect m1 [expr {$x - 0.13}] [lindex [padrow mpd top] 0] [expr {$x + 0.13}] 6.70
stack $x 6.50 1 4

# O
# o joins M19 and MCN in metal1 below the row, and reaches MI0 and MI1 in metal3.
rect m1 [expr {[sx m19 1] - 0.13}] 8.40 [expr {[sx mcn 0] + 0.13}] 8.56
set x [gx mi0 0]
rect m1 [expr {$x - 0.13}] [lindex [padrow mi0 top] 0] [expr {$x + 0.13}] [lindex [padrow mi1 bottom] 1]
stack $x $oy 1 3
rect m3 14.10 [expr {$oy - 0.15}] [expr {$x + 0.2}] [expr {$oy + 0.15}]
set x [sx m19 1]
via $x 8.65
rect m2 [expr {$x - 0.10}] 8.50 [expr {$x + 0.10}] $oy
stack $x $oy 2 3

# OB
set x 21.85
via [sx mi0 1] 9.60
rect m2 [sx mi0 1] 9.45 [expr {$x + 0.10}] 9.75
rect m2 [expr {$x - 0.10}] 9.30 [expr {$x + 0.10}] 11.95
rect m2 [expr {[sx mi1 1] - 0.15}] 11.65 [expr {$x + 0.10}] 11.95
cut [sx mi1 1] 11.70 11.90
rect m1 [expr {[sx mi0 1] - 0.13}] 8.40 [expr {[sx mi2 0] + 0.13}] 8.56
stack $x 9.30 2 3
set x [gx mcn 0]
rect m3 [expr {$x - 0.20}] 9.15 21.95 9.45
stack $x 9.30 1 3
rect m1 [expr {$x - 0.20}] 8.765 [expr {$x + 0.20}] 9.50
set x [gx mj0 0]
rect m1 [expr {$x - 0.13}] [lindex [padrow mj0 top] 0] [expr {$x + 0.13}] [lindex [padrow mj1 bottom] 1]
rect m2 21.75 [expr {$oy - 0.15}] [expr {$x + 0.15}] [expr {$oy + 0.15}]
via $x $oy

# OC
set x 24.70
via [sx mj0 1] 9.00
rect m2 [sx mj0 1] 8.85 [expr {$x + 0.10}] 9.15
rect m2 [expr {$x - 0.10}] 8.85 [expr {$x + 0.10}] 12.15
rect m2 [sx mj1 1] 11.85 [expr {$x + 0.10}] 12.15
via [sx mj1 1] 12.00
stack $x $oy 2 3
set x [gx mk0 0]
rect m1 [expr {$x - 0.13}] [lindex [padrow mk0 top] 0] [expr {$x + 0.13}] [lindex [padrow mk1 bottom] 1]
stack $x $oy 1 3
rect m3 24.50 [expr {$oy - 0.15}] $x [expr {$oy + 0.15}]

# OUT
# out runs beside the drains, clear of oc's via on the gate line.
set x [sx mk0 1]
set outline {28.05 9.65 28.35 14.15}
rect m2 {*}$outline
foreach y {9.80 12.00 14.00} {
    cut $x [expr {$y - 0.10}] [expr {$y + 0.10}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] 28.35 [expr {$y + 0.15}]
}

# VSS
# The small devices' sources meet in metal2 under the row, fed in metal4 from the mirror row.
# MK0 has a feed of its own, since the line may not cross rtop.
set vssy 7.85
rect m2 [expr {[sx m18 1] - 0.15}] [expr {$vssy - 0.15}] [expr {[sx mj0 0] + 0.15}] [expr {$vssy + 0.15}]
rect m2 [expr {[sx mirror 19] - 0.20}] [expr {$vssy - 0.15}] [expr {[sx mk0 0] + 0.15}] [expr {$vssy + 0.15}]
foreach {name i} {m18 1 m19 0 mi0 0 mi2 1 mj0 0 mk0 0} {
    strip $name $i [expr {$vssy - 0.15}]
    cut [sx $name $i] [expr {$vssy - 0.10}] [expr {$vssy + 0.10}]
}
foreach i {15 19} {
    set x [sx mirror $i]
    stack $x 1.40 1 4
    rect m4 [expr {$x - 0.2}] 1.40 [expr {$x + 0.2}] $vssy
    stack $x $vssy 2 4
}
strip mpd 1 5.50
rect m1 [sx mpd 1] 5.50 $width 5.80

# IBIAS
set x [sx mpd 0]
via $x 5.65
rect m2 [expr {$x - 0.15}] 2.82 [expr {$x + 0.15}] 5.80
via $x 2.97

# RTOP
# One metal2 line along each column of heads, joined in metal4 to the cross-coupled pair and
# to MH.
foreach {x y1 y2} {26.31 7.18 16.02 30.31 5.65 17.55} {
    rect m2 [expr {$x - 0.15}] [expr {$y1 - 0.25}] [expr {$x + 0.15}] [expr {$y2 + 0.25}]
    foreach y [list $y1 $y2] {via $x $y}
    stack $x $rtopy 2 4
}
rect m4 [expr {[sx cross 1] - 0.2}] [expr {$rtopy - 0.15}] 30.51 [expr {$rtopy + 0.15}]
rect m2 30.16 11.85 [expr {[sx mh 4] + 0.15}] 12.15
foreach i {0 2 4} {cut [sx mh $i] 11.90 12.10}

# UNUSED GATE PADS
# Pads at the far end of a gate carry only the gate, and grow to the least metal1 area.
foreach i {1 2} {
    set x [gx decision $i]
    rect m1 [expr {$x - 0.13}] 9.54 [expr {$x + 0.13}] 9.90
}
foreach i {0 3} {
    set x [gx decision $i]
    rect m1 [expr {$x - 0.13}] 7.90 [expr {$x + 0.13}] 8.26
}
set x [gx buffer 0]
rect m1 [expr {$x - 0.13}] 7.90 [expr {$x + 0.13}] 8.26
set x [gx buffer 1]
rect m1 [expr {$x - 0.13}] 10.04 [expr {$x + 0.13}] 10.40

# WELL AND TIES
set vddy 13.20
rect nwell 10.29 10.95 34.29 15.00
rect nwell 26.89 10.95 28.32 15.80
foreach {x1 x2} {12.90 13.20 33.75 34.05} {
    rect nsc $x1 11.25 $x2 14.70
}
rect m3 12.85 [expr {$vddy - 0.15}] 34.10 [expr {$vddy + 0.15}]
foreach x [list 13.05 33.90 [sx m12 0] [sx m12 2] [sx mj1 0] [sx mh 1] [sx mh 3]] {
    stack $x $vddy 1 3
}
slimstack [sx mk1 0] $vddy 3

# PORTS
pin vss m1 0 0 $width $tie
pin vdd m3 33.00 [expr {$vddy - 0.15}] 34.10 [expr {$vddy + 0.15}]
pin inp m3 0 6.05 0.30 16.54
pin inn m3 7.70 6.66 8.00 17.15
pin ibias m1 45.20 2.84 46.00 3.10
pin pd m4 40.00 [expr {$pdy - 0.15}] 41.00 [expr {$pdy + 0.15}]
pin out m2 {*}$outline

# OUTPUT
finish detector
