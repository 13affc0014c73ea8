// PLL logic reset testbench

`timescale 1ns / 1ps

module reset_tb;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        reg_en = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_rdata;
  logic [2:0]  band;
  logic [2:0]  nsel;
  logic [1:0]  gate_k;
  logic [3:0]  gain;
  logic        vhold;
  logic        calsel;
  logic        cp_en;
  logic        ss_en;
  logic [2:0]  csel;
  logic        window;
  logic        clear;
  logic        lock;
  logic        clocks_on = 1'b0;
  integer      unknown = 0;

  pll_logic dut (
    .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n),
    .wide(1'b0), .inwin(1'b0), .vlow(1'b0), .vhigh(1'b0), .count(16'd0),
    .reg_en(reg_en), .reg_we(1'b0), .reg_addr(reg_addr),
    .reg_wdata(8'd0), .reg_rdata(reg_rdata),
    .band(band), .nsel(nsel), .gate_k(gate_k), .gain(gain),
    .vhold(vhold), .calsel(calsel), .cp_en(cp_en), .ss_en(ss_en),
    .csel(csel), .window(window), .clear(clear), .lock(lock)
  );

  // run both clocks once released
  always #10 if (clocks_on) ref_clk = !ref_clk;
  always #9.3 if (clocks_on) div_clk = !div_clk;

  // count unknown output bits
  task automatic sample(input string moment);
    logic [29:0] outputs;
    integer bad;
    outputs = {band, nsel, gate_k, gain, vhold, calsel, cp_en, ss_en, csel, window, clear, lock, reg_rdata};
    bad = 0;
    for (int i = 0; i < 30; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) bad = bad + 1;
    end
    $display("%s: %0d unknown output bits (outputs %b)", moment, bad, outputs);
    unknown = unknown + bad;
  endtask

  initial begin
    // assert reset from power-up with both clocks stopped
    #1;
    rst_n = 1'b0;
    #49;
    sample("in reset, clocks stopped");

    // clock through the reset
    clocks_on = 1'b1;
    #200;
    sample("in reset, clocks running");

    // release and read every register
    rst_n = 1'b1;
    #100;
    sample("after release");
    reg_en = 1'b1;
    for (int address = 0; address < 16; address++) begin
      reg_addr = address[3:0];
      #1;
      sample($sformatf("reading register %0d", address));
    end
    reg_en = 1'b0;
    #2000;
    sample("2 us after release");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
