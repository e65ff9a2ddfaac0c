// Pointer logic testbench

`timescale 1ps/1ps

module pointer_tb;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic [3:0] d = 4'b0000;
  logic       dwa_en = 1'b0;
  logic [3:0] sel_next;
  logic [2:0] code;

  int passed = 0;
  int failed = 0;
  int reference_p;
  int seed = 7;
  int count;

  pointer dut (.*);

  always #2500 clk = ~clk;

  task automatic check(input string what, input logic [6:0] got, input logic [6:0] want);
    if (got === want) passed++;
    else begin
      failed++;
      $display("FAIL %s: got %b, want %b at %0t", what, got, want, $time);
    end
  endtask

  function automatic logic [3:0] thermometer(input int start, input int count);
    logic [3:0] units = 4'b0000;
    for (int i = 0; i < count; i++) units[(start + i) % 4] = 1'b1;
    return units;
  endfunction

  function automatic logic [3:0] onehot(input int position);
    return 4'b0001 << (position % 4);
  endfunction

  // decide a code shortly after a rising edge
  task automatic decide(input logic [3:0] units);
    @(posedge clk);
    #500 d = units;
    #100;
  endtask

  initial begin
    $display("pointer_tb: reset");
    @(posedge clk);
    #100;
    check("sel_next in power-down", 7'(sel_next), 7'(4'b0001));
    check("code in power-down", 7'(code), 7'(3'd0));
    repeat (3) @(posedge clk);
    #100 pd = 1'b0;
    repeat (3) @(posedge clk);
    #100;
    check("sel_next after release", 7'(sel_next), 7'(4'b0001));
    check("code after release", 7'(code), 7'(3'd0));

    $display("pointer_tb: code 1 then 2");
    dwa_en = 1'b1;
    repeat (3) @(posedge clk);
    decide(thermometer(0, 1));
    check("sel_next after code 1", 7'(sel_next), 7'(onehot(1)));
    decide(thermometer(1, 2));
    check("stale sel_next before the decision", 7'(sel_next), 7'(onehot(3)));
    #3000;
    @(posedge clk);
    #100;
    check("stale sel_next counts the previous code", 7'(sel_next), 7'(onehot(3 + 2)));
    check("code register", 7'(code), 7'(3'd2));
    #400 d = thermometer(3, 3);
    #100;
    check("sel_next after code 3", 7'(sel_next), 7'(onehot(3 + 3)));

    $display("pointer_tb: random codes against the reference");
    reference_p = 3;
    repeat (200) begin
      count = $urandom(seed) % 5;
      @(posedge clk);
      reference_p = (reference_p + $countones(d)) % 4;
      #100;
      check("code against reference", 7'(code), 7'($countones(d)));
      #400 d = thermometer(reference_p, count);
      #100;
      check("sel_next against reference", 7'(sel_next), 7'(onehot(reference_p + count)));
    end

    $display("pointer_tb: DWA_EN low holds the pointer");
    dwa_en = 1'b0;
    repeat (2) @(posedge clk);
    #100;
    repeat (8) begin
      decide(thermometer(0, 3));
      check("sel_next with DWA off", 7'(sel_next), 7'(4'b0001));
    end
    dwa_en = 1'b1;
    repeat (2) @(posedge clk);
    decide(thermometer(3, 2));
    check("pointer restarts from the last code", 7'(sel_next), 7'(onehot(3 + 2)));

    $display("pointer_tb: power-down mid-run");
    #1000 pd = 1'b1;
    #100;
    check("sel_next forced by PD", 7'(sel_next), 7'(4'b0001));
    check("code cleared by PD", 7'(code), 7'(3'd0));

    $display("pointer_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "pointer_tb failed");
    $finish;
  end

endmodule
