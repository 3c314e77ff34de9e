`timescale 1ns / 1ps

// d_cosim keeps no port names, so one input and one output vector carry
// everything; it maps the netlist's nodes to the vectors from the left
module altank_bandsel_cosim #(
  parameter int W = 1024
) (
  input  logic [0:1]  clocks,
  output logic [0:12] observed
);

  logic        clk_ref, fdiv_vco, fdiv;
  logic        rst_n, start, vtune_ack;
  logic [12:0] target;
  logic [1:0]  code;
  logic        vtune_hold, vtune_level, vtune_req, done, fail;
  logic        drive, finished, fdiv_run;

  assign clk_ref  = clocks[0];
  assign fdiv_vco = clocks[1];
  assign fdiv     = fdiv_vco & fdiv_run;

  altank_bandsel #(.W(W)) dut (
    .clk_ref, .rst_n, .start, .fdiv, .target, .vtune_ack,
    .code, .vtune_hold, .vtune_level, .vtune_req, .done, .fail
  );

  assign observed = {code[0], code[1], vtune_hold, vtune_level, vtune_req, done, fail,
                     rst_n, start, vtune_ack, drive, fdiv_run, finished};

  // run settings
  logic [16*8-1:0] run_case;
  integer target_count, next_count, settle_cycles, release_cycles;

  initial begin
    if (!$value$plusargs("case_%s", run_case)) run_case = "normal";
    if (!$value$plusargs("target_%d", target_count)) $fatal(1, "bandsel_cosim: no +target_N given");
    if (!$value$plusargs("next_%d", next_count)) next_count = target_count;
    if (!$value$plusargs("settle_%d", settle_cycles)) settle_cycles = 256;
    if (!$value$plusargs("release_%d", release_cycles)) release_cycles = 24;
  end

  // radio
  // It steps the loop-filter input to the requested level when vtune_req
  // rises and answers settle_cycles later; the lag itself is in SPICE.
  logic   req_last, answer, no_answer, no_release, stuck_high;
  integer radio_timer;

  initial begin
    req_last    = 1'b0;
    answer      = 1'b0;
    drive       = 1'b0;
    radio_timer = 0;
    no_answer   = 1'b0;
    no_release  = 1'b0;
    stuck_high  = 1'b0;
  end

  assign vtune_ack = stuck_high | (answer & !no_answer);

  always @(posedge clk_ref) begin
    req_last <= vtune_req;
    if (vtune_req && !req_last) begin
      drive       <= vtune_level;
      radio_timer <= 0;
    end else if (vtune_req && !answer) begin
      if (radio_timer >= settle_cycles - 1) answer <= 1'b1;
      else radio_timer <= radio_timer + 1;
    end else if (!vtune_req && answer && !no_release) begin
      if (radio_timer >= release_cycles - 1) answer <= 1'b0;
      else radio_timer <= radio_timer + 1;
    end else radio_timer <= 0;
  end

  // searches
  task automatic wait_cycles(input integer cycles);
    repeat (cycles) @(negedge clk_ref);
  endtask

  task automatic pulse_start;
    start = 1'b1;
    wait_cycles(4);
    start = 1'b0;
  endtask

  task automatic search;
    pulse_start;
    @(posedge done);
    wait_cycles(16);
  endtask

  initial begin
    rst_n    = 1'b0;
    start    = 1'b0;
    finished = 1'b0;
    fdiv_run = 1'b1;
    #1;
    target = target_count[12:0];
    wait_cycles(8);
    rst_n = 1'b1;
    wait_cycles(16);

    case (run_case)
      "normal": search;

      // the first search sets a code that the failing one must keep
      "stop": begin
        search;
        fork
          search;
          begin
            wait (vtune_hold && code == 2'd0);
            wait (code == 2'd1);
            fdiv_run = 1'b0;
          end
        join
      end
      "stall": begin
        search;
        fork
          search;
          begin
            wait (vtune_hold && code == 2'd0);
            wait (code == 2'd1 && vtune_ack);
            wait_cycles(W / 2);
            fdiv_run = 1'b0;
          end
        join
      end
      "noanswer": begin
        search;
        no_answer = 1'b1;
        search;
      end
      "norelease": begin
        search;
        no_release = 1'b1;
        search;
      end
      "outside": begin
        search;
        target = next_count[12:0];
        search;
      end
      "stuck": begin
        search;
        stuck_high = 1'b1;
        search;
      end

      // reset in code 1's level-1 window, then a new search at once while
      // the radio's ack is still high
      "reset": begin
        pulse_start;
        wait (code == 2'd1 && vtune_level && vtune_ack);
        wait_cycles(W / 2);
        #7 rst_n = 1'b0;
        wait_cycles(4);
        rst_n = 1'b1;
        wait_cycles(4);
        search;
      end

      default: $fatal(1, "bandsel_cosim: unknown case %0s", run_case);
    endcase
    finished = 1'b1;
  end

endmodule
