// Real-number model of the hop-ramp residue stage, with seeded noise.
`timescale 1ns / 1ps

module hop_ramp_model (
  input  real  vin,
  input  logic phi1,
  input  logic strobe,
  input  logic preset,
  input  logic ramp,
  input  logic pd,
  output real  residue,   // as the next stage resolves it, V
  output logic samp,
  output logic dp,
  output logic dn,
  output logic done
);

  localparam real BOLTZMANN = 1.380649e-23;

  // PARAMETERS
  // Read once from the file named by +model_params, one "name value" a line, in SI units. Every
  // name below must be there. They come from block runs at one corner (benches/model).
  real vcm, vrefp, vrefn, temp_k;
  real cs_cf;        // Cs / Cf
  real cos_cf;       // Cos / Cf
  real leftover [3]; // out at x = xr, less the charge equation, for D = -1, 0, +1
  real x_gain;       // dx / dout while out ramps, Cf over all that x holds
  real c_x;          // x's capacitance when TGa opens
  real c_xr;         // xr's
  real c_load;       // the next stage's sampling capacitance
  real c_load_ref;   // its replica node's capacitance
  real cout;         // capacitance on out during the transfer
  real i1;           // coarse current into out
  real i2;           // fine current out of out, at vcm
  real r2;           // fine sink's output resistance, with Cout's change folded in
  real t_on1;        // ramp's edge to the coarse current on
  real t_stop1;      // x crossing xr upwards to the coarse current off
  real t_on2;        // coarse off to the fine ramp's effective start
  real settle2;      // fine current's shortfall at its start, as a fraction
  real tau2;         // its settling time constant
  real t_stop2;      // x crossing xr downwards to the fine enable at the sink
  real tail2;        // out at samp's opening less the fine ramp's line at its enable, V
  real t_done;       // x crossing downwards to done
  real t_samp;       // x crossing downwards to samp open
  real load_offset;  // read less out, at vcm
  real load_slope;   // its change with out
  real out_max;      // highest out that the coarse source reaches
  real vn_det;       // detector's input noise, V rms
  real t_wake;       // bias and detector time constant after pd falls
  real offset_p, offset_n;  // sub-ADC comparators' offsets
  real lag;          // held sample's lag behind vin at phi1's fall, at vcm
  real lag_slope;    // its change with the level, s/V
  real lag_curve;    // and its curvature, s/V^2

  bit  noise_on;
  int  seed;

  task automatic read_parameters();
    string     path, line;
    logic [255:0] name;   // Icarus compares a scanned string only as a vector
    real       value;
    int        file, count, index;
    bit [36:0] found;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "hop_ramp_model: no +model_params file");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "hop_ramp_model: cannot open %s", path);
    found = '0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2)
        $fatal(1, "hop_ramp_model: unreadable line in %s: %s", path, line);
      case (name)
        "vcm":         begin vcm = value; index = 0; end
        "vrefp":       begin vrefp = value; index = 1; end
        "vrefn":       begin vrefn = value; index = 2; end
        "temp_k":      begin temp_k = value; index = 3; end
        "cs_cf":       begin cs_cf = value; index = 4; end
        "cos_cf":      begin cos_cf = value; index = 5; end
        "leftover_n":  begin leftover[0] = value; index = 6; end
        "leftover_z":  begin leftover[1] = value; index = 7; end
        "leftover_p":  begin leftover[2] = value; index = 8; end
        "x_gain":      begin x_gain = value; index = 9; end
        "c_x":         begin c_x = value; index = 10; end
        "c_xr":        begin c_xr = value; index = 11; end
        "c_load":      begin c_load = value; index = 12; end
        "cout":        begin cout = value; index = 13; end
        "i1":          begin i1 = value; index = 14; end
        "i2":          begin i2 = value; index = 15; end
        "r2":          begin r2 = value; index = 16; end
        "t_on1":       begin t_on1 = value; index = 17; end
        "t_stop1":     begin t_stop1 = value; index = 18; end
        "settle2":     begin settle2 = value; index = 31; end
        "tau2":        begin tau2 = value; index = 32; end
        "t_on2":       begin t_on2 = value; index = 19; end
        "t_stop2":     begin t_stop2 = value; index = 20; end
        "tail2":       begin tail2 = value; index = 21; end
        "t_done":      begin t_done = value; index = 22; end
        "t_samp":      begin t_samp = value; index = 23; end
        "load_offset": begin load_offset = value; index = 24; end
        "load_slope":  begin load_slope = value; index = 25; end
        "out_max":     begin out_max = value; index = 26; end
        "vn_det":      begin vn_det = value; index = 27; end
        "t_wake":      begin t_wake = value; index = 28; end
        "offset_p":    begin offset_p = value; index = 29; end
        "offset_n":    begin offset_n = value; index = 30; end
        "c_load_ref":  begin c_load_ref = value; index = 33; end
        "lag":         begin lag = value; index = 34; end
        "lag_slope":   begin lag_slope = value; index = 35; end
        "lag_curve":   begin lag_curve = value; index = 36; end
        default: $fatal(1, "hop_ramp_model: unknown parameter %s in %s", name, path);
      endcase
      found[index] = 1'b1;
    end
    $fclose(file);
    if ($countones(found) != 37)
      $fatal(1, "hop_ramp_model: %0d of 37 parameters in %s", $countones(found), path);
  endtask

  initial begin
    read_parameters();
    if (!$value$plusargs("model_noise=%d", noise_on))
      noise_on = 1'b1;
    if (!$value$plusargs("model_seed=%d", seed))
      seed = 1;
  end

  // SEEDED NOISE
  function automatic real gauss(input real sigma);
    gauss = noise_on ? sigma * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
  endfunction

  function automatic real ktc(input real capacitance);
    ktc = $sqrt(BOLTZMANN * temp_k / capacitance);
  endfunction

  // BIAS AFTER POWER-DOWN
  // Ramp currents and the detector follow bias_gen, which settles with t_wake after pd falls.
  real pd_fall_time = -1.0e9;

  always @(negedge pd) pd_fall_time = $realtime;

  function automatic real bias_level();
    if (pd === 1'b1)
      bias_level = 0.0;
    else
      bias_level = 1.0 - $exp(-($realtime - pd_fall_time) * 1.0e-9 / t_wake);
  endfunction

  // INPUT SLOPE
  // A driver that moves vin updates it in small steps. The slope is the last step's, and a
  // step older than 1 ns counts as a held input, so a staircase gives no slope.
  real vin_last = 0.0;
  real vin_previous = 0.0;
  real vin_time = -1.0e9;
  real vin_step_time = 1.0;

  always @(vin) begin
    vin_previous  = vin_last;
    vin_step_time = $realtime - vin_time;
    vin_last      = vin;
    vin_time      = $realtime;
  end

  function automatic real vin_slope();
    if ($realtime - vin_time > 1.0 || vin_step_time <= 0.0 || vin_step_time > 1.0)
      vin_slope = 0.0;
    else
      vin_slope = (vin_last - vin_previous) / (vin_step_time * 1.0e-9);
  endfunction

  // SUB-ADC
  // Eight equal ladder units put the thresholds 1/8 of the span either side of the middle. The
  // comparators decide on vin at the strobe's edge, ahead of the sample.
  real threshold_p, threshold_n;

  always @(posedge strobe) begin
    threshold_p = vrefn + 0.625 * (vrefp - vrefn) + offset_p;
    threshold_n = vrefn + 0.375 * (vrefp - vrefn) + offset_n;
    dp = vin > threshold_p;
    dn = vin < threshold_n;
  end

  // SAMPLE
  // The sample is fixed when TGa opens, a level-dependent lag behind a moving vin. x's kT/C
  // lands on out through Cf, xr's shifts the detector's reference, and both are referred here
  // to the input.
  real vsample;

  function automatic real sample_lag(input real level);
    sample_lag = lag + lag_slope * (level - vcm) + lag_curve * (level - vcm) ** 2;
  endfunction

  always @(negedge phi1)
    vsample = vin - vin_slope() * sample_lag(vin)
                  + gauss(ktc(c_x) / (x_gain * (1.0 + cs_cf)))
                  + gauss(ktc(c_xr) / (x_gain * (1.0 + cs_cf)));

  // TRANSFER
  // out at the crossing comes from the charge on x: Cs moves from vin to the reference, Cos's
  // kick line from vrefp to vrefn, and the replicas leave a small per-decision leftover.
  int   decision;
  int   conversion = 0;
  real  out_cross, out_peak, out_stop;
  real  slope1, slope2, bias;
  real  t_cross1, t_cross2, t_fine_on;
  real  read_noise;

  function automatic real reference(input int d);
    reference = d > 0 ? vrefp : d < 0 ? vrefn : vcm;
  endfunction

  function automatic real fine_current(input real level);
    fine_current = i2 + (level - vcm) / r2;
  endfunction

  // FINE RAMP
  // out's fall a time after the coarse stop, while the fine current settles to its final value
  function automatic real fine_fall(input real elapsed);
    real time_on;
    time_on = elapsed - t_on2;
    if (time_on <= 0.0)
      fine_fall = 0.0;
    else
      fine_fall = slope2 * (time_on - settle2 * tau2 * (1.0 - $exp(-time_on / tau2)));
  endfunction

  // The time after the coarse stop at which out has fallen by a given amount, by bisection.
  function automatic real fine_time(input real fall);
    real low, high, middle;
    low  = 0.0;
    high = t_on2 > 0.0 ? t_on2 : 0.0;
    while (fine_fall(high) < fall && high < 1.0e-6)
      high = high * 2.0 + 1.0e-10;
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (fine_fall(middle) < fall) low = middle;
      else                          high = middle;
    end
    fine_time = high;
  endfunction

  initial begin
    residue = 0.0;
    samp    = 1'b0;
    done    = 1'b0;
    dp      = 1'b0;
    dn      = 1'b0;
  end

  always @(posedge preset) begin
    conversion++;
    decision = dp ? 1 : dn ? -1 : 0;
    done     = 1'b0;
    samp     = 1'b1;
  end

  always @(posedge ramp) start_transfer(conversion);

  task automatic start_transfer(input int this_conversion);
    real delay_done, delay_samp;

    out_cross = vcm + (1.0 + cs_cf) * (vsample - vcm) - cs_cf * (reference(decision) - vcm)
                + cos_cf * (vrefp - vrefn) + leftover[decision + 1];
    bias   = bias_level();
    slope1 = bias * i1 / cout;                      // V/s
    slope2 = bias * fine_current(out_cross) / cout;

    // coarse up, first detection, fine down, second detection
    // The detector's noise moves the second crossing, which sets the residue.
    out_cross = out_cross + gauss(vn_det / x_gain);
    if (slope1 <= 0.0 || out_cross >= out_max) begin
      out_peak  = out_max;
      t_fine_on = 1.0;                               // never within the conversion
      t_cross2  = 1.0;
    end else begin
      t_cross1  = t_on1 + out_cross / slope1;
      out_peak  = out_cross + slope1 * t_stop1;
      if (out_peak > out_max)
        out_peak = out_max;
      t_fine_on = t_cross1 + t_stop1;
      t_cross2  = t_fine_on + fine_time(out_peak - out_cross);
    end
    out_stop = out_peak - fine_fall(t_cross2 - t_fine_on + t_stop2) + tail2;

    if (t_cross2 < 1.0) begin
      delay_done = (t_cross2 + t_done) * 1.0e9;
      delay_samp = (t_cross2 + t_samp) * 1.0e9;
      fork
        begin
          #(delay_done);
          if (conversion == this_conversion && ramp === 1'b1)
            done = 1'b1;
        end
        begin
          #(delay_samp);
          if (conversion == this_conversion && ramp === 1'b1)
            close_transfer(out_stop);
        end
      join_none
    end
  endtask

  // END OF TRANSFER
  // At tick 20 the sequencer forces samp open with both ramps off. out then stays where the
  // ramp that was running had taken it.
  real ramp_rise_time;

  always @(posedge ramp) ramp_rise_time = $realtime;

  always @(negedge ramp)
    if (samp === 1'b1)
      close_transfer(out_at((($realtime - ramp_rise_time) * 1.0e-9)));

  function automatic real out_at(input real elapsed);
    if (slope1 <= 0.0 || elapsed < t_on1)
      out_at = 0.0;
    else if (out_cross >= out_max || elapsed < t_fine_on)
      out_at = out_peak_at(elapsed);
    else
      out_at = out_peak - fine_fall(elapsed - t_fine_on);
  endfunction

  function automatic real out_peak_at(input real elapsed);
    real level;
    level = slope1 * (elapsed - t_on1);
    out_peak_at = level < out_max ? level : out_max;
  endfunction

  task automatic close_transfer(input real level);
    samp       = 1'b0;
    read_noise = gauss(ktc(c_load)) + gauss(ktc(c_load_ref));
    residue    = level + load_offset + load_slope * (level - vcm) + read_noise;
  endtask

endmodule
