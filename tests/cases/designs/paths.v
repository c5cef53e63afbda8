// Flops alone, for timed paths: launch flops whose Q drives one, two and four D pins,
// and a flop whose Q clocks another.
module paths (clk, din);
  input clk, din;

  reg l1, l2, l4;
  reg c1, c2a, c2b, c4a, c4b, c4c, c4d;
  reg g, h, ch;

  // launch
  always @(posedge clk) begin
    l1 <= din;
    l2 <= din;
    l4 <= din;
  end

  // capture
  always @(posedge clk) begin
    c1 <= l1;
    c2a <= l2;
    c2b <= l2;
    c4a <= l4;
    c4b <= l4;
    c4c <= l4;
    c4d <= l4;
  end

  // g's Q is the generated clock of h, two cycles behind din through l1 and c1
  always @(posedge clk) g <= c1;
  always @(posedge g) h <= din;
  always @(posedge clk) ch <= h;
endmodule
