* bias_gen loop gain
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/cells/bias_gen.spice
.param vdd=1.2

* SUPPLY AND LOADS
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd idet vbp vbpc vbn vbnc bias_gen
videt idet idetload 0
xdetload idetload idetload 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* LOOP INJECTION
* The loop has two nodes, the mirror gate vpg and the NMOS diode gate vng, and each is driven
* by the other through a gate only. A test current into one node gives the loaded gain to the
* other, and the product of the two gains is the return ratio of the loop opened at either gate.
iinjp 0 xbias.vpg dc 0 ac 0
iinjn 0 xbias.vng dc 0 ac 1

.option method=gear reltol=1e-4
.control
set num_threads=1
save all
op
let iref_ua = i(videt) * 1e6
ac dec 5 1 10
let gain_np = v(xbias.vpg) / v(xbias.vng)
alter iinjn acmag = 0
alter iinjp acmag = 1
ac dec 5 1 10
let gain_pn = v(xbias.vng) / v(xbias.vpg)
let ret = ac1.gain_np[0] * gain_pn[0]
let loop_gain = mag(ret)
let loop_sign = real(ret) / mag(ret)
echo "loop_gain = $&loop_gain"
echo "loop_sign = $&loop_sign"
echo "iref_ua = $&op1.iref_ua"
.endc
.end
