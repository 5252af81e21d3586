detector delay at the coarse and fine ramp slopes
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../build/cells/detector.spice
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
* Each detector has its own supply and bias so that the supply current of xnear is read alone.
vddn vddn 0 {vdd}
vddf vddf 0 {vdd}
vddw vddw 0 {vdd}
vinn inn0 0 {vcm}
rinnn inn0 innn 50
rinnf inn0 innf 50
rinnw inn0 innw 50
ibn 0 ibiasn 10u
ibf 0 ibiasf 10u
ibw 0 ibiasw 10u
vpd pd 0 0

* INPUT RAMPS
* x is held 0.25 V (xnear) or 0.4 V (xfar) below vcm for 3 ns, ramps up at 0.1 V/ns to
* vcm + 70 mV, holds 1 ns, then ramps down at 13 mV/ns. Both drive inp through 1 kOhm.
vrampn rampn 0 pwl(0 {vcm-0.25} 3n {vcm-0.25} 6.2n {vcm+0.07} 7.2n {vcm+0.07} 16.43n {vcm-0.05})
vrampf rampf 0 pwl(0 {vcm-0.4} 3n {vcm-0.4} 7.7n {vcm+0.07} 8.7n {vcm+0.07} 17.93n {vcm-0.05})
rinpn rampn inpn 1k
rinpf rampf inpf 1k

* WAKE-UP
* xwake starts from its sleeping operating point with inp 10 mV above vcm, and pd falls at 2 ns.
vpdw pdw 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vinpw inpw 0 {vcm+0.01}

* DETECTORS AND LOADS
xnear vddn 0 inpn innn ibiasn pd outn detector
xfar vddf 0 inpf innf ibiasf pd outf detector
xwake vddw 0 inpw innw ibiasw pdw outw detector
coutn outn 0 10f
coutf outf 0 10f
coutw outw 0 10f

.csparam vcm_value='vcm'
.csparam half_supply='vdd/2'

.control
set num_threads=1
save v(inpn) v(outn) v(inpf) v(outf) v(outw) i(vddn) i(vddw)
* 5 ps steps over 20 ns, 4000 steps
tran 5p 20n 0 5p

* CROSSINGS AND EDGES
meas tran cross_up_near when v(inpn)=$&vcm_value rise=1
meas tran edge_up_near when v(outn)=$&half_supply rise=1
meas tran cross_down_near when v(inpn)=$&vcm_value fall=1
meas tran edge_down_near when v(outn)=$&half_supply fall=1
meas tran cross_up_far when v(inpf)=$&vcm_value rise=1
meas tran edge_up_far when v(outf)=$&half_supply rise=1
meas tran cross_down_far when v(inpf)=$&vcm_value fall=1
meas tran edge_down_far when v(outf)=$&half_supply fall=1
meas tran edge_wake when v(outw)=$&half_supply rise=1
meas tran idle_current avg i(vddn) from=1n to=2.5n
meas tran sleep_current avg i(vddw) from=1n to=2n

* FIGURES
let delay_up_ns = (edge_up_near - cross_up_near) * 1e9
let delay_down_ns = (edge_down_near - cross_down_near) * 1e9
let delay_up_spread_ps = ((edge_up_far - cross_up_far) - (edge_up_near - cross_up_near)) * 1e12
let delay_down_spread_ps = ((edge_down_far - cross_down_far) - (edge_down_near - cross_down_near)) * 1e12
let supply_ua = -idle_current * 1e6
let sleep_na = -sleep_current * 1e9
let wake_ns = (edge_wake - 2.025e-9) * 1e9
print delay_up_ns delay_down_ns delay_up_spread_ps delay_down_spread_ps supply_ua sleep_na wake_ns
.endc
.end
