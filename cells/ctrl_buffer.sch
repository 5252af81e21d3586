v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BREAK BEFORE MAKE} 0 -120 0 0 0.3 0.3 {}
T {Each step takes the previous step's gate line as its input, so TGa opens, then the input switches, and only then the transfer switches close. sampled comes from the input bootstrap once its own gate has come down, so the transfer waits for the switch, not for its control line.} 0 -90 0 0 0.2 0.2 {}
T {REFERENCE SELECT} 900 -120 0 0 0.3 0.3 {}
T {up to eight TG units hang on each enable, so the enables get inv_4 drivers} 900 -90 0 0 0.2 0.2 {}
T {PHASE BUFFERS} 1800 -120 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=phi1_d}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=strobe_d}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=preset_d}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=ramp_d}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=pd_d}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=dp}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=dn}
C {opin.sym} -400 -20 0 0 {name=p10 lab=tga}
C {opin.sym} -400 0 0 0 {name=p11 lab=tgab}
C {opin.sym} -400 20 0 0 {name=p12 lab=smp}
C {opin.sym} -400 40 0 0 {name=p13 lab=smpb}
C {opin.sym} -400 60 0 0 {name=p14 lab=xfer}
C {opin.sym} -400 80 0 0 {name=p15 lab=xferb}
C {opin.sym} -400 100 0 0 {name=p16 lab=rp}
C {opin.sym} -400 120 0 0 {name=p17 lab=rpb}
C {opin.sym} -400 140 0 0 {name=p18 lab=rc}
C {opin.sym} -400 160 0 0 {name=p19 lab=rcb}
C {opin.sym} -400 180 0 0 {name=p20 lab=rn}
C {opin.sym} -400 200 0 0 {name=p21 lab=rnb}
C {opin.sym} -400 220 0 0 {name=p22 lab=pre}
C {opin.sym} -400 240 0 0 {name=p23 lab=strobe}
C {opin.sym} -400 260 0 0 {name=p24 lab=ramp}
C {opin.sym} -400 280 0 0 {name=p25 lab=pd}
C {opin.sym} -400 300 0 0 {name=p26 lab=pdb}
C {ipin.sym} -400 320 0 0 {name=p27 lab=sampled}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 0 0 0 {name=l1 lab=phi1_d}
C {lab_pin.sym} 140 0 0 1 {name=l2 lab=phi1_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 100 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 100 0 0 {name=l3 lab=phi1_n}
C {lab_pin.sym} 140 100 0 1 {name=l4 lab=phi1_p}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 100 200 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 200 0 0 {name=l5 lab=phi1_p}
C {lab_pin.sym} 140 200 0 1 {name=l6 lab=tgab}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 100 300 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 300 0 0 {name=l7 lab=tgab}
C {lab_pin.sym} 140 300 0 1 {name=l8 lab=tga}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 100 400 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 380 0 0 {name=l9 lab=tga}
C {lab_pin.sym} 40 420 0 0 {name=l10 lab=xferb}
C {lab_pin.sym} 160 400 0 1 {name=l11 lab=smpb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 100 500 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 500 0 0 {name=l12 lab=smpb}
C {lab_pin.sym} 140 500 0 1 {name=l13 lab=smp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 600 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 600 0 0 {name=l14 lab=smp}
C {lab_pin.sym} 140 600 0 1 {name=l15 lab=smp_n}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 100 700 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 660 0 0 {name=l16 lab=phi1_n}
C {lab_pin.sym} 40 700 0 0 {name=l17 lab=smp_n}
C {lab_pin.sym} 40 740 0 0 {name=l58 lab=sampled}
C {lab_pin.sym} 160 700 0 1 {name=l18 lab=xferb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 100 800 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 800 0 0 {name=l19 lab=xferb}
C {lab_pin.sym} 140 800 0 1 {name=l20 lab=xfer}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1000 0 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 940 -20 0 0 {name=l21 lab=xfer}
C {lab_pin.sym} 940 20 0 0 {name=l22 lab=dp}
C {lab_pin.sym} 1060 0 0 1 {name=l23 lab=rpb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1000 100 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 960 100 0 0 {name=l24 lab=rpb}
C {lab_pin.sym} 1040 100 0 1 {name=l25 lab=rp}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1000 200 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 940 180 0 0 {name=l26 lab=xfer}
C {lab_pin.sym} 940 220 0 0 {name=l27 lab=dn}
C {lab_pin.sym} 1060 200 0 1 {name=l28 lab=rnb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1000 300 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 960 300 0 0 {name=l29 lab=rnb}
C {lab_pin.sym} 1040 300 0 1 {name=l30 lab=rn}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 400 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 940 380 0 0 {name=l31 lab=dp}
C {lab_pin.sym} 940 420 0 0 {name=l32 lab=dn}
C {lab_pin.sym} 1060 400 0 1 {name=l33 lab=dz}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1000 500 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 940 480 0 0 {name=l34 lab=xfer}
C {lab_pin.sym} 940 520 0 0 {name=l35 lab=dz}
C {lab_pin.sym} 1060 500 0 1 {name=l36 lab=rcb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1000 600 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 960 600 0 0 {name=l37 lab=rcb}
C {lab_pin.sym} 1040 600 0 1 {name=l38 lab=rc}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 700 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 960 700 0 0 {name=l39 lab=preset_d}
C {lab_pin.sym} 1040 700 0 1 {name=l40 lab=preset_n}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 800 0 0 {name=x18 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 940 780 0 0 {name=l41 lab=preset_n}
C {lab_pin.sym} 940 820 0 0 {name=l42 lab=xferb}
C {lab_pin.sym} 1060 800 0 1 {name=l43 lab=pre_i}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1000 900 0 0 {name=x19 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 960 900 0 0 {name=l44 lab=pre_i}
C {lab_pin.sym} 1040 900 0 1 {name=l45 lab=pre}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1900 0 0 0 {name=x20 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1860 0 0 0 {name=l46 lab=strobe_d}
C {lab_pin.sym} 1940 0 0 1 {name=l47 lab=strobe_n}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1900 100 0 0 {name=x21 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1860 100 0 0 {name=l48 lab=strobe_n}
C {lab_pin.sym} 1940 100 0 1 {name=l49 lab=strobe}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1900 200 0 0 {name=x22 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1860 200 0 0 {name=l50 lab=ramp_d}
C {lab_pin.sym} 1940 200 0 1 {name=l51 lab=ramp_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1900 300 0 0 {name=x23 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1860 300 0 0 {name=l52 lab=ramp_n}
C {lab_pin.sym} 1940 300 0 1 {name=l53 lab=ramp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1900 400 0 0 {name=x24 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1860 400 0 0 {name=l54 lab=pd_d}
C {lab_pin.sym} 1940 400 0 1 {name=l55 lab=pdb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1900 500 0 0 {name=x25 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1860 500 0 0 {name=l56 lab=pdb}
C {lab_pin.sym} 1940 500 0 1 {name=l57 lab=pd}
