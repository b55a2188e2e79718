// Wake-up sequencer and hit capture of the dipper-wake channel.
module wake_seq (
    input  logic clk,
    input  logic pd,    // power-down request, 1 = off
    input  logic comp,  // comparator output, asynchronous
    output logic hit,
    output logic rst,
    output logic pre
);

  localparam int R = 12;  // rst falls
  localparam int P = 16;  // pre falls
  localparam int B = 30;  // blanking ends

  logic release_meta, ready;
  logic [4:0] count;
  logic [4:0] count_next;

  // CLOCK GATES
  // The release and wake-up flops are clocked only while the wake-up runs,
  // and the comparator and capture flops only once the channel is ready, so
  // no flop toggles its clock stages in power-down or after the count is
  // done. pd reaches the first gate asynchronously. Its rise is safe because
  // the flops behind the gate are held in reset, and a release that lands on
  // a clock edge is taken by the release synchroniser like any other.
  logic sequence_run, sequence_clk, channel_clk;

  assign sequence_run = !pd && (!ready || (count != 5'(B)));

  sg13g2_lgcp_1 sequence_gate (.GCLK(sequence_clk), .CLK(clk), .GATE(sequence_run));
  sg13g2_lgcp_1 channel_gate (.GCLK(channel_clk), .CLK(clk), .GATE(ready));

  // RELEASE SYNCHRONISER
  always_ff @(posedge sequence_clk or posedge pd)
    if (pd) {ready, release_meta} <= 2'b00;
    else    {ready, release_meta} <= {release_meta, 1'b1};

  // WAKE-UP COUNT
  // Each flag is registered from the next count, so it changes on the edge
  // where the count reaches its value and never glitches into the analog
  // switches.
  assign count_next = (count == 5'(B)) ? count : count + 5'd1;

  always_ff @(posedge sequence_clk or negedge ready)
    if (!ready) begin
      count <= '0;
      rst   <= 1'b1;
      pre   <= 1'b1;
    end else begin
      count <= count_next;
      rst   <= count_next < 5'(R);
      pre   <= count_next < 5'(P);
    end

  // COMPARATOR SYNCHRONISER
  logic comp_meta, comp_sync, comp_last;

  always_ff @(posedge channel_clk or negedge ready)
    if (!ready) {comp_last, comp_sync, comp_meta} <= 3'b000;
    else        {comp_last, comp_sync, comp_meta} <= {comp_sync, comp_meta, comp};

  // CAPTURE
  // The capture flop is clocked by comp, so a pulse shorter than a clock
  // period is kept. Its clear comes straight from the armed flop to keep the
  // asynchronous reset free of glitches.
  logic armed, caught;
  logic caught_meta, caught_sync, caught_last;

  always_ff @(posedge comp or negedge armed)
    if (!armed) caught <= 1'b0;
    else        caught <= 1'b1;

  always_ff @(posedge channel_clk or negedge ready)
    if (!ready) {caught_last, caught_sync, caught_meta} <= 3'b000;
    else        {caught_last, caught_sync, caught_meta} <= {caught_sync, caught_meta, caught};

  // Arming waits for two low samples of comp, and disarming uses the
  // resolved stage only, because caught_meta may be metastable.
  always_ff @(posedge channel_clk or negedge ready)
    if (!ready) armed <= 1'b0;
    else        armed <= (count_next == 5'(B)) && !caught_sync
                         && (armed || (!comp_sync && !comp_last));

  // HIT FLAG
  always_ff @(posedge channel_clk or negedge ready)
    if (!ready) hit <= 1'b0;
    else        hit <= caught_sync && !caught_last;

endmodule
