v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit 0.5 um x 30 um rppd, about 16 kOhm: 4 uA from the references, so their 50 Ohm sources drop 0.2 mV} 100 -470 0 0 0.2 0.2 {}
T {10 um PMOS cut: 0.3% of the ladder, so the taps move by 1 mV} 100 -440 0 0 0.2 0.2 {}
T {tap decoupling holds the strobe's kickback to a fraction of a millivolt} 400 -300 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=vrefp}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=vrefn}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=pd}
C {opin.sym} -300 -100 0 0 {name=p6 lab=thp}
C {opin.sym} -300 -80 0 0 {name=p7 lab=thn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MCUT l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vrefp}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=t8}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R8 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 1 {name=l5 lab=t8}
C {lab_pin.sym} 200 -270 0 1 {name=l6 lab=t7}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R7 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 1 {name=l7 lab=t7}
C {lab_pin.sym} 200 -170 0 1 {name=l8 lab=t6}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=R6 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 1 {name=l9 lab=t6}
C {lab_pin.sym} 200 -70 0 1 {name=l10 lab=thp}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R5 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l11 lab=thp}
C {lab_pin.sym} 200 30 0 1 {name=l12 lab=t4}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=R4 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 1 {name=l13 lab=t4}
C {lab_pin.sym} 200 130 0 1 {name=l14 lab=thn}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R3 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 1 {name=l15 lab=thn}
C {lab_pin.sym} 200 230 0 1 {name=l16 lab=t2}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=R2 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 1 {name=l17 lab=t2}
C {lab_pin.sym} 200 330 0 1 {name=l18 lab=t1}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R1 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 1 {name=l19 lab=t1}
C {lab_pin.sym} 200 430 0 1 {name=l20 lab=vrefn}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=CP model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -130 0 1 {name=l21 lab=thp}
C {lab_pin.sym} 500 -70 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=CN model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 1 {name=l23 lab=thn}
C {lab_pin.sym} 500 130 0 1 {name=l24 lab=vss}
