# SIZES (um)
set core {w 3 l 1 nf 4}        ;# MN0 (15u/1u in 5), MR0 and MT0 (6u/1u in 2) in two islands
set mq0 {w 0.3 l 1 nf 2}       ;# with the left end's dummy
set mq1 {w 5 l 1 nf 1}
set mb0 {w 2 l 1 nf 1}
set mb2 {w 1 l 1 nf 1}
set mo0 {w 1 l 1 nf 2}         ;# with the right end's dummy
set mn1 {w 1 l 0.13 nf 5}
set mx {w 0.5 l 0.3 nf 1}
set mw {w 0.3 l 0.13 nf 2}     ;# MW1 and MW0 on one sn strip
set mq2 {w 0.5 l 0.13 nf 1}
set mq3 {w 0.9 l 0.13 nf 2}
set mm {w 1 l 2 nf 1}          ;# MM0, MM1
set mc {w 8 l 2 nf 1}          ;# MC0, MC1
set mdpair {w 1 l 0.5 nf 4}    ;# MD0 and MD1 interleaved, 2u/0.5u in 2 each
set mf {w 2 l 0.5 nf 1}        ;# MF0, MF1
set mr1 {w 0.9 l 1 nf 1}
set mi {w 1 l 0.13 nf 2}       ;# MI0 and MI2 on one vss strip
set mrf {w 0.15 l 20 nf 1}
set mk {w 1 l 0.5 nf 1}        ;# MK0, MK1
set mupair {w 4 l 1 nf 2}      ;# MU0 and MU1 on one vdd strip
set mspair {w 2 l 1 nf 2}      ;# MS0 and MS1 on one vdd strip
set mb1 {w 2 l 1 nf 1}
set mq4 {w 2 l 1 nf 1}
set mb3 {w 0.3 l 2 nf 1}
set mxp {w 1 l 0.5 nf 1}
set mip {w 2 l 0.13 nf 2}      ;# MI1 and MI3 on one vdd strip
set mo1 {w 0.15 l 20 nf 1}

set tie 0.30
set width 26.00
set height 29.00

source [file join [file dirname [info script]] draw.tcl]

# START
begin fine_sink

# VBN ROW
# Tops line up under one gate bar. MN0's fingers share their islands with the reference
# replica MR0 and the tail MT0, vss between every two devices, so MR0 ends the right island
# with nref and the left island ends with one of MN0's drains.
set top 5.70
fet mq0 nmos $mq0 0.70 [expr {$top - 0.3}]
fet mq1 nmos $mq1 4.06 [expr {$top - 5}]
fet mb0 nmos $mb0 6.04 [expr {$top - 2}]
fet coreleft nmos $core 8.02 [expr {$top - 3}]
fet coreright nmos $core 14.14 [expr {$top - 3}]
fet mb2 nmos $mb2 20.26 [expr {$top - 1}]
fet mo0 nmos $mo0 22.24 [expr {$top - 1}]

# CASCODE AND SWITCHES
fet mn1 nmos $mn1 14.75 7.10
fet mw nmos $mw 9.60 7.10
fet mx nmos $mx 18.00 7.10
fet mq2 nmos $mq2 3.55 7.10
fet mq3 nmos $mq3 5.00 7.10

# BOOSTER
fet mm0 nmos $mm 9.82 10.60
fet mc0 nmos $mc 12.80 10.60
fet mc1 nmos $mc 15.78 10.60
fet mm1 nmos $mm 18.76 10.60
fet mdpair nmos $mdpair 8.70 17.60
fet mf0 pmos $mf 1.60 15.00
fet mf1 pmos $mf 5.50 15.00
fet mr1 nmos $mr1 19.00 17.70
fet mi nmos $mi 23.30 13.00
fet mrf nmos $mrf 0.70 19.45

# PMOS
fet mk0 pmos $mk 14.30 21.20 0 1
fet mk1 pmos $mk 15.78 21.20 0 1
fet mupair pmos $mupair 14.30 22.90
fet mspair pmos $mspair 4.00 24.90
fet mb1 pmos $mb1 8.50 24.90
fet mq4 pmos $mq4 1.40 24.90
fet mb3 pmos $mb3 19.26 21.20
fet mip pmos $mip 23.30 21.20
fet mxp pmos $mxp 20.00 24.00 0 1
fet mo1 pmos $mo1 3.40 27.90

# WELLS AND TIES
# The substrate ring and a row of ties under the booster give vss. The PMOS well has its tie
# on three sides, and MO1's gate reaches the substrate ring over the open fourth.
foreach {x1 y1 x2 y2} [list 0 0 $width $tie 0 [expr {$height - $tie}] $width $height \
                          0 0 $tie $height [expr {$width - $tie}] 0 $width $height \
                          $tie 9.85 [expr {$width - $tie}] 10.15] {
    rect psc $x1 $y1 $x2 $y2
}
set wellbottom 20.00
set welltop 28.46
rect nwell 0.54 $wellbottom [expr {$width - 0.54}] $welltop
foreach {x1 y1 x2 y2} [list 0.78 20.24 [expr {$width - 0.78}] 20.54 \
                          0.78 20.24 1.08 28.00 [expr {$width - 1.08}] 20.24 [expr {$width - 0.78}] 28.00] {
    rect nsc $x1 $y1 $x2 $y2
}

# The followers each sit in a well of their own, tied to their source.
foreach {x1 x2 tap} {0.76 3.09 1.00 5.19 7.54 7.00} {
    rect nwell $x1 14.69 $x2 17.31
    rect nsc $tap 15.00 [expr {$tap + 0.30}] 17.00
}

# VSS
foreach {name strips} {mq0 {0 1} mq1 {1} mb0 {0} coreleft {1 3} coreright {1 3} mb2 {0} mo0 {1 2}} {
    foreach i $strips {strip $name $i 0.15}
}
dummytie mq0 0 0 top
dummytie mo0 1 2 top
foreach {name i} {mm0 0 mm1 1 mi 1 mf0 1 mf1 0} {strip $name $i 10.00}

# VBN
set vbnbar [list [expr {[gx mq0 1] - [padhalf mq0]}] 5.84 [expr {[gx mo0 0] + [padhalf mo0]}] 6.10]
rect m1 {*}$vbnbar

# DRAIN RISERS
# Each drain of the vbn row rises in metal2 over the gate bar from a via inside its strip.
foreach {name i} {mq1 0 mb0 1 coreleft 0 coreleft 2 coreleft 4 coreright 0 coreright 2 coreright 4 mb2 1 mo0 0} {
    cut [sx $name $i] 5.25 5.45
}
strip mq0 2 4.85
cut [sx mq0 2] 4.95 5.15

# ND
# nd runs in one metal1 bar under the cascode and its two switches.
set ndbar {6.45 6.75}
rect m1 [expr {[sx mw 2] - 0.13}] [lindex $ndbar 0] [expr {[sx mx 0] + 0.13}] [lindex $ndbar 1]
foreach {name i} {coreleft 2 coreleft 4 coreright 2} {
    set x [sx $name $i]
    rect m2 [expr {$x - 0.15}] 5.15 [expr {$x + 0.15}] [lindex $ndbar 1]
    cut $x 6.50 6.70
}
foreach {name i} {mn1 0 mn1 2 mn1 4 mw 2 mx 0} {strip $name $i [lindex $ndbar 0]}

# NDR AND QB
rect m1 [expr {[sx mq0 2] - 0.15}] [lindex $ndbar 0] [expr {[sx mw 0] + 0.13}] [lindex $ndbar 1]
set x [sx mq0 2]
rect m2 [expr {$x - 0.15}] 4.85 [expr {$x + 0.15}] [lindex $ndbar 1]
cut $x 6.50 6.70
foreach {name i} {mq2 0 mq3 0 mq3 2 mw 0} {strip $name $i [lindex $ndbar 0]}
set x [sx mq1 0]
rect m2 [expr {$x - 0.15}] 5.15 [expr {$x + 0.15}] 7.55
cut $x 7.25 7.45

# OUT
# out is short and wide, straight over the cascode's drains.
set outbus {7.30 7.90}
rect m2 [expr {[sx mn1 1] - 0.15}] [lindex $outbus 0] [expr {[sx mn1 5] + 0.15}] [lindex $outbus 1]
foreach i {1 3 5} {
    cut [sx mn1 $i] [expr {[lindex $outbus 0] + 0.1}] [expr {[lindex $outbus 1] - 0.1}]
}

# TAIL
# MT0's two fingers meet in metal3 over the row, and the left one rises to the pair.
set x [sx coreleft 0]
rect m2 [expr {$x - 0.15}] 4.85 [expr {$x + 0.15}] 17.10
rect via2 [expr {$x - 0.1}] 4.90 [expr {$x + 0.1}] 5.10
set x [sx coreright 4]
rect m2 [expr {$x - 0.15}] 4.85 [expr {$x + 0.15}] 5.55
rect via2 [expr {$x - 0.1}] 4.90 [expr {$x + 0.1}] 5.10
rect m3 [expr {[sx coreleft 0] - 0.15}] 4.85 [expr {$x + 0.15}] 5.15
foreach i {1 3} {strip mdpair $i 16.85}
rect m1 [expr {[sx coreleft 0] - 0.15}] 16.85 [expr {[sx mdpair 3] + 0.13}] 17.10
cut [sx coreleft 0] 16.875 17.075

# PAIR DRAINS
# p0 ends the pair on both sides and meets over it in metal2, p1 leaves from the middle.
foreach i {0 4} {
    strip mdpair $i 17.35
    cut [sx mdpair $i] 17.45 17.65
}
rect m2 8.70 17.40 [sx mdpair 4] 17.70
set x [sx mdpair 4]
rect m2 [expr {$x - 0.15}] 17.40 [expr {$x + 0.15}] 22.65
rect m2 [expr {$x - 0.15}] 22.35 [expr {[sx mk0 0] + 0.15}] 22.65
strip mk0 0 23.00
cut [sx mk0 0] 22.40 22.60
set x [sx mdpair 2]
cut $x 18.25 18.45
rect m2 [expr {$x - 0.15}] 18.20 [expr {$x + 0.15}] 23.55
rect m2 [expr {$x - 0.15}] 23.25 [expr {[sx mupair 2] + 0.15}] 23.55
cut [sx mupair 2] 23.30 23.50
strip mk1 1 22.66
strip mupair 2 22.40
rect m1 [expr {[sx mk1 1] - 0.13}] 22.40 [expr {[sx mupair 2] + 0.13}] 22.66

# PAIR GATES
# MD1's inner fingers share a bar at the contacts, MD0's outer ones a bar above it.
set bgate [padrow mdpair top]
rect m1 [expr {[gx mdpair 1] - [padhalf mdpair]}] [lindex $bgate 0] 11.40 18.95
rect m1 8.75 19.13 [expr {[gx mdpair 3] + [padhalf mdpair]}] 19.31
foreach i {0 3} {
    rect m1 [expr {[gx mdpair $i] - [padhalf mdpair]}] [lindex $bgate 0] [expr {[gx mdpair $i] + [padhalf mdpair]}] 19.31
}

# FOLLOWERS
# sa and sr rise to the source pair MS0/MS1 and reach the input pair in metal3.
rect m1 1.00 15.90 [expr {[sx mf0 0] + 0.13}] 16.15
rect m1 [expr {[sx mf1 1] - 0.13}] 15.90 7.30 16.15
set xa [sx mf0 0]
cut $xa 15.90 16.10
rect m2 [expr {$xa - 0.15}] 15.85 [expr {[sx mspair 0] + 0.15}] 16.15
set x [sx mspair 0]
rect m2 [expr {$x - 0.15}] 15.85 [expr {$x + 0.15}] 25.40
cut $x 25.15 25.35
rect via2 [expr {$x - 0.1}] 19.12 [expr {$x + 0.1}] 19.32
rect m3 [expr {$x - 0.15}] 19.07 9.15 19.37
stack 8.95 19.22 1 3
set x [sx mf1 1]
cut $x 15.90 16.10
rect m2 [expr {$x - 0.15}] 15.85 [expr {$x + 0.15}] 24.65
rect m2 [expr {$x - 0.15}] 24.35 [expr {[sx mspair 2] + 0.15}] 24.65
rect m2 [expr {[sx mspair 2] - 0.15}] 24.35 [expr {[sx mspair 2] + 0.15}] 25.40
cut [sx mspair 2] 25.15 25.35
rect via2 [expr {$x - 0.1}] 19.70 [expr {$x + 0.1}] 19.90
rect m3 [expr {$x - 0.15}] 19.65 11.35 19.95
cut 11.20 18.745 18.945
rect m2 11.05 18.70 11.35 19.95
rect via2 11.10 19.70 11.30 19.90

# FOLDED CASCODE
# cg and mg rise in metal2 from the NMOS cascodes to the PMOS ones. Along the NMOS cascodes
# their own strips carry them, so the two meet side by side only for a short run.
gatebar mn1 0 4 top 0.10
set x [sx mc0 1]
rect m2 [expr {$x - 0.15}] 8.25 [expr {$x + 0.15}] 11.05
foreach y {8.37 10.90} {cut $x [expr {$y - 0.1}] [expr {$y + 0.1}]}
foreach x [list [sx mc0 1] [sx mc1 0]] {
    rect m2 [expr {$x - 0.15}] 18.20 [expr {$x + 0.15}] 21.85
    foreach y {18.35 21.70} {cut $x [expr {$y - 0.1}] [expr {$y + 0.1}]}
}
cut [sx mc1 0] 11.70 11.90
rect m1 [expr {[sx mm0 1] - 0.13}] 11.00 [expr {[sx mc0 0] + 0.13}] 11.26
rect m1 [expr {[sx mc1 1] - 0.13}] 11.00 [expr {[sx mm1 0] + 0.13}] 11.26
rect m1 [expr {[gx mc0 0] - [padhalf mc0]}] 18.74 [expr {[gx mr1 0] + [padhalf mr1]}] 19.00

# MG
set x [gx mm1 0]
rect m1 [expr {$x - 0.15}] 11.67 [expr {$x + 0.15}] 11.97
cut $x 11.72 11.92
rect m2 [expr {[sx mc1 0] - 0.15}] 11.65 21.35 11.95
strip mrf 1 19.05
rect m2 21.05 11.65 21.35 19.40
cut [sx mrf 1] 19.10 19.30

# MGF
# The mirror's filtered gate runs in metal3 to MRF's far end, under the filter capacitor.
set x [gx mm0 0]
rect m1 [expr {$x - 0.13}] 11.74 [expr {$x + 0.13}] 12.55
stack $x 12.40 1 3
rect m3 0.85 12.25 $x 12.55
rect m3 0.85 12.25 1.15 19.40
strip mrf 0 19.00
stack [sx mrf 0] 19.20 1 3

# VBNC AND NREF
# nref runs in metal3 from the row's replica to MR1 and the follower MF1.
set x [sx coreright 0]
rect m2 [expr {$x - 0.15}] 5.15 [expr {$x + 0.15}] 15.65
rect via2 [expr {$x - 0.1}] 15.40 [expr {$x + 0.1}] 15.60
strip mr1 0 15.30
stack [sx mr1 0] 15.50 1 3
set x 5.75
rect m3 $x 15.35 [sx mr1 0] 15.65
rect m1 5.55 17.14 [expr {[gx mf1 0] + 0.23}] 17.95
stack $x 17.75 1 3
rect m3 [expr {$x - 0.15}] 15.35 [expr {$x + 0.15}] 17.75

# PB
set x [sx mb0 1]
rect m2 [expr {$x - 0.15}] 5.15 [expr {$x + 0.15}] 24.56
cut $x 24.33 24.53
strip mb1 0 24.30
rect m1 [expr {$x - 0.15}] 24.30 [expr {[sx mb1 0] + 0.13}] 24.56
dummytie mb1 0 0 top
rect m1 [expr {[gx mspair 0] - [padhalf mspair]}] 27.04 [expr {[gx mupair 1] + [padhalf mupair]}] 27.30

# PC
set x [sx mb2 1]
rect m2 [expr {$x - 0.15}] 5.15 [expr {$x + 0.15}] 22.25
cut $x 21.40 21.60
dummytie mb3 0 1 top
rect m2 16.85 21.95 [expr {$x + 0.15}] 22.25
rect m2 16.85 20.80 17.15 22.25
lassign [padrow mk0 bottom] y1 y2
rect m1 [expr {[gx mk0 0] - [padhalf mk0]}] [expr {$y1 - 0.10}] 17.15 $y2
cut 17.00 20.83 21.03

# OKB
set x [sx mo0 0]
rect m2 [expr {$x - 0.15}] 5.15 [expr {$x + 0.15}] 27.85
rect m2 [expr {[gx mxp 0] - 0.15}] 23.55 [expr {$x + 0.15}] 23.85
rect m1 [expr {[gx mxp 0] - 0.23}] 23.56 [expr {[gx mxp 0] + 0.23}] 23.86
cut [gx mxp 0] 23.61 23.81
strip mo1 1 27.50
rect m2 $x 27.55 [expr {[sx mo1 1] + 0.15}] 27.85
cut [sx mo1 1] 27.60 27.80

# XS
stack [sx mx 1] 7.35 1 4
rect m4 [expr {[sx mx 1] - 0.15}] 7.35 [expr {[sx mx 1] + 0.15}] 24.65
rect m4 [sx mx 1] 24.35 [sx mxp 1] 24.65
stack [sx mxp 1] 24.50 1 4

# VDD
rect m2 0.78 25.70 [expr {[sx mxp 0] + 0.15}] 26.00
strip mo1 0 25.70
strip mxp 0 26.00
foreach x [list 0.93 [sx mq4 1] [sx mspair 1] [sx mb1 1] [sx mupair 1] [sx mxp 0] [sx mo1 0]] {
    cut $x 25.75 25.95
}
foreach {name i} {mb3 0 mip 1} {strip $name $i 20.40}
set x [sx mr1 1]
cut $x 18.05 18.25
rect m2 [expr {$x - 0.15}] 18.00 [expr {$x + 0.15}] 20.54
cut $x 20.29 20.49
foreach x {3.0 8.0 13.5 19.0} {rect m1 $x 19.74 [expr {$x + 0.3}] 20.30}

# VSS AT MO1
rect m1 6.0 [lindex [padrow mo1 top] 1] 20.0 [expr {$height - 0.15}]

# DQ
dummytie mq4 0 0 top
set x [sx mq3 1]
stack $x 7.55 1 4
rect m4 [expr {$x - 0.15}] 7.55 [expr {$x + 0.15}] 24.30
rect m4 [sx mq4 0] 24.00 [expr {$x + 0.15}] 24.30
rect m4 [expr {[sx mq4 0] - 0.15}] 24.00 [expr {[sx mq4 0] + 0.15}] 25.25
stack [sx mq4 0] 25.25 1 4

# CG, EN AND ENB TRACKS
# Three metal3 tracks cross above the switches: en, enb and the replica cascode's cg.
set entrack 8.45
set enbtrack 9.20
set cgtrack 10.225
gatebar mq3 0 1 top
rect m1 5.51 8.14 5.81 9.05
cut 5.66 8.80 9.00
rect m2 5.51 8.75 5.81 [expr {$cgtrack + 0.15}]
rect via2 5.56 [expr {$cgtrack - 0.1}] 5.76 [expr {$cgtrack + 0.1}]
rect via2 15.23 [expr {$cgtrack - 0.1}] 15.43 [expr {$cgtrack + 0.1}]
rect m3 5.51 [expr {$cgtrack - 0.125}] 15.48 [expr {$cgtrack + 0.125}]

set x [gx mq2 0]
rect m1 [expr {$x - 0.13}] 7.74 [expr {$x + 0.13}] [expr {$entrack + 0.15}]
stack $x $entrack 1 3
set x [gx mw 1]
rect m1 [expr {$x - 0.13}] 7.54 [expr {$x + 0.13}] [expr {$entrack + 0.15}]
rect m1 [expr {$x - 0.13}] [expr {$entrack - 0.15}] 10.90 [expr {$entrack + 0.15}]
stack 10.75 $entrack 1 3
rect m3 [gx mq2 0] [expr {$entrack - 0.125}] 23.10 [expr {$entrack + 0.125}]
stack 23.10 $entrack 2 3

foreach name {mw mx} {
    set x [gx $name 0]
    rect m1 [expr {$x - 0.13}] [lindex [padrow $name top] 0] [expr {$x + 0.13}] [expr {$enbtrack + 0.15}]
    stack $x $enbtrack 1 3
}
rect m3 [gx mw 0] [expr {$enbtrack - 0.125}] [gx mi 0] [expr {$enbtrack + 0.125}]

# INVERTERS
# en leaves both halves from their first strip, and enx rises in metal4 to its capacitor.
set x 23.10
rect m2 [expr {$x - 0.15}] $entrack [expr {$x + 0.15}] 23.80
foreach {name y} {mi 12.85 mip 20.90} {
    strip $name 0 [expr {$y - 0.13}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {[sx $name 0] + 0.13}] [expr {$y + 0.13}]
    cut $x [expr {$y - 0.1}] [expr {$y + 0.1}]
}
foreach {name y} {mi 14.45 mip 23.65} {
    set g [gx $name 1]
    rect m1 [expr {$g - 0.15}] [expr {$y - 0.3}] [expr {$g + 0.15}] [expr {$y + 0.15}]
    cut $g [expr {$y - 0.1}] [expr {$y + 0.1}]
    rect m2 $x [expr {$y - 0.15}] [expr {$g + 0.15}] [expr {$y + 0.15}]
}
rect m2 [expr {$x - 0.15}] 23.50 [expr {$x + 0.15}] 23.80
set x [gx mi 0]
foreach {name y} {mi 15.05 mip 24.25} {
    rect m1 [expr {$x - 0.13}] [lindex [padrow $name top] 0] [expr {$x + 0.13}] [expr {$y + 0.15}]
    stack $x $y 1 3
}
rect m3 [expr {$x - 0.15}] [expr {$enbtrack - 0.125}] [expr {$x + 0.15}] 24.25
set x [sx mi 2]
foreach y {13.50 21.50} {stack $x $y 1 4}
rect m4 [expr {$x - 0.15}] 13.50 [expr {$x + 0.15}] 21.50

# SN
# sn leaves the shared strip of MW0 and MW1 through a via in its contact, in metal4 and metal3.
set x [sx mw 1]
rect m1 [expr {$x - 0.13}] 6.96 [expr {$x + 0.13}] 7.36
stack $x 7.16 1 4
rect m4 [expr {$x - 0.15}] 7.16 [expr {$x + 0.15}] 11.45
rect via3 [expr {$x - 0.1}] 11.20 [expr {$x + 0.1}] 11.40
rect m3 [expr {[gx mf0 0] - 0.15}] 11.15 [expr {$x + 0.15}] 11.45
set x [gx mf0 0]
rect via3 [expr {$x - 0.1}] 11.20 [expr {$x + 0.1}] 11.40
rect m4 [expr {$x - 0.15}] 11.15 [expr {$x + 0.15}] 17.60
rect m1 [expr {$x - 0.23}] 17.14 [expr {$x + 0.23}] 17.80
stack $x 17.60 1 4

# CAPACITORS
# The kick capacitors share an nd plate over the row, and the filter and the dominant pole
# capacitor a vss plate over the booster. CC's bottom plate is cg, reached from the cg riser,
# and CG's top plate comes down on it.
mim ck0 1.6 14.90 3.40
mim ck1 2.6 18.50 3.40
rect m5 13.50 1.50 20.40 5.30
stack [sx coreright 2] 3.50 1 5

# CK0's top is enb, on a metal5 island over the enb track.
rect m6 14.08 2.58 15.72 10.02
stack 14.90 $enbtrack 3 5
topvia 14.90 $enbtrack

# CK1's top is enx, which comes down in metal4 from the inverters.
rect m6 17.40 2.30 25.29 4.50
topvia 24.47 3.40
stack 24.47 3.40 4 5
rect m4 24.32 3.40 24.62 13.50

mim cf 6 5.20 14.60
mim cg 4.4 11.70 13.80
rect m5 8.80 11.00 8.90 16.60
rect m5 3.60 9.80 4.40 11.00
stack 4.00 10.00 1 5

# CF's top is mgf, on a metal5 island over mgf's metal3.
rect m6 0.18 11.80 2.60 17.40
topvia 1.00 14.60
stack 1.00 14.60 3 5

mim cc 2 16.80 13.00
rect m5 15.20 11.40 18.40 16.60
stack [sx mc0 1] 14.00 1 5
rect m6 12.06 15.46 16.62 17.10
topvia 15.80 16.28

# CC's top is en, on a metal5 island over en's metal2.
rect m6 16.00 12.18 23.92 13.82
topvia 23.10 13.00
stack 23.10 13.00 2 5

# PORTS
pin vdd m2 1.20 25.70 3.00 26.00
pin vss m1 0 0 $width $tie
pin vbn m1 {*}$vbnbar
pin vbnc m1 [expr {[gx mc0 0] - [padhalf mc0]}] 18.74 [expr {[gx mr1 0] + [padhalf mr1]}] 19.00
pin enb m3 19.50 [expr {$enbtrack - 0.125}] 21.00 [expr {$enbtrack + 0.125}]
pin out m2 [expr {[sx mn1 1] - 0.15}] [lindex $outbus 0] [expr {[sx mn1 5] + 0.15}] [lindex $outbus 1]

# OUTPUT
finish fine_sink
