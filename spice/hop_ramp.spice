.subckt hop_ramp vdd vss vssa vin vrefp vcm vrefn phi1 strobe preset ramp pd out samp dp dn done

* PHASES
xctrl vdd vss phi1 strobe preset ramp pd dp dn tga tgab smp smpb xfer xferb rp rpb rc rcb rn rnb pre
+ strobe_b ramp_b pd_b pdb ctrl_buffer

* BIAS
xbias vdd vss pd_b idet vbp vbpc vbn vbnc bias_gen

* SAMPLING
xsin vdd vss vin bs smp smpb tgate
xsout vdd vss vin out smp smpb tgate
xtga vdd vss x vcm tga tgab tgate_half
* The top plates face x, so the bottom plates' substrate capacitance hangs on driven nodes.
XCS x bs cap_cmim w=10e-6 l=10e-6 m=1
XCF x out cap_cmim w=10e-6 l=10e-6 m=1

* REPLICA SUMMING NODE
* The detector compares x with xr, which TGr samples from vcm on the same gate lines as TGa, so
* TGa's injection lands on both alike. Cr equals Cs + Cf + Cos in area, and the rest of x's
* capacitance has its twin on xr: the other gate of the input pair, TGr's junctions and an equal
* wire. Cr returns to vssa with the detector, away from the logic's ground.
xtgr vdd vss xr vcm tga tgab tgate_half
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

* PRESET
XMPRE out pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* DETECTOR AND RAMPS
xdet vdd vssa x xr idet pd_b det detector
xstop vdd vss det pre ramp_b xfer coarse_en fine_enb samp done stop_logic
xcoarse vdd vss vbp vbpc coarse_en out coarse_source
xfine vdd vss vbn vbnc fine_enb out fine_sink

* SUB-ADC
xladder vdd vss vrefp vrefn pd_b thp thn ref_ladder
xcmpp vdd vss strobe_b vin thp dp strongarm
xcmpn vdd vss strobe_b thn vin dn strongarm
* WIRE LOADS
* Estimated at 0.2 fF/um over the routes of a compact floorplan. Each stands for wiring between
* cells, which the drawn cells' extraction does not hold, so all of them stay until the stage
* itself is drawn.
cw_x x vss 3f
cw_xr xr vss 3f
cw_out out vss 10f
cw_bs bs vss 4f
cw_kick kick vss 1f
cw_vin vin vss 6f
cw_vcm vcm vss 8f
cw_vrefp vrefp vss 8f
cw_vrefn vrefn vss 8f
cw_det det vss 2f
cw_coarse coarse_en vss 3f
cw_fine fine_enb vss 3f
cw_samp samp vss 6f
cw_tga tga vss 4f
cw_tgab tgab vss 4f
cw_smp smp vss 6f
cw_smpb smpb vss 6f
cw_xfer xfer vss 6f
cw_xferb xferb vss 6f
cw_rp rp vss 6f
cw_rpb rpb vss 6f
cw_rc rc vss 6f
cw_rcb rcb vss 6f
cw_rn rn vss 6f
cw_rnb rnb vss 6f
cw_pre pre vss 4f
cw_strobe strobe_b vss 4f
cw_ramp ramp_b vss 4f
cw_pd pd_b vss 6f
cw_vbp vbp vss 4f
cw_vbpc vbpc vss 4f
cw_vbn vbn vss 4f
cw_vbnc vbnc vss 4f
cw_idet idet vss 4f
.ends hop_ramp
