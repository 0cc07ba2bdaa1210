// =============================================================================
// pump_table.sv : pump current code for each band
// =============================================================================

module pump_table (
  input  logic [4:0] band,
  output logic [3:0] icp
);

  always_comb
    case (band)
      5'd0:    icp = 4'd8;
      5'd1:    icp = 4'd8;
      5'd2:    icp = 4'd8;
      5'd3:    icp = 4'd8;
      5'd4:    icp = 4'd8;
      5'd5:    icp = 4'd8;
      5'd6:    icp = 4'd8;
      5'd7:    icp = 4'd8;
      5'd8:    icp = 4'd8;
      5'd9:    icp = 4'd8;
      5'd10:   icp = 4'd8;
      5'd11:   icp = 4'd8;
      5'd12:   icp = 4'd8;
      5'd13:   icp = 4'd8;
      5'd14:   icp = 4'd8;
      5'd15:   icp = 4'd8;
      5'd16:   icp = 4'd8;
      5'd17:   icp = 4'd8;
      5'd18:   icp = 4'd8;
      5'd19:   icp = 4'd8;
      5'd20:   icp = 4'd8;
      5'd21:   icp = 4'd8;
      5'd22:   icp = 4'd8;
      5'd23:   icp = 4'd8;
      5'd24:   icp = 4'd8;
      5'd25:   icp = 4'd8;
      5'd26:   icp = 4'd8;
      5'd27:   icp = 4'd8;
      5'd28:   icp = 4'd8;
      5'd29:   icp = 4'd8;
      5'd30:   icp = 4'd8;
      default: icp = 4'd8;
    endcase

endmodule
