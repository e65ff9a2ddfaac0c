// Pointer reset bench

`timescale 1ps/1ps

module logic_reset;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic [3:0] d = 4'bxxxx;
  logic       dwa_en = 1'bx;
  logic [3:0] sel_next;
  logic [2:0] code;

  int unknown = 0;
  int samples = 0;
  int seed = 11;

  pointer dut (.*);

  always #2500 clk = ~clk;

  // sample the outputs on both clock edges once power-down has acted
  always @(clk) begin
    if ($time > 3000) begin
      samples++;
      if ((^{sel_next, code}) === 1'bx) begin
        unknown++;
        $display("unknown output at %0t: sel_next %b code %b", $time, sel_next, code);
      end
    end
  end

  initial begin
    $display("logic_reset: power-down with unknown inputs");
    repeat (4) @(posedge clk);

    $display("logic_reset: release and random codes");
    #600 pd = 1'b0;
    dwa_en = 1'b1;
    repeat (100) begin
      @(posedge clk);
      #500 d = 4'($urandom(seed));
    end

    $display("logic_reset: power-down again");
    #700 pd = 1'b1;
    d = 4'bxxxx;
    repeat (4) @(posedge clk);

    $display("logic_reset: %0d samples", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
