// Reset test of trim_sar: counts unknown output bits from power-up through searches and aborts.
`timescale 1ns / 1ps

module trim_sar_reset_tb;

  localparam int PERIOD = 1000;

  logic       clk;
  logic       en;
  logic       cmp;
  logic [5:0] trim;
  logic       cal, dec, half, done;
  logic [2:0] gain_in;
  logic [2:0] gain;

  int checks = 0;
  int unknown = 0;
  int wrong = 0;
  int seed = 7;

  trim_sar dut (.clk, .en, .cmp, .gain_in, .trim, .cal, .dec, .half, .done, .gain);

  // Icarus 13 reads $isunknown of a concatenation as 1 even when every bit is known,
  // so each output bit is tested on its own.
  task automatic check(input string where);
    logic [12:0] outputs;
    outputs = {gain, done, half, dec, cal, trim};
    checks++;
    for (int i = 0; i < 13; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        $display("UNKNOWN output bit %0d at %0t (%s)", i, $time, where);
      end
  endtask

  // Normal mode at the reset code: cal, dec, half and done low, trim 32, gain at gain_in.
  task automatic check_normal(input string where);
    logic [12:0] outputs;
    logic [12:0] normal;
    outputs = {gain, done, half, dec, cal, trim};
    normal = {gain_in, 10'b0000100000};
    check(where);
    for (int i = 0; i < 13; i++)
      if (outputs[i] !== normal[i]) begin
        wrong++;
        $display("WRONG output bit %0d = %b at %0t (%s)", i, outputs[i], $time, where);
      end
  endtask

  // One clock cycle with cmp random in the decide cycles and unknown in every other.
  task automatic cycle(input string where);
    #(PERIOD / 4) cmp = dec ? 1'($urandom(seed) & 1) : 1'bx;
    #(PERIOD / 4) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
    check(where);
  endtask

  // A calibration at a fixed gain code, cut short by EN low a quarter period after edge k.
  // With stop set the clock stops there instead (high if k is odd, low otherwise), the
  // gain code steps, and EN falls 2 us later. Either way the clock then runs for three
  // cycles with EN low.
  task automatic abort_at(input int k, input logic [2:0] code, input bit stop, input string where);
    gain_in = code;
    #(PERIOD / 4) en = 1'b1;
    repeat (k - (stop && k % 2)) cycle(where);
    if (stop) begin
      if (k % 2) #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 4) check({where, ", clock stopped"});
      step_gain({where, ", gain code stepping, clock stopped"});
      #(2 * PERIOD) en = 1'b0;
      #10 check_normal({where, ", EN low with the clock stopped"});
      step_gain({where, ", gain code stepping, EN low with the clock stopped"});
      #(5 * PERIOD) check_normal({where, ", EN low, clock still stopped"});
      if (clk) #(PERIOD / 2) clk = 1'b0;
    end else begin
      #(PERIOD / 4) en = 1'b0;
      #1 check_normal({where, ", EN low"});
    end
    repeat (3) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      check_normal({where, ", EN low, clock running"});
    end
  endtask

  // Steps the gain code through all eight values, checking after each.
  task automatic step_gain(input string where);
    repeat (8) begin
      #10 gain_in = gain_in + 3'd3;
      #1 check(where);
    end
  endtask

  initial begin
    // POWER-UP, EN LOW, NO CLOCK YET
    clk = 1'bx;
    cmp = 1'bx;
    en = 1'bx;
    gain_in = 3'bx;
    #10 en = 1'b0;
    gain_in = 3'd5;
    #10 check("EN low before any clock");
    step_gain("gain code stepping, EN low before any clock");
    clk = 1'b0;
    #10 check("EN low, clock low");

    // CLOCK RUNNING IN RESET
    repeat (3) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      check("EN low, clock running");
    end

    // A SEARCH WITH AN UNKNOWN COMPARATOR BEFORE THE FIRST DECISION
    // The gain code is random in every cycle, so DONE rises on edge 32 or 39.
    en = 1'b1;
    repeat (42) begin
      #(PERIOD / 4) cmp = dec ? 1'($urandom(seed) & 1) : 1'bx;
      gain_in = 3'($urandom(seed));
      #(PERIOD / 4) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      check("search");
    end

    // ABORT
    #(PERIOD / 4) en = 1'b0;
    #1 check_normal("EN low after DONE");

    // ABORT WITH THE CLOCK STOPPED IN THE MIDDLE OF A CALIBRATION
    #(PERIOD / 4) en = 1'b1;
    repeat (15) begin
      #(PERIOD / 4) cmp = dec ? 1'($urandom(seed) & 1) : 1'bx;
      #(PERIOD / 4) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
    #(PERIOD / 4) clk = 1'b1;
    check("clock stopped high in bit 3");
    step_gain("gain code stepping, clock stopped high in bit 3");
    #(2 * PERIOD) en = 1'b0;
    #10 check_normal("EN low with the clock stopped");
    step_gain("gain code stepping, EN low with the clock stopped");
    #(5 * PERIOD) check_normal("EN low, clock still stopped");

    // ABORTS IN THE FINAL FOLLOWER AND THE SETTLE WAIT
    abort_at(29, 3'd0, 1'b0, "final follower, op-amp mode");
    abort_at(30, 3'd7, 1'b0, "final follower, PGA mode");
    abort_at(29, 3'd7, 1'b1, "final follower, PGA mode");
    abort_at(30, 3'd0, 1'b1, "final follower, op-amp mode");
    abort_at(34, 3'd7, 1'b0, "settle wait");
    abort_at(38, 3'd1, 1'b0, "settle wait, last cycle");
    abort_at(33, 3'd7, 1'b1, "settle wait");
    abort_at(36, 3'd4, 1'b1, "settle wait");

    $display("%0d checks", checks);
    $display("unknown_outputs = %0d", unknown);
    $display("abort_wrong_outputs = %0d", wrong);
    $finish;
  end

endmodule
