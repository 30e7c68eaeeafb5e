module fan(clk, d, q, y);
  input clk;
  input d;
  output q;
  output [1:0] y;
  lib__dff r (
    .CLK(clk),
    .D(d),
    .Q(q)
  );
  lib__inv u1 (
    .A(q),
    .Y(y[0])
  );
  lib__nand2 u2 (
    .A(d),
    .B(q),
    .Y(y[1])
  );
endmodule
