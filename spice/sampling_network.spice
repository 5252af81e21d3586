.subckt sampling_network vdd vss vssa vin vrefp vcm vrefn x xr bs out tga tgab smp smpb xfer xferb
+ rp rpb rc rcb rn rnb sampled

* SAMPLING
* Bootstrapped NMOS switches, so the on-resistance and TGa's injection do not follow the level.
* The input switches open only once hold shows that TGa's boosted gate has come down, so x is
* always released first, and sampled rises only once their own gate has come down, so the
* transfer switches wait for them. tgab and smpb stay ports for the control lines that the CMOS
* switches used.
xsample vdd vss vin bs out smp hold sampled input_bootstrap
xsumming vdd vss vcm x xr tga hold summing_bootstrap

* CAPACITORS
* Cs, Cf, Cos and Cr in one drawn array of unit cap_cmim. The top plates face x and xr, so the
* bottom plates' substrate capacitance hangs on driven nodes or on vssa.
xcaps x xr bs out kick vssa cap_array

* REPLICA SUMMING NODE
* The detector compares x with xr, which TGr samples from vcm on the same boosted gate as TGa
* (inside xsumming), so TGa's injection lands on both alike. Cr equals Cs + Cf + Cos in units,
* and the rest of x's capacitance has its twin on xr: the other gate of the input pair and TGr's
* junctions. Cr returns to vssa with the detector, away from the logic's ground.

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
* Cos (one unit of the array, 7.1 fF, 23 mV) takes out the middle of what is left of the final
* overshoot, the next stage's replica leftover and TGa's, over corners and crossings.
xkp vdd vss vrefp kick xferb xfer tgate
xkn vdd vss vrefn kick xfer xferb tgate

* WIRE LOADS
* Estimated at 0.2 fF/um, as in the stage. x and xr are wired inside the array.
cw_bs bs vss 4f
cw_kick kick vss 1f
cw_hold hold vss 2f
.ends sampling_network
