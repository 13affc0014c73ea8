// Divider-clocked counter and watchdog

module pll_divider_domain (
  input  logic       div,
  input  logic       rst_n,

  // from the reference domain
  input  logic       count_window,
  input  logic [1:0] heartbeat_gray,
  input  logic       heartbeat_slow,
  input  logic       loop_active,

  // to the reference domain
  output logic [7:0] divider_count,
  output logic       count_done_toggle,
  output logic       ref_lost,
  output logic       lost_toggle
);

  logic       window_sync;
  logic       window_last;
  logic [1:0] gray_sync;
  logic [1:0] gray_last;
  logic       slow_sync;
  logic       slow_last;
  logic       active_sync;
  logic [4:0] slow_quiet;
  logic [1:0] gray_quiet;
  logic [2:0] release_changes;

  // synchronise the reference-domain signals
  pll_sync #(.WIDTH(5)) sync_inputs (
    .clk(div), .rst_n(rst_n),
    .d({count_window, heartbeat_gray, heartbeat_slow, loop_active}),
    .q({window_sync, gray_sync, slow_sync, active_sync})
  );

  // count divider cycles while the window is open
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      window_last       <= 1'b0;
      divider_count     <= '0;
      count_done_toggle <= 1'b0;
    end else begin
      window_last <= window_sync;
      if (window_sync && !window_last) begin
        divider_count <= 8'd1;
      end else if (window_sync && !ref_lost && divider_count != 8'hff) begin
        divider_count <= divider_count + 8'd1;
      end
      if (!window_sync && window_last) begin
        count_done_toggle <= !count_done_toggle;
      end
    end
  end

  // watch the reference heartbeats
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      gray_last       <= '0;
      slow_last       <= 1'b0;
      slow_quiet      <= '0;
      gray_quiet      <= '0;
      release_changes <= '0;
      ref_lost        <= 1'b0;
      lost_toggle     <= 1'b0;
    end else begin
      gray_last <= gray_sync;
      slow_last <= slow_sync;

      if (slow_sync != slow_last) begin
        slow_quiet <= '0;
      end else if (slow_quiet != 5'h1f) begin
        slow_quiet <= slow_quiet + 5'd1;
      end

      if (gray_sync != gray_last) begin
        gray_quiet <= '0;
      end else if (gray_quiet != 2'h3) begin
        gray_quiet <= gray_quiet + 2'd1;
      end

      // flag after 16 quiet divider cycles, or two while the loop is active
      if (!ref_lost) begin
        release_changes <= '0;
        // Judge the edge count only while the pump or the transconductor is
        // enabled, because the divider is then within 50% of the reference and
        // every pair of divider cycles holds one to three reference edges.
        if (slow_quiet >= 5'd15
            || (active_sync && gray_quiet != 2'd0 && gray_sync == gray_last)) begin
          ref_lost    <= 1'b1;
          lost_toggle <= !lost_toggle;
        end
      // release after four slow heartbeat changes
      end else if (slow_sync != slow_last) begin
        if (release_changes == 3'd3) begin
          ref_lost <= 1'b0;
        end
        release_changes <= release_changes + 3'd1;
      end
    end
  end

endmodule
