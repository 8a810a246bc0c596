// Critical-path replica, 3 gates
module path_replica (clk, launch_d);
  input clk;
  input launch_d;

  wire n0;
  wire n1;
  wire n2;
  wire n3;

  sg13g2_dfrbp_1 launch (.CLK(clk), .D(launch_d), .RESET_B(1'b1), .Q(n0));
  sg13g2_nand2_1 gate1 (.A(n0), .B(1'b1), .Y(n1));
  sg13g2_inv_1 load1 (.A(n1), .Y());
  sg13g2_nor2_1 gate2 (.A(n1), .B(1'b0), .Y(n2));
  sg13g2_inv_1 load2 (.A(n2), .Y());
  sg13g2_xor2_1 gate3 (.A(n2), .B(1'b0), .X(n3));
  sg13g2_inv_1 load3 (.A(n3), .Y());
  sg13g2_dfrbp_1 capture (.CLK(clk), .D(n3), .RESET_B(1'b1), .Q());
endmodule
