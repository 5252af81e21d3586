* bias_gen start-up from a supply ramp and wake from power-down
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/cells/bias_gen.spice
.param vdd=1.2

* SUPPLY RAMP, EVERY NODE AT 0 V
vramp vramp 0 pwl(0 0 10u {vdd})
vpdramp pdramp 0 0
xramp vramp 0 pdramp idetramp vbpramp vbpcramp vbnramp vbncramp bias_gen
videtramp idetramp idetloadramp 0
xloadramp idetloadramp idetloadramp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* POWER-DOWN FOR 1 US, THEN WAKE
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
xwake vdd 0 pd idetwake vbpwake vbpcwake vbnwake vbncwake bias_gen
videtwake idetwake idetloadwake 0
xloadwake idetloadwake idetloadwake 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(videtramp) i(videtwake) i(vdd) v(pd) v(vbpwake) v(vbpcwake) v(vbnwake) v(vbncwake)

* WAKE
tran 0.1n 1.4u
let idet = i(videtwake)
meas tran idet_final avg idet from=1.3u to=1.4u
meas tran sleep_current avg i(vdd) from=0.5u to=0.95u
meas tran pd_fall when v(pd)=0.6 fall=1
let error = abs(idet - idet_final) / idet_final
meas tran settled when error=0.02 fall=last
let wake_ns = (settled - pd_fall) * 1e9
let sleep_ua = abs(sleep_current) * 1e6

* BIAS LINES WITHIN 2 MV
meas tran vbp_final avg v(vbpwake) from=1.3u to=1.4u
meas tran vbpc_final avg v(vbpcwake) from=1.3u to=1.4u
meas tran vbn_final avg v(vbnwake) from=1.3u to=1.4u
meas tran vbnc_final avg v(vbncwake) from=1.3u to=1.4u
let vbp_error = abs(v(vbpwake) - vbp_final)
let vbpc_error = abs(v(vbpcwake) - vbpc_final)
let vbn_error = abs(v(vbnwake) - vbn_final)
let vbnc_error = abs(v(vbncwake) - vbnc_final)
meas tran vbp_settled when vbp_error=0.002 fall=last
meas tran vbpc_settled when vbpc_error=0.002 fall=last
meas tran vbn_settled when vbn_error=0.002 fall=last
meas tran vbnc_settled when vbnc_error=0.002 fall=last
compose lines_settled values $&vbp_settled $&vbpc_settled $&vbn_settled $&vbnc_settled
let bias_settle_ns = (vecmax(lines_settled) - pd_fall) * 1e9

* SUPPLY RAMP
tran 1n 12u uic
let idetr = i(videtramp)
meas tran idet_end avg idetr from=11.9u to=12u
let startup_ok = abs(idet_end - tran1.idet_final) lt 0.1 * tran1.idet_final

echo "startup_ok = $&startup_ok"
echo "wake_ns = $&tran1.wake_ns"
echo "sleep_ua = $&tran1.sleep_ua"
echo "bias_settle_ns = $&tran1.bias_settle_ns"
.endc
.end
