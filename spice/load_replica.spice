.subckt load_replica vdd vss in vcm phi1 samp ld_in ld_top

* INPUT SWITCH
* It tracks while this stage transfers, and opens with phi1 after samp has fixed the sample.
xtrack track phi1 vdd vss sg13g2_inv_1
xin vdd vss in ld_in track boot_switch

* SAMPLING CAPACITORS
XC1 ld_top ld_in cap_cmim w=7.07e-6 l=7.07e-6 m=1
XC2 ld_top ld_in cap_cmim w=7.07e-6 l=7.07e-6 m=1

* TOP-PLATE SWITCH
xsamp vdd vss vcm ld_top samp boot_switch

* NEXT SUB-ADC
* Held in reset, as they are while the next stage samples.
xcmp1 vdd vss vss ld_in vcm next1 strongarm
xcmp2 vdd vss vss vcm ld_in next2 strongarm
.ends load_replica
