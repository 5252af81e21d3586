* fine_sink booster loop gain
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/cells/bias_gen.spice
.include ../build/cells/fine_sink.spice
.param vdd=1.2 vcm=0.6

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd idet vbp vbpc vbn vbnc bias_gen
xdetload idet idet 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* DEVICE UNDER TEST
* The sink runs, out is held at vcm through 1 GH and loaded by 350 fF.
venb enb 0 0
xdut vdd 0 vbn vbnc enb out fine_sink
vout hold 0 {vcm}
lhold hold out 1e9
cload out 0 350f

* LOOP BREAK
* The loop is opened at the booster's sense input sn. A 0 V source on en holds the sense switch
* MW0 off, sn takes nd's DC level through 1 kH, and 1 F injects the test signal, so the booster
* sees the operating point of the running sink. The loop gain is -v(nd)/v(sn).
ven xdut.en 0 0
lbreak xdut.nd xdut.sn 1e3
cbreak inject xdut.sn 1
vinject inject 0 dc 0 ac 1

.option method=gear reltol=1e-4
.control
set num_threads=1
save xdut.nd xdut.sn
ac dec 20 1 10g
let loop = -v(xdut.nd) / v(xdut.sn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
* Below a few kHz, 350 fF no longer holds MN1's drain and the gain falls back through 0 dB.
* The crossing that matters is the one above 1 MHz.
meas ac unity_gain when loop_db=0 fall=1 from=1e6
meas ac phase_at_unity find loop_deg at=$&unity_gain
let unity_gain_mhz = unity_gain / 1e6
let phase_margin_deg = 180 + phase_at_unity
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"

* LOW-FREQUENCY GAIN
* Read with out tied to its source, which is the booster's own gain around MN1.
alter lhold = 1e-9
ac dec 20 1k 10k
let loop_low = -v(xdut.nd) / v(xdut.sn)
let dc_loop_gain_db = db(loop_low)[0]
echo "dc_loop_gain_db = $&dc_loop_gain_db"
.endc
.end
