v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BOOTSTRAP} 0 -320 0 0 0.3 0.3 {}
T {The gate rides on a, so the channel charge and capacitance of MS stay the same over the signal range.} 0 -290 0 0 0.2 0.2 {}
T {The PMOS wells sit on the boosted plate y, which rises to about a + vdd.} 0 -270 0 0 0.2 0.2 {}
T {MS 5 um: about 200 Ohm, so the load lags the fine ramp by under a millivolt and settles in 0.2 ns, with half the charge injection of 10 um} 0 260 0 0 0.2 0.2 {}
T {CB 96 fF against about 25 fF on g: the gate is boosted by about 0.95 vdd} 0 280 0 0 0.2 0.2 {}
T {M5 holds the pull-down's drain below vdd while g sits above it} 0 300 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=a}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=b}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=en}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -100 100 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -140 100 0 0 {name=l1 lab=en}
C {lab_pin.sym} -60 100 0 1 {name=l2 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CB model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l7 lab=y}
C {lab_pin.sym} 200 30 0 1 {name=l8 lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=x}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=g}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=y}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=y}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=g}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=a}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=g}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=x}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=g}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=n1}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l29 lab=n1}
C {lab_pin.sym} 1180 150 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 1220 180 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 150 0 1 {name=l32 lab=vss}
