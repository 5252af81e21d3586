* coarse and fine ramps on the output load
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/cells/bias_gen.spice
.include ../build/cells/coarse_source.spice
.include ../build/cells/fine_sink.spice
.param vdd=1.2

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd idet vbp vbpc vbn vbnc bias_gen
xdetload idet idet 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* RAMPS AND LOAD
xcoarse vdd 0 vbp vbpc encoarse outc coarse_source
xfine vdd 0 vbn vbnc enbfine outf fine_sink
vcoarse outc out 0
vfine outf out 0
xload out 0 cap_cmim w=15.2u l=15.2u m=1

* COARSE EN THROUGH A MINIMUM INVERTER
vcoarsein coarsein 0 pwl(0 {vdd} 100.2n {vdd} 100.25n 0 108n 0 108.05n {vdd}
+ 120.2n {vdd} 120.25n 0 122.2n 0 122.25n {vdd})
xcoarsen encoarse coarsein 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcoarsep encoarse coarsein vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* FINE ENB THROUGH THE STOP LOGIC'S NAND
* The transistors of sg13g2_nand2_2, with its second input tied high. The first fine run ends
* below 0.25 V at ff_hot, so the fall after the stop is read on a second, 3 ns run that stops
* near out = 0.7 V at every corner.
vfinein finein 0 pwl(0 0 145n 0 145.05n {vdd} 157n {vdd} 157.05n 0
+ 161n 0 161.05n {vdd} 164n {vdd} 164.05n 0)
xfinep0 enbfine finein vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
xfinep1 enbfine vdd vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
xfinen0 enbfine finein nfine 0 sg13_lv_nmos w=1.44u l=0.13u ng=2 m=1
xfinen1 nfine vdd 0 0 sg13_lv_nmos w=1.44u l=0.13u ng=2 m=1

* PRESETS
* out is pulled to ground before each coarse run and to 0.85 V before each fine run.
vpreset preset 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 110n 0 110.05n {vdd} 120n {vdd} 120.05n 0
+ 130n 0 130.05n {vdd} 135n {vdd} 135.05n 0)
xpreset out preset 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
vhigh high 0 0.85
vhighgate highgate 0 pwl(0 {vdd} 135n {vdd} 135.05n 0 144n 0 144.05n {vdd}
+ 158n {vdd} 158.05n 0 160n 0 160.05n {vdd})
xhigh out highgate high vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(encoarse) v(enbfine) i(vcoarse) i(vfine) v(vdd)
tran 2p 170n 0 5p
let icoarse = i(vcoarse)
let ifine = -i(vfine)
meas tran supply find v(vdd) at=50n
let half = supply / 2

* SLOPES
meas tran coarse_rise trig v(out) val=0.2 rise=1 targ v(out) val=0.8 rise=1
let s1_v_per_ns = 0.6 / coarse_rise / 1e9
* The fine slope is taken 3 to 10 ns after its enable, once the booster has settled.
meas tran fine_start find v(out) at=148n
meas tran fine_end find v(out) at=155n
let s2_v_per_ns = (fine_start - fine_end) / 7
let ratio = s1_v_per_ns / s2_v_per_ns
meas tran i1 avg icoarse from=101n to=103n
meas tran i2 avg ifine from=148n to=155n
let i1_ua = i1 * 1e6
let i2_ua = i2 * 1e6

* TURN-OFF DELAYS
* From the cell's enable crossing vdd/2 (en falling, enb rising) to the ramp current falling below 10% of its on value.
let coarse_floor = 0.1 * i1
let fine_floor = 0.1 * i2
meas tran coarse_en_fall when v(encoarse)=$&half fall=1 from=121n
meas tran coarse_gone when icoarse=$&coarse_floor fall=1 from=121n
meas tran fine_en_fall when v(enbfine)=$&half rise=1 from=150n
meas tran fine_gone when ifine=$&fine_floor fall=1 from=150n
let coarse_off_ps = (coarse_gone - coarse_en_fall) * 1e12
let fine_off_ps = (fine_gone - fine_en_fall) * 1e12

* FALL AFTER THE STOP
* out's fall from the second fine run's enb crossing to 3 ns later: the charge that passes
* during the turn-off and the cascode gate's swing through Cgd.
meas tran fine_stop when v(enbfine)=$&half rise=1 from=163n
meas tran out_stop find v(out) when v(enbfine)=$&half rise=1 from=163n
let fine_stop_late = fine_stop + 3e-9
meas tran out_late find v(out) at=$&fine_stop_late
let fine_fall_mv = (out_stop - out_late) * 1e3

echo "s1_v_per_ns = $&s1_v_per_ns"
echo "s2_v_per_ns = $&s2_v_per_ns"
echo "ratio = $&ratio"
echo "coarse_off_ps = $&coarse_off_ps"
echo "fine_off_ps = $&fine_off_ps"
echo "fine_fall_mv = $&fine_fall_mv"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
.endc
.end
