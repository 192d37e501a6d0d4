// Offset controller from unknown inputs and flops through reset and one whole search, then ok
// cycled with the clock stopped and a second settle; the TC code lines are checked throughout
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int PERIOD = 1000;
  localparam int NULL_CODE = 43;
  localparam int RUN_CYCLES = 160;
  localparam int AGAIN_CYCLES = 50;
  // TC codes from the non-volatile memory: sign and magnitude 19, then its complement
  localparam logic [6:0] TC_FIRST = 7'b1010011;
  localparam logic [6:0] TC_STEPPED = 7'b0101100;

  logic       clk, rst_n, ok, cmp;
  logic [6:0] tc;
  logic [4:0] trim;
  logic       trimh, cal, hold, eq, ready;
  logic [6:0] tcl;

  empref_ctrl ctrl (
    .clk   (clk),
    .rst_n (rst_n),
    .ok    (ok),
    .cmp   (cmp),
    .tc    (tc),
    .trim  (trim),
    .trimh (trimh),
    .cal   (cal),
    .hold  (hold),
    .eq    (eq),
    .ready (ready),
    .tcl   (tcl)
  );

  // OTA as comparator: high while the trial code lies above the null.
  // Unknown trim lines give an unknown cmp.
  logic comparing = 1'b0;
  logic [5:0] code;
  assign code = {~trim[4], trim[3:0], trimh};

  always @(comparing or code)
    if (comparing)
      cmp = code > NULL_CODE;

  // the clock stops low when running falls
  logic running = 1'b0;

  initial begin
    wait (running);
    forever begin
      #(PERIOD / 2);
      if (running || clk === 1'b1)
        clk = ~clk;
    end
  end

  int unknowns = 0;
  int checks = 0;

  task automatic check_bit(string name, logic value);
    if (value !== 1'b0 && value !== 1'b1) begin
      unknowns++;
      $display("unknown output %s: %b at %0t", name, value, $time);
    end
  endtask

  task automatic check_outputs;
    for (int i = 0; i < 5; i++)
      check_bit($sformatf("trim[%0d]", i), trim[i]);
    check_bit("trimh", trimh);
    check_bit("cal", cal);
    check_bit("hold", hold);
    check_bit("eq", eq);
    check_bit("ready", ready);
    for (int i = 0; i < 7; i++)
      check_bit($sformatf("tcl[%0d]", i), tcl[i]);
    checks++;
  endtask

  // TC code lines: low until settle ends, which hold rising marks, then tc itself; ok or rst_n
  // falling clears them at once
  int tc_failures = 0;
  int tc_checks = 0;
  logic settled = 1'b0;

  task automatic check_tc(string when);
    logic [6:0] expected;
    if (rst_n !== 1'b1 || ok !== 1'b1)
      settled = 1'b0;
    else if (hold === 1'b1)
      settled = 1'b1;
    expected = settled ? tc : 7'b0;
    if (tcl !== expected) begin
      tc_failures++;
      $display("tc forwarding %s: tcl %b, expected %b at %0t", when, tcl, expected, $time);
    end
    tc_checks++;
  endtask

  time ready_time = 0;
  logic [5:0] search_code;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    clk   = 1'bx;
    rst_n = 1'bx;
    ok    = 1'bx;
    cmp   = 1'bx;
    tc    = 'x;
    #(PERIOD);

    // power-up: ok low from the analog part, reset applied, clock still unknown; the lines stay
    // low while the code from the memory is still unknown
    rst_n = 1'b0;
    ok    = 1'b0;
    #(2 * PERIOD);
    check_outputs;
    check_tc("in reset, code unknown");
    tc = TC_FIRST;

    // clock starts under reset
    clk     = 1'b0;
    running = 1'b1;
    #(3 * PERIOD + PERIOD / 4);
    check_tc("in reset, clock running");

    // release between edges
    rst_n     = 1'b1;
    ok        = 1'b1;
    comparing = 1'b1;
    #(PERIOD / 8);
    check_outputs;
    check_tc("at release");

    repeat (RUN_CYCLES) begin
      @(negedge clk);
      check_outputs;
      check_tc("in the search");
      if (ready === 1'b1 && ready_time == 0)
        ready_time = $time;
    end
    search_code = code;
    if (!settled) begin
      tc_failures++;
      $display("tc forwarding: settle never ended");
    end

    // code held with ready; the clock stops, the code is stepped live, then ok falls and returns
    running = 1'b0;
    #(2 * PERIOD);
    check_tc("with the clock stopped");
    tc = TC_STEPPED;
    #(PERIOD / 8);
    check_tc("stepped with the clock stopped");
    ok = 1'b0;
    #(PERIOD / 100);
    check_outputs;
    check_tc("as ok falls, clock stopped");
    tc = TC_FIRST;
    #(PERIOD / 8);
    check_tc("stepped with ok low");
    ok = 1'b1;
    #(2 * PERIOD);
    check_outputs;
    check_tc("ok back, clock stopped");

    // the clock returns: a second settle, with the stepped code forwarded only after it
    tc = TC_STEPPED;
    running = 1'b1;
    repeat (AGAIN_CYCLES) begin
      @(negedge clk);
      check_outputs;
      check_tc("in the second settle");
    end
    if (!settled) begin
      tc_failures++;
      $display("tc forwarding: the second settle never ended");
    end

    // the bench checks that the run covered a whole search to the null
    $display("reset_ready_ns = %0d", ready_time);
    $display("reset_code = %0d", search_code);
    $display("reset_null = %0d", NULL_CODE);
    $display("outputs checked at %0d points", checks);
    $display("tcl checked at %0d points", tc_checks);
    $display("reset_tc_failures = %0d", tc_failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
