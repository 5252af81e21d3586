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
save i(vout)
dc vout 0.25 0.85 0.005
let iout = -i(vout)
let rout = 1 / deriv(iout)
let rout_min_mohm = vecmin(rout) / 1e6
* index 70 of the sweep is out = 0.6 V
let i2_ua = iout[70] * 1e6
echo "rout_min_mohm = $&rout_min_mohm"
echo "i2_ua = $&i2_ua"
.endc
.end
