`timescale 1ns / 1ps

// Dead time of the capture after a comparator pulse, over clock phases.
module wake_seq_rearm_tb;

  localparam int PERIOD = 1000;     // ns
  parameter int WIDTH = 4000;       // comp pulse, ns
  localparam int GAP_STEP = 100;    // ns
  localparam int GAP_MAX = 10000;   // ns, from the fall of the first pulse
  localparam int PHASE_STEP = 100;  // ns

  logic clk = 1'b0;
  logic pd = 1'b0;  // raised by each pair, so the reset sees an edge
  logic comp = 1'b0;
  wire  hit, rst, pre;

  wake_seq dut (.clk(clk), .pd(pd), .comp(comp), .hit(hit), .rst(rst), .pre(pre));

  always #(PERIOD / 2) clk = ~clk;

  int flags = 0;
  int unknowns = 0;

  always @(posedge hit) flags++;

  always @(hit)
    if ($isunknown(hit) && !pd) unknowns++;

  // ONE PAIR OF PULSES
  // Each pair starts from power-down, so no state carries over.
  task automatic pair(input int phase, input int gap, output int count);
    pd = 1'b1;
    #(5 * PERIOD);
    @(posedge clk);
    #(PERIOD - 20) pd = 1'b0;
    #(40 * PERIOD + phase);
    flags = 0;
    comp = 1'b1;
    #(WIDTH) comp = 1'b0;
    #(gap) comp = 1'b1;
    #(WIDTH) comp = 1'b0;
    #(20 * PERIOD);
    count = flags;
  endtask

  // SWEEP
  // The dead time is the shortest gap from which every longer gap, at every
  // clock phase, gives two flags.
  int count;
  int rearm = -1;
  int errors = 0;
  bit both;

  initial begin
    for (int gap = GAP_MAX; gap >= 0; gap -= GAP_STEP) begin
      both = 1'b1;
      for (int phase = 0; phase < PERIOD; phase += PHASE_STEP) begin
        pair(phase, gap, count);
        if (count > 2 || count < 1) begin
          errors++;
          $display("error: gap %0d ns, phase %0d ns, %0d flags", gap, phase, count);
        end
        if (count != 2) both = 1'b0;
      end
      if (!both) break;
      rearm = gap;
    end
    if (rearm < 0) begin
      errors++;
      $display("error: no gap up to %0d ns gives two flags", GAP_MAX);
    end
    $display("rearm_errors = %0d", errors + unknowns);
    $display("rearm_us = %0.1f", rearm / 1000.0);
    $display("rearm_spacing_us = %0.1f", (WIDTH + rearm) / 1000.0);
    $finish;
  end

endmodule
