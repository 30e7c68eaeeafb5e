/* two cells and a bus */
module top(a, b, y);
  input a;
  wire a;
  input [1:0] b;
  wire [1:0] b;
  output y;
  wire y;
  wire n;
  lib__inv u1 (
    .A(a),
    .Y(n)
  );
  // the nand's pins in the library's order differ from these
  lib__nand2 u2 (
    .A(n),
    .B(b[1]),
    .Y(y)
  );
endmodule
