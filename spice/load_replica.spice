.subckt load_replica vdd vss in vcm phi1 samp ld_in ld_top ld_ref

* INPUT SWITCH
* It tracks while this stage transfers, and opens with phi1 after samp has fixed the sample. The
* next stage's own phases start its tracking only once this stage's input TGs are open, so two
* delay cells (about 1 ns) hold it back here. Straight from phi1 it closed while TGa was still
* opening, and the charge it drew from out went into x's sample.
xdelay1 phi1_late1 phi1 vdd vss sg13g2_dlygate4sd3_1
xdelay2 phi1_late2 phi1_late1 vdd vss sg13g2_dlygate4sd3_1
xtrack track phi1_late2 vdd vss sg13g2_inv_1
xin vdd vss in ld_in track boot_switch

* SAMPLING CAPACITORS
XC1 ld_top ld_in cap_cmim w=7.07e-6 l=7.07e-6 m=1
XC2 ld_top ld_in cap_cmim w=7.07e-6 l=7.07e-6 m=1

* TOP-PLATE SWITCH
xsamp vdd vss vcm ld_top samp boot_switch_top

* REPLICA NODE
* The next stage's own xr. When samp opens, out floats, so ld_top holds C1 + C2 in series with
* the rest of out, plus its own junctions. Cref is sized for the least spread of the read over
* corners (188 fF), not for a zero at tt. It leaves 1.83, 1.82 and 1.69 mV at tt, ss_cold and
* ff_hot (term_load_mv, stage bench, extracted core), which the offset cancel takes with the rest.
xref vdd vss vcm ld_ref samp boot_switch_top
XCREF ld_ref vss cap_cmim w=11.2e-6 l=11.2e-6 m=1

* NEXT SUB-ADC
* Held in reset, as they are while the next stage samples.
xcmp1 vdd vss vss ld_in vcm next1 strongarm
xcmp2 vdd vss vss vcm ld_in next2 strongarm
.ends load_replica
