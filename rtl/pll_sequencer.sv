// PLL start-up sequencer

module pll_sequencer (
  input  logic        clk,
  input  logic        rst_n,

  // register controls
  input  logic        enable,
  input  logic        restart,
  input  logic        band_override,
  input  logic [2:0]  band_override_value,
  input  logic        gain_override,
  input  logic [3:0]  gain_override_value,

  // synchronised analog flags
  input  logic        ref_lost_event,
  input  logic        wide,
  input  logic        vlow,
  input  logic        vhigh,
  input  logic        inwin,

  // divider count handshake
  output logic        count_window,
  input  logic        count_done,
  input  logic [7:0]  divider_count,

  // fast counter
  input  logic [15:0] fast_count,
  output logic        fast_window,
  output logic        fast_clear,

  // loop controls and status
  output logic [2:0]  band,
  output logic [3:0]  gain,
  output logic        clamped,
  output logic        vhold,
  output logic        calsel,
  output logic        cp_en,
  output logic        ss_en,
  output logic        lock,
  output logic        cal_fail,
  output logic        lol_set,
  output logic [2:0]  state,
  output logic [15:0] last_fast_count
);

  localparam logic [2:0] IDLE    = 3'd0;
  localparam logic [2:0] PRESET  = 3'd1;
  localparam logic [2:0] SEARCH  = 3'd2;
  localparam logic [2:0] GAINCAL = 3'd3;
  localparam logic [2:0] FLL     = 3'd4;
  localparam logic [2:0] TRACK   = 3'd5;
  localparam logic [2:0] LOCKED  = 3'd6;
  localparam logic [2:0] FAIL    = 3'd7;

  localparam logic [1:0] MEASURE_IDLE   = 2'd0;
  localparam logic [1:0] MEASURE_SETTLE = 2'd1;
  localparam logic [1:0] MEASURE_OPEN   = 2'd2;
  localparam logic [1:0] MEASURE_WAIT   = 2'd3;

  // 0.3 us of C1 settling at 50 MHz
  localparam logic [3:0] PRESET_CYCLES = 4'd15;

  // Kvco from 100 to 1000 MHz/V at 3.906 MHz/V per count
  localparam logic signed [16:0] KVCO_COUNT_MIN = 17'sd26;
  localparam logic signed [16:0] KVCO_COUNT_MAX = 17'sd256;

  // measurement engine
  logic [1:0]  measure_phase;
  logic [6:0]  measure_timer;
  logic        measure_start;
  logic        measure_fast;
  logic        measure_done;
  logic        measure_seen_count;
  logic [7:0]  measured_divider;
  logic [15:0] measured_fast;

  // sequence state
  logic        preset_pending;
  logic        preset_to_fll;
  logic [3:0]  preset_timer;
  logic        measure_busy;
  logic [1:0]  search_step;
  logic [2:0]  search_result;
  logic [2:0]  trial_band;
  logic [7:0]  trial_count;
  logic [15:0] trial_fast;
  logic [2:0]  neighbour_band;
  logic [2:0]  alternate_band;
  logic [15:0] vmid_fast;
  logic        cal_retried;
  logic        cal_at_vcal;
  logic [7:0]  fll_cycles;
  logic [5:0]  quiet_cycles;
  logic        band_stepped;
  logic [9:0]  track_cycles;
  logic [5:0]  outside_cycles;
  logic        outside_fll;
  logic        outside_track;
  logic        bad_window;
  logic        lock_clear;
  logic        relock;
  logic [6:0]  highs_in_64;
  logic [4:0]  lows_in_16;

  logic signed [16:0] kvco_count;
  logic [3:0]  gain_code;
  logic        gain_clamped;
  logic        window_bad;
  logic [7:0]  trial_distance;
  logic [7:0]  neighbour_distance;

  // lock history
  pll_lock_detect lock_detect (
    .clk(clk), .rst_n(rst_n), .clear(lock_clear), .inwin(inwin),
    .highs_in_64(highs_in_64), .lows_in_16(lows_in_16)
  );

  // Boundaries between codes c and c + 1 lie at 95.75 x 1.095^(7 - c) counts,
  // which puts code 7.5 at 374 MHz/V. The comparisons are summed in a tree,
  // because synthesis without ABC keeps a chain of increments as it is written.
  function automatic logic [4:0] code_of(input logic signed [16:0] count);
    logic [14:0]     below;
    logic [7:0][1:0] pairs;
    logic [3:0][2:0] quads;
    logic [1:0][3:0] octets;

    // compare with each boundary
    below = {count < 17'sd51,  count < 17'sd56,  count < 17'sd61,  count < 17'sd67,
             count < 17'sd73,  count < 17'sd80,  count < 17'sd88,  count < 17'sd96,
             count < 17'sd105, count < 17'sd115, count < 17'sd126, count < 17'sd138,
             count < 17'sd151, count < 17'sd166, count < 17'sd181};

    // add the comparisons in pairs, then fours, then eights
    for (int i = 0; i < 7; i++) pairs[i] = {1'b0, below[2 * i]} + {1'b0, below[2 * i + 1]};
    pairs[7] = {1'b0, below[14]};
    for (int i = 0; i < 4; i++) quads[i] = {1'b0, pairs[2 * i]} + {1'b0, pairs[2 * i + 1]};
    for (int i = 0; i < 2; i++) octets[i] = {1'b0, quads[2 * i]} + {1'b0, quads[2 * i + 1]};

    return {(count >= 17'sd198) || (count < 17'sd47), octets[0] + octets[1]};
  endfunction

  function automatic logic [7:0] distance_to_64(input logic [7:0] count);
    return (count >= 8'd64) ? count - 8'd64 : 8'd64 - count;
  endfunction

  assign {gain_clamped, gain_code} = code_of(kvco_count);
  assign window_bad = (measured_divider < 8'd63) || (measured_divider > 8'd65);
  assign trial_distance = distance_to_64(trial_count);
  assign neighbour_distance = distance_to_64(measured_divider);

  // Register the difference to keep the subtractor out of the gain code's path.
  // measured_fast is written at least one cycle before measure_done rises, and
  // vmid_fast a whole window earlier, so the register is current when read.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) kvco_count <= '0;
    else        kvco_count <= $signed({1'b0, measured_fast}) - $signed({1'b0, vmid_fast});
  end

  // run one window of 4 settling and 64 counting cycles
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      measure_phase      <= MEASURE_IDLE;
      measure_timer      <= '0;
      measure_done       <= 1'b0;
      measure_seen_count <= 1'b0;
      measured_divider   <= '0;
      measured_fast      <= '0;
      count_window       <= 1'b0;
      fast_window        <= 1'b0;
      fast_clear         <= 1'b0;
    end else begin
      measure_done <= 1'b0;
      if (preset_pending || ref_lost_event || restart || !enable) begin
        measure_phase <= MEASURE_IDLE;
        count_window  <= 1'b0;
        fast_window   <= 1'b0;
        fast_clear    <= 1'b0;
      end else begin
        case (measure_phase)
          MEASURE_IDLE: begin
            if (measure_start) begin
              measure_phase <= MEASURE_SETTLE;
              measure_timer <= '0;
              fast_clear    <= measure_fast;
            end
          end

          MEASURE_SETTLE: begin
            measure_timer <= measure_timer + 7'd1;
            if (measure_timer == 7'd1) fast_clear <= 1'b0;
            if (measure_timer == 7'd3) begin
              measure_phase <= MEASURE_OPEN;
              measure_timer <= '0;
              count_window  <= 1'b1;
              fast_window   <= measure_fast;
            end
          end

          MEASURE_OPEN: begin
            measure_timer <= measure_timer + 7'd1;
            if (measure_timer == 7'd63) begin
              measure_phase      <= MEASURE_WAIT;
              measure_timer      <= '0;
              measure_seen_count <= 1'b0;
              count_window       <= 1'b0;
              fast_window        <= 1'b0;
            end
          end

          // wait for the divider count, and give the fast counter two cycles to stop
          MEASURE_WAIT: begin
            measure_timer <= measure_timer + 7'd1;
            if (count_done) begin
              measure_seen_count <= 1'b1;
              measured_divider   <= divider_count;
            end
            if (measure_timer == 7'd2) measured_fast <= fast_count;
            if ((measure_seen_count && measure_timer > 7'd2) || measure_timer == 7'd31) begin
              if (!measure_seen_count) measured_divider <= '0;
              measure_phase <= MEASURE_IDLE;
              measure_done  <= 1'b1;
            end
          end
        endcase
      end
    end
  end

  assign lock_clear = (state != TRACK) && (state != LOCKED);

  // A reference event after the calibration keeps the band and the gain code.
  assign relock = (state == FLL) || (state == TRACK) || (state == LOCKED)
                  || (state == PRESET && preset_to_fll);

  // The pump's current through the filter resistor lifts vctrl by up to 0.6 V
  // while the FLL acquires, so a window flag counts only once it persists.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      outside_cycles <= '0;
    end else if (!(vlow || vhigh) || (state != FLL && state != TRACK)) begin
      outside_cycles <= '0;
    end else if (outside_cycles != 6'h3f) begin
      outside_cycles <= outside_cycles + 6'd1;
    end
  end

  assign outside_fll = (vlow || vhigh) && outside_cycles == 6'h3f;
  assign outside_track = (vlow || vhigh) && outside_cycles >= 6'd7;

  // step through preset, search, calibration, FLL, handover and lock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      preset_pending  <= 1'b1;
      preset_to_fll   <= 1'b0;
      preset_timer    <= '0;
      measure_start   <= 1'b0;
      measure_fast    <= 1'b0;
      measure_busy    <= 1'b0;
      search_step     <= '0;
      search_result   <= '0;
      trial_band      <= '0;
      trial_count     <= '0;
      trial_fast      <= '0;
      neighbour_band  <= '0;
      alternate_band  <= '0;
      vmid_fast       <= '0;
      cal_retried     <= 1'b0;
      cal_at_vcal     <= 1'b0;
      fll_cycles      <= '0;
      quiet_cycles    <= '0;
      band_stepped    <= 1'b0;
      track_cycles    <= '0;
      bad_window      <= 1'b0;
      band            <= 3'd4;
      gain            <= 4'd7;
      clamped         <= 1'b0;
      vhold           <= 1'b1;
      calsel          <= 1'b0;
      cp_en           <= 1'b0;
      ss_en           <= 1'b0;
      lock            <= 1'b0;
      cal_fail        <= 1'b0;
      lol_set         <= 1'b0;
      last_fast_count <= '0;
    end else begin
      measure_start <= 1'b0;
      lol_set       <= 1'b0;

      if (!enable) begin
        state          <= IDLE;
        preset_pending <= 1'b1;
        measure_busy   <= 1'b0;
        vhold          <= 1'b1;
        calsel         <= 1'b0;
        cp_en          <= 1'b0;
        ss_en          <= 1'b0;
        lock           <= 1'b0;

      // restart the whole sequence from the preset
      end else if (preset_pending || restart || (ref_lost_event && !relock)) begin
        state          <= PRESET;
        preset_pending <= 1'b0;
        preset_to_fll  <= 1'b0;
        preset_timer   <= '0;
        measure_busy   <= 1'b0;
        search_step    <= '0;
        search_result  <= '0;
        band_stepped   <= 1'b0;
        cal_retried    <= 1'b0;
        cal_at_vcal    <= 1'b0;
        cal_fail       <= 1'b0;
        band           <= band_override ? band_override_value : 3'd4;
        vhold          <= 1'b1;
        calsel         <= 1'b0;
        cp_en          <= 1'b0;
        ss_en          <= 1'b0;
        lock           <= 1'b0;

      // go through the preset straight to the FLL
      end else if (ref_lost_event) begin
        state          <= PRESET;
        preset_to_fll  <= 1'b1;
        preset_timer   <= '0;
        measure_busy   <= 1'b0;
        band_stepped   <= 1'b0;
        vhold          <= 1'b1;
        calsel         <= 1'b0;
        cp_en          <= 1'b0;
        ss_en          <= 1'b0;
        lock           <= 1'b0;

      end else begin
        if (measure_done) begin
          measure_busy    <= 1'b0;
          last_fast_count <= measured_fast;
        end

        case (state)
          // hold vctrl and C1 at the preset until C1 settles
          PRESET: begin
            preset_timer <= preset_timer + 4'd1;
            if (preset_timer == PRESET_CYCLES - 4'd1) begin
              if (preset_to_fll) begin
                state        <= FLL;
                vhold        <= 1'b0;
                cp_en        <= 1'b1;
                fll_cycles   <= '0;
                quiet_cycles <= '0;
              end else begin
                state         <= SEARCH;
                measure_start <= 1'b1;
                measure_fast  <= band_override;
                measure_busy  <= 1'b1;
              end
            end
          end

          // binary search on band bits 2, 1 and 0, then the neighbouring band
          SEARCH: begin
            if (measure_done) begin
              if (band_override) begin
                vmid_fast <= measured_fast;
                alternate_band <= band;
                state <= GAINCAL;
              end else if (search_step != 2'd2 && search_step != 2'd3) begin
                if (measured_divider <= 8'd64) search_result <= band;
                band          <= (measured_divider <= 8'd64 ? band : search_result)
                                 | (search_step == 2'd0 ? 3'b010 : 3'b001);
                search_step   <= search_step + 2'd1;
                measure_start <= 1'b1;
                measure_fast  <= (search_step == 2'd1);
                measure_busy  <= 1'b1;
              end else if (search_step == 2'd2) begin
                trial_band  <= band;
                trial_count <= measured_divider;
                trial_fast  <= measured_fast;
                if (measured_divider <= 8'd64 && band == 3'd7) begin
                  vmid_fast      <= measured_fast;
                  alternate_band <= 3'd6;
                  state          <= GAINCAL;
                end else begin
                  neighbour_band <= (measured_divider <= 8'd64) ? band + 3'd1 : band - 3'd1;
                  band           <= (measured_divider <= 8'd64) ? band + 3'd1 : band - 3'd1;
                  search_step    <= 2'd3;
                  measure_start  <= 1'b1;
                  measure_fast   <= 1'b1;
                  measure_busy   <= 1'b1;
                end
              end else begin
                // keep whichever count is nearer 64
                if (neighbour_distance < trial_distance) begin
                  vmid_fast      <= measured_fast;
                  alternate_band <= trial_band;
                end else begin
                  band           <= trial_band;
                  vmid_fast      <= trial_fast;
                  alternate_band <= neighbour_band;
                end
                state <= GAINCAL;
              end
            end
          end

          // count ring cycles at vcal against the count at vmid
          GAINCAL: begin
            if (gain_override) begin
              gain    <= gain_override_value;
              clamped <= 1'b0;
              calsel  <= 1'b0;
              state   <= FLL;
              vhold   <= 1'b0;
              cp_en   <= 1'b1;
              fll_cycles   <= '0;
              quiet_cycles <= '0;
            end else if (!measure_busy && !measure_done) begin
              calsel        <= 1'b1;
              cal_at_vcal   <= 1'b1;
              measure_start <= 1'b1;
              measure_fast  <= 1'b1;
              measure_busy  <= 1'b1;
            end else if (measure_done && !cal_at_vcal) begin
              vmid_fast     <= measured_fast;
              calsel        <= 1'b1;
              cal_at_vcal   <= 1'b1;
              measure_start <= 1'b1;
              measure_fast  <= 1'b1;
              measure_busy  <= 1'b1;
            end else if (measure_done) begin
              calsel      <= 1'b0;
              cal_at_vcal <= 1'b0;
              if (kvco_count >= KVCO_COUNT_MIN && kvco_count <= KVCO_COUNT_MAX) begin
                gain         <= gain_code;
                clamped      <= gain_clamped;
                state        <= FLL;
                vhold        <= 1'b0;
                cp_en        <= 1'b1;
                fll_cycles   <= '0;
                quiet_cycles <= '0;
              end else if (!cal_retried) begin
                // repeat both counts once
                cal_retried   <= 1'b1;
                measure_start <= 1'b1;
                measure_fast  <= 1'b1;
                measure_busy  <= 1'b1;
              end else begin
                cal_fail <= 1'b1;
                state    <= FAIL;
              end
            end
          end

          // qualify the FLL on 32 quiet cycles of wide within 256
          FLL: begin
            fll_cycles   <= fll_cycles + 8'd1;
            quiet_cycles <= wide ? 6'd0 : quiet_cycles + 6'd1;
            if (!wide && quiet_cycles == 6'd31) begin
              state        <= TRACK;
              cp_en        <= 1'b0;
              ss_en        <= 1'b1;
              track_cycles <= '0;
              bad_window   <= 1'b0;
            end else if (outside_fll || fll_cycles == 8'd255) begin
              if (band_stepped
                  || (vhigh && band == 3'd7)
                  || (vlow && band == 3'd0)) begin
                cal_fail <= 1'b1;
                cp_en    <= 1'b0;
                vhold    <= 1'b1;
                state    <= FAIL;
              end else begin
                band          <= vhigh ? band + 3'd1 : vlow ? band - 3'd1 : alternate_band;
                band_stepped  <= 1'b1;
                cp_en         <= 1'b0;
                vhold         <= 1'b1;
                preset_to_fll <= 1'b1;
                preset_timer  <= '0;
                state         <= PRESET;
              end
            end
          end

          // watch inwin and the divider count after the handover
          TRACK, LOCKED: begin
            if (track_cycles != 10'h3ff) track_cycles <= track_cycles + 10'd1;
            if (!measure_busy && !measure_done) begin
              measure_start <= 1'b1;
              measure_fast  <= 1'b0;
              measure_busy  <= 1'b1;
            end
            if (measure_done) bad_window <= window_bad;

            if (state == LOCKED
                && (lows_in_16 >= 5'd8 || (measure_done && window_bad && bad_window))) begin
              lol_set        <= 1'b1;
              preset_pending <= 1'b1;
              lock           <= 1'b0;
              ss_en          <= 1'b0;
            end else if (state == TRACK && measure_done && window_bad && bad_window) begin
              preset_pending <= 1'b1;
              ss_en          <= 1'b0;
            end else if (state == TRACK && outside_track) begin
              if (band_stepped
                  || (vhigh && band == 3'd7)
                  || (vlow && band == 3'd0)) begin
                cal_fail <= 1'b1;
                ss_en    <= 1'b0;
                vhold    <= 1'b1;
                state    <= FAIL;
              end else begin
                band          <= vhigh ? band + 3'd1 : band - 3'd1;
                band_stepped  <= 1'b1;
                ss_en         <= 1'b0;
                vhold         <= 1'b1;
                preset_to_fll <= 1'b1;
                preset_timer  <= '0;
                state         <= PRESET;
              end
            end else if (state == TRACK && highs_in_64 >= 7'd60) begin
              state <= LOCKED;
              lock  <= 1'b1;
            end else if (state == TRACK && track_cycles == 10'h3ff) begin
              preset_pending <= 1'b1;
              ss_en          <= 1'b0;
            end
          end

          // stay stopped until a restart
          FAIL: begin
            vhold <= 1'b1;
            cp_en <= 1'b0;
            ss_en <= 1'b0;
          end

          default: begin
            preset_pending <= 1'b1;
          end
        endcase
      end
    end
  end

endmodule
