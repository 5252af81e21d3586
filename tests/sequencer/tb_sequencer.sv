// Self-checking bench of the sequencer driving the real-number model of the stage.
`timescale 1ns / 1ps

module tb_sequencer;

  localparam real TICK            = 2.5;
  localparam int  WAKE_TICKS      = 50;
  localparam int  SAMPLES         = 40;    // two samples a tick, one after each clock edge
  localparam int  MAX_STEPS       = 512;
  localparam int  MAX_CONVERSIONS = 512;
  localparam real NONE            = -1.0;

  // Levels and limits
  localparam real VCM         = 0.6;
  localparam real VREFP       = 0.85;
  localparam real VREFN       = 0.35;
  localparam real REDUNDANCY  = (VREFP - VREFN) / 8.0;
  localparam real THRESHOLD_P = VCM + REDUNDANCY;
  localparam real THRESHOLD_N = VCM - REDUNDANCY;
  localparam real FIT_LIMIT   = 1.5e-3;
  localparam real LATEST_DONE = 10.0 * TICK;  // preset to the tick-20 edge, ns
  localparam real AIM_SPAN    = 0.25;         // ns either side of a case's transfer time

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic run   = 1'b0;
  logic phi1, strobe, preset, ramp, pd, ready, late;
  logic done, samp, dp, dn;
  real  vin = VCM;
  real  residue;

  sequencer #(
    .WAKE_TICKS (WAKE_TICKS)
  ) dut (.*);

  hop_ramp_model stage (
    .vin     (vin),
    .phi1    (phi1),
    .strobe  (strobe),
    .preset  (preset),
    .ramp    (ramp),
    .pd      (pd),
    .residue (residue),
    .samp    (samp),
    .dp      (dp),
    .dn      (dn),
    .done    (done)
  );

  always #(TICK / 2.0) clk = ~clk;

  // FAILURE LOG
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.2f ns: %s", $realtime, what);
  endtask

  // INPUT LIST
  // One line a step: "wake" raises run, a number is the input of the next conversion in volts,
  // optionally followed by the transfer time it is meant to reach in ns or by "none" for no
  // second detection, and "sleep N" drops run at half tick N of the conversion above.
  localparam int WAKE = 0, CONVERT = 1, SLEEP = 2;

  int  step_kinds [MAX_STEPS];
  int  sleep_halves [MAX_STEPS];
  int  steps = 0;
  real input_volts [MAX_CONVERSIONS];
  real aimed_ns [MAX_CONVERSIONS];
  bit  aimed [MAX_CONVERSIONS];
  int  listed = 0;
  string inputs_path, model_path;

  task automatic read_inputs();
    string        line;
    logic [127:0] first, second, third;  // Icarus compares a scanned word only as a vector
    int           file, words, line_number, half;
    real          value, target;
    if (!$value$plusargs("inputs=%s", inputs_path))
      $fatal(1, "tb_sequencer: no +inputs file");
    file = $fopen(inputs_path, "r");
    if (file == 0)
      $fatal(1, "tb_sequencer: cannot open %s", inputs_path);
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      line_number++;
      for (int index = 0; index < line.len(); index++)
        if (line[index] == "#") begin
          if (index == 0) line = "";
          else            line = line.substr(0, index - 1);
          break;
        end
      first  = '0;
      second = '0;
      third  = '0;
      words  = $sscanf(line, "%s %s %s", first, second, third);
      if (words <= 0)
        continue;
      if (steps == MAX_STEPS || listed == MAX_CONVERSIONS)
        $fatal(1, "tb_sequencer: %s is longer than the bench holds", inputs_path);

      // Each format ends in a word that must find nothing, so trailing characters are refused.
      if (first == "wake" && words == 1) begin
        step_kinds[steps++] = WAKE;
      end else if (first == "sleep" && $sscanf(line, "%s %d%s", first, half, third) == 2
                   && half >= 0 && half < SAMPLES) begin
        step_kinds[steps]     = SLEEP;
        sleep_halves[steps++] = half;
      end else if (words == 1 && $sscanf(line, "%f%s", value, third) == 1) begin
        input_volts[listed] = value;
        aimed[listed++]     = 1'b0;
        step_kinds[steps++] = CONVERT;
      end else if (words == 2 && $sscanf(line, "%f%s%s", value, second, third) == 2 && second == "none") begin
        input_volts[listed] = value;
        aimed_ns[listed]    = NONE;
        aimed[listed++]     = 1'b1;
        step_kinds[steps++] = CONVERT;
      end else if (words == 2 && $sscanf(line, "%f %f%s", value, target, third) == 2) begin
        input_volts[listed] = value;
        aimed_ns[listed]    = target;
        aimed[listed++]     = 1'b1;
        step_kinds[steps++] = CONVERT;
      end else begin
        $fatal(1, "tb_sequencer: unreadable line %0d in %s: %s", line_number, inputs_path, line);
      end
    end
    $fclose(file);
    if (listed == 0)
      $fatal(1, "tb_sequencer: no conversions in %s", inputs_path);
  endtask

  // CONVERSION RECORDS
  real preset_times [MAX_CONVERSIONS];
  real transfer_ns [MAX_CONVERSIONS];   // preset to done, NONE without a second detection
  bit  expected_late [MAX_CONVERSIONS];
  bit  late_read [MAX_CONVERSIONS];
  int  decisions [MAX_CONVERSIONS];
  bit  ready_at_preset [MAX_CONVERSIONS];
  real residues [MAX_CONVERSIONS];
  bit  residue_read [MAX_CONVERSIONS];

  int conversions = 0;
  int preset_conversion = -1;

  always @(posedge preset) begin
    preset_conversion = conversions - 1;
    if (preset_conversion >= 0 && preset_conversion < MAX_CONVERSIONS)
      preset_times[preset_conversion] = $realtime;
  end

  // The model holds done until the next preset, so one rise belongs to one conversion.
  always @(posedge done)
    if (preset_conversion >= 0 && preset_conversion < MAX_CONVERSIONS) begin
      transfer_ns[preset_conversion]   = $realtime - preset_times[preset_conversion];
      expected_late[preset_conversion] = transfer_ns[preset_conversion] >= LATEST_DONE;
    end

  // The residue is taken a little after samp falls, once the model has written it.
  always @(negedge samp) begin
    int owner;
    owner = preset_conversion;
    #0.05;
    if (owner >= 0 && owner < MAX_CONVERSIONS) begin
      residues[owner]     = residue;
      residue_read[owner] = 1'b1;
    end
  end

  // WAKE TIMING
  real pd_fall_time = 0.0;
  real phi1_rise_time = 0.0;
  real phi1_ticks = -1.0;
  real ready_ticks = -1.0;
  int  ready_rises = 0;

  always @(negedge pd) pd_fall_time = $realtime;

  always @(posedge phi1) phi1_rise_time = $realtime;

  // SUB-ADC DECISION
  // A decision is wrong when the input lies more than the redundancy on the far side of a
  // threshold, since its residue then leaves the next stage's range.
  int decision_counts [3] = '{0, 0, 0};

  task automatic record_decision(input int index);
    int  decision;
    real volts;
    if (dp === 1'b1 && dn === 1'b1)
      fail($sformatf("dp and dn both high in conversion %0d", index));
    decision = dp === 1'b1 ? 1 : dn === 1'b1 ? -1 : 0;
    decisions[index]       = decision;
    ready_at_preset[index] = ready === 1'b1;
    decision_counts[decision + 1]++;
    if (index >= listed)
      return;
    volts = input_volts[index];
    if (decision == 1 && volts < THRESHOLD_P - REDUNDANCY
        || decision == -1 && volts > THRESHOLD_N + REDUNDANCY
        || decision == 0 && (volts > THRESHOLD_P + REDUNDANCY || volts < THRESHOLD_N - REDUNDANCY))
      fail($sformatf("decision %0d at %0.4f V in conversion %0d is outside the redundancy",
                     decision, volts, index));
  endtask

  // PHASE CHECKER
  // Outputs are sampled 0.3 ns after every clock edge, and each conversion is
  // checked against the table from its phi1 rise.
  int         position = -1;         // samples since the last phi1 rise, -1 outside a conversion
  int         sleep_samples = 0;     // samples since pd rose
  int         read_conversion = -1;  // conversion whose late flag is due
  int         late_reads = 0;
  string      late_list = "";
  logic [6:0] last = 7'b0000100;     // phi1, strobe, preset, ramp, pd, ready, late
  logic [5:0] reported;

  task automatic compare(input int bit_index, input string name, input logic actual, input logic expected);
    if (actual !== expected && !reported[bit_index]) begin
      reported[bit_index] = 1'b1;
      fail($sformatf("%s is %b at half tick %0d of conversion %0d, expected %b",
                     name, actual, position, conversions - 1, expected));
    end
  endtask

  task automatic check_sample();
    logic phi1_rose;
    logic read_due;
    phi1_rose = phi1 === 1'b1 && last[6] === 1'b0;

    if (phi1_rose) begin
      if (position >= 0 && position + 1 != SAMPLES)
        fail($sformatf("conversion %0d lasted %0d half ticks", conversions - 1, position + 1));
      if (position < 0) begin
        phi1_ticks = (phi1_rise_time - pd_fall_time) / TICK;
        if (phi1_ticks != 0.0)
          fail($sformatf("first phi1 %0.2f ticks after pd fell, expected 0", phi1_ticks));
        read_conversion = -1;
      end else begin
        read_conversion = conversions - 1;
      end
      if (conversions < MAX_CONVERSIONS) begin
        transfer_ns[conversions]   = NONE;
        expected_late[conversions] = 1'b1;
      end
      if (conversions < listed)
        vin = input_volts[conversions];
      else if (conversions == listed)
        fail($sformatf("conversion %0d has no input listed", conversions));
      conversions++;
      position = 0;
      reported = '0;
    end else if (position >= 0) begin
      position++;
      if (position == SAMPLES) begin
        if (!(pd === 1'b1 && last[2] === 1'b0))
          fail($sformatf("conversion %0d neither went on nor slept at tick 20", conversions - 1));
        position = -1;
        sleep_samples = 0;
        read_conversion = conversions - 1;
        reported = '0;
      end
    end else begin
      sleep_samples++;
    end

    if (position >= 0) begin
      compare(0, "phi1",   phi1,   position < 20);
      compare(1, "strobe", strobe, position == 19 || position == 20);
      compare(2, "preset", preset, position == 20 || position == 21);
      compare(3, "ramp",   ramp,   position >= 22);
      compare(4, "pd",     pd,     1'b0);
      if (position < 20)
        compare(5, "samp", samp, 1'b0);
      if (position == 20 && conversions <= MAX_CONVERSIONS)
        record_decision(conversions - 1);
    end else if ({phi1, strobe, preset, ramp, pd, ready, samp} !== 7'b0000100 && !reported[4]) begin
      reported[4] = 1'b1;
      fail($sformatf("outputs %b in sleep, expected 0000100 (with samp last)",
                     {phi1, strobe, preset, ramp, pd, ready, samp}));
    end

    read_due = (position == 4 || position < 0 && sleep_samples == 4) && read_conversion >= 0;
    if (read_due) begin
      if (late !== expected_late[read_conversion])
        fail($sformatf("late is %b after conversion %0d, expected %b",
                       late, read_conversion, expected_late[read_conversion]));
      late_read[read_conversion] = late === 1'b1;
      if (late === 1'b1)
        late_list = {late_list, $sformatf(" %0d", read_conversion)};
      read_conversion = -1;
      late_reads++;
    end else if (late !== last[0]) begin
      fail($sformatf("late changed to %b outside its read", late));
    end

    last = {phi1, strobe, preset, ramp, pd, ready, late};
  endtask

  always @(clk) begin
    #0.3;
    check_sample();
  end

  always @(posedge ready) begin
    ready_rises++;
    ready_ticks = ($realtime - pd_fall_time) / TICK;
    if (ready_ticks != real'(WAKE_TICKS))
      fail($sformatf("ready rose %0.2f ticks after pd fell, expected %0d", ready_ticks, WAKE_TICKS));
  end

  // GATED CLOCK
  int gated_edges = 0;

  always @(posedge dut.gclk) gated_edges++;

  task automatic expect_gated(input int ticks);
    int start = gated_edges;
    repeat (ticks) @(posedge clk);
    if (gated_edges != start)
      fail($sformatf("%0d gated clock edges in %0d ticks of sleep", gated_edges - start, ticks));
  endtask

  // STIMULUS HELPERS
  task automatic wait_position(input int target);
    int count = 0;
    while (position != target && count < 400) begin
      @(clk);
      #0.4;
      count++;
    end
    if (position != target)
      fail($sformatf("half tick %0d of a conversion never came", target));
  endtask

  task automatic wait_sleep();
    int count = 0;
    while (!(position < 0 && sleep_samples >= 6) && count < 400) begin
      @(posedge clk);
      #0.4;
      count++;
    end
    if (position >= 0)
      fail("the sequencer did not go to sleep");
  endtask

  task automatic wake(output real run_to_pd_ticks);
    real run_time;
    int  rises_before = ready_rises;
    int  count = 0;
    #0.7 run = 1'b1;
    run_time = $realtime;
    while (pd !== 1'b0 && count < 40) begin
      @(clk);
      count++;
    end
    run_to_pd_ticks = ($realtime - run_time) / TICK;
    if (pd !== 1'b0)
      fail("pd did not fall after run rose");
    repeat (WAKE_TICKS + 2) @(posedge clk);
    if (ready !== 1'b1 || ready_rises != rises_before + 1)
      fail("ready did not rise once after wake");
  endtask

  // RESIDUE FIT
  // Residue against the ideal one, 2 Vin - D Vref about Vcm, over the conversions after ready
  // with a second detection. The line's gain and offset are free, and every residue must lie
  // within the limit of it.
  int  fitted = 0;
  real gain = 0.0;
  real offset_mv = 0.0;
  real largest_mv = 0.0;

  function automatic real ideal_residue(input int index);
    ideal_residue = VCM + 2.0 * (input_volts[index] - VCM) - decisions[index] * (VREFP - VCM);
  endfunction

  function automatic bit in_fit(input int index);
    in_fit = index < listed && ready_at_preset[index] && residue_read[index]
             && transfer_ns[index] >= 0.0 && transfer_ns[index] < LATEST_DONE;
  endfunction

  task automatic check_residues();
    real sum_x = 0.0, sum_y = 0.0, sum_xx = 0.0, sum_xy = 0.0;
    real x, y, error, magnitude, intercept, spread;
    for (int index = 0; index < conversions && index < MAX_CONVERSIONS; index++)
      if (in_fit(index)) begin
        x = ideal_residue(index);
        y = residues[index];
        sum_x  += x;
        sum_y  += y;
        sum_xx += x * x;
        sum_xy += x * y;
        fitted++;
      end
    spread = fitted * sum_xx - sum_x * sum_x;
    if (fitted < 3 || spread <= 0.0) begin
      fail($sformatf("%0d conversions for the residue fit", fitted));
      return;
    end
    gain      = (fitted * sum_xy - sum_x * sum_y) / spread;
    intercept = (sum_y - gain * sum_x) / fitted;
    offset_mv = (intercept + (gain - 1.0) * VCM) * 1.0e3;

    for (int index = 0; index < conversions && index < MAX_CONVERSIONS; index++)
      if (in_fit(index)) begin
        error     = residues[index] - (gain * ideal_residue(index) + intercept);
        magnitude = error < 0.0 ? -error : error;
        if (magnitude * 1.0e3 > largest_mv)
          largest_mv = magnitude * 1.0e3;
        if (magnitude > FIT_LIMIT)
          fail($sformatf("residue %0.5f V at %0.4f V (D %0d) in conversion %0d is %0.2f mV off the line",
                         residues[index], input_volts[index], decisions[index], index, error * 1.0e3));
      end
  endtask

  // TRANSFER CASES
  string no_detection_list = "";
  real   shortest_ns = 1.0e9;
  real   longest_ns = 0.0;
  int    detected = 0;

  task automatic check_transfers();
    for (int index = 0; index < conversions && index < MAX_CONVERSIONS; index++) begin
      if (transfer_ns[index] < 0.0) begin
        no_detection_list = {no_detection_list, $sformatf(" %0d", index)};
      end else begin
        detected++;
        if (transfer_ns[index] < shortest_ns) shortest_ns = transfer_ns[index];
        if (transfer_ns[index] > longest_ns)  longest_ns = transfer_ns[index];
      end
      if (!aimed[index])
        continue;
      if (aimed_ns[index] < 0.0) begin
        $display("R9 case: conversion %0d at %0.4f V, no second detection, late %0d",
                 index, input_volts[index], late_read[index]);
        if (transfer_ns[index] >= 0.0)
          fail($sformatf("conversion %0d was meant to have no second detection, but done came %0.2f ns after preset",
                         index, transfer_ns[index]));
      end else begin
        $display("R9 case: conversion %0d at %0.4f V, preset to done %0.2f ns (aimed at %0.1f ns), late %0d",
                 index, input_volts[index], transfer_ns[index], aimed_ns[index], late_read[index]);
        if (transfer_ns[index] < aimed_ns[index] - AIM_SPAN || transfer_ns[index] > aimed_ns[index] + AIM_SPAN)
          fail($sformatf("conversion %0d missed its transfer time of %0.1f ns", index, aimed_ns[index]));
      end
    end
  endtask

  // STIMULUS
  // Run falls on the half tick that each sleep step names, in the last conversion listed
  // before it. A wake takes up to three conversions, so a shorter group cannot be honoured.
  real run_to_pd_ticks;
  int  wakes = 0;
  int  group_start = 0;
  int  group_size = 0;
  int  noise_setting;
  real lowest_volts = 1.0e9, highest_volts = -1.0e9;

  initial begin
    read_inputs();
    if (!$value$plusargs("model_params=%s", model_path))
      model_path = "(none)";
    $display("tb_sequencer: inputs %s, model %s", inputs_path, model_path);
    if (!$value$plusargs("model_noise=%d", noise_setting) || noise_setting != 0)
      fail("the residue checks need the model's noise off (+model_noise=0)");

    repeat (4) @(posedge clk);
    #0.9 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    expect_gated(20);

    for (int step = 0; step < steps; step++)
      case (step_kinds[step])
        WAKE: begin
          group_start = conversions;
          group_size  = 0;
          wake(run_to_pd_ticks);
          wakes++;
        end
        CONVERT: group_size++;
        SLEEP: begin
          if (conversions < group_start + group_size)
            wait (conversions == group_start + group_size);
          else
            fail($sformatf("a group of %0d conversions ends before its wake is over", group_size));
          wait_position(sleep_halves[step]);
          run = 1'b0;
          wait_sleep();
          expect_gated(40);
          if (late !== expected_late[conversions - 1])
            fail($sformatf("late is %b in sleep after conversion %0d, expected %b",
                           late, conversions - 1, expected_late[conversions - 1]));
        end
      endcase

    if (run === 1'b1)
      fail("the input list ends without a sleep");
    if (late_reads != conversions)
      fail($sformatf("%0d late reads for %0d conversions", late_reads, conversions));
    if (conversions != listed)
      fail($sformatf("%0d conversions for %0d inputs listed", conversions, listed));

    check_transfers();
    check_residues();
    for (int index = 0; index < listed; index++) begin
      if (input_volts[index] < lowest_volts)  lowest_volts = input_volts[index];
      if (input_volts[index] > highest_volts) highest_volts = input_volts[index];
    end

    $display("conversions: %0d from %0.4f to %0.4f V, %0d late reads, %0d wakes",
             conversions, lowest_volts, highest_volts, late_reads, wakes);
    $display("sub-ADC: D = -1, 0, +1 in %0d, %0d, %0d conversions",
             decision_counts[0], decision_counts[1], decision_counts[2]);
    if (no_detection_list == "")
      no_detection_list = " none";
    if (late_list == "")
      late_list = " none";
    $display("transfer: preset to done %0.2f to %0.2f ns in %0d conversions, no second detection in%s",
             shortest_ns, longest_ns, detected, no_detection_list);
    $display("residue fit, model noise off: %0d conversions, gain %0.5f, offset %0.2f mV, largest deviation %0.3f mV (limit %0.1f mV)",
             fitted, gain, offset_mv, largest_mv, FIT_LIMIT * 1.0e3);
    $display("R4: pd fall to first phi1 %0.1f ticks, to ready %0.1f ticks (WAKE_TICKS %0d)",
             phi1_ticks, ready_ticks, WAKE_TICKS);
    $display("R9: late after conversions%s", late_list);
    $display("wake: run rise to pd fall %0.1f ticks", run_to_pd_ticks);
    $display("tb_sequencer failures: %0d", failures);
    $finish;
  end

  initial begin
    #(TICK * 8000);
    fail("the bench did not finish in 8000 ticks");
    $display("tb_sequencer failures: %0d", failures);
    $finish;
  end

endmodule
