// Self-checking testbench of trim_sar around the amplifier's offset model.
`timescale 1ns / 1ps

module trim_sar_tb;

  localparam int  PERIOD     = 1000;  // 1 MHz
  localparam int  SETTLE     = 5;
  localparam int  LAST_CHECK = 34;

  logic       clk;
  logic       en;
  logic       cmp;
  logic [5:0] trim;
  logic       cal, dec, half, done;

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
  int passed = 0;
  int failed = 0;

  trim_sar dut (.clk, .en, .cmp, .trim, .cal, .dec, .half, .done);

  initial begin
    clk = 1'b0;
    clock_on = 1'b1;
    en = 1'b1;
    pretrim = 0.0;
    foreach (weight[k]) weight[k] = 0.5 * (1 << k);
    half_weight = -0.25;
    reset_shift = 0.0;
    threshold = 0.0;
    polarity = 1;
    decide_late = 1'b0;
  end

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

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

  // Outputs {cal, dec, half, done} on the cycle after edge k, EN having risen before edge 1.
  function automatic logic [3:0] phase(int k);
    if (k <= 1)  return 4'b0000;
    if (k <= 4)  return 4'b1010;
    if (k <= 28) return ((k - 5) % 4 >= 2) ? 4'b1110 : 4'b1010;
    if (k == 29) return 4'b0000;
    return 4'b0001;
  endfunction

  function automatic string outputs();
    return $sformatf("cal %b dec %b half %b done %b trim %0d", cal, dec, half, done, trim);
  endfunction

  // Icarus 13 returns 1 from $isunknown on some fully known concatenations, so the
  // reduction XOR is used instead.
  function automatic bit unknown();
    return (^{cal, dec, half, done, trim}) === 1'bx;
  endfunction

  function automatic bit is_idle();
    return !unknown() && {cal, dec, half, done} == 4'b0000 && trim == 6'd32;
  endfunction

  task automatic report(string name, string error);
    if (error == "") passed++;
    else begin
      failed++;
      $display("FAIL %s: %s", name, error);
    end
  endtask

  // Keeps the first error of a case.
  task automatic expect_idle(inout string error, input string when);
    if (error == "" && !is_idle()) error = $sformatf("%s (%s)", when, outputs());
  endtask

  // Holds EN low, then raises it between clock edges.
  task automatic reset_and_enable(output string error);
    error = "";
    en = 1'b0;
    repeat (SETTLE) @(posedge clk);
    #(PERIOD / 4);
    if (!is_idle()) error = $sformatf("not idle with EN low (%s)", outputs());
    en = 1'b1;
  endtask

  // SEARCH CASES
  // The code that the model reaches is given with each case.
  task automatic search_case(string set, real x, int expected);
    string name;
    string error;
    int done_edge;
    logic [3:0] want;

    name = $sformatf("%s, pre-trim offset %0.4f mV", set, x);
    pretrim = x;
    done_edge = 0;
    reset_and_enable(error);

    for (int k = 1; k <= LAST_CHECK && error == ""; k++) begin
      @(posedge clk);
      #1;
      want = phase(k);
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
    end

    if (error == "" && done_edge != 30)
      error = $sformatf("DONE after %0d cycles, expected 30", done_edge);
    if (error == "" && int'(trim) != expected)
      error = $sformatf("code %0d, expected %0d", trim, expected);
    report(name, error);
  endtask

  // ABORT CASES
  // EN falls a quarter period after edge k and the outputs are checked 10 ns later.
  task automatic abort_case(int k);
    string name;
    string error;

    name = $sformatf("EN low after edge %0d", k);
    pretrim = 0.15;
    reset_and_enable(error);
    repeat (k) @(posedge clk);
    #(PERIOD / 4);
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
  // The outputs must reach normal mode and the reset code with no further clock edge.
  task automatic stopped_abort_case(int k, bit level);
    string name;
    string error;

    if (level) name = $sformatf("clock stopped high after edge %0d, then EN low", k);
    else       name = $sformatf("clock stopped low after edge %0d, then EN low", k);
    pretrim = -0.15;
    reset_and_enable(error);
    repeat (k) @(posedge clk);
    if (!level) @(negedge clk);
    #(PERIOD / 4);
    clock_on = 1'b0;
    #(2 * PERIOD);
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

  // CASES FROM THE MODEL
  // Each line holds a parameter set (the ideal DAC or one corner's fit), a pre-trim offset
  // 0.01 step either side of a code boundary or beyond the span, and the model's code.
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
      search_case(set, x, expected);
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
    #1 report("reset before the first clock", is_idle() ? "" : $sformatf("outputs %s", outputs()));

    run_cases();

    abort_case(3);    // entry reset
    abort_case(11);   // bit 4, first decide cycle
    abort_case(20);   // bit 2, second decide cycle
    abort_case(29);   // restore
    abort_case(32);   // done

    stopped_abort_case(3, 1'b1);    // entry reset
    stopped_abort_case(14, 1'b0);   // bit 4, second decide cycle
    stopped_abort_case(19, 1'b1);   // bit 2, first decide cycle
    stopped_abort_case(31, 1'b0);   // done

    search_case("after an abort", 0.245, 32);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
