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

  // Step numbers: entry reset 1 to 3, bit k from 4 + 4 (5 - k), final follower 28 and 29,
  // restore 30, done 31 in op-amp mode and 38 in PGA mode
  localparam logic [5:0] FIRST_STEP    = 6'd1;
  localparam logic [5:0] FIRST_BIT     = 6'd4;
  localparam logic [5:0] LAST_DECIDE   = 6'd27;
  localparam logic [5:0] FOLLOW_STEP   = 6'd28;
  localparam logic [5:0] RESTORE_STEP  = 6'd30;
  localparam logic [5:0] OPAMP_DONE    = 6'd31;
  localparam logic [5:0] PGA_DONE      = 6'd38;

  logic [1:0] sync;
  logic       run;
  logic [5:0] step;
  logic [5:0] next_step;
  logic [5:0] done_step;
  logic [5:0] bit_mask;   // bit under test
  logic [2:0] gain_held;  // gain code at the calibration start
  logic       holding;    // gain output presents gain_held

  // EN SYNCHRONISER
  always_ff @(posedge clk or negedge en)
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};

  assign run = sync[1];

  // STEP COUNTER
  // The G = 64 loop settles with a time constant of up to 6.3 us after the ladder closes,
  // so DONE waits eight cycles after the restore in PGA mode and one as a buffer.
  assign done_step = (gain_held == 3'd0) ? OPAMP_DONE : PGA_DONE;
  assign next_step = (step >= done_step) ? step : step + 6'd1;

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
  // cal and half sample the first synchroniser flop beside the second one, so the entry
  // reset starts on the synchroniser's own edge. The first flop has had a whole cycle to settle.
  // half is a flop of its own because it falls two cycles before cal, for the final follower.
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      cal  <= 1'b0;
      dec  <= 1'b0;
      half <= 1'b0;
      done <= 1'b0;
    end else if (!run) begin
      cal  <= sync[0];
      half <= sync[0];
    end else begin
      cal  <= next_step < RESTORE_STEP;
      dec  <= next_step >= FIRST_BIT && next_step <= LAST_DECIDE && next_step[1];
      half <= next_step < FOLLOW_STEP;
      done <= next_step >= done_step;
    end

  // GAIN CODE
  // The code is sampled on the edge where cal rises and presented from then until DONE,
  // so that SW_SH's level and the DONE count keep the mode that the calibration started in.
  // Outside that window it passes through with no flop, so a gain change needs no clock.
  // gain_in is not synchronised here: it must be steady across that edge, or the held code
  // can take each bit from either value.
  always_ff @(posedge clk or negedge en)
    if (!en)       gain_held <= 3'd0;
    else if (!run) gain_held <= gain_in;

  always_ff @(posedge clk or negedge en)
    if (!en)       holding <= 1'b0;
    else if (!run) holding <= sync[0];
    else           holding <= next_step < done_step;

  assign gain = holding ? gain_held : gain_in;

endmodule
