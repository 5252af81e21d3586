v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT PAIR} -20 -300 0 0 0.3 0.3 {}
T {2 um / 0.26 um: offset sigma near 5 mV against 62.5 mV of redundancy, 4 fF of kickback load} -20 -270 0 0 0.2 0.2 {}
T {LATCH AND RESET} 600 -300 0 0 0.3 0.3 {}
T {tail 4 um: the pair's sources fall below 0.1 V in 50 ps} -20 360 0 0 0.2 0.2 {}
T {reset devices small: precharge has the 12 ns between strobes} 600 -270 0 0 0.2 0.2 {}
T {SR LATCH} 1400 -300 0 0 0.3 0.3 {}
T {Equal inverters buffer outp and outn, because a latch gate loads its two inputs unequally with its state and biases the decision.} 1400 -270 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=inn}
C {opin.sym} -300 -100 0 0 {name=p6 lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.26u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.26u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=pp}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=M0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 80 300 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 120 330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l13 lab=outn}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 20 -170 0 1 {name=l15 lab=pn}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 220 -170 0 1 {name=l19 lab=pp}
C {lab_pin.sym} 220 -200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 420 -170 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 420 -200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 620 -170 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 620 -200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 620 30 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 620 0 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1020 30 0 1 {name=l39 lab=pn}
C {lab_pin.sym} 1020 0 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1220 30 0 1 {name=l43 lab=pp}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 -200 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1360 -200 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 1440 -200 0 1 {name=l46 lab=set}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 -50 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1360 -50 0 0 {name=l47 lab=outp}
C {lab_pin.sym} 1440 -50 0 1 {name=l48 lab=reset}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1700 -200 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1640 -220 0 0 {name=l49 lab=reset}
C {lab_pin.sym} 1640 -180 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 1760 -200 0 1 {name=l51 lab=q}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1700 -50 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1640 -70 0 0 {name=l52 lab=set}
C {lab_pin.sym} 1640 -30 0 0 {name=l53 lab=q}
C {lab_pin.sym} 1760 -50 0 1 {name=l54 lab=qb}
