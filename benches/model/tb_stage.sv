// The model under the sequencer at the stage bench's inputs, one residue a line.
`timescale 1ns / 1ps

module tb_stage;

  localparam real TICK  = 2.5;
  localparam int  WARMUP = 2;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic run   = 1'b0;
  logic phi1, strobe, preset, ramp, pd, ready, late, samp, dp, dn, done;
  real  vin = 0.0;
  real  residue;

  sequencer #(.WAKE_TICKS (50)) sequencer_core (.*);
  hop_ramp_model model (.*);

  always #(TICK / 2.0) clk = ~clk;

  // INPUTS
  real inputs [$];
  int  file, count, conversion = 0;
  real value, preset_time;
  string path;

  initial begin
    if (!$value$plusargs("inputs=%s", path))
      $fatal(1, "tb_stage: no +inputs file");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "tb_stage: cannot open %s", path);
    while ($fscanf(file, "%f", value) == 1)
      inputs.push_back(value);
    $fclose(file);
    if (inputs.size() == 0)
      $fatal(1, "tb_stage: no inputs in %s", path);
    if (!$value$plusargs("record=%s", path))
      $fatal(1, "tb_stage: no +record file");
    file = $fopen(path, "w");
    vin = inputs[0];
  end

  // DECISIONS
  // With +decisions, each conversion takes the transistor stage's sub-ADC decision in place of
  // the model's, so that residues are compared at the same D. The model's own decision is kept
  // for the record.
  logic decided_p [$];
  logic decided_n [$];
  logic own_dp, own_dn;
  int   decision_file, bit_p, bit_n;

  initial begin
    if ($value$plusargs("decisions=%s", path)) begin
      decision_file = $fopen(path, "r");
      if (decision_file == 0)
        $fatal(1, "tb_stage: cannot open %s", path);
      while ($fscanf(decision_file, "%d %d", bit_p, bit_n) == 2) begin
        decided_p.push_back(bit_p[0]);
        decided_n.push_back(bit_n[0]);
      end
      $fclose(decision_file);
    end
  end

  // The model's own decision is released at phi1, read just after its strobe, then overridden.
  always @(posedge phi1) begin
    release model.dp;
    release model.dn;
  end

  always @(posedge strobe) begin
    #0.1;
    own_dp = dp;
    own_dn = dn;
    if (decided_p.size() > 0 && conversion >= WARMUP && conversion - WARMUP < decided_p.size()) begin
      force model.dp = decided_p[conversion - WARMUP];
      force model.dn = decided_n[conversion - WARMUP];
    end
  end

  // Each input is applied 0.5 ns after phi1 rises and held through its conversion.
  always @(posedge phi1) begin
    #0.5;
    if (conversion >= WARMUP && conversion - WARMUP < inputs.size())
      vin = inputs[conversion - WARMUP];
  end

  always @(posedge preset) preset_time = $realtime;

  always @(negedge samp) begin
    if (conversion >= WARMUP && conversion - WARMUP < inputs.size())
      $fdisplay(file, "conversion %0d vin %.6f dp %0d dn %0d own_dp %0d own_dn %0d residue %.7f samp_ns %.3f out_cross %.7f out_open %.7f",
                conversion - WARMUP, vin, dp, dn, own_dp, own_dn, residue, $realtime - preset_time,
                model.out_cross, model.out_stop);
    conversion++;
    if (conversion - WARMUP == inputs.size()) begin
      $fclose(file);
      $finish;
    end
  end

  initial begin
    #10 rst_n = 1'b1;
    #2  run = 1'b1;
    #(TICK * 20 * 100);
    $fatal(1, "tb_stage: the conversions did not finish");
  end

endmodule
