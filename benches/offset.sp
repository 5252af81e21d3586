detector offset and hysteresis from slow ramps
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/cells/bias_gen.spice
.include ../build/cells/stop_logic.spice
.include ../build/cells/detector.spice
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}
vpd pd 0 0
xbias vddb 0 pd idet vbp vbpc vbn vbnc bias_gen
vinn inn0 0 {vcm}
rinn inn0 inn 50

* INPUT
* inp ramps from vcm - 30 mV to vcm + 30 mV in 2 us and back, through 1 kOhm.
* At 30 mV/us the detector delay moves a trip point by well under 0.1 mV.
vramp ramp 0 pwl(0 {vcm-0.03} 100n {vcm-0.03} 2.1u {vcm+0.03} 2.2u {vcm+0.03} 4.2u {vcm-0.03})
rinp ramp inp 1k

* DETECTOR AND LOAD
* stop_logic's det input, with pre low and ramp and xfer high, and 2 fF of wire
xdut vdd 0 inp inn idet pd out detector
xstop vddl 0 out 0 vddl vddl coarse fine samp done stop_logic
cwire out 0 2f

.csparam vcm_value='vcm'
.csparam half_supply='vdd/2'

.control
set num_threads=1
save v(inp) v(out)
* 1 ns steps over 4.3 us, 4300 steps
tran 1n 4.3u 0 1n
meas tran trip_up find v(inp) when v(out)=$&half_supply rise=1
meas tran trip_down find v(inp) when v(out)=$&half_supply fall=1
let offset_mv = ((trip_up + trip_down) / 2 - vcm_value) * 1e3
let hysteresis_mv = (trip_up - trip_down) * 1e3
print offset_mv hysteresis_mv
.endc
.end
