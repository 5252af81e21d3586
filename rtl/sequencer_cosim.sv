// Sequencer behind one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module sequencer_cosim #(
  parameter int WAKE_TICKS = 50
) (
  input  logic [3:0] digital_in,   // clk, rst_n, run, done
  output logic [6:0] digital_out   // phi1, strobe, preset, ramp, pd, ready, late
);

  sequencer #(
    .WAKE_TICKS (WAKE_TICKS)
  ) core (
    .clk    (digital_in[3]),
    .rst_n  (digital_in[2]),
    .run    (digital_in[1]),
    .done   (digital_in[0]),
    .phi1   (digital_out[6]),
    .strobe (digital_out[5]),
    .preset (digital_out[4]),
    .ramp   (digital_out[3]),
    .pd     (digital_out[2]),
    .ready  (digital_out[1]),
    .late   (digital_out[0])
  );

endmodule
