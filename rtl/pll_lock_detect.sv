// Lock and loss-of-lock counters

module pll_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       inwin,
  output logic [6:0] highs_in_64,
  output logic [4:0] lows_in_16
);

  logic [63:0] history;

  // slide both windows by one reference cycle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history     <= '0;
      highs_in_64 <= '0;
      lows_in_16  <= 5'd16;
    end else if (clear) begin
      history     <= '0;
      highs_in_64 <= '0;
      lows_in_16  <= 5'd16;
    end else begin
      history     <= {history[62:0], inwin};
      highs_in_64 <= highs_in_64 + {6'd0, inwin} - {6'd0, history[63]};
      lows_in_16  <= lows_in_16 + {4'd0, !inwin} - {4'd0, !history[15]};
    end
  end

endmodule
