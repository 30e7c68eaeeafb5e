module top(a, y);
  input [1:0] a;
  output y;
  lib__inv u1 (
    .A(a),
    .Y(y)
  );
endmodule
