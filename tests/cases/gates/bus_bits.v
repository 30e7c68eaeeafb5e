module shift(clk, d, q);
  input clk;
  input [2:0] d;
  output [3:2] q;
  wire [3:2] q;
  wire m;
  lib__dff r3 (
    .CLK(clk),
    .D(d[2]),
    .Q(q[3])
  );
  lib__dff r2 (
    .CLK(clk),
    .D(d[0]),
    .Q(m)
  );
  lib__nand2 g (
    .A(d[1]),
    .B(m),
    .Y(q[2])
  );
endmodule
