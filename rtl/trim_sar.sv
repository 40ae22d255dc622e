// Power-up offset trim search for gastrimamp, a successive approximation that rounds, and its gain code path.
module trim_sar (
  input  logic       clk,
  input  logic       en,    // low resets asynchronously
  input  logic       cmp,   // high when the trial code over-corrects
  input  logic [2:0] gain_in, // 0 op-amp, 1 to 7 PGA gains 1 to 64
  output logic [5:0] trim,
  output logic       cal,
  output logic       dec,
  output logic       half,
  output logic       done,
  output logic [2:0] gain
);

  localparam logic [5:0] RESET_CODE = 6'b100000;

  // Step numbers: entry reset 1 to 3, bit k from 4 + 4 (5 - k), restore 28, done 29
  localparam logic [4:0] FIRST_STEP   = 5'd1;
  localparam logic [4:0] FIRST_BIT    = 5'd4;
  localparam logic [4:0] LAST_DECIDE  = 5'd27;
  localparam logic [4:0] RESTORE_STEP = 5'd28;

  logic [1:0] sync;
  logic       run;
  logic [4:0] step;
  logic [4:0] next_step;
  logic [5:0] bit_mask;   // bit under test

  // EN SYNCHRONISER
  always_ff @(posedge clk or negedge en)
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};

  assign run = sync[1];

  // STEP COUNTER
  assign next_step = (step == RESTORE_STEP + 5'd1) ? step : step + 5'd1;

  always_ff @(posedge clk or negedge en)
    if (!en)      step <= FIRST_STEP;
    else if (run) step <= next_step;

  // SEARCH
  assign bit_mask = RESET_CODE >> (step[4:2] - 3'd1);

  always_ff @(posedge clk or negedge en)
    if (!en)
      trim <= RESET_CODE;
    else if (run && step >= FIRST_BIT && step <= LAST_DECIDE && step[1:0] == 2'd3)
      trim <= (cmp ? trim & ~bit_mask : trim) | (bit_mask >> 1);

  // PHASE OUTPUTS
  // cal samples the first synchroniser flop beside the second one, so the entry reset
  // starts on the synchroniser's own edge. The first flop has had a whole cycle to settle.
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      cal  <= 1'b0;
      dec  <= 1'b0;
      done <= 1'b0;
    end else if (!run) begin
      cal  <= sync[0];
    end else begin
      cal  <= next_step < RESTORE_STEP;
      dec  <= next_step >= FIRST_BIT && next_step <= LAST_DECIDE && next_step[1];
      done <= next_step > RESTORE_STEP;
    end

  assign half = cal;

  // GAIN CODE
  // The code passes through with no flop, so a gain change needs no clock. It is routed
  // through the logic so that power-down can present code 0 to the shifters.
  assign gain = gain_in;

endmodule
