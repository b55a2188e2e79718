`timescale 1ns / 1ps

module wake_seq_tb;

  localparam int PERIOD = 1000;  // ns
  localparam int R = 12;
  localparam int P = 16;
  localparam int B = 30;
  parameter int MAX_CYCLES = 20000;
  localparam int MAX_MESSAGES = 20;

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic comp = 1'b0;
  wire  hit, rst, pre;

  int failures = 0;
  int unknown_outputs = 0;
  int messages = 0;
  bit reset_applied = 1'b0;

  wake_seq dut (.clk(clk), .pd(pd), .comp(comp), .hit(hit), .rst(rst), .pre(pre));

  // CLOCK AND CYCLE BOUND
  int cycles = 0;

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) begin
    cycles++;
    if (cycles > MAX_CYCLES) $fatal(1, "cycle bound of %0d reached", MAX_CYCLES);
  end

  // EDGES SINCE RELEASE
  // Stimulus and checks count clk edges after pd falls. The count starts
  // after the release synchroniser, at edge 2.
  int edges = 0;

  always @(posedge clk or posedge pd)
    if (pd) edges = 0;
    else    edges = edges + 1;

  // REFERENCE MODEL
  int model_edge;      // own count of edges since release
  int model_sampled;   // edge that first sampled a capture, -1 when idle
  bit model_armed;
  bit model_capture;
  bit [3:0] comp_samples;  // comp at this edge in bit 0, older above
  bit model_hit, model_rst, model_pre;

  always @(posedge comp)
    if (model_armed) model_capture = 1'b1;

  always @(posedge clk or posedge pd)
    if (pd) begin
      model_edge    = 0;
      model_sampled = -1;
      model_armed   = 1'b0;
      model_capture = 1'b0;
      comp_samples  = '0;
      model_hit     = 1'b0;
      model_rst     = 1'b1;
      model_pre     = 1'b1;
    end else begin
      model_edge++;
      comp_samples = {comp_samples[2:0], model_edge > 2 && comp};

      // Capture seen at edge n gives a flag in cycle n + 2, disarms at
      // n + 2 and leaves the synchroniser empty at n + 5.
      if (model_capture && model_sampled < 0) model_sampled = model_edge;
      model_hit = model_sampled >= 0 && model_edge == model_sampled + 2;
      if (model_sampled >= 0 && model_edge >= model_sampled + 2) begin
        model_armed   = 1'b0;
        model_capture = 1'b0;
      end
      if (model_sampled >= 0 && model_edge >= model_sampled + 5) model_sampled = -1;

      // Arm after blanking once comp was low at two synchronised samples
      if (!model_armed && model_sampled < 0 && model_edge >= B + 2
          && !comp_samples[2] && !comp_samples[3])
        model_armed = 1'b1;

      model_rst = model_edge < R + 2;
      model_pre = model_edge < P + 2;
    end

  // MONITOR
  int  hit_count = 0;
  int  rst_fall = -1;
  int  pre_fall = -1;
  bit  hit_before = 1'b0;

  task automatic fail(input string name, input string text);
    failures++;
    if (messages < MAX_MESSAGES) $display("FAIL %s at %0t ns: %s", name, $time, text);
    messages++;
  endtask

  always @(posedge pd) begin
    rst_fall = -1;
    pre_fall = -1;
  end

  always @(negedge clk) begin
    if (reset_applied) begin
      // Icarus gives $isunknown of a concatenation of nets as 1, so the
      // reduction is tested instead.
      if ((^{hit, rst, pre}) === 1'bx) unknown_outputs++;

      if (hit !== model_hit || rst !== model_rst || pre !== model_pre)
        fail("model", $sformatf("hit rst pre = %b%b%b, model %b%b%b, edge %0d",
                                hit, rst, pre, model_hit, model_rst, model_pre, edges));

      if (!pd && rst === 1'b0 && rst_fall < 0) rst_fall = edges;
      if (!pd && pre === 1'b0 && pre_fall < 0) pre_fall = edges;

      if (hit === 1'b1) begin
        hit_count++;
        if (hit_before) fail("width", "hit high for more than one cycle");
        if (pd || edges < B + 2) fail("blanking", $sformatf("hit at edge %0d", edges));
      end
      hit_before = hit === 1'b1;
    end
  end

  // STIMULUS HELPERS
  task automatic after_edge(input int edge_index, input int offset);
    if (edges > edge_index) fail("stimulus", $sformatf("edge %0d already passed", edge_index));
    wait (edges >= edge_index);
    #(offset);
  endtask

  task automatic pulse(input int width);
    comp = 1'b1;
    #(width) comp = 1'b0;
  endtask

  task automatic pulse_at(input int edge_index, input int offset, input int width);
    after_edge(edge_index, offset);
    pulse(width);
  endtask

  task automatic check_off(input string name);
    #20;
    if ((^{hit, rst, pre}) === 1'bx) unknown_outputs++;
    if (rst !== 1'b1 || pre !== 1'b1 || hit !== 1'b0)
      fail(name, $sformatf("power-down gave hit rst pre = %b%b%b", hit, rst, pre));
  endtask

  task automatic power_down(input string name, input int offset);
    @(posedge clk);
    #(offset) pd = 1'b1;
    check_off(name);
  endtask

  task automatic release_pd(input int offset);
    repeat (3) @(posedge clk);
    #(offset) pd = 1'b0;
  endtask

  task automatic restart(input string name, input int offset);
    power_down(name, offset);
    release_pd(offset);
    hit_count = 0;
  endtask

  task automatic expect_hits(input string name, input int expected);
    if (hit_count != expected)
      fail(name, $sformatf("%0d hits, expected %0d", hit_count, expected));
    hit_count = 0;
  endtask

  task automatic expect_counts(input string name);
    after_edge(P + 3, 0);
    if (rst_fall != R + 2) fail(name, $sformatf("rst fell at edge %0d, expected %0d", rst_fall, R + 2));
    if (pre_fall != P + 2) fail(name, $sformatf("pre fell at edge %0d, expected %0d", pre_fall, P + 2));
  endtask

  // A clean pulse after the channel has settled must flag exactly once,
  // otherwise the channel is locked.
  task automatic clean_pulse(input string name);
    int start;
    start = (edges < B + 4) ? B + 4 : edges + 4;
    after_edge(start, 300);
    hit_count = 0;
    pulse(300);
    after_edge(start + 6, 0);
    expect_hits({name, " clean pulse"}, 1);
  endtask

  // Keep comp edges off the clk edges so that the order of events in the
  // simulator cannot decide a capture.
  task automatic off_edge();
    if ($time % (PERIOD / 2) == 0) #1;
  endtask

  // TESTS
  int seed = 7;
  int offsets [7] = '{1, 150, 300, 499, 501, 800, 999};
  int widths [5] = '{3, 15, 150, 600, 2500};
  int stop_edges [5] = '{8, R + 4, P + 4, B + 1, B + 5};

  initial begin
    // RESET TEST
    #10 pd = 1'b1;
    reset_applied = 1'b1;
    check_off("reset");

    // POWER-DOWN AND RELEASE
    repeat (2) @(posedge clk);
    #200 pulse(300);
    #400 pulse(20);
    #900 comp = 1'b1;
    #1200 comp = 1'b0;
    release_pd(300);
    hit_count = 0;
    expect_counts("release");
    after_edge(B + 8, 0);
    expect_hits("release", 0);
    clean_pulse("release");

    // BLANKING EDGE
    // The last blanked cycle follows edge B + 1 and the first armed one
    // follows edge B + 2.
    restart("blanking", 300);
    pulse_at(B + 1, 950, 40);
    after_edge(B + 8, 0);
    expect_hits("last blanked cycle", 0);
    clean_pulse("last blanked cycle");

    restart("blanking", 300);
    pulse_at(B + 2, 50, 40);
    after_edge(B + 8, 0);
    expect_hits("first armed cycle", 1);
    clean_pulse("first armed cycle");

    // CLOCK PHASES AND WIDTHS
    restart("phases", 300);
    after_edge(B + 4, 0);
    foreach (widths[w])
      for (int phase = 0; phase < 20; phase++) begin
        after_edge(edges + 1, phase * 50 + 1);
        pulse(widths[w]);
        after_edge(edges + 9, 0);
        expect_hits($sformatf("width %0d ns phase %0d", widths[w], phase), 1);
      end

    // COMP HIGH ACROSS THE END OF BLANKING
    restart("comp high", 300);
    after_edge(20, 300);
    comp = 1'b1;
    after_edge(B + 6, 300);
    comp = 1'b0;
    after_edge(B + 12, 0);
    expect_hits("comp high across blanking", 0);
    clean_pulse("comp high across blanking");

    power_down("comp high", 300);
    #200 comp = 1'b1;
    release_pd(300);
    hit_count = 0;
    after_edge(B + 3, 700);
    comp = 1'b0;
    after_edge(B + 10, 0);
    expect_hits("comp high from power-down", 0);
    clean_pulse("comp high from power-down");

    // PULSES AROUND THE SEQUENCE
    foreach (offsets[o]) begin
      power_down("release pulse", 300);
      repeat (3) @(posedge clk);
      #(offsets[o]) comp = 1'b1;
      #100 pd = 1'b0;
      hit_count = 0;
      #300 comp = 1'b0;
      after_edge(B + 8, 0);
      expect_hits($sformatf("pulse at release, offset %0d", offsets[o]), 0);
      clean_pulse("pulse at release");

      restart("ready pulse", 300);
      pulse_at(2, offsets[o], 300);
      after_edge(B + 8, 0);
      expect_hits($sformatf("pulse at ready, offset %0d", offsets[o]), 0);
      clean_pulse("pulse at ready");

      restart("R pulse", 300);
      pulse_at(R + 2, offsets[o], 300);
      after_edge(B + 8, 0);
      expect_hits($sformatf("pulse at R, offset %0d", offsets[o]), 0);
      clean_pulse("pulse at R");

      restart("P pulse", 300);
      pulse_at(P + 2, offsets[o], 300);
      after_edge(B + 8, 0);
      expect_hits($sformatf("pulse at P, offset %0d", offsets[o]), 0);
      clean_pulse("pulse at P");

      restart("B-1 pulse", 300);
      pulse_at(B + 1, offsets[o], 20);
      after_edge(B + 8, 0);
      expect_hits($sformatf("pulse at B-1, offset %0d", offsets[o]), 0);
      clean_pulse("pulse at B-1");

      // Blanking is over at B, so these pulses flag once.
      restart("B pulse", 300);
      pulse_at(B + 2, offsets[o], 300);
      after_edge(B + 10, 0);
      expect_hits($sformatf("pulse at B, offset %0d", offsets[o]), 1);
      clean_pulse("pulse at B");

      restart("B+1 pulse", 300);
      pulse_at(B + 3, offsets[o], 300);
      after_edge(B + 10, 0);
      expect_hits($sformatf("pulse at B+1, offset %0d", offsets[o]), 1);
      clean_pulse("pulse at B+1");

      restart("spanning pulse", 300);
      pulse_at(B, offsets[o], 3000);
      after_edge(B + 10, 0);
      expect_hits($sformatf("pulse spanning B, offset %0d", offsets[o]), 0);
      clean_pulse("pulse spanning B");
    end

    // One run with all of them
    restart("pulse train", 300);
    #100 pulse(300);
    pulse_at(R + 2, 300, 300);
    pulse_at(P + 2, 300, 300);
    pulse_at(B + 1, 300, 300);
    pulse_at(B + 2, 300, 300);
    pulse_at(B + 3, 300, 300);
    after_edge(B + 10, 0);
    expect_hits("pulse train", 1);
    clean_pulse("pulse train");

    // comp is still low at the samples of edges B and B - 1, so the channel
    // arms at edge B + 2 under the long pulse and flags only the next one.
    restart("pulse train", 300);
    pulse_at(B - 1, 300, 300);
    pulse_at(B, 600, 2000);
    pulse_at(B + 3, 300, 300);
    after_edge(B + 10, 0);
    expect_hits("pulse train across B", 1);
    clean_pulse("pulse train across B");

    // NOISY EDGES
    restart("noise", 300);
    after_edge(B + 4, 0);
    foreach (offsets[o]) begin
      after_edge(edges + 2, offsets[o]);
      comp = 1'b1;
      #2500 comp = 1'b0;
      #40 comp = 1'b1;
      #30 comp = 1'b0;
      #120 comp = 1'b1;
      #60 comp = 1'b0;
      #200 comp = 1'b1;
      #20 comp = 1'b0;
      after_edge(edges + 10, 0);
      expect_hits($sformatf("noisy trailing edge, offset %0d", offsets[o]), 1);

      after_edge(edges + 2, offsets[o]);
      comp = 1'b1;
      #300 comp = 1'b0;
      repeat (6) begin
        #200 comp = 1'b1;
        #50 comp = 1'b0;
      end
      after_edge(edges + 10, 0);
      expect_hits($sformatf("chatter after short pulse, offset %0d", offsets[o]), 1);

      after_edge(edges + 2, offsets[o]);
      comp = 1'b1;
      #20 comp = 1'b0;
      #30 comp = 1'b1;
      #40 comp = 1'b0;
      #50 comp = 1'b1;
      #2000 comp = 1'b0;
      after_edge(edges + 10, 0);
      expect_hits($sformatf("noisy leading edge, offset %0d", offsets[o]), 1);
    end

    // POWER-DOWN MID-SEQUENCE
    foreach (stop_edges[i]) begin
      restart("mid-sequence", 300);
      after_edge(stop_edges[i], 300);
      pd = 1'b1;
      check_off($sformatf("power-down at edge %0d", stop_edges[i]));
      release_pd(600);
      hit_count = 0;
      expect_counts($sformatf("release after edge %0d", stop_edges[i]));
      after_edge(B + 8, 0);
      expect_hits($sformatf("release after edge %0d", stop_edges[i]), 0);
      clean_pulse($sformatf("release after edge %0d", stop_edges[i]));
    end

    // Flag in flight: capture sampled at edge B + 7, flag after edge B + 9
    restart("flag in flight", 300);
    pulse_at(B + 6, 300, 300);
    after_edge(B + 9, 100);
    if (hit !== 1'b1) fail("flag in flight", "no flag before power-down");
    pd = 1'b1;
    check_off("flag in flight");
    hit_count = 0;
    release_pd(300);
    after_edge(B + 8, 0);
    expect_hits("flag in flight", 0);
    clean_pulse("flag in flight");

    // Capture set but not yet sampled
    restart("capture pending", 300);
    pulse_at(B + 6, 900, 50);
    #30 pd = 1'b1;
    check_off("capture pending");
    hit_count = 0;
    release_pd(300);
    after_edge(B + 8, 0);
    expect_hits("capture pending", 0);
    clean_pulse("capture pending");

    // RANDOM PULSES
    // Checked against the model only, with a power-down now and then.
    restart("random", 300);
    for (int i = 0; i < 600; i++) begin
      #($unsigned($random(seed)) % 6000 + 20);
      if ($unsigned($random(seed)) % 50 == 0) begin
        power_down("random", $unsigned($random(seed)) % 900 + 50);
        release_pd($unsigned($random(seed)) % 900 + 50);
      end
      off_edge();
      comp = 1'b1;
      #($unsigned($random(seed)) % 2500 + 2);
      off_edge();
      comp = 1'b0;
    end
    repeat (10) @(posedge clk);

    // RESULTS
    @(negedge clk);
    #1;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
