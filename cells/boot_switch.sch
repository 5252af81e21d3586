v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BOOTSTRAP} 0 -320 0 0 0.3 0.3 {}
T {The gate rides on the input, so the channel charge and capacitance of the pass device stay the same over the signal range.} 0 -290 0 0 0.2 0.2 {}
T {The PMOS wells of M2 and M3 sit on the boosted plate y, which rises to about the input + 0.8 vdd.} 0 -270 0 0 0.2 0.2 {}
T {M3's gate p follows the bottom plate x through M7 while on, and M9 holds it at vdd while off, so no device sees more than about vdd across its gate.} 0 -250 0 0 0.2 0.2 {}
T {ORDER} 0 -230 0 0 0.3 0.3 {}
T {At turn-on M6 lets go of g one inverter before M8 pulls p down, so y does not discharge into the pull-down and drag x below ground.} 0 -200 0 0 0.2 0.2 {}
T {MC copies g, clamped below vdd, onto the sense node, which MK holds at vdd while on. The bottom plate is grounded (M1) only once g has come down, so M4 is off by then and nothing is drawn from the input at the release.} 0 -180 0 0 0.2 0.2 {}
T {MS 5 um: about 200 Ohm, so the load lags the fine ramp by under a millivolt and settles in 0.2 ns, with half the charge injection of 10 um} 0 480 0 0 0.2 0.2 {}
T {CB 216 fF against about 30 fF on g: the gate is boosted by about 0.88 vdd. At 96 fF the boost fell to 0.8 vdd once p had its own devices, and the channel on out thinned at the top of the range at ss_cold, so Cout flatness read 2.05%} 0 500 0 0 0.2 0.2 {}
T {M4 tracks the input onto the bottom plate} 0 520 0 0 0.2 0.2 {}
T {M5 holds the pull-down's drain below vdd while g sits above it} 0 540 0 0 0.2 0.2 {}
T {M7, M8, M9, MC and MK only move p or the sense node, so they are small. M3 and MK have 0.3 um channels: while the switch is off they stand between vdd and a grounded node, and at 0.13 um the stage and its load leaked 1.007 uA asleep at ff_hot} 0 560 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=a}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=b}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=en}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 100 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -240 100 0 0 {name=l1 lab=en}
C {lab_pin.sym} -160 100 0 1 {name=l2 lab=enb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 250 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -240 250 0 0 {name=l3 lab=enb}
C {lab_pin.sym} -160 250 0 1 {name=l4 lab=late}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 400 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -240 400 0 0 {name=l5 lab=raised}
C {lab_pin.sym} -160 400 0 1 {name=l6 lab=fallen}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l11 lab=x}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=fallen}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=g}
C {lab_pin.sym} 420 30 0 1 {name=l17 lab=y}
C {lab_pin.sym} 420 0 0 1 {name=l18 lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l19 lab=y}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=p}
C {lab_pin.sym} 620 30 0 1 {name=l21 lab=g}
C {lab_pin.sym} 620 0 0 1 {name=l22 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l23 lab=a}
C {lab_pin.sym} 780 0 0 0 {name=l24 lab=g}
C {lab_pin.sym} 820 30 0 1 {name=l25 lab=x}
C {lab_pin.sym} 820 0 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l27 lab=g}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l29 lab=n1}
C {lab_pin.sym} 1020 0 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l31 lab=n1}
C {lab_pin.sym} 1180 0 0 0 {name=l32 lab=enb}
C {lab_pin.sym} 1220 30 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l35 lab=p}
C {lab_pin.sym} 1380 0 0 0 {name=l36 lab=g}
C {lab_pin.sym} 1420 30 0 1 {name=l37 lab=x}
C {lab_pin.sym} 1420 0 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l39 lab=p}
C {lab_pin.sym} -20 200 0 0 {name=l40 lab=late}
C {lab_pin.sym} 20 230 0 1 {name=l41 lab=x}
C {lab_pin.sym} 20 200 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l44 lab=en}
C {lab_pin.sym} 220 230 0 1 {name=l45 lab=p}
C {lab_pin.sym} 220 200 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l47 lab=g}
C {lab_pin.sym} 380 200 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 420 230 0 1 {name=l49 lab=raised}
C {lab_pin.sym} 420 200 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MK l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l52 lab=enb}
C {lab_pin.sym} 620 230 0 1 {name=l53 lab=raised}
C {lab_pin.sym} 620 200 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CB model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l55 lab=y}
C {lab_pin.sym} 0 430 0 1 {name=l56 lab=x}
