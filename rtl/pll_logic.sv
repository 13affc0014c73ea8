// PLL control logic

module pll_logic (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,

  // analog flags and the fast count
  input  logic        wide,
  input  logic        inwin,
  input  logic        vlow,
  input  logic        vhigh,
  input  logic [15:0] count,

  // register bus
  input  logic        reg_en,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,

  // analog controls
  output logic [2:0]  band,
  output logic [2:0]  nsel,
  output logic [1:0]  gate_k,
  output logic [3:0]  gain,
  output logic        vhold,
  output logic        calsel,
  output logic        cp_en,
  output logic        ss_en,
  output logic [2:0]  csel,
  output logic        window,
  output logic        clear,
  output logic        lock
);

  // mon_count_sel input order: hit, ring, ring_a, ring_b, sut
  localparam logic [2:0] CSEL_SUT = 3'd1;

  logic        ref_rst_n;
  logic        div_rst_n;

  logic        enable;
  logic        restart;
  logic        band_override;
  logic [2:0]  band_override_value;
  logic        gain_override;
  logic [3:0]  gain_override_value;

  logic        wide_sync;
  logic        inwin_sync;
  logic        vlow_sync;
  logic        vhigh_sync;

  logic        count_window;
  logic [7:0]  divider_count;
  logic        count_done_toggle;
  logic        count_done_sync;
  logic        count_done_last;
  logic        ref_lost;
  logic        lost_toggle;
  logic        lost_sync;
  logic        lost_last;
  logic        lor_set;
  logic [2:0]  heartbeat;
  logic [1:0]  heartbeat_gray;
  logic        loop_active;

  logic        fast_window;
  logic        fast_clear;
  logic        cp_en_ref;
  logic        ss_en_ref;
  logic        lock_ref;
  logic        clamped;
  logic        cal_fail;
  logic        lol_set;
  logic [2:0]  state;
  logic [15:0] last_fast_count;

  // reset each clock domain
  pll_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
  pll_reset_sync div_reset (.clk(div_clk), .rst_n(rst_n), .rst_sync_n(div_rst_n));

  // synchronise the analog flags
  pll_sync #(.WIDTH(4)) flag_sync (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .d({wide, inwin, vlow, vhigh}),
    .q({wide_sync, inwin_sync, vlow_sync, vhigh_sync})
  );

  // synchronise the toggles from the divider domain
  pll_sync #(.WIDTH(2)) toggle_sync (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .d({count_done_toggle, lost_toggle}),
    .q({count_done_sync, lost_sync})
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      count_done_last <= 1'b0;
      lost_last       <= 1'b0;
      heartbeat       <= '0;
      loop_active     <= 1'b0;
    end else begin
      count_done_last <= count_done_sync;
      lost_last       <= lost_sync;
      heartbeat       <= heartbeat + 3'd1;
      loop_active     <= cp_en_ref || ss_en_ref;
    end
  end

  assign lor_set = lost_sync != lost_last;

  // Count reference edges in a 2-bit Gray code, so that a divider sample taken
  // during a change reads either neighbour and a period holding two edges still
  // reads as a change. Count on the falling edge, half a period away from the
  // divider's rising edge once the loop has aligned the two.
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      heartbeat_gray <= 2'b00;
    end else begin
      heartbeat_gray <= {heartbeat_gray[0], !heartbeat_gray[1]};
    end
  end

  // divider counter and reference watchdog
  pll_divider_domain divider_domain (
    .div(div_clk), .rst_n(div_rst_n),
    .count_window(count_window),
    .heartbeat_gray(heartbeat_gray),
    .heartbeat_slow(heartbeat[2]),
    .loop_active(loop_active),
    .divider_count(divider_count),
    .count_done_toggle(count_done_toggle),
    .ref_lost(ref_lost),
    .lost_toggle(lost_toggle)
  );

  pll_sequencer sequencer (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .enable(enable), .restart(restart),
    .band_override(band_override), .band_override_value(band_override_value),
    .gain_override(gain_override), .gain_override_value(gain_override_value),
    .ref_lost_event(lor_set),
    .wide(wide_sync), .vlow(vlow_sync), .vhigh(vhigh_sync), .inwin(inwin_sync),
    .count_window(count_window),
    .count_done(count_done_sync != count_done_last),
    .divider_count(divider_count),
    .fast_count(count), .fast_window(fast_window), .fast_clear(fast_clear),
    .band(band), .gain(gain), .clamped(clamped),
    .vhold(vhold), .calsel(calsel), .cp_en(cp_en_ref), .ss_en(ss_en_ref),
    .lock(lock_ref), .cal_fail(cal_fail), .lol_set(lol_set), .state(state),
    .last_fast_count(last_fast_count)
  );

  pll_registers registers (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .reg_en(reg_en), .reg_we(reg_we), .reg_addr(reg_addr),
    .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .enable(enable), .restart(restart), .nsel(nsel),
    .band_override(band_override), .band_override_value(band_override_value),
    .gate_k(gate_k), .gain_override(gain_override), .gain_override_value(gain_override_value),
    .lock(lock_ref), .lol_set(lol_set), .lor_set(lor_set), .cal_fail(cal_fail),
    .state(state), .band(band), .gain(gain), .clamped(clamped),
    .fast_count(last_fast_count)
  );

  // The watchdog's live flag gates these outputs without a clock, because the
  // reference-domain flip-flops stop with the reference.
  assign cp_en  = cp_en_ref && !ref_lost;
  assign ss_en  = ss_en_ref && !ref_lost;
  assign lock   = lock_ref && !ref_lost;
  assign window = fast_window && !ref_lost;
  assign clear  = fast_clear;
  assign csel   = CSEL_SUT;

endmodule
