capacitor array: capacitance on x and on xr
.lib cornerCAP.lib cap_typ
.include ../build/cells/cap_array.spice
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35

* One array has x driven and the other xr, each with 1 V of AC at vcm. Every other port is held
* by a source, so each reading is the node's whole capacitance to everything else.
vxa xa 0 dc {vcm} ac 1
vxra xra 0 {vcm}
vxb xb 0 {vcm}
vxrb xrb 0 dc {vcm} ac 1
vbs bs 0 {vcm}
vout out 0 {vcm}
vkick kick 0 {vrefp}
vssa vssa 0 0

xa xa xra bs out kick vssa cap_array
xb xb xrb bs out kick vssa cap_array

.control
set num_threads=1
save i(vxa) i(vxrb)
ac lin 1 1meg 1meg
let cx_ff = abs(imag(i(vxa))) / (2 * pi * 1e6) * 1e15
let cxr_ff = abs(imag(i(vxrb))) / (2 * pi * 1e6) * 1e15
let x_xr_mismatch_pct = abs(cx_ff - cxr_ff) / cxr_ff * 100
echo "cx_ff = $&cx_ff"
echo "cxr_ff = $&cxr_ff"
echo "x_xr_mismatch_pct = $&x_xr_mismatch_pct"
.endc
.end
