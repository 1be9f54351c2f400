// Pin-access probe block

module pin_access_probe (
  clk, rst_n, d, vbn,
  buf0_a, buf0_a_n, buf1_a, buf1_a_n, buf2_a, buf2_a_n, buf3_a, buf3_a_n,
  buf4_a, buf4_a_n, buf5_a, buf5_a_n, buf6_a, buf6_a_n, buf7_a, buf7_a_n,
  mux0_a0, mux0_a0_n, mux0_a1, mux0_a1_n, mux0_s, mux0_s_n, mux1_a0, mux1_a0_n,
  mux1_a1, mux1_a1_n, mux1_s, mux1_s_n, mux2_a0, mux2_a0_n, mux2_a1, mux2_a1_n,
  mux2_s, mux2_s_n, mux3_a0, mux3_a0_n, mux3_a1, mux3_a1_n, mux3_s, mux3_s_n,
  mux4_a0, mux4_a0_n, mux4_a1, mux4_a1_n, mux4_s, mux4_s_n, mux5_a0, mux5_a0_n,
  mux5_a1, mux5_a1_n, mux5_s, mux5_s_n, mux6_a0, mux6_a0_n, mux6_a1, mux6_a1_n,
  mux6_s, mux6_s_n, mux7_a0, mux7_a0_n, mux7_a1, mux7_a1_n, mux7_s, mux7_s_n,
  q,
  buf0_y, buf0_y_n, buf1_y, buf1_y_n, buf2_y, buf2_y_n, buf3_y, buf3_y_n,
  buf4_y, buf4_y_n, buf5_y, buf5_y_n, buf6_y, buf6_y_n, buf7_y, buf7_y_n,
  mux0_y, mux0_y_n, mux1_y, mux1_y_n, mux2_y, mux2_y_n, mux3_y, mux3_y_n,
  mux4_y, mux4_y_n, mux5_y, mux5_y_n, mux6_y, mux6_y_n, mux7_y, mux7_y_n
);

  input clk, rst_n, d;
  output q;
  input vbn;
  input buf0_a, buf0_a_n, buf1_a, buf1_a_n, buf2_a, buf2_a_n, buf3_a, buf3_a_n;
  input buf4_a, buf4_a_n, buf5_a, buf5_a_n, buf6_a, buf6_a_n, buf7_a, buf7_a_n;
  input mux0_a0, mux0_a0_n, mux0_a1, mux0_a1_n, mux0_s, mux0_s_n, mux1_a0, mux1_a0_n;
  input mux1_a1, mux1_a1_n, mux1_s, mux1_s_n, mux2_a0, mux2_a0_n, mux2_a1, mux2_a1_n;
  input mux2_s, mux2_s_n, mux3_a0, mux3_a0_n, mux3_a1, mux3_a1_n, mux3_s, mux3_s_n;
  input mux4_a0, mux4_a0_n, mux4_a1, mux4_a1_n, mux4_s, mux4_s_n, mux5_a0, mux5_a0_n;
  input mux5_a1, mux5_a1_n, mux5_s, mux5_s_n, mux6_a0, mux6_a0_n, mux6_a1, mux6_a1_n;
  input mux6_s, mux6_s_n, mux7_a0, mux7_a0_n, mux7_a1, mux7_a1_n, mux7_s, mux7_s_n;
  output buf0_y, buf0_y_n, buf1_y, buf1_y_n, buf2_y, buf2_y_n, buf3_y, buf3_y_n;
  output buf4_y, buf4_y_n, buf5_y, buf5_y_n, buf6_y, buf6_y_n, buf7_y, buf7_y_n;
  output mux0_y, mux0_y_n, mux1_y, mux1_y_n, mux2_y, mux2_y_n, mux3_y, mux3_y_n;
  output mux4_y, mux4_y_n, mux5_y, mux5_y_n, mux6_y, mux6_y_n, mux7_y, mux7_y_n;

  wire d_n, q0, q0_n;

  sg13g2_inv_1 inv0 (.A(d), .Y(d_n));
  sg13g2_dfrbpq_1 flop0 (.CLK(clk), .RESET_B(rst_n), .D(d_n), .Q(q0));
  sg13g2_inv_1 inv1 (.A(q0), .Y(q0_n));
  sg13g2_dfrbpq_1 flop1 (.CLK(clk), .RESET_B(rst_n), .D(q0_n), .Q(q));

  tessera_buf_1 buf0 (.A(buf0_a), .A_N(buf0_a_n), .Y(buf0_y), .Y_N(buf0_y_n), .VBN(vbn));
  tessera_buf_1 buf1 (.A(buf1_a), .A_N(buf1_a_n), .Y(buf1_y), .Y_N(buf1_y_n), .VBN(vbn));
  tessera_buf_1 buf2 (.A(buf2_a), .A_N(buf2_a_n), .Y(buf2_y), .Y_N(buf2_y_n), .VBN(vbn));
  tessera_buf_1 buf3 (.A(buf3_a), .A_N(buf3_a_n), .Y(buf3_y), .Y_N(buf3_y_n), .VBN(vbn));
  tessera_buf_1 buf4 (.A(buf4_a), .A_N(buf4_a_n), .Y(buf4_y), .Y_N(buf4_y_n), .VBN(vbn));
  tessera_buf_1 buf5 (.A(buf5_a), .A_N(buf5_a_n), .Y(buf5_y), .Y_N(buf5_y_n), .VBN(vbn));
  tessera_buf_1 buf6 (.A(buf6_a), .A_N(buf6_a_n), .Y(buf6_y), .Y_N(buf6_y_n), .VBN(vbn));
  tessera_buf_1 buf7 (.A(buf7_a), .A_N(buf7_a_n), .Y(buf7_y), .Y_N(buf7_y_n), .VBN(vbn));
  tessera_mux2_1 mux0 (.A0(mux0_a0), .A0_N(mux0_a0_n), .A1(mux0_a1), .A1_N(mux0_a1_n), .S(mux0_s), .S_N(mux0_s_n), .Y(mux0_y), .Y_N(mux0_y_n), .VBN(vbn));
  tessera_mux2_1 mux1 (.A0(mux1_a0), .A0_N(mux1_a0_n), .A1(mux1_a1), .A1_N(mux1_a1_n), .S(mux1_s), .S_N(mux1_s_n), .Y(mux1_y), .Y_N(mux1_y_n), .VBN(vbn));
  tessera_mux2_1 mux2 (.A0(mux2_a0), .A0_N(mux2_a0_n), .A1(mux2_a1), .A1_N(mux2_a1_n), .S(mux2_s), .S_N(mux2_s_n), .Y(mux2_y), .Y_N(mux2_y_n), .VBN(vbn));
  tessera_mux2_1 mux3 (.A0(mux3_a0), .A0_N(mux3_a0_n), .A1(mux3_a1), .A1_N(mux3_a1_n), .S(mux3_s), .S_N(mux3_s_n), .Y(mux3_y), .Y_N(mux3_y_n), .VBN(vbn));
  tessera_mux2_1 mux4 (.A0(mux4_a0), .A0_N(mux4_a0_n), .A1(mux4_a1), .A1_N(mux4_a1_n), .S(mux4_s), .S_N(mux4_s_n), .Y(mux4_y), .Y_N(mux4_y_n), .VBN(vbn));
  tessera_mux2_1 mux5 (.A0(mux5_a0), .A0_N(mux5_a0_n), .A1(mux5_a1), .A1_N(mux5_a1_n), .S(mux5_s), .S_N(mux5_s_n), .Y(mux5_y), .Y_N(mux5_y_n), .VBN(vbn));
  tessera_mux2_1 mux6 (.A0(mux6_a0), .A0_N(mux6_a0_n), .A1(mux6_a1), .A1_N(mux6_a1_n), .S(mux6_s), .S_N(mux6_s_n), .Y(mux6_y), .Y_N(mux6_y_n), .VBN(vbn));
  tessera_mux2_1 mux7 (.A0(mux7_a0), .A0_N(mux7_a0_n), .A1(mux7_a1), .A1_N(mux7_a1_n), .S(mux7_s), .S_N(mux7_s_n), .Y(mux7_y), .Y_N(mux7_y_n), .VBN(vbn));

endmodule
