`timescale 1ns / 1ps

module altank_bandsel_reset_tb;

  localparam int W = 1024;
  localparam int RELEASE_CYCLES = 64;

  logic        clk_ref = 1'b0;
  logic        fdiv = 1'bx;
  logic        rst_n = 1'bx;
  logic        start = 1'bx;
  logic [12:0] target = 'x;
  logic        vtune_ack = 1'bx;
  logic [1:0]  code;
  logic        vtune_hold, vtune_level, vtune_req, done, fail;

  altank_bandsel #(.W(W)) dut (
    .clk_ref, .rst_n, .start, .fdiv, .target, .vtune_ack,
    .code, .vtune_hold, .vtune_level, .vtune_req, .done, .fail
  );

  always #15.625 clk_ref = !clk_ref;

  // unknown output bits, sampled at both clock edges
  wire [6:0] outputs = {code, vtune_hold, vtune_level, vtune_req, done, fail};
  bit checking = 1'b0;
  int unknowns = 0;
  int samples = 0;

  task automatic sample;
    samples++;
    for (int i = 0; i < 7; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknowns++;
  endtask

  always @(clk_ref)
    if (checking) #1 sample;

  // a fixed seed keeps the run repeatable
  int seed = 7;
  bit fdiv_free = 1'b0;
  logic cut_hold;

  always #3.3 if (fdiv_free) fdiv = !fdiv;

  function automatic logic unknown_or_random();
    int draw = $unsigned($random(seed)) % 3;
    return draw == 2 ? 1'bx : draw[0];
  endfunction

  task automatic scramble_inputs(input int cycles);
    repeat (cycles) begin
      @(negedge clk_ref);
      start     = unknown_or_random();
      vtune_ack = unknown_or_random();
      target    = $random(seed) & 1 ? 'x : 13'($random(seed));
      fdiv      = unknown_or_random();
      #7 fdiv   = unknown_or_random();
    end
  endtask

  task automatic quiet_inputs;
    start     = 1'b0;
    vtune_ack = 1'b0;
    target    = 13'd4800;
    fdiv      = 1'b0;
    fdiv_free = 1'b1;
  endtask

  // radio for the search before the second reset
  always @(posedge clk_ref)
    if (rst_n && fdiv_free) vtune_ack <= vtune_req;

  initial begin
    // power-up with every input unknown, then toggling; the first sample
    // comes before any clock edge, so the reset must act at once
    #1 rst_n = 1'b0;
    #1 sample;
    checking = 1'b1;
    repeat (4) @(negedge clk_ref);
    scramble_inputs(12);

    // release between clock edges
    quiet_inputs;
    #5 rst_n = 1'b1;
    repeat (RELEASE_CYCLES) @(negedge clk_ref);

    // reset again in the middle of a search, asynchronously
    start = 1'b1;
    repeat (3 * W) @(negedge clk_ref);
    cut_hold = vtune_hold;
    #11 rst_n = 1'b0;
    fdiv_free = 1'b0;
    scramble_inputs(12);
    quiet_inputs;
    #5 rst_n = 1'b1;
    repeat (RELEASE_CYCLES) @(negedge clk_ref);

    $display("reset_samples = %0d", samples);
    $display("reset_cut_hold = %0d", cut_hold);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_test_end");
    $finish;
  end

endmodule
