// PLL register bank

module pll_registers (
  input  logic        clk,
  input  logic        rst_n,

  // bus
  input  logic        reg_en,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,

  // controls
  output logic        enable,
  output logic        restart,
  output logic [2:0]  nsel,
  output logic        band_override,
  output logic [2:0]  band_override_value,
  output logic [1:0]  gate_k,
  output logic        gain_override,
  output logic [3:0]  gain_override_value,

  // status
  input  logic        lock,
  input  logic        lol_set,
  input  logic        lor_set,
  input  logic        cal_fail,
  input  logic [2:0]  state,
  input  logic [2:0]  band,
  input  logic [3:0]  gain,
  input  logic        clamped,
  input  logic [15:0] fast_count
);

  localparam logic [3:0] CTRL       = 4'd0;
  localparam logic [3:0] STATUS     = 4'd1;
  localparam logic [3:0] BAND       = 4'd2;
  localparam logic [3:0] LOOP       = 4'd3;
  localparam logic [3:0] MON_CTRL   = 4'd4;
  localparam logic [3:0] MON_TAP    = 4'd5;
  localparam logic [3:0] MON_CODE_T = 4'd6;
  localparam logic [3:0] MON_CODE_A = 4'd8;
  localparam logic [3:0] MON_CODE_B = 4'd9;
  localparam logic [3:0] MON_COUNT  = 4'd10;

  logic       lol;
  logic       lor;
  logic [7:0] mon_ctrl;
  logic [7:0] mon_tap;
  logic [8:0] mon_code_t;
  logic [7:0] mon_code_a;
  logic [7:0] mon_code_b;
  logic       write;

  assign write = reg_en && reg_we;

  // write the control fields
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable              <= 1'b1;
      restart             <= 1'b0;
      nsel                <= 3'd2;
      band_override       <= 1'b0;
      band_override_value <= 3'd4;
      gate_k              <= 2'd1;
      gain_override       <= 1'b0;
      gain_override_value <= 4'd7;
      mon_ctrl            <= '0;
      mon_tap             <= '0;
      mon_code_t          <= '0;
      mon_code_a          <= '0;
      mon_code_b          <= '0;
    end else begin
      restart <= 1'b0;
      if (write) begin
        case (reg_addr)
          CTRL: begin
            enable  <= reg_wdata[0];
            nsel    <= reg_wdata[4:2];
            restart <= reg_wdata[1] || (reg_wdata[4:2] != nsel);
          end
          BAND: begin
            band_override       <= reg_wdata[3];
            band_override_value <= reg_wdata[6:4];
          end
          LOOP: begin
            gate_k              <= reg_wdata[1:0];
            gain_override_value <= reg_wdata[5:2];
            gain_override       <= reg_wdata[6];
          end
          MON_CTRL:       mon_ctrl         <= reg_wdata;
          MON_TAP:        mon_tap          <= reg_wdata;
          MON_CODE_T:     mon_code_t[7:0]  <= reg_wdata;
          MON_CODE_T + 1: mon_code_t[8]    <= reg_wdata[0];
          MON_CODE_A:     mon_code_a       <= reg_wdata;
          MON_CODE_B:     mon_code_b       <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // hold the sticky flags until written with a one
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lol <= 1'b0;
      lor <= 1'b0;
    end else begin
      if (lol_set) begin
        lol <= 1'b1;
      end else if (write && reg_addr == STATUS && reg_wdata[1]) begin
        lol <= 1'b0;
      end
      if (lor_set) begin
        lor <= 1'b1;
      end else if (write && reg_addr == STATUS && reg_wdata[2]) begin
        lor <= 1'b0;
      end
    end
  end

  // read back
  always_comb begin
    reg_rdata = '0;
    if (reg_en) begin
      case (reg_addr)
        CTRL:           reg_rdata = {3'b000, nsel, 1'b0, enable};
        STATUS:         reg_rdata = {state, 1'b0, cal_fail, lor, lol, lock};
        BAND:           reg_rdata = {1'b0, band_override_value, band_override, band};
        LOOP:           reg_rdata = {clamped, gain_override, gain, gate_k};
        MON_CTRL:       reg_rdata = mon_ctrl;
        MON_TAP:        reg_rdata = mon_tap;
        MON_CODE_T:     reg_rdata = mon_code_t[7:0];
        MON_CODE_T + 1: reg_rdata = {7'd0, mon_code_t[8]};
        MON_CODE_A:     reg_rdata = mon_code_a;
        MON_CODE_B:     reg_rdata = mon_code_b;
        MON_COUNT:      reg_rdata = fast_count[7:0];
        MON_COUNT + 1:  reg_rdata = fast_count[15:8];
        default:        reg_rdata = '0;
      endcase
    end
  end

endmodule
