v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {L = 0.5 um lowers the threshold, so the pair still conducts at 0.6 V at ss_cold} -160 -170 0 0 0.2 0.2 {}
T {4 um each, half of tgate, because the part of the channel charge that lands on x follows vin; about 6 kOhm at 0.6 V at ss_cold, 2 ns with the 320 fF on x, twelve time constants inside the sample phase} -160 -150 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=a}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=b}
C {ipin.sym} -300 -20 0 0 {name=p5 lab=en}
C {ipin.sym} -300 0 0 0 {name=p6 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=b}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
