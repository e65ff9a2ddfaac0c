// TI-RDWA pointer

module pointer (
  input  logic       clk,
  input  logic       pd,
  input  logic [3:0] d,
  input  logic       dwa_en,
  output logic [3:0] sel_next,
  output logic [2:0] code
);

  logic [1:0] reset_sync;
  logic [1:0] enable_sync;
  logic       reset;
  logic       enable;
  logic [1:0] p;
  logic [2:0] count;
  logic [1:0] next_p;

  // release power-down on a clock edge
  always_ff @(posedge clk or posedge pd) begin
    if (pd) reset_sync <= 2'b11;
    else    reset_sync <= {reset_sync[0], 1'b0};
  end

  assign reset = reset_sync[1];

  // synchronise the DWA enable
  always_ff @(posedge clk or posedge reset) begin
    if (reset) enable_sync <= 2'b00;
    else       enable_sync <= {enable_sync[0], dwa_en};
  end

  assign enable = enable_sync[1];

  // count the units switched on
  assign count = 3'(d[0]) + 3'(d[1]) + 3'(d[2]) + 3'(d[3]);

  // advance the pointer by the code
  assign next_p = p + count[1:0];

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      p    <= 2'd0;
      code <= 3'd0;
    end else begin
      p    <= enable ? next_p : 2'd0;
      code <= count;
    end
  end

  // select for the channel that samples next
  assign sel_next = enable ? 4'b0001 << next_p : 4'b0001;

endmodule
