// Amplifier settling model for the sequencer bench

`timescale 1ns / 1ps

module lna_settle_model (
  input  logic pwr_n,
  input  logic pre,
  output logic settled
);

  // Figures of the slowest corner's wake run
  // ss_cold, tpre code 00 (a one-cycle precharge), wake bench on the extracted
  // core, times from the deck origin: en rises at 10 ns, pre falls at 26.9 ns
  // after 0.992 cycles (7.95 ns) high, and rdy rises at 82.5 ns. Over the 2 ns
  // after rdy the supply current error is 1.08 % (limit 2 %) and the 8 GHz
  // gain error 0.054 dB (limit 1 dB). The run does not record pwr_n, which
  // falls on the clock edge that raises pre, so pre's rise at 18.95 ns stands
  // for it.
  localparam real PRE_FALL_NS  = 26.9;
  localparam real PRE_HIGH_NS  = 7.95;
  localparam real RDY_RISE_NS  = 82.5;

  // What the run showed to be enough
  // The amplifier counts as settled only once all three have been met, each
  // as long as in the run: on, precharged, and out of precharge.
  localparam real PRECHARGE_NS = PRE_HIGH_NS;                               // 7.95 ns
  localparam real ON_NS        = RDY_RISE_NS - (PRE_FALL_NS - PRE_HIGH_NS); // 63.55 ns
  localparam real RELEASED_NS  = RDY_RISE_NS - PRE_FALL_NS;                 // 55.6 ns

  logic on_long;
  logic pre_long;
  logic precharged;
  logic released;

  // Continuous assignments with a rise delay are inertial, so a condition
  // that breaks before its time starts the wait over. An unknown pwr_n or
  // pre counts as off.
  assign #(ON_NS, 0) on_long = (pwr_n === 1'b0);
  assign #(PRECHARGE_NS, 0) pre_long = (pwr_n === 1'b0) && (pre === 1'b1);

  // Precharge held long enough since power-on
  initial precharged = 1'b0;
  always @(pwr_n or pre_long) begin
    if (pwr_n !== 1'b0) precharged = 1'b0;
    else if (pre_long === 1'b1) precharged = 1'b1;
  end

  // Out of precharge long enough
  assign #(RELEASED_NS, 0) released = (pwr_n === 1'b0) && (pre === 1'b0) && precharged;

  assign settled = on_long && released;

endmodule
