// Reset test of the sequencer: inputs start unknown, then go random.
`timescale 1ns / 1ps

module tb_sequencer_reset;

  localparam real TICK      = 2.5;
  localparam int  INSTANCES = 16;
  localparam int  OUTPUTS   = 7;

  logic                 clk   = 1'bx;
  logic                 rst_n = 1'bx;
  logic [INSTANCES-1:0] run   = 'x;
  logic [INSTANCES-1:0] done  = 'x;
  logic [OUTPUTS-1:0]   outputs [INSTANCES];

  // DEVICES UNDER TEST
  // Each copy sees its own random run and done, and the smallest wake count
  // lets ready rise within the test.
  for (genvar index = 0; index < INSTANCES; index++) begin : copies
    sequencer #(
      .WAKE_TICKS (1 + index % 4)
    ) dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .run    (run[index]),
      .done   (done[index]),
      .phi1   (outputs[index][6]),
      .strobe (outputs[index][5]),
      .preset (outputs[index][4]),
      .ramp   (outputs[index][3]),
      .pd     (outputs[index][2]),
      .ready  (outputs[index][1]),
      .late   (outputs[index][0])
    );
  end

  // UNKNOWN COUNT
  int unknown_outputs = 0;

  task automatic count_unknown(input string when);
    for (int index = 0; index < INSTANCES; index++)
      for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
        if (outputs[index][bit_index] !== 1'b0 && outputs[index][bit_index] !== 1'b1) begin
          unknown_outputs++;
          $display("UNKNOWN %s: copy %0d output %0d is %b",
                   when, index, bit_index, outputs[index][bit_index]);
        end
  endtask

  // RANDOM INPUTS
  int unsigned seed = 32'd20261225;

  task automatic randomise();
    run  = $random(seed);
    done = $random(seed);
  endtask

  // STIMULUS
  // Unknown inputs first, then reset is asserted with the clock still unknown,
  // and the clock starts and reset is released on random phases.
  initial begin
    #(TICK * 3.3);
    rst_n = 1'b0;
    #(TICK * 1.7);
    randomise();
    #(TICK * 0.6);
    clk = 1'b0;

    fork
      forever #(TICK / 2.0) clk = ~clk;
      forever begin
        #(TICK * 0.37);
        randomise();
        #(TICK * 0.63);
      end
    join_none

    #(TICK * 4.2);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #(TICK * 0.3);
    count_unknown("two ticks after reset");

    repeat (100) @(posedge clk);
    #(TICK * 0.3);
    count_unknown("100 ticks later");

    $display("tb_sequencer_reset unknown outputs: %0d", unknown_outputs);
    $finish;
  end

endmodule
