// Verilog models of tessera-cml, written by python3 -m tessera.verilog; do not edit

module tessera_bias_1 (VBN);
  output VBN;
endmodule
