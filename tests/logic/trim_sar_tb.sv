// Self-checking testbench of trim_sar against a behavioural comparator.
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

  real        offset;          // pre-trim offset in trim steps
  logic       decide_late;     // dec was already high in the previous cycle
  logic       clock_on;        // low stops the clock at its present level
  int passed = 0;
  int failed = 0;

  trim_sar dut (.clk, .en, .cmp, .trim, .cal, .dec, .half, .done);

  initial begin
    clk = 1'b0;
    clock_on = 1'b1;
    en = 1'b1;
    offset = 0.0;
    decide_late = 1'b0;
  end

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  // BEHAVIOURAL COMPARATOR
  // The decision is only right in the second decide cycle and inverted in every other
  // cycle, so sampling on any edge but the one that ends that cycle gives a wrong code.
  logic over;
  assign over = (offset + (real'(trim) - 31.5) - (half ? 0.5 : 0.0)) > 0.0;
  assign cmp  = (dec && decide_late) ? over : !over;

  always @(posedge clk) decide_late <= dec;

  // REFERENCE
  function automatic int rounded_code(real x);
    real target;
    target = $floor(31.5 - x + 0.5);
    if (target < 0.0)  return 0;
    if (target > 63.0) return 63;
    return int'(target);
  endfunction

  // Trial code on the cycle after edge k, or the final code once the search is over.
  function automatic int trial_code(real x, int k);
    int code;
    int trial;
    code = 0;
    for (int b = 5; b >= 0; b--) begin
      trial = code | (1 << b);
      if (k < 5 + 4 * (6 - (b + 1)) + 4) return trial;
      if (!(x + (trial - 31.5) - 0.5 > 0.0)) code = trial;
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
  task automatic search_case(real x);
    string name;
    string error;
    int expected;
    int done_edge;
    logic [3:0] want;

    name = $sformatf("offset %0.2f", x);
    offset = x;
    expected = rounded_code(x);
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
      else if (k >= 2 && int'(trim) != trial_code(x, k))
        error = $sformatf("after edge %0d trim %0d, expected %0d", k, trim, trial_code(x, k));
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
    offset = 0.3;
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
    offset = -0.3;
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

  // EN starts high and falls at 1 ns because Verilator sees no edge on a signal that is low from time 0.
  initial begin
    #1 en = 1'b0;
    #1 report("reset before the first clock", is_idle() ? "" : $sformatf("outputs %s", outputs()));

    for (int boundary = -4; boundary <= 4; boundary++) begin
      search_case(boundary - 0.01);
      search_case(boundary + 0.01);
    end
    search_case(-31.01);
    search_case(-30.99);
    search_case(-30.01);
    search_case(-29.99);
    search_case(29.99);
    search_case(30.01);
    search_case(30.99);
    search_case(31.01);
    search_case(-40.0);
    search_case(40.0);

    abort_case(3);    // entry reset
    abort_case(11);   // bit 4, first decide cycle
    abort_case(20);   // bit 2, second decide cycle
    abort_case(29);   // restore
    abort_case(32);   // done

    stopped_abort_case(3, 1'b1);    // entry reset
    stopped_abort_case(14, 1'b0);   // bit 4, second decide cycle
    stopped_abort_case(19, 1'b1);   // bit 2, first decide cycle
    stopped_abort_case(31, 1'b0);   // done

    search_case(0.49);  // search after an abort
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
