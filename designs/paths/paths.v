// Register-to-register design for the timed paths of imad.
module paths (
    input clk,
    input rst_n,
    input [4:0] din,
    output [4:0] dout
);
  reg [4:0] l;  // launch bank, loaded from the inputs
  reg [4:0] c;  // capture bank
  // fanout of three, which ABC buffers
  wire n = ~(l[0] & l[1]);

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      l <= 5'b0;
      c <= 5'b0;
    end else begin
      l <= din;
      c[0] <= l[0] ^ l[2];
      c[1] <= l[2] ? l[3] : n;
      c[2] <= ~((l[1] & l[3]) | l[4]);
      c[3] <= ~(n & l[3] & l[4]);
      c[4] <= ~(n ^ l[4]) & (n | l[2]);
    end

  assign dout = c;
endmodule
