detector input-referred noise at its trip point
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/cells/bias_gen.spice
.include ../build/cells/stop_logic.spice
.include ../build/cells/detector.spice
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}
vpd pd 0 0
xbias vddb 0 pd idet vbp vbpc vbn vbnc bias_gen
vinn inn0 0 {vcm}
rinn inn0 inn 50

* TRIP-POINT LOOP
* A noiseless loop drives inp until out sits at vdd/2, which leaves every stage at its trip point
* whatever the offset. The 1 F capacitor grounds the loop above a microhertz, so .noise sees it open.
* The tanh keeps inp within 100 mV of vcm, since an unbounded loop can find a false operating point.
* rloop is 1 MOhm, since the input pair's gate leakage at ff_hot drops 30 mV across 1 GOhm.
bloop loop 0 v='vcm - 0.1 * tanh(20 * (v(out) - vdd/2))'
rloop loop hold 1meg noisy=0
chold hold 0 1
vsig inp hold dc 0 ac 1

* DETECTOR AND LOAD
* stop_logic's det input, with pre low and ramp and xfer high, and 2 fF of wire
xdut vdd 0 inp inn idet pd out detector
xstop vddl 0 out 0 vddl vddl coarse fine samp done stop_logic
cwire out 0 2f

.csparam half_supply='vdd/2'

.control
set num_threads=1
option sparse
op
let trip_error = abs(v(out) - half_supply)
if trip_error < 0.01
  set trip_found
end

* Output noise of the decision stage from 1 kHz to 10 GHz, over its low-frequency gain
noise v(xdut.e1, xdut.e2) vsig dec 20 1k 10g 1
setplot noise1
let gain_low = onoise_spectrum[0] / inoise_spectrum[0]
setplot noise2
let input_noise_mv = onoise_total / noise1.gain_low * 1e3
* A loop that missed the trip point leaves the figure out, so the check fails.
if $?trip_found
  print input_noise_mv
else
  echo "out did not settle at vdd/2"
end
.endc
.end
