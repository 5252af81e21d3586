* coarse_source current on a held output
.lib cornerMOSlv.lib mos_tt
.include ../build/cells/bias_gen.spice
.include ../build/cells/coarse_source.spice
.param vdd=1.2

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd idet vbp vbpc vbn vbnc bias_gen
xdetload idet idet 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* DEVICE UNDER TEST
ven en 0 {vdd}
xdut vdd 0 vbp vbpc en out coarse_source
vout out 0 0.6

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vout)
dc vout 0.3 0.85 0.005
let iout = i(vout)
* index 60 of the sweep is out = 0.6 V
let i1_ua = iout[60] * 1e6
let i1_change_pct = (iout[0] - iout[110]) / iout[60] * 100
echo "i1_ua = $&i1_ua"
echo "i1_change_pct = $&i1_change_pct"
.endc
.end
