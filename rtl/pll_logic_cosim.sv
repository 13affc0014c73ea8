// Co-simulation wrapper

module pll_logic_cosim (
  input  logic [31:0] din,
  output logic [29:0] dout
);

  // The d_cosim shim sets input bits with an int shift, so the vector stays at
  // 32 bits. The counter's top four bits and reg_wdata[7] are tied low to fit,
  // as 12 bits hold the largest calibration count (about 2400).
  pll_logic core (
    .ref_clk(din[31]),
    .div_clk(din[30]),
    .rst_n(din[29]),
    .wide(din[28]),
    .inwin(din[27]),
    .vlow(din[26]),
    .vhigh(din[25]),
    .count({4'b0000, din[24:13]}),
    .reg_en(din[12]),
    .reg_we(din[11]),
    .reg_addr(din[10:7]),
    .reg_wdata({1'b0, din[6:0]}),
    .reg_rdata(dout[7:0]),
    .band(dout[29:27]),
    .nsel(dout[26:24]),
    .gate_k(dout[23:22]),
    .gain(dout[21:18]),
    .vhold(dout[17]),
    .calsel(dout[16]),
    .cp_en(dout[15]),
    .ss_en(dout[14]),
    .csel(dout[13:11]),
    .window(dout[10]),
    .clear(dout[9]),
    .lock(dout[8])
  );

endmodule
