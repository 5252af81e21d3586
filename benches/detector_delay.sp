detector delay at the coarse and fine ramp slopes
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/cells/bias_gen.spice
.include ../build/cells/stop_logic.spice
.include ../build/cells/detector.spice
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35

* RAMP SLOPES
* Slopes at x in V/s at tt, where idet is 10.1 uA. Both ramp currents are copies of bias_gen's
* reference, so the control block scales them by idet at the corner before the transient.
.param coarse_slope=130e6 fine_slope=23e6 idet_tt=10.1u bias_scale=1
.param up='coarse_slope * bias_scale' down='fine_slope * bias_scale'

* SUPPLIES
* Each detector has a supply of its own, so the supply current of xnear and xwake is read alone.
vddn vddn 0 {vdd}
vddf vddf 0 {vdd}
vddw vddw 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}
vpd pd 0 0
vpdw pdw 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)

* BIAS
xbiasn vddb 0 pd idetn vbpn vbpcn vbnn vbncn bias_gen
xbiasf vddb 0 pd idetf vbpf vbpcf vbnf vbncf bias_gen
xbiasw vddb 0 pdw idetw vbpw vbpcw vbnw vbncw bias_gen
* videt reads idet for the ramp scale.
videt idetn ibiasn 0

* REPLICA NODE
vinn inn0 0 {vcm}
rinnn inn0 innn 50
rinnf inn0 innf 50
rinnw inn0 innw 50

* INPUT RAMPS
* x starts 0.24 V (xnear) or 0.4 V (xfar) below vcm, rises at the coarse slope to the top of the
* coarse overshoot, vcm + 0.1 V, and at once falls at the fine slope. Both drive inp through 1 kOhm.
vrampn rampn 0 pwl(0 {vcm-0.24} 3n {vcm-0.24} {3n+0.34/up} {vcm+0.1} {3n+0.34/up+0.15/down} {vcm-0.05})
vrampf rampf 0 pwl(0 {vcm-0.4} 3n {vcm-0.4} {3n+0.5/up} {vcm+0.1} {3n+0.5/up+0.15/down} {vcm-0.05})
rinpn rampn inpn 1k
rinpf rampf inpf 1k

* WAKE-UP
* xwake and its bias_gen start asleep with inp 10 mV above vcm, and pd falls at 2 ns.
vinpw inpw 0 {vcm+0.01}

* DETECTORS
xnear vddn 0 inpn innn ibiasn pd outn detector
xfar vddf 0 inpf innf idetf pd outf detector
xwake vddw 0 inpw innw idetw pdw outw detector

* LOADS
* stop_logic's det input, with pre low and ramp and xfer high, and 2 fF of wire
xstopn vddl 0 outn 0 vddl vddl coarsen finen sampn donen stop_logic
xstopf vddl 0 outf 0 vddl vddl coarsef finef sampf donef stop_logic
xstopw vddl 0 outw 0 vddl vddl coarsew finew sampw donew stop_logic
cwiren outn 0 2f
cwiref outf 0 2f
cwirew outw 0 2f

.csparam vcm_value='vcm'
.csparam half_supply='vdd/2'
.csparam idet_typical='idet_tt'
.csparam fine_typical='fine_slope'

.control
set num_threads=1
op
let scale = i(videt) / idet_typical
set scale_value = $&scale
alterparam bias_scale = $scale_value
reset
save v(inpn) v(outn) v(inpf) v(outf) v(outw) i(vddn) i(vddw)
* 5 ps steps over 60 ns, 12000 steps
tran 5p 60n 0 5p

* CROSSINGS AND EDGES
meas tran cross_up_near when v(inpn)=$&vcm_value rise=1
meas tran edge_up_near when v(outn)=$&half_supply rise=1
meas tran cross_down_near when v(inpn)=$&vcm_value fall=1
meas tran edge_down_near when v(outn)=$&half_supply fall=1
meas tran cross_up_far when v(inpf)=$&vcm_value rise=1
meas tran edge_up_far when v(outf)=$&half_supply rise=1
meas tran cross_down_far when v(inpf)=$&vcm_value fall=1
meas tran edge_down_far when v(outf)=$&half_supply fall=1
meas tran edge_wake when v(outw)=$&half_supply rise=last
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
let fine_slope_mv_ns = fine_typical * $scale_value * 1e-6
print delay_up_ns delay_down_ns delay_up_spread_ps delay_down_spread_ps supply_ua sleep_na wake_ns fine_slope_mv_ns
.endc
.end
