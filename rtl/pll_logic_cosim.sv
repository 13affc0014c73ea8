// Co-simulation wrapper

module pll_logic_cosim (
  input  logic [36:0] din,
  output logic [29:0] dout
);

  pll_logic core (
    .ref_clk(din[36]),
    .div_clk(din[35]),
    .rst_n(din[34]),
    .wide(din[33]),
    .inwin(din[32]),
    .vlow(din[31]),
    .vhigh(din[30]),
    .count(din[29:14]),
    .reg_en(din[13]),
    .reg_we(din[12]),
    .reg_addr(din[11:8]),
    .reg_wdata(din[7:0]),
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
