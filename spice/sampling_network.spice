.subckt sampling_network vdd vss vssa vin vrefp vcm vrefn x xr bs out tga tgab smp smpb xfer xferb
+ rp rpb rc rcb rn rnb

* SAMPLING
* Bootstrapped NMOS switches, so the on-resistance and TGa's injection do not follow the level.
* The input switches open only once hold shows that TGa's boosted gate has come down, so x is
* always released first. tgab and smpb stay ports for the benches that drive this subcircuit.
xsample vdd vss vin bs out smp hold input_bootstrap
xsumming vdd vss vcm x xr tga hold summing_bootstrap
* The top plates face x, so the bottom plates' substrate capacitance hangs on driven nodes.
XCS x bs cap_cmim w=10e-6 l=10e-6 m=1
XCF x out cap_cmim w=10e-6 l=10e-6 m=1

* REPLICA SUMMING NODE
* The detector compares x with xr, which TGr samples from vcm on the same boosted gate as TGa
* (inside xsumming), so TGa's injection lands on both alike. Cr equals Cs + Cf + Cos in area, and
* the rest of x's capacitance has its twin on xr: the other gate of the input pair, TGr's
* junctions and an equal wire. Cr returns to vssa with the detector, away from the logic's ground.
XCR xr vssa cap_cmim w=14.305e-6 l=14.305e-6 m=1

* REFERENCES
* The fine ramp's current through Cs flows in the selected reference switch, so the three
* on-resistances are matched: eight units on vrefp, where only the PMOS conducts well, six on
* vcm and three on vrefn give 190, 110 and 110 Ohm at tt and 190, 380 and 130 Ohm at ss_cold.
xrp1 vdd vss vrefp bs rp rpb tgate
xrp2 vdd vss vrefp bs rp rpb tgate
xrp3 vdd vss vrefp bs rp rpb tgate
xrp4 vdd vss vrefp bs rp rpb tgate
xrp5 vdd vss vrefp bs rp rpb tgate
xrp6 vdd vss vrefp bs rp rpb tgate
xrp7 vdd vss vrefp bs rp rpb tgate
xrp8 vdd vss vrefp bs rp rpb tgate
xrc1 vdd vss vcm bs rc rcb tgate
xrc2 vdd vss vcm bs rc rcb tgate
xrc3 vdd vss vcm bs rc rcb tgate
xrc4 vdd vss vcm bs rc rcb tgate
xrc5 vdd vss vcm bs rc rcb tgate
xrc6 vdd vss vcm bs rc rcb tgate
xrn1 vdd vss vrefn bs rn rnb tgate
xrn2 vdd vss vrefn bs rn rnb tgate
xrn3 vdd vss vrefn bs rn rnb tgate

* OFFSET CANCEL
* The kick line falls from vrefp to vrefn at preset and lifts every residue by 0.5 Cos/Cf, so
* Cos (7.0 fF, 23 mV) takes out the middle of what is left of the final overshoot, the
* next stage's replica leftover and TGa's, over corners and crossings.
XCOS x kick cap_cmim w=2.16e-6 l=2.16e-6 m=1
xkp vdd vss vrefp kick xferb xfer tgate
xkn vdd vss vrefn kick xfer xferb tgate

* WIRE LOADS
* Estimated at 0.2 fF/um, as in the stage.
cw_x x vss 3f
cw_xr xr vss 3f
cw_bs bs vss 4f
cw_kick kick vss 1f
cw_hold hold vss 2f
.ends sampling_network
