// =============================================================================
// saturating_add.sv : signed sum held at the ends of its range
// =============================================================================

module saturating_add #(
  parameter int WIDTH = 10
) (
  input  logic signed [WIDTH:0] a,
  input  logic signed [WIDTH:0] b,
  output logic signed [WIDTH:0] sum
);

  logic signed [WIDTH+1:0] wide;

  // A total that runs on while a path is stopped must not wrap back into range
  assign wide = {a[WIDTH], a} + {b[WIDTH], b};
  assign sum  = wide[WIDTH+1] == wide[WIDTH] ? wide[WIDTH:0]
              : wide[WIDTH+1] ? {1'b1, {WIDTH{1'b0}}} : {1'b0, {WIDTH{1'b1}}};

endmodule
