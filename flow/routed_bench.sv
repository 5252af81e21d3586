// Routed sequencer under the RTL's name and parameter, with a dump of its nets for power.
`timescale 1ns / 1ps

module sequencer #(
  parameter int WAKE_TICKS = 50
) (
  input  logic clk,
  input  logic rst_n,
  input  logic run,
  input  logic done,
  output logic phi1,
  output logic strobe,
  output logic preset,
  output logic ramp,
  output logic pd,
  output logic ready,
  output logic late
);

  wire gclk;

  // The netlist was synthesised with WAKE_TICKS at its default.
  initial
    if (WAKE_TICKS != 50)
      $fatal(1, "the routed sequencer has WAKE_TICKS 50, not %0d", WAKE_TICKS);

  sequencer_routed routed (.*);

  assign gclk = routed.gclk;

endmodule

module power_dump;

  // POWER WINDOW
  // Ten back-to-back conversions after the first wake, late ones among them. Each
  // bound falls 0.3 ns after a phi1 rise, so the window spans exactly 200 ticks.
  string vcd;
  realtime start;

  initial
    if ($value$plusargs("vcd=%s", vcd)) begin
      wait (tb_sequencer.conversions == 2);
      start = $realtime;
      $dumpfile(vcd);
      $dumpvars(0, tb_sequencer.dut.routed);
      wait (tb_sequencer.conversions == 12);
      $display("power window: %0.2f ns", $realtime - start);
      $finish;
    end

endmodule
