// LNA wake-up sequencer testbench

`timescale 1ns / 1fs

// Kit clock gate, behavioural
// Synthesis reads the Liberty cell instead. Define KIT_CELLS to run the
// mapped netlist with the kit's own cell models in place of this one.
`ifndef KIT_CELLS
module sg13g2_lgcp_1 (
  output logic GCLK,
  input  logic CLK,
  input  logic GATE
);
  logic enable_latched;

  always_latch begin
    if (!CLK) enable_latched = GATE;
  end

  assign GCLK = CLK & enable_latched;
endmodule
`endif

module lna_seq_tb;

  localparam real PERIOD = 8.013;
  localparam real LAUNCH = 0.2;
  localparam real TOLERANCE = 0.001;
  localparam int  SETTLE_CYCLES = 7;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic [1:0] tpre = 2'b01;
  wire        pwr_n;
  wire        pre;
  wire        rdy;
  wire        settled;

  int checks = 0;
  int failures = 0;
  int reset_unknowns = 0;

  real launch_time;
  real pwr_n_fall, pwr_n_rise, pre_rise, pre_fall, rdy_rise, rdy_fall, settled_rise;
  int  pre_rises, rdy_rises, gated_edges;
  int  rdy_edges = 0;
  int  early_rdy_edges = 0;

  lna_seq dut (
    .clk   (clk),
    .rst_n (rst_n),
    .en    (en),
    .tpre  (tpre),
    .pwr_n (pwr_n),
    .pre   (pre),
    .rdy   (rdy)
  );

  // Amplifier settling as the slowest corner showed it
  lna_settle_model amplifier (
    .pwr_n   (pwr_n),
    .pre     (pre),
    .settled (settled)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // Record output edges
  always @(negedge pwr_n) if (rst_n) pwr_n_fall = $realtime;
  always @(posedge pwr_n) if (rst_n) pwr_n_rise = $realtime;
  always @(posedge pre) begin
    pre_rise = $realtime;
    pre_rises++;
  end
  always @(negedge pre) pre_fall = $realtime;
  always @(posedge rdy) begin
    rdy_rise = $realtime;
    rdy_rises++;
    rdy_edges++;
    if (settled !== 1'b1) begin
      early_rdy_edges++;
      $display("  rdy rose at %0.3f ns before the amplifier settled", $realtime);
    end
  end
  always @(posedge settled) settled_rise = $realtime;
  always @(negedge rdy) rdy_fall = $realtime;
  always @(posedge dut.gclk) gated_edges++;

  task automatic clear_record();
    pwr_n_fall = -1.0;
    pwr_n_rise = -1.0;
    pre_rise = -1.0;
    pre_fall = -1.0;
    rdy_rise = -1.0;
    rdy_fall = -1.0;
    settled_rise = -1.0;
    pre_rises = 0;
    rdy_rises = 0;
  endtask

  task automatic check(input string what, input bit passed);
    checks++;
    if (!passed) failures++;
    $display("  %-58s %s", what, passed ? "pass" : "FAIL");
  endtask

  // Compare an edge time with a whole number of cycles after the launch
  task automatic check_edge(input string what, input real seen, input int cycles);
    real expected;
    expected = launch_time + cycles * PERIOD;
    checks++;
    if (seen < 0.0 || (seen - expected) > TOLERANCE || (expected - seen) > TOLERANCE) begin
      failures++;
      $display("  %-40s %8.3f ns, expected %8.3f ns FAIL", what, seen - launch_time,
               cycles * PERIOD);
    end else begin
      $display("  %-40s %8.3f ns                    pass", what, seen - launch_time);
    end
  endtask

  task automatic check_known(input string what);
    // Icarus 13 gives $isunknown of a concatenation as 1, so reduce by XOR instead
    checks++;
    if ((^{pwr_n, pre, rdy}) === 1'bx) begin
      failures++;
      reset_unknowns++;
      $display("  %-58s FAIL (pwr_n %b pre %b rdy %b)", what, pwr_n, pre, rdy);
    end else begin
      $display("  %-58s pass", what);
    end
  endtask

  // Sample the outputs at every edge and count unknown values
  task automatic check_known_for(input string what, input int cycles);
    int unknown;
    unknown = 0;
    repeat (cycles) begin
      @(posedge clk);
      #(LAUNCH);
      if ((^{pwr_n, pre, rdy}) === 1'bx) unknown++;
    end
    checks++;
    if (unknown != 0) begin
      failures++;
      reset_unknowns += unknown;
      $display("  %-58s FAIL (%0d of %0d edges)", what, unknown, cycles);
    end else begin
      $display("  %-58s pass", what);
    end
  endtask

  // rdy must not rise before the amplifier model has settled
  task automatic check_settled(input string what);
    checks++;
    if (rdy_rise < 0.0 || settled_rise < 0.0 || rdy_rise < settled_rise) begin
      failures++;
      if (settled_rise < 0.0)
        $display("  %-40s not settled by rdy             FAIL", what);
      else
        $display("  %-40s %8.3f ns margin             FAIL", what, rdy_rise - settled_rise);
    end else begin
      $display("  %-40s %8.3f ns margin             pass", what, rdy_rise - settled_rise);
    end
  endtask

  task automatic check_off(input string what);
    check(what, pwr_n === 1'b1 && pre === 1'b0 && rdy === 1'b0);
  endtask

  // Wait for the next rising clk edge, then launch after a clock-to-output delay
  task automatic launch_en(input logic value);
    @(posedge clk);
    #(LAUNCH);
    launch_time = $realtime - LAUNCH;
    en = value;
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk);
    #(LAUNCH);
  endtask

  // Run one whole wake-up, reception and power-down
  task automatic run_wake(input logic [1:0] code);
    int cycles;
    int reception_edges;
    cycles = code + 1;
    $display("wake-up with tpre code %b", code);
    tpre = code;
    clear_record();
    launch_en(1'b1);
    wait_cycles(cycles + SETTLE_CYCLES + 2);
    check_edge("pwr_n falls", pwr_n_fall, 1);
    check_edge("pre rises", pre_rise, 1);
    check_edge("pre falls", pre_fall, 1 + cycles);
    check_edge("rdy rises", rdy_rise, 1 + cycles + SETTLE_CYCLES);
    check_settled("rdy rises after the amplifier settles");
    check("one precharge pulse and one rdy edge", pre_rises == 1 && rdy_rises == 1);

    reception_edges = gated_edges;
    wait_cycles(20);
    check("clock stopped during reception", gated_edges == reception_edges);
    check("outputs hold during reception", pwr_n === 1'b0 && pre === 1'b0 && rdy === 1'b1);

    clear_record();
    launch_en(1'b0);
    wait_cycles(2);
    check_edge("pwr_n rises after en falls", pwr_n_rise, 1);
    check_edge("rdy falls after en falls", rdy_fall, 1);
    check_off("all outputs off after en falls");

    reception_edges = gated_edges;
    wait_cycles(20);
    check("clock stopped in power-down", gated_edges == reception_edges);
  endtask

  // Reset part-way through a wake-up, then run the whole sequence from release
  task automatic reset_at_code(input logic [1:0] code);
    int cycles;
    cycles = code + 1;
    $display("reset at tpre code %b", code);
    tpre = code;
    launch_en(1'b1);
    wait_cycles(2);
    #(1.3);
    rst_n = 1'b0;
    #(0.1);
    check_known("outputs known as reset falls");
    check_off("reset clears every output at once");
    repeat (2) @(posedge clk);
    #(1.0);
    check_known("outputs known after two edges in reset");
    @(negedge clk);
    rst_n = 1'b1;
    launch_time = $realtime - PERIOD / 2.0;
    clear_record();
    check_known_for("outputs known at every edge after release", cycles + SETTLE_CYCLES + 2);
    check_edge("pre falls after release", pre_fall, 1 + cycles);
    check_edge("rdy rises after release", rdy_rise, 1 + cycles + SETTLE_CYCLES);
    check_settled("rdy rises after the amplifier settles");
    launch_en(1'b0);
    wait_cycles(2);
    check_off("all outputs off after en falls");
  endtask

  initial begin
    clear_record();

    // Reset with en high and the clock running
    $display("reset with en high");
    en = 1'b1;
    tpre = 2'b11;
    #(0.1);
    rst_n = 1'b0;
    #(0.4);
    check_known("outputs known while reset is held");
    check_off("reset values pwr_n 1, pre 0, rdy 0");
    repeat (4) @(posedge clk);
    #(1.0);
    check_known("outputs known after four edges in reset");
    check_off("outputs stay off during reset");

    // Release reset mid-cycle, so the next edge is the first sampling edge
    @(negedge clk);
    rst_n = 1'b1;
    launch_time = $realtime - PERIOD / 2.0;
    clear_record();
    wait_cycles(4 + SETTLE_CYCLES + 2);
    check_known("outputs known after reset release");
    check_edge("pwr_n falls after release", pwr_n_fall, 1);
    check_edge("pre falls after release", pre_fall, 5);
    check_edge("rdy rises after release", rdy_rise, 12);

    // Reset again during reception
    $display("reset during reception");
    #(1.3);
    rst_n = 1'b0;
    #(0.1);
    check_known("outputs known after reset in reception");
    check_off("reset clears every output at once");
    en = 1'b0;
    wait_cycles(2);
    @(negedge clk);
    rst_n = 1'b1;
    wait_cycles(4);
    check_off("outputs stay off with en low after release");

    // Reset at every tpre code
    for (int code = 0; code < 4; code++) begin
      reset_at_code(code[1:0]);
    end

    // Timing table for every tpre code
    for (int code = 0; code < 4; code++) begin
      run_wake(code[1:0]);
    end

    // en falls during precharge
    $display("en falls during precharge, tpre code 11");
    tpre = 2'b11;
    clear_record();
    launch_en(1'b1);
    wait_cycles(2);
    check("precharge running", pwr_n === 1'b0 && pre === 1'b1);
    clear_record();
    launch_en(1'b0);
    wait_cycles(1);
    check_edge("pwr_n rises", pwr_n_rise, 1);
    check_edge("pre falls", pre_fall, 1);
    check_off("all outputs off");
    wait_cycles(12);
    check("rdy never rises", rdy_rises == 0 && rdy === 1'b0);

    // en falls while counting towards rdy
    $display("en falls while settling, tpre code 00");
    tpre = 2'b00;
    clear_record();
    launch_en(1'b1);
    wait_cycles(5);
    check("settling count running", pwr_n === 1'b0 && pre === 1'b0 && rdy === 1'b0);
    clear_record();
    launch_en(1'b0);
    wait_cycles(1);
    check_edge("pwr_n rises", pwr_n_rise, 1);
    check_off("all outputs off");
    wait_cycles(12);
    check("rdy never rises", rdy_rises == 0 && rdy === 1'b0);

    // en rises again one cycle after it fell
    $display("en rises again while powering down, tpre code 01");
    tpre = 2'b01;
    launch_en(1'b1);
    wait_cycles(12);
    check("first window ready", rdy === 1'b1);
    clear_record();
    launch_en(1'b0);
    launch_en(1'b1);
    launch_time = launch_time - PERIOD;
    wait_cycles(12);
    check_edge("pwr_n rises for one cycle", pwr_n_rise, 1);
    launch_time = launch_time + PERIOD;
    check_edge("pwr_n falls again", pwr_n_fall, 1);
    check_edge("full precharge again", pre_fall, 3);
    check_edge("rdy after the restart", rdy_rise, 10);
    launch_en(1'b0);
    wait_cycles(2);

    // tpre shortened during precharge
    $display("tpre shortened during precharge");
    tpre = 2'b11;
    clear_record();
    launch_en(1'b1);
    wait_cycles(2);
    tpre = 2'b00;
    wait_cycles(12);
    check_edge("pre falls on the next edge", pre_fall, 3);
    check_edge("rdy seven cycles later", rdy_rise, 10);
    launch_en(1'b0);
    wait_cycles(2);
    check_known("outputs known at the end");
    check($sformatf("rdy never rose before the amplifier settled (%0d edges)", rdy_edges),
          early_rdy_edges == 0 && rdy_edges > 0);

    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("bench_failures = %0d", failures);
    if (failures != 0) $fatal(1, "sequencer bench failed");
    $finish;
  end

  // Stop a hung run
  initial begin
    #(PERIOD * 2000);
    $display("time-out");
    $display("bench_failures = %0d", failures + 1);
    $fatal(1, "bench did not finish");
  end

endmodule
