// Register-to-register design for imad's timed paths (imad paths, doc/paths.rst).
//
// A launch bank loaded from the inputs feeds a capture bank through small cones of logic. Yosys maps it with
// dfflibmap and abc -liberty onto each written library, and imad paths fails where the mapping leaves a built
// cell of that library unused; n has a fanout of three, which ABC buffers. Every side input of a cone comes from
// the launch bank, so a vector can hold it in either state while one launch bit toggles. Ten state bits and five
// inputs keep the exhaustive vector search at 2^15 states.
module paths (
    input clk,
    input rst_n,
    input [4:0] din,
    output [4:0] dout
);
  reg [4:0] l;  // launch bank
  reg [4:0] c;  // capture bank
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
