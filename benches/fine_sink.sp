* fine_sink output resistance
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
venb enb 0 0
xdut vdd 0 vbn vbnc enb out fine_sink
vout out 0 {vcm}

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vout) v(vdd)
dc vout 0.25 0.85 0.005
let iout = -i(vout)
let rout = 1 / deriv(iout)
let rout_min_mohm = vecmin(rout) / 1e6
* index 70 of the sweep is out = 0.6 V
let i2_ua = iout[70] * 1e6
echo "rout_min_mohm = $&rout_min_mohm"
echo "i2_ua = $&i2_ua"

* OFF-STATE LEAKAGE
* With the sink off, cg rests about 0.1 V below its on level. The reverse current through MN1
* from nd into out is largest at the lowest residue (0.35 V) and at ff_hot.
let vdd_level = v(vdd)[0]
alter venb dc = $&vdd_level
dc vout 0.35 0.85 0.01
let off_leak_na = vecmax(abs(i(vout))) * 1e9
echo "off_leak_na = $&off_leak_na"
.endc
.end
