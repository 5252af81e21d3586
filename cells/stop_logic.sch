v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DETECTION LATCHES} 0 -120 0 0 0.3 0.3 {}
T {Both latches are set by levels, not edges: the first while det is high during ramp, the second while det is low after the first.} 0 -90 0 0 0.2 0.2 {}
T {Each ramp stops one gate after det, and the latches only keep it stopped. Every 100 ps on the coarse stop adds about 0.7 ns to the fine phase, and every 100 ps on the fine stop adds about 5 mV of overshoot.} 0 -70 0 0 0.2 0.2 {}
T {RAMP ENABLES} 900 -120 0 0 0.3 0.3 {}
T {first and second keep the ramps off if det chatters} 900 -90 0 0 0.2 0.2 {}
T {SAMPLING SWITCH} 1800 -120 0 0 0.3 0.3 {}
T {Two delay cells hold samp closed for about 1 ns after the fine sink stops, so the load settles before it is sampled.} 1800 -90 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=det}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=pre}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=ramp}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=xfer}
C {opin.sym} -400 -80 0 0 {name=p7 lab=coarse_en}
C {opin.sym} -400 -60 0 0 {name=p8 lab=fine_enb}
C {opin.sym} -400 -40 0 0 {name=p9 lab=samp}
C {opin.sym} -400 -20 0 0 {name=p10 lab=done}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 0 0 0 {name=l1 lab=ramp}
C {lab_pin.sym} 140 0 0 1 {name=l2 lab=rampn}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 100 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 100 0 0 {name=l3 lab=pre}
C {lab_pin.sym} 140 100 0 1 {name=l4 lab=preb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 100 200 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 180 0 0 {name=l5 lab=det}
C {lab_pin.sym} 40 220 0 0 {name=l6 lab=ramp}
C {lab_pin.sym} 160 200 0 1 {name=l7 lab=set1b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 100 300 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 280 0 0 {name=l8 lab=set1b}
C {lab_pin.sym} 40 320 0 0 {name=l9 lab=firstb}
C {lab_pin.sym} 160 300 0 1 {name=l10 lab=first}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 100 400 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 380 0 0 {name=l11 lab=first}
C {lab_pin.sym} 40 420 0 0 {name=l12 lab=preb}
C {lab_pin.sym} 160 400 0 1 {name=l13 lab=firstb}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 100 500 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 460 0 0 {name=l14 lab=det}
C {lab_pin.sym} 40 500 0 0 {name=l15 lab=firstb}
C {lab_pin.sym} 40 540 0 0 {name=l16 lab=rampn}
C {lab_pin.sym} 160 500 0 1 {name=l17 lab=set2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 100 600 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 580 0 0 {name=l18 lab=set2}
C {lab_pin.sym} 40 620 0 0 {name=l19 lab=second}
C {lab_pin.sym} 160 600 0 1 {name=l20 lab=secondb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 100 700 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 680 0 0 {name=l21 lab=pre}
C {lab_pin.sym} 40 720 0 0 {name=l22 lab=secondb}
C {lab_pin.sym} 160 700 0 1 {name=l23 lab=second}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 0 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 940 -20 0 0 {name=l24 lab=firstb}
C {lab_pin.sym} 940 20 0 0 {name=l25 lab=ramp}
C {lab_pin.sym} 1060 0 0 1 {name=l26 lab=stopped}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1000 100 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 940 80 0 0 {name=l45 lab=det}
C {lab_pin.sym} 940 120 0 0 {name=l46 lab=stopped}
C {lab_pin.sym} 1060 100 0 1 {name=l47 lab=coarse_en}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1000 200 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 940 160 0 0 {name=l27 lab=firstb}
C {lab_pin.sym} 940 200 0 0 {name=l28 lab=second}
C {lab_pin.sym} 940 240 0 0 {name=l29 lab=rampn}
C {lab_pin.sym} 1060 200 0 1 {name=l30 lab=armed}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1000 300 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 940 280 0 0 {name=l43 lab=det}
C {lab_pin.sym} 940 320 0 0 {name=l44 lab=armed}
C {lab_pin.sym} 1060 300 0 1 {name=l31 lab=fine_enb}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1000 400 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 960 400 0 0 {name=l32 lab=second}
C {lab_pin.sym} 1040 400 0 1 {name=l33 lab=done}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1900 0 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1860 0 0 0 {name=l34 lab=second}
C {lab_pin.sym} 1940 0 0 1 {name=l35 lab=delay1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1900 100 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1860 100 0 0 {name=l36 lab=delay1}
C {lab_pin.sym} 1940 100 0 1 {name=l37 lab=delay2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1900 200 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1860 200 0 0 {name=l38 lab=delay2}
C {lab_pin.sym} 1940 200 0 1 {name=l39 lab=delay2b}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1900 300 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1840 280 0 0 {name=l40 lab=xfer}
C {lab_pin.sym} 1840 320 0 0 {name=l41 lab=delay2b}
C {lab_pin.sym} 1960 300 0 1 {name=l42 lab=samp}
