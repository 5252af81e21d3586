// Self-checking bench of the sequencer, with a behavioural stand-in for done.
`timescale 1ns / 1ps

module tb_sequencer;

  localparam real TICK       = 2.5;
  localparam int  WAKE_TICKS = 50;
  localparam int  SAMPLES    = 40;    // two samples a tick, one after each clock edge
  localparam real NORMAL_NS  = 15.0;  // preset to second detection in a normal conversion
  localparam real NEVER      = -1.0;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic run   = 1'b0;
  logic done  = 1'b0;
  logic phi1, strobe, preset, ramp, pd, ready, late;

  sequencer #(
    .WAKE_TICKS (WAKE_TICKS)
  ) dut (.*);

  always #(TICK / 2.0) clk = ~clk;

  // FAILURE LOG
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.2f ns: %s", $realtime, what);
  endtask

  // DONE STAND-IN
  // done rises a set time after preset and is held until the next preset, as
  // stop_logic holds it. A negative time means the second detection never comes.
  int  conversions = 0;
  real done_plan [64];
  bit  expected_late [64];

  initial
    foreach (done_plan[index])
      done_plan[index] = NORMAL_NS;

  task automatic raise_done(input real delay);
    #(delay) done = 1'b1;
  endtask

  int  preset_conversion;
  real done_delay;

  always @(posedge preset) begin
    preset_conversion = conversions - 1;
    done_delay        = done_plan[preset_conversion];
    done              = 1'b0;
    expected_late[preset_conversion] = done_delay < 0.0 || done_delay >= 10.0 * TICK;
    if (done_delay >= 0.0)
      fork
        raise_done(done_delay);
      join_none
  end

  // WAKE TIMING
  real pd_fall_time = 0.0;
  real phi1_rise_time = 0.0;
  real phi1_ticks = -1.0;
  real ready_ticks = -1.0;
  int  ready_rises = 0;

  always @(negedge pd) pd_fall_time = $realtime;

  always @(posedge phi1) phi1_rise_time = $realtime;

  // PHASE CHECKER
  // Outputs are sampled 0.3 ns after every clock edge, and each conversion is
  // checked against the table from its phi1 rise.
  int         position = -1;         // samples since the last phi1 rise, -1 outside a conversion
  int         sleep_samples = 0;     // samples since pd rose
  int         read_conversion = -1;  // conversion whose late flag is due
  int         late_reads = 0;
  string      late_list = "";
  logic [6:0] last = 7'b0000100;     // phi1, strobe, preset, ramp, pd, ready, late
  logic [4:0] reported;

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
    end else if ({phi1, strobe, preset, ramp, pd, ready} !== 6'b000010 && !reported[4]) begin
      reported[4] = 1'b1;
      fail($sformatf("outputs %b in sleep, expected 000010", {phi1, strobe, preset, ramp, pd, ready}));
    end

    read_due = (position == 4 || position < 0 && sleep_samples == 4) && read_conversion >= 0;
    if (read_due) begin
      if (late !== expected_late[read_conversion])
        fail($sformatf("late is %b after conversion %0d, expected %b",
                       late, read_conversion, expected_late[read_conversion]));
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

  // STIMULUS
  real run_to_pd_ticks;
  int  wakes = 0;
  int  base;

  initial begin
    repeat (4) @(posedge clk);
    #0.9 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    expect_gated(20);

    // Normal conversions
    wake(run_to_pd_ticks);
    wakes++;
    base = conversions;
    done_plan[base + 1] = 19.5;
    done_plan[base + 2] = 21.5;
    done_plan[base + 3] = 24.0;
    done_plan[base + 4] = NEVER;
    done_plan[base + 6] = 26.0;
    done_plan[base + 7] = NEVER;
    done_plan[base + 8] = NEVER;
    wait (conversions == base + 11);

    // Run falls mid-conversion
    wait_position(13);
    run = 1'b0;
    wait_sleep();
    expect_gated(40);
    if (late !== 1'b0)
      fail("late set after a normal last conversion");

    // Wake on run, and sleep after a late conversion
    wake(run_to_pd_ticks);
    wakes++;
    base = conversions;
    done_plan[base + 2] = NEVER;
    wait (conversions == base + 3);
    wait_position(30);
    run = 1'b0;
    wait_sleep();
    expect_gated(40);
    if (late !== 1'b1)
      fail("late not set after a late last conversion");

    // Late holds over the first conversion after wake
    wake(run_to_pd_ticks);
    wakes++;
    base = conversions;
    wait (conversions == base + 2);
    wait_position(10);
    run = 1'b0;
    wait_sleep();
    expect_gated(20);

    if (late_reads != conversions)
      fail($sformatf("%0d late reads for %0d conversions", late_reads, conversions));

    $display("R4: pd fall to first phi1 %0.1f ticks, to ready %0.1f ticks (WAKE_TICKS %0d)",
             phi1_ticks, ready_ticks, WAKE_TICKS);
    $display("R9: late after conversions%s", late_list);
    $display("wake: run rise to pd fall %0.1f ticks", run_to_pd_ticks);
    $display("tb_sequencer: %0d conversions, %0d late reads, %0d wakes", conversions, late_reads, wakes);
    $display("tb_sequencer failures: %0d", failures);
    $finish;
  end

  initial begin
    #(TICK * 4000);
    fail("the bench did not finish in 4000 ticks");
    $display("tb_sequencer failures: %0d", failures);
    $finish;
  end

endmodule
