tgate on-resistance and the reference switch groups
.include ../spice/hop_ramp.spice
.include ../spice/sampling_network.spice
vsupply vdd 0 {vdd}

* ONE UNIT ACROSS THE RANGE
vu035 u035 0 0.35
vu035_sense u035_b 0 0.351
xu035 vdd 0 u035 u035_b vdd 0 tgate
vu045 u045 0 0.45
vu045_sense u045_b 0 0.451
xu045 vdd 0 u045 u045_b vdd 0 tgate
vu055 u055 0 0.55
vu055_sense u055_b 0 0.551
xu055 vdd 0 u055 u055_b vdd 0 tgate
vu060 u060 0 0.6
vu060_sense u060_b 0 0.601
xu060 vdd 0 u060 u060_b vdd 0 tgate
vu065 u065 0 0.65
vu065_sense u065_b 0 0.651
xu065 vdd 0 u065 u065_b vdd 0 tgate
vu075 u075 0 0.75
vu075_sense u075_b 0 0.751
xu075 vdd 0 u075 u075_b vdd 0 tgate
vu085 u085 0 0.85
vu085_sense u085_b 0 0.851
xu085 vdd 0 u085 u085_b vdd 0 tgate

* REFERENCE GROUPS
* Unit counts as in hop_ramp: eight on vrefp, six on vcm, three on vrefn.
vp p 0 {vrefp}
vp_sense p_b 0 {vrefp + 1m}
xp1 vdd 0 p p_b vdd 0 tgate
xp2 vdd 0 p p_b vdd 0 tgate
xp3 vdd 0 p p_b vdd 0 tgate
xp4 vdd 0 p p_b vdd 0 tgate
xp5 vdd 0 p p_b vdd 0 tgate
xp6 vdd 0 p p_b vdd 0 tgate
xp7 vdd 0 p p_b vdd 0 tgate
xp8 vdd 0 p p_b vdd 0 tgate
vc c 0 {vcm}
vc_sense c_b 0 {vcm + 1m}
xc1 vdd 0 c c_b vdd 0 tgate
xc2 vdd 0 c c_b vdd 0 tgate
xc3 vdd 0 c c_b vdd 0 tgate
xc4 vdd 0 c c_b vdd 0 tgate
xc5 vdd 0 c c_b vdd 0 tgate
xc6 vdd 0 c c_b vdd 0 tgate
vn n 0 {vrefn}
vn_sense n_b 0 {vrefn + 1m}
xn1 vdd 0 n n_b vdd 0 tgate
xn2 vdd 0 n n_b vdd 0 tgate
xn3 vdd 0 n n_b vdd 0 tgate

.control
set num_threads=1
op
let r_vrefp_ohm = 1m / abs(vp_sense#branch)
let r_vcm_ohm = 1m / abs(vc_sense#branch)
let r_vrefn_ohm = 1m / abs(vn_sense#branch)
let highest = r_vrefp_ohm
let lowest = r_vrefp_ohm
if r_vcm_ohm gt highest
  let highest = r_vcm_ohm
end
if r_vrefn_ohm gt highest
  let highest = r_vrefn_ohm
end
if r_vcm_ohm lt lowest
  let lowest = r_vcm_ohm
end
if r_vrefn_ohm lt lowest
  let lowest = r_vrefn_ohm
end
let ref_spread_ohm = highest - lowest
echo "r_vrefp_ohm = $&r_vrefp_ohm"
echo "r_vcm_ohm = $&r_vcm_ohm"
echo "r_vrefn_ohm = $&r_vrefn_ohm"
echo "ref_spread_ohm = $&ref_spread_ohm"

let worst = 0
let r = 1m / abs(vu035_sense#branch)
if r gt worst
  let worst = r
end
let r = 1m / abs(vu045_sense#branch)
if r gt worst
  let worst = r
end
let r = 1m / abs(vu055_sense#branch)
if r gt worst
  let worst = r
end
let r = 1m / abs(vu060_sense#branch)
if r gt worst
  let worst = r
end
let r = 1m / abs(vu065_sense#branch)
if r gt worst
  let worst = r
end
let r = 1m / abs(vu075_sense#branch)
if r gt worst
  let worst = r
end
let r = 1m / abs(vu085_sense#branch)
if r gt worst
  let worst = r
end
let r_unit_max_ohm = worst
echo "r_unit_max_ohm = $&r_unit_max_ohm"
.endc
.end
