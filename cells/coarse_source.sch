v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p100 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p101 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p102 lab=vbp}
C {ipin.sym} -400 120 0 0 {name=p103 lab=vbpc}
C {ipin.sym} -400 160 0 0 {name=p104 lab=en}
C {opin.sym} -400 200 0 0 {name=p105 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 w=48u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0 sig_type=std_logic lab=nd}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {80 uA source, gm/Id 11 for 0.17 V Vdsat} 90 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP1 w=24u l=0.3u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l4 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 0 0 0 {name=l5 sig_type=std_logic lab=cg}
C {lab_pin.sym} 720 -30 0 1 {name=l6 sig_type=std_logic lab=nd}
C {lab_pin.sym} 720 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {cascode, gm/Id 10.6, 24u keeps drain junction on out near 5 fF} 790 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MI0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l8 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1380 0 0 0 {name=l9 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {en inverter, 1 um so the cascode gate turns off within 60 ps at ss_cold} 1490 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MI1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l12 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2080 0 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {en inverter} 2190 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MT0 w=2u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l16 sig_type=std_logic lab=cg}
C {lab_pin.sym} 2780 0 0 0 {name=l17 sig_type=std_logic lab=en}
C {lab_pin.sym} 2820 30 0 1 {name=l18 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2820 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {TG passes vbpc, carries the low vbpc of ss_cold} 2890 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MT1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l20 sig_type=std_logic lab=cg}
C {lab_pin.sym} -20 260 0 0 {name=l21 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 230 0 1 {name=l22 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 260 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {TG passes vbpc} 90 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 260 0 0 {name=MU0 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l24 sig_type=std_logic lab=cg}
C {lab_pin.sym} 680 260 0 0 {name=l25 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 230 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 260 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {pull-up turns the cascode off within 150 ps at tt} 790 200 0 0 0.2 0.2 {}
