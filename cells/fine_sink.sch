v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p100 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p101 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p102 lab=vbn}
C {ipin.sym} -400 120 0 0 {name=p103 lab=vbnc}
C {ipin.sym} -400 160 0 0 {name=p104 lab=enb}
C {opin.sym} -400 200 0 0 {name=p105 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 w=15u l=1u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=nd}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {12.5 uA sink at gm/Id 18, five fingers of the bias_gen replica's density, so the fine phase fits 22 ns at ss_cold} 90 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MN1 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l4 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 0 0 0 {name=l5 sig_type=std_logic lab=cg}
C {lab_pin.sym} 720 30 0 1 {name=l6 sig_type=std_logic lab=nd}
C {lab_pin.sym} 720 0 0 1 {name=l7 sig_type=std_logic lab=vss}
T {regulated cascode at the same density, gm/Id 22, short L lifts cg for booster headroom} 790 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MR0 w=3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l8 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1380 0 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {quarter of MN0, sets the nd target} 1490 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MR1 w=0.7u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l13 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2120 30 0 1 {name=l14 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2120 0 0 1 {name=l15 sig_type=std_logic lab=vss}
T {0.7u instead of 1u cancels the DIBL of its vdd drain so nd matches the replica} 2190 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MB0 w=3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l16 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 2780 0 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2820 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {booster bias, 3.8 uA} 2890 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MB1 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l20 sig_type=std_logic lab=vtail}
C {lab_pin.sym} -20 260 0 0 {name=l21 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 20 230 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {booster PMOS bias diode} 90 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 260 0 0 {name=MS0 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l24 sig_type=std_logic lab=sa}
C {lab_pin.sym} 680 260 0 0 {name=l25 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 720 230 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 260 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {follower load} 790 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 260 0 0 {name=MS1 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l28 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1380 260 0 0 {name=l29 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1420 230 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 260 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {follower load} 1490 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MF0 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 260 0 0 {name=l33 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2120 230 0 1 {name=l34 sig_type=std_logic lab=sa}
C {lab_pin.sym} 2120 260 0 1 {name=l35 sig_type=std_logic lab=sa}
T {follower in its own well lifts nd by 0.5 V into the pair range} 2190 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 260 0 0 {name=MF1 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 260 0 0 {name=l37 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2820 230 0 1 {name=l38 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2820 260 0 1 {name=l39 sig_type=std_logic lab=sr}
T {follower in its own well lifts nref} 2890 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MT0 w=6u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l40 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 520 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 550 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l43 sig_type=std_logic lab=vss}
T {pair tail, 6 uA} 90 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 520 0 0 {name=MD0 w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 490 0 1 {name=l44 sig_type=std_logic lab=bo}
C {lab_pin.sym} 680 520 0 0 {name=l45 sig_type=std_logic lab=sa}
C {lab_pin.sym} 720 550 0 1 {name=l46 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 520 0 1 {name=l47 sig_type=std_logic lab=vss}
T {booster pair, gm/Id 22, small to keep the follower pole near 500 MHz} 790 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MD1 w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=l48 sig_type=std_logic lab=nm}
C {lab_pin.sym} 1380 520 0 0 {name=l49 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1420 550 0 1 {name=l50 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 520 0 1 {name=l51 sig_type=std_logic lab=vss}
T {booster pair} 1490 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=ML0 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 550 0 1 {name=l52 sig_type=std_logic lab=nm}
C {lab_pin.sym} 2080 520 0 0 {name=l53 sig_type=std_logic lab=nm}
C {lab_pin.sym} 2120 490 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 520 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {mirror diode, small for a fast mirror pole} 2190 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 520 0 0 {name=ML1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 550 0 1 {name=l56 sig_type=std_logic lab=bo}
C {lab_pin.sym} 2780 520 0 0 {name=l57 sig_type=std_logic lab=nm}
C {lab_pin.sym} 2820 490 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 520 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {mirror load} 2890 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MW0 w=2u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l60 sig_type=std_logic lab=cg}
C {lab_pin.sym} -20 780 0 0 {name=l61 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 810 0 1 {name=l62 sig_type=std_logic lab=bo}
C {lab_pin.sym} 20 780 0 1 {name=l63 sig_type=std_logic lab=vss}
T {TG isolates the booster while cg is held at vss} 90 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 780 0 0 {name=MW1 w=2u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 810 0 1 {name=l64 sig_type=std_logic lab=cg}
C {lab_pin.sym} 680 780 0 0 {name=l65 sig_type=std_logic lab=enb}
C {lab_pin.sym} 720 750 0 1 {name=l66 sig_type=std_logic lab=bo}
C {lab_pin.sym} 720 780 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {TG, bo rests at vdd and lifts cg at turn-on} 790 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 780 0 0 {name=CB model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 750 0 1 {name=l68 sig_type=std_logic lab=bo}
C {lab_pin.sym} 1400 810 0 1 {name=l69 sig_type=std_logic lab=vss}
T {bo rests at vdd, its 30 fF lifts cg most of the way at turn-on} 1490 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MI0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l70 sig_type=std_logic lab=en}
C {lab_pin.sym} 2080 780 0 0 {name=l71 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 810 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 780 0 1 {name=l73 sig_type=std_logic lab=vss}
T {enb inverter drives the TG NMOS, 1 um for a quick stop at ss_cold} 2190 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 780 0 0 {name=MI1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 810 0 1 {name=l74 sig_type=std_logic lab=en}
C {lab_pin.sym} 2780 780 0 0 {name=l75 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2820 750 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 780 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {enb inverter} 2890 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MU0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l78 sig_type=std_logic lab=cg}
C {lab_pin.sym} -20 1040 0 0 {name=l79 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1070 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l81 sig_type=std_logic lab=vss}
T {pull-down on the enable line itself, one gate from det} 90 980 0 0 0.2 0.2 {}
