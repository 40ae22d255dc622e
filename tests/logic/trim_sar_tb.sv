// Self-checking testbench of trim_sar around the amplifier's offset model.
`timescale 1ns / 1ps

module trim_sar_tb;

  localparam int  PERIOD     = 1000;  // 1 MHz
  localparam int  SETTLE     = 5;
  localparam int  LAST_CHECK = 42;
  localparam int  LAST_DONE  = 39;    // latest DONE edge that keeps 40 us at any phase of EN
  localparam int  GAIN_STEP  = 3 * PERIOD / 8;

  logic       clk;
  logic       en;
  logic       cmp;
  logic [5:0] trim;
  logic       cal, dec, half, done;
  logic [2:0] gain_in;
  logic [2:0] gain;

  // COMPARATOR MODEL OF THE CASE UNDER TEST
  // Follower offset at the trial code, as the amplifier's model fits it at one corner (mV)
  real        pretrim;
  real        weight [6];
  real        half_weight;
  real        reset_shift;
  real        threshold;
  int         polarity;
  logic       decide_late;     // dec was already high in the previous cycle
  logic       clock_on;        // low stops the clock at its present level
  logic       gain_walk;       // high steps the gain code on its own
  logic       gain_hold;       // gain expected at gain_kept rather than gain_in
  logic [2:0] gain_kept;
  realtime    en_time;         // latest rise of EN
  realtime    done_time;       // latest rise of DONE
  int gain_errors = 0;         // gain off its expected value 2 ns after a step of the walk
  int gain_unknown = 0;        // changes of gain to an unknown value with gain_in known
  int walk_modes[2] = '{0, 0}; // searches with the walk, by held mode (op-amp, PGA)
  int passed = 0;
  int failed = 0;

  trim_sar dut (.clk, .en, .cmp, .gain_in, .trim, .cal, .dec, .half, .done, .gain);

  initial begin
    clk = 1'b0;
    clock_on = 1'b1;
    en = 1'b1;
    gain_in = 3'd0;
    gain_walk = 1'b0;
    gain_hold = 1'b0;
    gain_kept = 3'd0;
    en_time = 0.0;
    done_time = 0.0;
    pretrim = 0.0;
    foreach (weight[k]) weight[k] = 0.5 * (1 << k);
    half_weight = -0.25;
    reset_shift = 0.0;
    threshold = 0.0;
    polarity = 1;
    decide_late = 1'b0;
  end

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  always @(posedge en) en_time = $realtime;
  always @(posedge done) done_time = $realtime;

  // GAIN CODE WALK
  // Steps of 3 visit all eight codes, and a step every 3/8 period lands on eight phases of
  // the clock, both edges among them. The walk starts on a rising edge, so the code at a
  // given edge is known. The check waits 2 ns so that the search case has updated
  // gain_hold after an edge that falls on a step.
  initial forever begin
    wait (gain_walk);
    while (gain_walk) begin
      #(GAIN_STEP);
      if (gain_walk) gain_in = gain_in + 3'd3;
    end
  end

  always @(gain_in)
    if (gain_walk) begin
      #2;
      if (gain !== (gain_hold ? gain_kept : gain_in)) gain_errors++;
    end

  // Only Icarus can count anything here, because Verilator has no unknown values.
  always @(gain)
    if ((^gain_in) !== 1'bx && (^gain) === 1'bx) gain_unknown++;

  // BEHAVIOURAL COMPARATOR
  // The decision is only right in the second decide cycle and inverted in every other
  // cycle, so sampling on any edge but the one that ends that cycle gives a wrong code.
  function automatic real offset_at(int code);
    real sum;
    sum = pretrim;
    for (int k = 0; k < 6; k++)
      sum += (real'((code >> k) & 1) - real'((32 >> k) & 1)) * weight[k];
    return sum;
  endfunction

  function automatic bit over_corrects(int code, bit with_half);
    real residue;
    residue = offset_at(code) + reset_shift + (with_half ? half_weight : 0.0);
    return real'(polarity) * (residue - threshold) > 0.0;
  endfunction

  logic over;
  assign over = over_corrects(int'(trim), half);
  assign cmp  = (dec && decide_late) ? over : !over;

  always @(posedge clk) decide_late <= dec;

  // Trial code on the cycle after edge k, or the final code once the search is over.
  function automatic int trial_code(int k);
    int code;
    int trial;
    code = 0;
    for (int b = 5; b >= 0; b--) begin
      trial = code | (1 << b);
      if (k < 5 + 4 * (6 - (b + 1)) + 4) return trial;
      if (!over_corrects(trial, 1'b1)) code = trial;
    end
    return code;
  endfunction

  // DONE edge for a held gain code: one cycle after the restore as a buffer, eight in PGA mode.
  function automatic int done_edge_for(logic [2:0] code);
    return (code == 3'd0) ? 32 : LAST_DONE;
  endfunction

  // Outputs {cal, dec, half, done} on the cycle after edge k, EN having risen before edge 1.
  function automatic logic [3:0] phase(int k, logic [2:0] code);
    if (k <= 1)  return 4'b0000;
    if (k <= 4)  return 4'b1010;
    if (k <= 28) return ((k - 5) % 4 >= 2) ? 4'b1110 : 4'b1010;
    if (k <= 30) return 4'b1000;
    if (k < done_edge_for(code)) return 4'b0000;
    return 4'b0001;
  endfunction

  // gain on the cycle after edge k: the code held at edge 2 until DONE, gain_in otherwise.
  function automatic logic [2:0] gain_expected(int k, logic [2:0] kept);
    if (k >= 2 && k < done_edge_for(kept)) return kept;
    return gain_in;
  endfunction

  function automatic string outputs();
    return $sformatf("cal %b dec %b half %b done %b trim %0d gain %0d gain_in %0d",
                     cal, dec, half, done, trim, gain, gain_in);
  endfunction

  // Icarus 13 returns 1 from $isunknown on some fully known concatenations, so the
  // reduction XOR is used instead.
  function automatic bit unknown();
    return (^{cal, dec, half, done, trim, gain}) === 1'bx;
  endfunction

  function automatic bit is_idle();
    return !unknown() && {cal, dec, half, done} == 4'b0000 && trim == 6'd32 && gain == gain_in;
  endfunction

  task automatic report(string name, string error);
    if (error == "") passed++;
    else begin
      failed++;
      $display("FAIL %s: %s", name, error);
    end
  endtask

  // SUMMARY CHECKS
  // Icarus 13 returns an empty string from a conditional between "" and $sformatf, so
  // these are written with if.
  function automatic string idle_error();
    if (is_idle()) return "";
    return $sformatf("outputs %s", outputs());
  endfunction

  function automatic string walk_error();
    if (walk_modes[0] > 0 && walk_modes[1] > 0) return "";
    return $sformatf("%0d searches held op-amp mode and %0d PGA mode", walk_modes[0], walk_modes[1]);
  endfunction

  function automatic string unknown_gain_error();
    if (gain_unknown == 0) return "";
    return $sformatf("gain went unknown %0d times with gain_in known", gain_unknown);
  endfunction

  // Keeps the first error of a case.
  task automatic expect_idle(inout string error, input string when);
    if (error == "" && !is_idle()) error = $sformatf("%s (%s)", when, outputs());
  endtask

  // Holds EN low, then raises it the given time after a rising clock edge. With walk set,
  // the gain code walk starts two edges before that one, so edge 2 after EN samples the
  // code after ten steps. The idle check falls 1 ns after a falling edge, which no step meets.
  // With cut above 0, a first calibration stops with the clock a quarter period after edge
  // cut, EN falls and rises again 1 us apart with no clock edge, and the clock then runs on.
  task automatic reset_and_enable(output string error, input int delay = PERIOD / 4,
                                  input bit walk = 1'b0, input int cut = 0);
    error = "";
    en = 1'b0;
    repeat (SETTLE - 2) @(posedge clk);
    gain_walk = walk;
    @(posedge clk);
    #(PERIOD / 2 + 1);
    if (!is_idle()) error = $sformatf("not idle with EN low (%s)", outputs());
    @(posedge clk);
    #(delay);
    en = 1'b1;
    if (cut > 0) begin
      repeat (cut) @(posedge clk);
      #(PERIOD / 4);
      clock_on = 1'b0;
      #(PERIOD) en = 1'b0;
      #(PERIOD) en = 1'b1;
      #(PERIOD / 4) clock_on = 1'b1;
    end
  endtask

  // SEARCH CASES
  // The code that the model reaches is given with each case. The gain code is set before EN
  // rises and, with later in 0 to 7, changes to that value a quarter period after edge 5.
  // With walk set, it steps instead from code, from before EN rises to the end of the
  // checks, and edge 2 holds code + 6 (modulo 8). delay places EN's rise after a clock edge,
  // and cut restarts the calibration with the clock stopped (see reset_and_enable).
  task automatic search_case(string set, real x, int expected, int code = 0, int later = -1,
                             bit walk = 1'b0, int delay = PERIOD / 4, int cut = 0);
    string name;
    string error;
    int done_edge;
    int want_done;
    logic [3:0] want;
    logic [2:0] kept;

    name = $sformatf("%s, pre-trim offset %0.4f mV", set, x);
    if (walk) name = {name, $sformatf(", gain code stepping from %0d", code)};
    else if (later >= 0) name = {name, $sformatf(", gain code %0d then %0d", code, later)};
    else name = {name, $sformatf(", gain code %0d", code)};
    if (delay != PERIOD / 4) name = {name, $sformatf(", EN %0d ns after an edge", delay)};
    if (cut > 0) name = {name, $sformatf(", EN low and high again with the clock stopped after edge %0d", cut)};
    pretrim = x;
    done_edge = 0;
    gain_errors = 0;
    gain_hold = 1'b0;
    gain_in = 3'(code);
    reset_and_enable(error, delay, walk, cut);
    kept = gain_in;

    for (int k = 1; k <= LAST_CHECK && error == ""; k++) begin
      @(posedge clk);
      #1;
      if (k == 2) begin
        kept = gain;
        gain_kept = gain;
        gain_hold = 1'b1;
      end
      if (k == done_edge_for(kept)) gain_hold = 1'b0;
      want = phase(k, kept);
      if (done && done_edge == 0) done_edge = k;
      if (unknown())
        error = $sformatf("unknown output after edge %0d (%s)", k, outputs());
      else if ({cal, dec, half, done} != want)
        error = $sformatf("after edge %0d got %s, expected cal %b dec %b half %b done %b",
                          k, outputs(), want[3], want[2], want[1], want[0]);
      else if (k >= 2 && int'(trim) != trial_code(k))
        error = $sformatf("after edge %0d trim %0d, expected %0d", k, trim, trial_code(k));
      else if (k < 2 && trim != 6'd32)
        error = $sformatf("after edge %0d trim %0d, expected 32", k, trim);
      else if (k == 2 && gain != gain_in)
        error = $sformatf("gain %0d after edge 2, expected gain_in (%s)", gain, outputs());
      else if (gain != gain_expected(k, kept))
        error = $sformatf("after edge %0d gain %0d, expected %0d (%s)",
                          k, gain, gain_expected(k, kept), outputs());
      if (k == 5 && later >= 0 && !walk) begin
        #(PERIOD / 4 - 1);
        gain_in = 3'(later);
      end
    end

    want_done = done_edge_for(kept);
    if (error == "" && done_edge != want_done)
      error = $sformatf("DONE after %0d cycles, expected %0d", done_edge, want_done);
    if (error == "" && done_edge > LAST_DONE)
      error = $sformatf("DONE after %0d cycles, later than edge %0d", done_edge, LAST_DONE);
    if (error == "" && done_time - en_time >= 40.0 * PERIOD)
      error = $sformatf("DONE %0.3f us after EN", (done_time - en_time) / PERIOD);
    if (error == "" && int'(trim) != expected)
      error = $sformatf("code %0d, expected %0d", trim, expected);
    gain_walk = 1'b0;
    gain_hold = 1'b0;
    if (error == "" && gain_errors != 0)
      error = $sformatf("gain off its expected code 2 ns after %0d steps of the gain code", gain_errors);
    if (walk && error == "") walk_modes[kept != 3'd0]++;
    report(name, error);
  endtask

  // ABORT CASES
  // The gain code starts at code and changes to another code an eighth of a period after
  // edge k, while the held code must stay. EN falls a quarter period after edge k and the
  // outputs, gain at the new code among them, are checked 10 ns later.
  task automatic abort_case(int k, int code);
    string name;
    string error;
    logic [2:0] other;

    name = $sformatf("EN low after edge %0d, gain code %0d", k, code);
    pretrim = 0.15;
    gain_in = 3'(code);
    other = 3'(code) ^ 3'b101;
    reset_and_enable(error);
    repeat (k) @(posedge clk);
    #(PERIOD / 8);
    gain_in = other;
    #1;
    if (error == "" && gain != gain_expected(k, 3'(code)))
      error = $sformatf("gain %0d after edge %0d, expected %0d", gain, k, gain_expected(k, 3'(code)));
    #(PERIOD / 8 - 1);
    en = 1'b0;
    #10;
    expect_idle(error, "not in normal mode 10 ns after EN fell");
    repeat (3) @(posedge clk);
    #1;
    expect_idle(error, "left normal mode with EN low");
    report(name, error);
  endtask

  // ABORT WITH THE CLOCK STOPPED
  // The clock stops a quarter period after edge k, high or low, and EN falls 2 us later.
  // The gain code changes while the clock is stopped. The outputs must reach normal mode,
  // the reset code and the new gain code with no further clock edge.
  task automatic stopped_abort_case(int k, bit level, int code);
    string name;
    string error;

    if (level) name = $sformatf("clock stopped high after edge %0d, gain code %0d, then EN low", k, code);
    else       name = $sformatf("clock stopped low after edge %0d, gain code %0d, then EN low", k, code);
    pretrim = -0.15;
    gain_in = 3'(code);
    reset_and_enable(error);
    repeat (k) @(posedge clk);
    if (!level) @(negedge clk);
    #(PERIOD / 4);
    clock_on = 1'b0;
    #(PERIOD);
    gain_in = 3'(code) ^ 3'b011;
    #1;
    if (error == "" && gain != gain_expected(k, 3'(code)))
      error = $sformatf("gain %0d with the clock stopped after edge %0d, expected %0d",
                        gain, k, gain_expected(k, 3'(code)));
    #(PERIOD - 1);
    en = 1'b0;
    #10;
    expect_idle(error, "not in normal mode 10 ns after EN fell");
    #(5 * PERIOD);
    expect_idle(error, "left normal mode with the clock stopped");
    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    expect_idle(error, "left normal mode once the clock ran again");
    report(name, error);
  endtask

  // GAIN CODE WITH EN LOW AND AFTER DONE
  // Each code is applied a quarter period after an edge. gain must equal it 1 ns later and
  // two edges later, with the logic in normal mode (EN low) or holding its code (after DONE).
  function automatic string gain_level_error(bit level, int code, int expected, string when);
    if (unknown())
      return $sformatf("unknown output %s (%s)", when, outputs());
    if (gain != 3'(code))
      return $sformatf("gain %0d %s, expected %0d", gain, when, code);
    if (!level && !is_idle())
      return $sformatf("left normal mode %s (%s)", when, outputs());
    if (level && !({cal, dec, half, done} == 4'b0001 && int'(trim) == expected))
      return $sformatf("did not hold code %0d %s (%s)", expected, when, outputs());
    return "";
  endfunction

  task automatic gain_level_case(bit level, real x, int expected);
    string name;
    string error;
    string setup;

    pretrim = x;
    if (level) begin
      reset_and_enable(setup);
      repeat (LAST_DONE + 1) @(posedge clk);
      #1;
      if (setup == "" && !(done && int'(trim) == expected))
        setup = $sformatf("search before the gain steps did not end on code %0d (%s)", expected, outputs());
    end else begin
      setup = "";
      en = 1'b0;
      repeat (SETTLE) @(posedge clk);
    end

    for (int code = 0; code < 8; code++) begin
      if (level) name = $sformatf("gain code %0d, EN high after DONE", code);
      else       name = $sformatf("gain code %0d, EN low", code);
      @(posedge clk);
      #(PERIOD / 4);
      gain_in = 3'(code);
      #1;
      error = gain_level_error(level, code, expected, "after 1 ns");
      repeat (2) @(posedge clk);
      #1;
      if (error == "") error = gain_level_error(level, code, expected, "two edges later");
      if (setup != "") error = setup;
      report(name, error);
    end
  endtask

  // GAIN CODE WITH THE CLOCK STOPPED
  // The clock stops a quarter period after edge k of a search (k = 0 keeps EN low) and the
  // gain code takes all eight values 500 ns apart. With EN low gain must follow each within
  // 1 ns, and during a search it must keep the code held at the start, while every other
  // output holds. The search must still end on its code once the clock runs, and gain then
  // follows gain_in again.
  task automatic gain_stopped_case(int k, bit level, real x, int expected, int code);
    string name;
    string error;
    string stop;
    logic [9:0] held;

    if (level) stop = "high";
    else       stop = "low";
    if (k == 0) name = $sformatf("gain code stepping, clock stopped %s, EN low", stop);
    else        name = $sformatf("gain code stepping from %0d, clock stopped %s after edge %0d", code, stop, k);
    pretrim = x;
    gain_in = 3'(code);
    if (k == 0) begin
      error = "";
      en = 1'b0;
      repeat (SETTLE) @(posedge clk);
    end else begin
      reset_and_enable(error);
      repeat (k) @(posedge clk);
    end
    if (!level) @(negedge clk);
    #(PERIOD / 4);
    clock_on = 1'b0;
    held = {cal, dec, half, done, trim};

    for (int step = 0; step < 8; step++) begin
      #(PERIOD / 2);
      gain_in = gain_in + 3'd5;
      #1;
      if (error != "") continue;
      if (unknown())
        error = $sformatf("unknown output (%s)", outputs());
      else if (k == 0 && gain != gain_in)
        error = $sformatf("gain %0d with gain_in %0d", gain, gain_in);
      else if (k > 0 && gain != gain_expected(k, 3'(code)))
        error = $sformatf("gain %0d with gain_in %0d, expected %0d", gain, gain_in, gain_expected(k, 3'(code)));
      else if ({cal, dec, half, done, trim} != held)
        error = $sformatf("outputs moved with the clock stopped (%s)", outputs());
    end

    clock_on = 1'b1;
    repeat (LAST_DONE + 1 - k) @(posedge clk);
    #1;
    if (k == 0) expect_idle(error, "left normal mode once the clock ran again");
    else if (error == "" && !(done && int'(trim) == expected))
      error = $sformatf("search ended on %s, expected done and code %0d", outputs(), expected);
    if (error == "" && gain != gain_in)
      error = $sformatf("gain %0d with gain_in %0d once the clock ran again", gain, gain_in);
    report(name, error);
  endtask

  // CASES FROM THE MODEL
  // Each line holds a parameter set (the ideal DAC or one corner's fit), a pre-trim offset
  // 0.01 step either side of a code boundary or beyond the span, and the model's code. Every
  // line runs twice, at gain code 0 and at a PGA code that cycles through 1 to 7.
  task automatic run_cases();
    string path;
    string line;
    string set;
    int file;
    int fields;
    int cases;
    real x;
    int expected;

    if (!$value$plusargs("cases=%s", path)) path = "tests/cases/logic_model.txt";
    file = $fopen(path, "r");
    if (file == 0) begin
      report("case file", $sformatf("cannot open %s", path));
      return;
    end
    cases = 0;
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      fields = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %f %d %d", set, x,
                       weight[0], weight[1], weight[2], weight[3], weight[4], weight[5],
                       half_weight, reset_shift, threshold, polarity, expected);
      if (fields != 13) begin
        report("case file", $sformatf("unreadable line in %s: %s", path, line));
        continue;
      end
      search_case(set, x, expected, 0);
      search_case(set, x, expected, 1 + cases % 7);
      cases++;
    end
    $fclose(file);
    if (cases < 100) report("case file", $sformatf("%0d cases in %s, at least 100 expected", cases, path));

    // back to the ideal DAC for the abort cases
    foreach (weight[k]) weight[k] = 0.5 * (1 << k);
    half_weight = -0.25;
    reset_shift = 0.0;
    threshold = 0.0;
    polarity = 1;
  endtask

  // EN starts high and falls at 1 ns because Verilator sees no edge on a signal that is low from time 0.
  initial begin
    #1 en = 1'b0;
    #1 report("reset before the first clock", idle_error());

    run_cases();

    abort_case(3, 0);    // entry reset
    abort_case(11, 0);   // bit 4, first decide cycle
    abort_case(20, 7);   // bit 2, second decide cycle
    abort_case(29, 0);   // final follower, first cycle
    abort_case(30, 7);   // final follower, second cycle
    abort_case(31, 0);   // restore, op-amp mode
    abort_case(31, 7);   // restore, PGA mode
    abort_case(32, 0);   // done, op-amp mode
    abort_case(33, 1);   // settle wait, first cycle
    abort_case(37, 4);   // settle wait
    abort_case(38, 7);   // settle wait, last cycle
    abort_case(40, 7);   // done, PGA mode

    stopped_abort_case(3, 1'b1, 0);    // entry reset
    stopped_abort_case(14, 1'b0, 7);   // bit 4, second decide cycle
    stopped_abort_case(19, 1'b1, 0);   // bit 2, first decide cycle
    stopped_abort_case(29, 1'b1, 0);   // final follower, first cycle
    stopped_abort_case(30, 1'b0, 7);   // final follower, second cycle
    stopped_abort_case(31, 1'b0, 0);   // restore, op-amp mode
    stopped_abort_case(31, 1'b1, 2);   // restore, PGA mode
    stopped_abort_case(33, 1'b0, 0);   // done, op-amp mode
    stopped_abort_case(34, 1'b1, 7);   // settle wait
    stopped_abort_case(38, 1'b0, 3);   // settle wait, last cycle
    stopped_abort_case(39, 1'b1, 7);   // done, PGA mode

    search_case("after an abort", 0.245, 32, 0);
    search_case("after an abort", 0.245, 32, 7);
    search_case("ideal DAC", -1.005, 34, 0, -1, 1'b0, PERIOD / 4, 20);
    search_case("ideal DAC", -1.005, 34, 7, -1, 1'b0, PERIOD / 4, 35);

    // MODE KEPT FROM THE CALIBRATION START
    search_case("ideal DAC", -3.255, 39, 0, 7);
    search_case("ideal DAC", -3.255, 39, 7, 0);
    search_case("ideal DAC", 1.505, 29, 3, 6);

    // PHASE OF EN AGAINST THE CLOCK
    search_case("ideal DAC", 1.505, 29, 0, -1, 1'b0, 1);
    search_case("ideal DAC", 1.505, 29, 0, -1, 1'b0, PERIOD - 1);
    search_case("ideal DAC", 1.505, 29, 7, -1, 1'b0, 1);
    search_case("ideal DAC", 1.505, 29, 7, -1, 1'b0, PERIOD - 1);

    // GAIN CODE
    gain_level_case(1'b0, 0.0, 32);
    gain_level_case(1'b1, -3.255, 39);

    search_case("ideal DAC", 0.245, 32, 2, -1, 1'b1);
    search_case("ideal DAC", -3.255, 39, 0, -1, 1'b1);
    search_case("ideal DAC", 7.005, 18, 2, -1, 1'b1, PERIOD / 2);
    search_case("ideal DAC", -1.005, 34, 5, -1, 1'b1, 1);
    search_case("ideal DAC", 3.755, 24, 2, -1, 1'b1, PERIOD - 1);
    report("gain code walk met both modes at the calibration start", walk_error());

    gain_stopped_case(0, 1'b0, 0.0, 32, 0);
    gain_stopped_case(14, 1'b0, 1.505, 29, 0);   // bit 4, second decide cycle
    gain_stopped_case(19, 1'b1, -1.005, 34, 6);  // bit 2, first decide cycle
    gain_stopped_case(30, 1'b0, 1.505, 29, 5);   // final follower
    gain_stopped_case(35, 1'b1, -1.005, 34, 7);  // settle wait

    report("gain known whenever gain_in is", unknown_gain_error());
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
