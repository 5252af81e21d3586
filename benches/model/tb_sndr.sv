// Coherent sine through the sequencer and the stage model, one record line a conversion.
`timescale 1ns / 1ps

module tb_sndr;

  localparam real TICK        = 2.5;
  localparam real INPUT_DELAY = 0.5;   // after the tick-0 edge, as in the stage benches
  localparam real READ_DELAY  = 0.1;   // after samp falls
  localparam int  WAKE_LIMIT  = 400;   // ticks from run to ready
  localparam real PI          = 3.14159265358979323846;
  localparam real PERIOD      = 20 * TICK;
  localparam real STEP        = 0.1;   // of a moving input, ns

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic run   = 1'b0;
  logic phi1, strobe, preset, ramp, pd, ready, late;
  logic samp, dp, dn, done;
  real  vin = 0.6;
  real  residue;

  sequencer phases (
    .clk, .rst_n, .run, .done, .phi1, .strobe, .preset, .ramp, .pd, .ready, .late
  );

  hop_ramp_model stage (
    .vin, .phi1, .strobe, .preset, .ramp, .pd, .residue, .samp, .dp, .dn, .done
  );

  always #(TICK / 2.0) clk = ~clk;

  // SETTINGS
  int    samples;
  int    cycles;
  real   amplitude;
  bit    moving;
  string record_path;

  function automatic bit is_prime(input int value);
    if (value < 2)
      return 1'b0;
    for (int divisor = 2; divisor * divisor <= value; divisor++)
      if (value % divisor == 0)
        return 1'b0;
    return 1'b1;
  endfunction

  // The largest prime below a quarter of the record keeps the tone near fs/4.
  function automatic int default_cycles(input int count);
    int candidate = count / 4;
    while (candidate > 2 && !is_prime(candidate))
      candidate--;
    return candidate;
  endfunction

  task automatic read_settings();
    if (!$value$plusargs("samples=%d", samples))
      samples = 4096;
    if (!$value$plusargs("cycles=%d", cycles))
      cycles = default_cycles(samples);
    if (!$value$plusargs("amplitude=%f", amplitude))
      amplitude = 0.25 * 10.0 ** (-1.0 / 20.0);
    if (!$value$plusargs("moving=%d", moving))
      moving = 1'b1;
    if (!$value$plusargs("record=%s", record_path))
      record_path = "sndr_record.txt";
    if (samples < 1)
      $fatal(1, "tb_sndr: %0d samples", samples);
    if (!is_prime(cycles) || 2 * cycles >= samples || samples % cycles == 0)
      $fatal(1, "tb_sndr: %0d cycles in %0d samples is not a coherent prime record", cycles, samples);
  endtask

  // WATCHDOG
  // Bounded by ticks: the wake, then one conversion a sample with a few to spare.
  int ticks = 0;

  always @(posedge clk) begin
    ticks++;
    if (ticks > WAKE_LIMIT + 20 * (samples + 4))
      $fatal(1, "tb_sndr: %0d ticks without the whole record", ticks);
  end

  // MOVING INPUT
  // The sine runs in time, with its phase at each tick-10 edge that of its sample, so the model
  // sees the input move through the strobe and the sample.
  real sine_start = -1.0;

  initial begin
    #1;
    forever begin
      #(STEP);
      if (moving && sine_start >= 0.0)
        vin = stage.vcm + amplitude * $sin(2.0 * PI * real'(cycles) / real'(samples)
                                           * ($realtime - sine_start) / PERIOD);
    end
  end

  // RECORD
  real sampled_vin;

  always @(negedge phi1) sampled_vin = vin;

  initial begin
    int     file;
    int     wake_ticks;
    longint phase;

    read_settings();
    #1;
    vin = stage.vcm;
    file = $fopen(record_path, "w");
    if (file == 0)
      $fatal(1, "tb_sndr: cannot write %s", record_path);
    $fdisplay(file, "references vcm %.9f vrefp %.9f vrefn %.9f", stage.vcm, stage.vrefp, stage.vrefn);
    $fdisplay(file, "sine samples %0d cycles %0d amplitude %.9f", samples, cycles, amplitude);

    #9 rst_n = 1'b1;
    #2 run = 1'b1;

    wake_ticks = 0;
    while (ready !== 1'b1) begin
      @(posedge clk);
      wake_ticks++;
      if (wake_ticks > WAKE_LIMIT)
        $fatal(1, "tb_sndr: no ready within %0d ticks", WAKE_LIMIT);
    end

    for (int index = 0; index < samples; index++) begin
      @(posedge phi1);
      if (index == 0)
        sine_start = $realtime + 10 * TICK;
      if (!moving) begin
        #(INPUT_DELAY);
        phase = (longint'(cycles) * index) % samples;
        vin = stage.vcm + amplitude * $sin(2.0 * PI * real'(phase) / real'(samples));
      end
      @(negedge samp);
      #(READ_DELAY);
      $fdisplay(file, "conversion %0d vin %.9f dp %b dn %b residue %.9f",
                index, sampled_vin, dp, dn, residue);
    end

    $fclose(file);
    $finish;
  end

endmodule
