// LNA wake-up sequencer

`timescale 1ns / 1ps

module lna_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [1:0] tpre,
  output logic       pwr_n,
  output logic       pre,
  output logic       rdy
);

  localparam logic [2:0] SETTLE_LAST = 3'd6;

  logic       on;
  logic [2:0] count;
  logic       gate;
  logic       gclk;

  // Open the clock only while a change is due
  // The kit gate latches its enable while clk is low, so en launched on a
  // rising edge opens the very next edge and the clock never misses en falling.
  assign gate = (en ^ on) | (on & ~rdy);

  sg13g2_lgcp_1 clock_gate (
    .GCLK (gclk),
    .CLK  (clk),
    .GATE (gate)
  );

  // Step through precharge and settling
  // count holds cycles since the phase began, pre falls when it reaches
  // tpre and rdy rises seven cycles later. Comparing with >= keeps a tpre
  // change during precharge from wrapping the count.
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      on    <= 1'b0;
      pre   <= 1'b0;
      rdy   <= 1'b0;
      count <= 3'd0;
    end else if (!en) begin
      on    <= 1'b0;
      pre   <= 1'b0;
      rdy   <= 1'b0;
      count <= 3'd0;
    end else if (!on) begin
      on    <= 1'b1;
      pre   <= 1'b1;
      count <= 3'd0;
    end else if (pre) begin
      if (count >= {1'b0, tpre}) begin
        pre   <= 1'b0;
        count <= 3'd0;
      end else begin
        count <= count + 3'd1;
      end
    end else if (!rdy) begin
      if (count >= SETTLE_LAST) begin
        rdy <= 1'b1;
      end else begin
        count <= count + 3'd1;
      end
    end
  end

  assign pwr_n = ~on;

endmodule
