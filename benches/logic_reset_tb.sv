// Offset controller from unknown inputs and flops through reset and one whole search
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int PERIOD = 1000;
  localparam int NULL_CODE = 43;
  localparam int RUN_CYCLES = 160;

  logic       clk, rst_n, ok, cmp;
  logic [4:0] trim;
  logic       trimh, cal, hold, eq, ready;

  empref_ctrl ctrl (
    .clk   (clk),
    .rst_n (rst_n),
    .ok    (ok),
    .cmp   (cmp),
    .trim  (trim),
    .trimh (trimh),
    .cal   (cal),
    .hold  (hold),
    .eq    (eq),
    .ready (ready)
  );

  // OTA as comparator: high while the trial code lies above the null.
  // Unknown trim lines give an unknown cmp.
  logic comparing = 1'b0;
  logic [5:0] code;
  assign code = {~trim[4], trim[3:0], trimh};

  always @(comparing or code)
    if (comparing)
      cmp = code > NULL_CODE;

  logic running = 1'b0;

  initial begin
    wait (running);
    forever #(PERIOD / 2) clk = ~clk;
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
    checks++;
  endtask

  time ready_time = 0;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    clk   = 1'bx;
    rst_n = 1'bx;
    ok    = 1'bx;
    cmp   = 1'bx;
    #(PERIOD);

    // power-up: ok low from the analog part, reset applied, clock still unknown
    rst_n = 1'b0;
    ok    = 1'b0;
    #(2 * PERIOD);
    check_outputs;

    // clock starts under reset
    clk     = 1'b0;
    running = 1'b1;
    #(3 * PERIOD + PERIOD / 4);

    // release between edges
    rst_n     = 1'b1;
    ok        = 1'b1;
    comparing = 1'b1;
    #(PERIOD / 8);
    check_outputs;

    repeat (RUN_CYCLES) begin
      @(negedge clk);
      check_outputs;
      if (ready === 1'b1 && ready_time == 0)
        ready_time = $time;
    end

    // the bench checks that the run covered a whole search to the null
    $display("reset_ready_ns = %0d", ready_time);
    $display("reset_code = %0d", code);
    $display("reset_null = %0d", NULL_CODE);
    $display("outputs checked at %0d points", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
