v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=ibias}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=pd}
C {opin.sym} -400 -60 0 0 {name=p7 lab=out}

T {BIAS} -40 -340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {mirror unit, 2 um fingers at L = 1 um for matching} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MT1
l=1u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=tail1}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {16 units, 145 uA for the preamplifier} -60 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MT2
l=1u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=tail2}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {10 units, 90 uA for the decision stage} -60 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MT4
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l13 sig_type=std_logic lab=tn}
C {lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 630 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l16 sig_type=std_logic lab=vss}
T {4 units beside M18, a 36 uA floor that holds at ss_cold, where M18 alone gave 5 uA} -60 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MH
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -280 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -250 0 0 {name=l18 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -220 0 1 {name=l19 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 20 -250 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {cuts the loads and M9, M10 in power-down, 55 mV drop} -60 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MPD
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l21 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 830 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=vss}
T {pulls the mirror gate down in power-down} -60 850 0 0 0.15 0.15 {}
T {PREAMPLIFIER} 560 110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M1
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=l25 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 200 0 0 {name=l26 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 230 0 1 {name=l27 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 620 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {8 um2 for 2.0 mV pair offset, gm/Id 12, four fingers for the cross-quad} 540 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 200 0 0 {name=M2
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1070 170 0 1 {name=l29 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1030 200 0 0 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1070 230 0 1 {name=l31 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1070 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {matched to M1} 990 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 660 0 0 0 {name=R1
w=1e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 660 -30 0 0 {name=l33 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 660 30 0 0 {name=l34 sig_type=std_logic lab=d1}
T {5.2 kOhm for a gain of 3.8, 1 um wide to match within 0.5%} 600 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1110 0 0 0 {name=R2
w=1e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1110 -30 0 0 {name=l35 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 1110 30 0 0 {name=l36 sig_type=std_logic lab=d2}
T {matched to R1} 1050 50 0 0 0.15 0.15 {}
T {DECISION STAGE} 1610 110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 200 0 0 {name=M5
l=0.3u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1670 170 0 1 {name=l37 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1630 200 0 0 {name=l38 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1670 230 0 1 {name=l39 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1670 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {0.6 um2, its 7 mV offset divided by the preamplifier gain, light load on d1} 1590 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=M6
l=0.3u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 170 0 1 {name=l41 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2080 200 0 0 {name=l42 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2120 230 0 1 {name=l43 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 2120 200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {matched to M5} 2040 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1710 0 0 0 {name=R3
w=0.5e-6
l=16e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1710 -30 0 0 {name=l45 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 1710 30 0 0 {name=l46 sig_type=std_logic lab=e1}
T {8.3 kOhm for a gain of 3 with its pole near 2 GHz, e1 near 0.77 V} 1650 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2160 0 0 0 {name=R4
w=0.5e-6
l=16e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2160 -30 0 0 {name=l47 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 2160 30 0 0 {name=l48 sig_type=std_logic lab=e2}
T {matched to R3} 2100 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -250 0 0 {name=M9
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1670 -280 0 1 {name=l49 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 1630 -250 0 0 {name=l50 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1670 -220 0 1 {name=l51 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1670 -250 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {weak positive feedback, since more of it slows e1 and e2} 1590 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -250 0 0 {name=M10
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -280 0 1 {name=l53 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 2080 -250 0 0 {name=l54 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2120 -220 0 1 {name=l55 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2120 -250 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {matched to M9} 2040 -200 0 0 0.15 0.15 {}
T {SELF-BIASED BUFFER} 2660 -340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -250 0 0 {name=M12
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -280 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 -250 0 0 {name=l58 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2720 -220 0 1 {name=l59 sig_type=std_logic lab=top}
C {lab_pin.sym} 2720 -250 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {power-down switch, 30 to 40 mV drop} 2640 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -50 0 0 {name=M13
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -80 0 1 {name=l61 sig_type=std_logic lab=top}
C {lab_pin.sym} 2680 -50 0 0 {name=l62 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2720 -20 0 1 {name=l63 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2720 -50 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {mirror diode, also biases the tail} 2640 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 -50 0 0 {name=M14
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3170 -80 0 1 {name=l65 sig_type=std_logic lab=top}
C {lab_pin.sym} 3130 -50 0 0 {name=l66 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3170 -20 0 1 {name=l67 sig_type=std_logic lab=o}
C {lab_pin.sym} 3170 -50 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {mirror output, short for a small load on o} 3090 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=M16
l=0.2u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 170 0 1 {name=l69 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2680 200 0 0 {name=l70 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2720 230 0 1 {name=l71 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2720 200 0 1 {name=l72 sig_type=std_logic lab=vss}
T {0.3 um2, its 10 mV offset divided by the front gain of 11} 2640 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 200 0 0 {name=M17
l=0.2u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3170 170 0 1 {name=l73 sig_type=std_logic lab=o}
C {lab_pin.sym} 3130 200 0 0 {name=l74 sig_type=std_logic lab=e1}
C {lab_pin.sym} 3170 230 0 1 {name=l75 sig_type=std_logic lab=tn}
C {lab_pin.sym} 3170 200 0 1 {name=l76 sig_type=std_logic lab=vss}
T {matched to M16} 3090 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2925 400 0 0 {name=M18
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2945 370 0 1 {name=l77 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2905 400 0 0 {name=l78 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2945 430 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2945 400 0 1 {name=l80 sig_type=std_logic lab=vss}
T {self-biased tail, about 15 uA at tt on top of MT4} 2865 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 600 0 0 {name=M19
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3170 570 0 1 {name=l81 sig_type=std_logic lab=o}
C {lab_pin.sym} 3130 600 0 0 {name=l82 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3170 630 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3170 600 0 1 {name=l84 sig_type=std_logic lab=vss}
T {holds o low in power-down} 3090 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3375 400 0 0 {name=MCN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3395 370 0 1 {name=l85 sig_type=std_logic lab=top}
C {lab_pin.sym} 3355 400 0 0 {name=l86 sig_type=std_logic lab=ob}
C {lab_pin.sym} 3395 430 0 1 {name=l87 sig_type=std_logic lab=o}
C {lab_pin.sym} 3395 400 0 1 {name=l88 sig_type=std_logic lab=vss}
T {follower clamp, holds o about 0.15 V under the trip of MI0 while out is high} 3315 450 0 0 0.15 0.15 {}
T {OUTPUT INVERTERS} 3710 -340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 -50 0 0 {name=MI1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3770 -80 0 1 {name=l89 sig_type=std_logic lab=top}
C {lab_pin.sym} 3730 -50 0 0 {name=l90 sig_type=std_logic lab=o}
C {lab_pin.sym} 3770 -20 0 1 {name=l91 sig_type=std_logic lab=ob}
C {lab_pin.sym} 3770 -50 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {weak, so o trips low, near 0.55 V at tt, close to its clamped rest} 3690 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 200 0 0 {name=MI0
l=0.3u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3770 170 0 1 {name=l93 sig_type=std_logic lab=ob}
C {lab_pin.sym} 3730 200 0 0 {name=l94 sig_type=std_logic lab=o}
C {lab_pin.sym} 3770 230 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3770 200 0 1 {name=l96 sig_type=std_logic lab=vss}
T {L = 0.3 um for a threshold 0.12 V under the shortest device} 3690 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 600 0 0 {name=MI2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3770 570 0 1 {name=l97 sig_type=std_logic lab=ob}
C {lab_pin.sym} 3730 600 0 0 {name=l98 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3770 630 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3770 600 0 1 {name=l100 sig_type=std_logic lab=vss}
T {holds ob low, and so out low, in power-down} 3690 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -50 0 0 {name=MJ1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4220 -80 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 -50 0 0 {name=l102 sig_type=std_logic lab=ob}
C {lab_pin.sym} 4220 -20 0 1 {name=l103 sig_type=std_logic lab=oc}
C {lab_pin.sym} 4220 -50 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {pulls oc up on the fine edge, fanout of 2 into MK0, MK1} 4140 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 200 0 0 {name=MJ0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4220 170 0 1 {name=l105 sig_type=std_logic lab=oc}
C {lab_pin.sym} 4180 200 0 0 {name=l106 sig_type=std_logic lab=ob}
C {lab_pin.sym} 4220 230 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 200 0 1 {name=l108 sig_type=std_logic lab=vss}
T {pulls oc down on the coarse edge} 4140 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4650 -50 0 0 {name=MK1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4670 -80 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4630 -50 0 0 {name=l110 sig_type=std_logic lab=oc}
C {lab_pin.sym} 4670 -20 0 1 {name=l111 sig_type=std_logic lab=out}
C {lab_pin.sym} 4670 -50 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {rising edge of out, into stop_logic's four inputs and 2 fF of wire} 4590 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4650 200 0 0 {name=MK0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4670 170 0 1 {name=l113 sig_type=std_logic lab=out}
C {lab_pin.sym} 4630 200 0 0 {name=l114 sig_type=std_logic lab=oc}
C {lab_pin.sym} 4670 230 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4670 200 0 1 {name=l116 sig_type=std_logic lab=vss}
T {falling edge of out, which stops the fine sink} 4590 250 0 0 0.15 0.15 {}
