* RESIDUE READS
* Each conversion is found from its preset edge. The residue is read on the load 1 ns after samp
* opens and again 1 ns later, as the next stage resolves it against its own replica node, and the
* references, decisions and the points of the offset breakdown go into conversions.txt for
* residue.py. Crossing times come from masks and vecmin, so a missing edge gives a sentinel
* rather than a failed measure.
.csparam vcm_c={vcm}
.csparam vrefp_c={vrefp}
.csparam vrefn_c={vrefn}
.csparam vdd_c={vdd}
.control
set num_threads=1
save v(vin) v(vcm) v(phi1_d) v(preset_d) v(pd_d) v(ready_d) v(done) v(samp) v(ld_in) v(ld_top) v(ld_ref) v(dp) v(dn) v(out) i(vsupply)
save v(xdut.bs) v(xdut.x) v(xdut.xr) v(xdut.det) v(xdut.fine_enb) v(xdut.pre) v(xdut.rp) v(xdut.rc) v(xdut.rn)
save v(xdut.rpb) v(xdut.rcb) v(xdut.rnb) v(vrefp) v(vrefn) v(xdut.xnet.xsumming.g) v(xdut.xnet.xsample.g)
* d_cosim lowercases the path that it is given, so the build is linked into the run folder.
shell ln -sf "$ROOT/build/rtl/sequencer_cosim.vvp" sequencer_cosim.vvp
if from_zero_c
  tran 50p $&stop_c 0 $&step_c uic
else
  tran 50p $&stop_c 0 $&step_c
end
let half = vdd_c / 2
* A switch counts as open or closed where its gate drive (gate less source) crosses this level.
let gate_level = 0.3
let drive_tga = v(xdut.xnet.xsumming.g) - v(vcm)
let drive_input = v(xdut.xnet.xsample.g) - v(vin)
let drive_rp = v(xdut.rp) - v(vrefp)
let drive_rpb = v(vrefp) - v(xdut.rpb)
let drive_rc = v(xdut.rc) - v(vcm)
let drive_rcb = v(vcm) - v(xdut.rcb)
let drive_rn = v(xdut.rn) - v(vrefn)
let drive_rnb = v(vrefn) - v(xdut.rnb)
let xgap = v(xdut.x) - v(xdut.xr)
echo "references vcm $&vcm_c vrefp $&vrefp_c vrefn $&vrefn_c" > conversions.txt
echo "expected $&count_c" >> conversions.txt
let gap_phi1 = 1
let gap_transfer = 1
let settle = 0
let index = 0
while index < count_c
  let edge = first_c + index + 1
  meas tran tpre when v(preset_d)=$&half rise=$&edge
  let tend = tpre + 30n
  let window = (time gt tpre) and (time lt tend)

  let mask = window and (v(done) lt half)
  let tcleared = vecmin(time * mask + (1 - mask))
  let mask = window and (time gt tcleared) and (v(done) gt half)
  let tdone = vecmin(time * mask + (1 - mask))
  let mask = window and (v(samp) gt half)
  let tclose = vecmin(time * mask + (1 - mask))
  let mask = window and (time gt tclose) and (v(samp) lt half)
  let topen = vecmin(time * mask + (1 - mask))
  if topen gt 0.5
    let topen = tend
  end
  let tread1 = topen + 1n
  let tread2 = topen + 2n
  if tread2 gt tpre + 24.9n
    let tread2 = tpre + 24.9n
  end
  if tread2 lt tread1
    let tread2 = tread1
  end
  meas tran load1 find v(ld_in) at=$&tread1
  meas tran top1 find v(ld_top) at=$&tread1
  meas tran ref1 find v(ld_ref) at=$&tread1
  meas tran load2 find v(ld_in) at=$&tread2
  meas tran top2 find v(ld_top) at=$&tread2
  meas tran ref2 find v(ld_ref) at=$&tread2
  let read1 = load1 - top1 + ref1
  let read2 = load2 - top2 + ref2
  let tdecide = tpre + 2n
  meas tran dpv find v(dp) at=$&tdecide
  meas tran dnv find v(dn) at=$&tdecide
  let dbit_p = dpv gt half
  let dbit_n = dnv gt half
  meas tran vinv find v(vin) at=$&tpre

  * SAMPLE SETTLING
  * x against vcm, and bs and out against vin, 100 ps before tick 10
  let tsettle = tpre - 100p
  meas tran x_held find v(xdut.x) at=$&tsettle
  meas tran vcm_held find v(vcm) at=$&tsettle
  meas tran bs_held find v(xdut.bs) at=$&tsettle
  meas tran out_held find v(out) at=$&tsettle
  meas tran vin_held find v(vin) at=$&tsettle
  let error = abs(x_held - vcm_held)
  if abs(bs_held - vin_held) gt error
    let error = abs(bs_held - vin_held)
  end
  if abs(out_held - vin_held) gt error
    let error = abs(out_held - vin_held)
  end
  if error gt settle
    let settle = error
  end

  * BREAK BEFORE MAKE
  * Timed on each switch's own gate drive: TGa's boosted gate, the input switches' boosted gate,
  * both devices of every reference TG and the preset switch.
  let around = (time gt tpre - 2n) and (time lt tpre + 3n)
  let mask = around and (drive_tga lt gate_level)
  let ttga = vecmin(time * mask + (1 - mask))
  let mask = around and (drive_input lt gate_level)
  let tsmp = vecmin(time * mask + (1 - mask))
  let closed_ref = (drive_rp gt gate_level) or (drive_rpb gt gate_level) or (drive_rc gt gate_level)
  let closed_ref = closed_ref or (drive_rcb gt gate_level) or (drive_rn gt gate_level) or (drive_rnb gt gate_level)
  let mask = around and (closed_ref or (v(xdut.pre) gt gate_level))
  let tref = vecmin(time * mask + (1 - mask))
  if tsmp - ttga lt gap_phi1
    let gap_phi1 = tsmp - ttga
  end
  if tref - tsmp lt gap_transfer
    let gap_transfer = tref - tsmp
  end

  * OFFSET BREAKDOWN POINTS
  * out where x crosses xr after the first detection, where the fine enable rises, and where samp
  * opens. det is undecided while x and xr are both held, so the first detection is its first
  * rise after preset has pulled it low. The masks find each edge, and meas then interpolates it,
  * since out moves 2 mV in one 50 ps step.
  let mask = window and (v(xdut.det) lt half)
  let tdet_low = vecmin(time * mask + (1 - mask))
  let mask = window and (time gt tdet_low) and (v(xdut.det) gt half)
  let tfirst_det = vecmin(time * mask + (1 - mask))
  let mask = window and (time gt tfirst_det) and (v(xdut.x) lt v(xdut.xr))
  let tcross = vecmin(time * mask + (1 - mask))
  let mask = window and (time gt tcross) and (v(xdut.fine_enb) gt half)
  let tstop = vecmin(time * mask + (1 - mask))
  if (tfirst_det lt 0.5) and (tcross lt 0.5) and (tstop lt 0.5) and (topen lt tend)
    let tsearch = tcross - 100p
    meas tran tcross_at when xgap=0 fall=1 from=$&tsearch
    let tsearch = tstop - 100p
    meas tran tstop_at when v(xdut.fine_enb)=$&half rise=1 from=$&tsearch
    meas tran out_cross find v(out) at=$&tcross_at
    meas tran out_stop find v(out) at=$&tstop_at
    meas tran out_open find v(out) at=$&topen
    set points_ok
  else
    unset points_ok
  end

  let preset_ns = tpre * 1e9
  let read_ns = tread1 * 1e9
  if tdone gt 0.5
    echo "conversion $&index vin $&vinv dp $&dbit_p dn $&dbit_n preset_ns $&preset_ns done_ns none read_ns $&read_ns read1 $&read1 read2 $&read2" >> conversions.txt
  else
    let done_ns = tdone * 1e9
    echo "conversion $&index vin $&vinv dp $&dbit_p dn $&dbit_n preset_ns $&preset_ns done_ns $&done_ns read_ns $&read_ns read1 $&read1 read2 $&read2" >> conversions.txt
  end
  if $?points_ok
    echo "breakdown $&index out_cross $&out_cross out_stop $&out_stop out_open $&out_open" >> conversions.txt
  else
    echo "breakdown $&index out_cross none out_stop none out_open none" >> conversions.txt
  end
  let index = index + 1
end

let edge = first_c + 1
meas tran tfirst when v(phi1_d)=$&half rise=$&edge
let edge = first_c + count_c + 1
meas tran tlast when v(phi1_d)=$&half rise=$&edge
meas tran isupply avg i(vsupply) from=$&tfirst to=$&tlast
let power_mw = -isupply * vdd_c * 1e3
let gap_tga_phi1_ps = gap_phi1 * 1e12
let gap_phi1_transfer_ps = gap_transfer * 1e12
echo "power_mw = $&power_mw"
echo "gap_tga_phi1_ps = $&gap_tga_phi1_ps"
echo "gap_phi1_transfer_ps = $&gap_phi1_transfer_ps"
let settle_mv = settle * 1e3
echo "settle_mv = $&settle_mv"
.endc
