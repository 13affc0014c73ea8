// PLL logic loop testbench

`timescale 1ns / 1ps

module loop_tb;

  localparam real DT = 0.5;
  localparam real DT_S = 0.5e-9;
  localparam real T_REF = 20.0;
  localparam real VDD = 1.8;
  localparam real VMID = 0.9;
  localparam real VCAL = 1.1;
  localparam real R_FILTER = 20.0e3;
  localparam real C1 = 30.0e-12;
  localparam real C2 = 0.83e-12;
  localparam real I_PUMP = 30.0e-6;
  localparam real PI = 3.141592653589793;

  // watchdog time with the pump or transconductor on, and relock time
  localparam real WATCHDOG_ACTIVE_NS = 150.0;
  localparam real RELOCK_NS = 5000.0;

  // Follower conductances settle C1 to 5 mV from 0 V in 0.3 us and vctrl much faster.
  localparam real G_FOLLOW_C1 = 0.52e-3;
  localparam real G_FOLLOW_VCTRL = 1.0e-3;

  // logic ports
  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        wide = 1'b0;
  logic        inwin = 1'b0;
  logic        vlow = 1'b1;
  logic        vhigh = 1'b0;
  logic [15:0] count = '0;
  logic        reg_en = 1'b0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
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

  pll_logic dut (
    .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n),
    .wide(wide), .inwin(inwin), .vlow(vlow), .vhigh(vhigh), .count(count),
    .reg_en(reg_en), .reg_we(reg_we), .reg_addr(reg_addr),
    .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .band(band), .nsel(nsel), .gate_k(gate_k), .gain(gain),
    .vhold(vhold), .calsel(calsel), .cp_en(cp_en), .ss_en(ss_en),
    .csel(csel), .window(window), .clear(clear), .lock(lock)
  );

  // ring model figures
  real f_band0;
  real band_step;
  real gain_low;
  real gain_high;
  real held_slope;
  real noise_rms_ps;
  real noise_correlation;

  // loop state
  real    phi = 0.0;
  real    vctrl = 0.0;
  real    vc1 = 0.0;
  real    next_ref = 0.0;
  real    ref_stop_at = 1.0e9;
  real    ref_resume_at = 1.0e9;
  real    ref_start_at = 0.0;
  integer ref_index = 0;
  logic   pfd_up = 1'b0;
  logic   pfd_dn = 1'b0;
  real    pfd_start = 0.0;
  real    noise_ps = 0.0;
  integer seed = 12345;
  integer count_total = 0;
  integer last_cycle_offset = 0;
  integer slips = 0;
  real    last_slip_time = -1.0;
  real    error_sum_sq = 0.0;
  integer error_samples = 0;
  integer inwin_lows = 0;
  logic   measure_error = 1'b0;
  logic [63:0] low_pattern = '0;
  integer divider_offset = 0;

  // divider driven by the bench in place of the ring's
  logic   divider_forced = 1'b0;
  string  divider_pattern = "steady";
  real    divider_period = 20.0;
  real    align_phase = 0.0;
  logic   align_request = 1'b0;
  logic   alternate_long = 1'b0;
  integer period_seed = 4021;
  integer hold_left = 0;
  real    last_divider_edge = 0.0;
  integer forced_cycles = 0;
  integer judged_cycles = 0;
  integer lost_flags = 0;

  // events around a reference stop
  real    last_ref_vctrl = 0.0;
  logic   watch_rises = 1'b0;
  logic   lock_at_watch = 1'b0;
  real    first_lock_rise = -1.0;
  real    first_ss_rise = -1.0;
  real    first_vhold_rise = -1.0;
  logic   calibration_seen = 1'b0;

  integer failures = 0;
  real    ring_frequency;

  // ring frequency from band and vctrl
  function automatic real ring_hz(input integer band_code, input real v);
    real base;
    base = f_band0 * (band_step ** band_code);
    if (v >= VMID) return base * $exp(gain_high * (v - VMID));
    return base * $exp(gain_low * (v - VMID));
  endfunction

  function automatic integer modulus();
    return 16 + nsel + divider_offset;
  endfunction

  // secant Kvco between vmid and vcal, in MHz/V
  function automatic real kvco_mhz(input integer band_code);
    return (ring_hz(band_code, VCAL) - ring_hz(band_code, VMID)) / 0.2 / 1.0e6;
  endfunction

  // set the tuning and detector figures of one corner
  task automatic set_corner(input string name);
    noise_rms_ps = 0.0;
    noise_correlation = $exp(-1.0 / 5.0);
    if (name == "ss_hot") begin
      f_band0 = 0.503e9;  band_step = 1.12;  gain_low = 0.262;  gain_high = 0.262;  held_slope = 6.8e9;
    end else if (name == "ff_cold") begin
      f_band0 = 0.744e9;  band_step = 1.095; gain_low = 0.754;  gain_high = 0.754;  held_slope = 10.7e9;
    end else begin
      f_band0 = 0.624e9;  band_step = 1.10;  gain_low = 0.549;  gain_high = 0.549;  held_slope = 10.0e9;
    end
  endtask

  // advance the analog loop by one step
  always #(DT) begin : loop_step
    real t0, t1, f, phi_old, charge, segment, tr, td, tf, e, held, seen, gm, v_target;
    real a11, a12, a22, b1, b2, det, g1, g2, stored_vctrl;
    integer n, k_gate, div_index_old, div_index_new, offset;
    logic ref_edge, div_edge;

    t0 = $realtime;
    t1 = t0 + DT;
    n = modulus();
    f = ring_hz(band, vctrl);
    ring_frequency = f;
    phi_old = phi;
    phi = phi + f * DT_S;
    charge = 0.0;

    // find the edges inside this step
    ref_edge = 1'b0;
    if (next_ref < t1) begin
      if (next_ref >= ref_start_at && !(next_ref >= ref_stop_at && next_ref < ref_resume_at)) begin
        ref_edge = 1'b1;
        tr = next_ref;
        ref_clk <= #(tr - t0) 1'b1;
        ref_clk <= #(tr - t0 + T_REF / 2.0) 1'b0;
      end
      next_ref = next_ref + T_REF;
    end
    div_index_old = $rtoi($floor(phi_old / n));
    div_index_new = $rtoi($floor(phi / n));
    div_edge = div_index_new != div_index_old;
    if (div_edge) begin
      td = t0 + (div_index_new * n - phi_old) / f * 1.0e9;
      if (!divider_forced) div_clk <= #(td - t0) 1'b1;
    end
    if (!divider_forced && $rtoi($floor(phi_old / n - 0.5)) != $rtoi($floor(phi / n - 0.5))) begin
      tf = t0 + (($rtoi($floor(phi / n - 0.5)) + 0.5) * n - phi_old) / f * 1.0e9;
      div_clk <= #(tf - t0) 1'b0;
    end

    // integrate the pump current between the PFD events
    segment = t0;
    if (ref_edge && (!div_edge || tr <= td)) begin
      charge = charge + I_PUMP * ((pfd_up ? 1.0 : 0.0) - (pfd_dn ? 1.0 : 0.0)) * (tr - segment) * 1.0e-9;
      segment = tr;
      pfd_event(1'b1, tr);
    end
    if (div_edge) begin
      charge = charge + I_PUMP * ((pfd_up ? 1.0 : 0.0) - (pfd_dn ? 1.0 : 0.0)) * (td - segment) * 1.0e-9;
      segment = td;
      pfd_event(1'b0, td);
    end
    if (ref_edge && div_edge && tr > td) begin
      charge = charge + I_PUMP * ((pfd_up ? 1.0 : 0.0) - (pfd_dn ? 1.0 : 0.0)) * (tr - segment) * 1.0e-9;
      segment = tr;
      pfd_event(1'b1, tr);
    end
    charge = charge + I_PUMP * ((pfd_up ? 1.0 : 0.0) - (pfd_dn ? 1.0 : 0.0)) * (t1 - segment) * 1.0e-9;
    if (!cp_en) charge = 0.0;
    if ((pfd_up || pfd_dn) && t1 - pfd_start > 0.25) wide = 1'b1;

    // sample the ring phase at the reference edge
    if (ref_edge) begin
      ref_index = ref_index + 1;
      last_ref_vctrl = settled_vctrl();
      e = phi_old + f * (tr - t0) * 1.0e-9;
      offset = $rtoi($floor(e + 0.5));
      e = e - offset;
      noise_ps = noise_correlation * noise_ps
                 + $sqrt(1.0 - noise_correlation * noise_correlation) * noise_rms_ps
                   * $dist_normal(seed, 0, 1000) / 1000.0;
      held = held_slope * $sin(2.0 * PI * e) / (2.0 * PI * f);
      if (held > 0.9) held = 0.9;
      if (held < -0.9) held = -0.9;
      seen = held_slope * $sin(2.0 * PI * (e + noise_ps * 1.0e-12 * f)) / (2.0 * PI * f);
      inwin = (seen < 0.5) && (seen > -0.5) && !low_pattern[ref_index % 64];
      if (measure_error) begin
        error_sum_sq = error_sum_sq + (e / f * 1.0e12 + noise_ps) ** 2;
        error_samples = error_samples + 1;
        if (!inwin) inwin_lows = inwin_lows + 1;
      end

      // count slips as changes of the ring cycle nearest the reference edge
      offset = offset - n * ref_index;
      if (ss_en && offset != last_cycle_offset) begin
        slips = slips + 1;
        last_slip_time = tr;
      end
      last_cycle_offset = offset;

      // charge the filter from the gated transconductor
      if (ss_en) begin
        k_gate = gate_k + 1;
        gm = 1.0e-6 * (1.095 ** (gain - 7.5)) * n / 18.0;
        charge = charge - gm * held * k_gate / f;
      end
    end

    // solve both filter nodes, with the preset follower when vhold is high
    g1 = vhold ? G_FOLLOW_C1 : 0.0;
    g2 = vhold ? G_FOLLOW_VCTRL : 0.0;
    v_target = calsel ? VCAL : VMID;
    a11 = C2 / DT_S + 1.0 / R_FILTER + g2;
    a12 = -1.0 / R_FILTER;
    a22 = C1 / DT_S + 1.0 / R_FILTER + g1;
    b1 = C2 / DT_S * vctrl + charge / DT_S + g2 * v_target;
    b2 = C1 / DT_S * vc1 + g1 * v_target;
    det = a11 * a22 - a12 * a12;
    stored_vctrl = (b1 * a22 - a12 * b2) / det;
    vc1 = (a11 * b2 - a12 * b1) / det;
    vctrl = stored_vctrl;
    if (vctrl > VDD) vctrl = VDD;
    if (vctrl < 0.0) vctrl = 0.0;
    if (vc1 > VDD) vc1 = VDD;
    if (vc1 < 0.0) vc1 = 0.0;

    // window comparators and the fast counter
    vlow = vctrl < 0.5;
    vhigh = vctrl > 1.3;
    if (clear) count_total = 0;
    else if (window) count_total = count_total + $rtoi($floor(phi)) - $rtoi($floor(phi_old));
    count = count_total[15:0];
  end

  // period of the next forced divider cycle
  function automatic real forced_period();
    if (divider_pattern == "alternating") begin
      alternate_long = !alternate_long;
      return alternate_long ? 19.0 : 21.0;
    end
    if (divider_pattern == "random") begin
      if (hold_left == 0) begin
        divider_period = $dist_uniform(period_seed, 18000, 22000) / 1000.0;
        hold_left = $dist_uniform(period_seed, 1, 4);
      end
      hold_left = hold_left - 1;
    end
    return divider_period;
  endfunction

  // note the last rising divider edge
  always @(posedge div_clk) last_divider_edge = $realtime;

  // Drive div_clk from the bench while divider_forced is set. The ring model
  // keeps its own divider edges for the PFD, so the FLL runs as before and
  // only the logic sees the forced periods.
  always begin : forced_divider
    real period, now, earliest, target;
    wait (divider_forced);
    if (align_request) begin
      #1;
      div_clk = 1'b0;

      // Keep at least one reference period before the first aligned edge, so
      // that the change of source never makes a cycle without a reference edge.
      now = $realtime;
      earliest = last_divider_edge + T_REF > now ? last_divider_edge + T_REF : now;
      target = T_REF * $ceil((earliest - T_REF / 2.0 - align_phase) / T_REF) + T_REF / 2.0 + align_phase;
      #(target - now);
      align_request = 1'b0;
      alternate_long = 1'b0;
    end
    period = forced_period();
    div_clk = 1'b1;
    forced_cycles = forced_cycles + 1;
    if (cp_en || ss_en) judged_cycles = judged_cycles + 1;
    #(period / 2.0);
    div_clk = 1'b0;
    #(period / 2.0);
  end

  // hand div_clk to the bench with its first rising edge the given time after a falling reference edge
  task automatic align_divider(input real phase);
    align_phase = phase;
    align_request = 1'b1;
    divider_forced = 1'b1;
    wait (!align_request);
  endtask

  // count every watchdog flag
  always @(posedge dut.ref_lost) lost_flags = lost_flags + 1;

  // note the first rises and any band search or calibration while watching
  always @(posedge lock) if (watch_rises && first_lock_rise < 0.0) first_lock_rise = $realtime;
  always @(posedge ss_en) if (watch_rises && first_ss_rise < 0.0) first_ss_rise = $realtime;
  always @(posedge vhold) if (watch_rises && first_vhold_rise < 0.0) first_vhold_rise = $realtime;
  always @(dut.state) if (watch_rises && (dut.state == 3'd2 || dut.state == 3'd3)) calibration_seen = 1'b1;

  // start watching for rises
  task automatic watch_from_now();
    first_lock_rise = -1.0;
    first_ss_rise = -1.0;
    first_vhold_rise = -1.0;
    calibration_seen = 1'b0;
    lock_at_watch = lock;
    watch_rises = 1'b1;
  endtask

  // note the first falls after a reference stop
  logic watch_falls = 1'b0;
  real  first_lock_fall = -1.0;
  real  first_ss_fall = -1.0;
  real  first_window_fall = -1.0;
  real  first_cp_fall = -1.0;
  real  cp_fall_vctrl = 0.0;
  always @(negedge lock) if (watch_falls && first_lock_fall < 0.0) first_lock_fall = $realtime;
  always @(negedge ss_en) if (watch_falls && first_ss_fall < 0.0) first_ss_fall = $realtime;
  always @(negedge window) if (watch_falls && first_window_fall < 0.0) first_window_fall = $realtime;
  always @(negedge cp_en) begin
    if (watch_falls && first_cp_fall < 0.0) begin
      first_cp_fall = $realtime;
      cp_fall_vctrl = settled_vctrl();
    end
  end

  // stop the reference at the next edge for a gap, and watch the falls from then
  task automatic stop_reference(input real gap_ns);
    ref_stop_at = next_ref;
    ref_resume_at = ref_stop_at + gap_ns;
    first_lock_fall = -1.0;
    first_ss_fall = -1.0;
    first_window_fall = -1.0;
    first_cp_fall = -1.0;
    watch_falls = 1'b1;
  endtask

  // delay of a fall from the first missing reference edge, or -1 when it never fell
  function automatic real fall_delay(input real fall_time);
    return fall_time < 0.0 ? -1.0 : fall_time - ref_stop_at;
  endfunction

  // watchdog time with the pump and transconductor off, from the divider period now
  function automatic real watchdog_idle_ns();
    return 4.0 * T_REF + 19.0 * modulus() / ring_hz(band, vctrl) * 1.0e9;
  endfunction

  // tri-state PFD with its wide flag
  task automatic pfd_event(input logic is_ref, input real t);
    if (is_ref) begin
      if (pfd_dn) begin
        pfd_dn = 1'b0;
        wide = (t - pfd_start) > 0.25;
      end else if (!pfd_up) begin
        pfd_up = 1'b1;
        pfd_start = t;
      end
    end else begin
      if (pfd_up) begin
        pfd_up = 1'b0;
        wide = (t - pfd_start) > 0.25;
      end else if (!pfd_dn) begin
        pfd_dn = 1'b1;
        pfd_start = t;
      end
    end
  endtask

  // charge-conserved vctrl, as the filter settles with the pump off
  function automatic real settled_vctrl();
    return (C1 * vc1 + C2 * vctrl) / (C1 + C2);
  endfunction

  // bus access on the reference clock
  task automatic bus_write(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_en = 1'b1;
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_en = 1'b0;
    reg_we = 1'b0;
  endtask

  task automatic bus_read(input logic [3:0] address, output logic [7:0] data);
    reg_en = 1'b1;
    reg_we = 1'b0;
    reg_addr = address;
    #0.1;
    data = reg_rdata;
    reg_en = 1'b0;
  endtask

  task automatic check(input string name, input logic passed, input string detail);
    if (passed) $display("  check %s: pass (%s)", name, detail);
    else begin
      $display("  check %s: FAIL (%s)", name, detail);
      failures = failures + 1;
    end
  endtask

  // no watchdog flag, with the pump or transconductor on at every forced divider edge
  task automatic check_no_flags(input integer least_cycles);
    logic [7:0] status;
    bus_read(4'd1, status);
    check("no_ref_lost", lost_flags == 0 && !status[2], $sformatf("%0d flags, STATUS 0x%02h", lost_flags, status));
    check("judged", judged_cycles == forced_cycles && forced_cycles >= least_cycles,
          $sformatf("%0d of %0d cycles with the pump or transconductor on", judged_cycles, forced_cycles));
  endtask

  // wait for lock, or give up at the deadline
  task automatic wait_lock(input real deadline_ns, output real lock_time);
    lock_time = -1.0;
    while (!lock && $realtime < deadline_ns) #10;
    if (lock) lock_time = $realtime;
  endtask

  // power up from C1 at 0 V and release reset after 0.5 us
  task automatic power_up(input integer n_value);
    logic [2:0] code;
    code = n_value - 16;
    vctrl = 0.0;
    vc1 = 0.0;
    rst_n = 1'b0;
    #500;
    rst_n = 1'b1;

    // wait out the reset synchronisers before writing N
    #100;
    if (n_value != 18) bus_write(4'd0, {3'b000, code, 2'b01});
  endtask

  task automatic report_loop();
    logic [7:0] status, loop, band_reg;
    bus_read(4'd1, status);
    bus_read(4'd2, band_reg);
    bus_read(4'd3, loop);
    $display("  state %0d, band %0d, gain %0d, clamped %0d, cal_fail %0d, lol %0d, lor %0d, vctrl %.3f V, ring %.4f GHz, Kvco %.0f MHz/V",
             status[7:5], band_reg[2:0], loop[5:2], loop[7], status[3], status[1], status[2],
             vctrl, ring_frequency / 1.0e9, kvco_mhz(band));
  endtask

  // cold start at one N and corner
  task automatic case_cold_start(input string corner, input integer n_value);
    real lock_time;
    set_corner(corner);
    power_up(n_value);
    wait_lock(30000.0, lock_time);
    report_loop();
    if (lock_time > 0) $display("  lock time %.2f us", lock_time / 1000.0);
    else $display("  lock time none within 30 us");
    check("lock_15us", lock_time > 0 && lock_time <= 15000.0, $sformatf("%.2f us", lock_time / 1000.0));
    check("frequency", lock && ring_frequency > n_value * 50.0e6 * 0.999 && ring_frequency < n_value * 50.0e6 * 1.001,
          $sformatf("%.5f GHz against %.3f", ring_frequency / 1.0e9, n_value * 0.05));
    check("vctrl_window", vctrl > 0.5 && vctrl < 1.3, $sformatf("%.3f V", vctrl));
  endtask

  // reference gap while locked: lock again through the preset and the FLL alone
  task automatic case_reference_gap(input real gap_ns, input string corner, input integer n_value);
    real t_lock, v_fire, v_return;
    logic [2:0] band_before;
    logic [3:0] gain_before;
    logic [7:0] status;
    set_corner(corner);
    power_up(n_value);
    wait_lock(30000.0, t_lock);
    #2000;
    band_before = band;
    gain_before = gain;

    // stop the reference and watch the gated outputs fall
    stop_reference(gap_ns);
    #(ref_stop_at + WATCHDOG_ACTIVE_NS - $realtime);
    v_fire = settled_vctrl();
    $display("  lock low %.1f ns and ss_en low %.1f ns after the first missing reference edge",
             fall_delay(first_lock_fall), fall_delay(first_ss_fall));
    check("lock_falls", first_lock_fall > 0.0 && !lock, $sformatf("%.1f ns", fall_delay(first_lock_fall)));
    check("ss_en_falls", first_ss_fall > 0.0 && !ss_en, $sformatf("%.1f ns", fall_delay(first_ss_fall)));

    // lock stays low through the gap and until the sampling loop has run 60 cycles again
    watch_from_now();
    #(ref_resume_at - $realtime);
    v_return = settled_vctrl();
    $display("  vctrl moved %.2f mV during the %.1f us gap", (v_return - v_fire) * 1000.0, gap_ns / 1000.0);
    wait_lock(ref_resume_at + 15000.0, t_lock);
    watch_rises = 1'b0;
    report_loop();
    bus_read(4'd1, status);
    if (t_lock > 0) $display("  relock %.2f us after the reference returns, preset at %.2f us, handover at %.2f us",
                             (t_lock - ref_resume_at) / 1000.0, (first_vhold_rise - ref_resume_at) / 1000.0,
                             (first_ss_rise - ref_resume_at) / 1000.0);
    else $display("  no relock within 15 us of the return");
    check("no_lock_before", !lock_at_watch && (first_lock_rise < 0.0 || (first_ss_rise > 0.0
                            && first_lock_rise - first_ss_rise >= 60.0 * T_REF - 1.0)),
          $sformatf("lock %b at the watchdog time, first rise %.2f us, handover %.2f us after the return",
                    lock_at_watch, (first_lock_rise - ref_resume_at) / 1000.0, (first_ss_rise - ref_resume_at) / 1000.0));
    check("relock_5us", t_lock > 0 && t_lock - ref_resume_at <= RELOCK_NS,
          $sformatf("%.2f us after the return", (t_lock - ref_resume_at) / 1000.0));
    check("band_and_gain_kept", !calibration_seen && first_vhold_rise > ref_resume_at && band == band_before && gain == gain_before,
          $sformatf("band %0d from %0d, gain %0d from %0d, search or calibration %b", band, band_before, gain, gain_before, calibration_seen));
    check("lor_set", status[2], $sformatf("STATUS 0x%02h", status));
  endtask

  // run the named case
  string name;
  string corner;
  integer n_value;
  initial begin
    real t_lock, t_mark, t_fall, v_before, v_fire, v_return, ideal_code;
    logic [7:0] data, loop_reg, status;
    integer stored_gain;

    if (!$value$plusargs("case=%s", name)) begin
      $display("no case given");
      $finish;
    end
    if (!$value$plusargs("corner=%s", corner)) corner = "tt";
    if (!$value$plusargs("n=%d", n_value)) n_value = 18;
    $display("case %s: running", name);
    set_corner("tt");

      if (name == "cold_start") begin
        case_cold_start(corner, n_value);
      end
      // every band too slow for N = 20
      else if (name == "unreachable_band") begin
        set_corner("ss_hot");
        f_band0 = 0.503e9 * 0.7;
        power_up(20);
        #30000;
        report_loop();
        bus_read(4'd1, status);
        check("cal_fail", status[3] == 1'b1, $sformatf("STATUS 0x%02h", status));
        check("stopped", !lock && !cp_en && !ss_en && vhold, $sformatf("lock %b cp_en %b ss_en %b vhold %b", lock, cp_en, ss_en, vhold));
      end

      // Kvco of 900 MHz/V clamps the code at 0
      else if (name == "gain_clamp_low") begin
        set_corner("tt");
        gain_low = 0.86;
        gain_high = 0.86;
        power_up(18);
        wait_lock(30000.0, t_lock);
        report_loop();
        bus_read(4'd3, loop_reg);
        check("code_0_clamped", loop_reg[5:2] == 4'd0 && loop_reg[7], $sformatf("LOOP 0x%02h, Kvco %.0f MHz/V", loop_reg, kvco_mhz(band)));
        check("locked", t_lock > 0 && t_lock <= 15000.0, $sformatf("%.2f us", t_lock / 1000.0));
      end

      // Kvco of 150 MHz/V clamps the code at 15
      else if (name == "gain_clamp_high") begin
        set_corner("tt");
        gain_low = 0.16;
        gain_high = 0.16;
        band_step = 1.06;
        f_band0 = 0.9e9 / (1.06 ** 4);
        power_up(18);
        wait_lock(30000.0, t_lock);
        report_loop();
        bus_read(4'd3, loop_reg);
        check("code_15_clamped", loop_reg[5:2] == 4'd15 && loop_reg[7], $sformatf("LOOP 0x%02h, Kvco %.0f MHz/V", loop_reg, kvco_mhz(band)));
        check("locked", t_lock > 0 && t_lock <= 15000.0, $sformatf("%.2f us", t_lock / 1000.0));
      end

      // Kvco of 1500 MHz/V is rejected twice
      else if (name == "kvco_rejected") begin
        set_corner("tt");
        gain_low = 1.45;
        gain_high = 1.45;
        power_up(18);
        #20000;
        report_loop();
        bus_read(4'd1, status);
        check("cal_fail", status[3] && !lock && !cp_en, $sformatf("STATUS 0x%02h, Kvco %.0f MHz/V", status, kvco_mhz(band)));
      end

      // reference gap in the vmid and vcal calibration windows
      else if (name == "gap_vmid_window" || name == "gap_vcal_window") begin
        set_corner("tt");
        power_up(18);
        if (name == "gap_vmid_window") wait (window && !calsel);
        else wait (window && calsel);
        #400;
        stop_reference(1000.0);
        t_mark = watchdog_idle_ns();
        $display("  reference stopped at %.2f us for 1 us", ref_stop_at / 1000.0);
        #(ref_resume_at - $realtime);
        $display("  window low %.1f ns after the first missing reference edge", fall_delay(first_window_fall));
        check("window_falls", first_window_fall > 0.0 && first_window_fall - ref_stop_at <= t_mark,
              $sformatf("%.1f ns against %.1f ns", fall_delay(first_window_fall), t_mark));
        wait_lock(ref_resume_at + 15000.0, t_lock);
        report_loop();
        bus_read(4'd1, status);
        bus_read(4'd3, loop_reg);
        stored_gain = loop_reg[5:2];
        ideal_code = 7.5 - $ln(kvco_mhz(band) / 374.0) / $ln(1.095);
        check("relock", t_lock > 0, $sformatf("%.2f us after the return", (t_lock - ref_resume_at) / 1000.0));
        check("lor_set", status[2], $sformatf("STATUS 0x%02h", status));
        check("gain_code", stored_gain > ideal_code - 1.0 && stored_gain < ideal_code + 1.0,
              $sformatf("code %0d against %.2f from the model's Kvco", stored_gain, ideal_code));
        check("no_cal_fail", !status[3], $sformatf("STATUS 0x%02h", status));
      end

      // 18 ps rms of correlated phase error on inwin while locked, 1.5 times the
      // specification's 12 ps, so that isolated lows occur in the 50 ps window
      else if (name == "phase_noise_18ps") begin
        set_corner("tt");
        power_up(18);
        wait_lock(30000.0, t_lock);
        noise_rms_ps = 18.0;
        measure_error = 1'b1;
        t_mark = $realtime;
        while (lock && $realtime < t_mark + 100000.0) #10;
        measure_error = 1'b0;
        bus_read(4'd1, status);
        $display("  observed error %.1f ps rms over %0d cycles, %0d inwin lows",
                 $sqrt(error_sum_sq / error_samples), error_samples, inwin_lows);
        check("inwin_lows", inwin_lows >= 10, $sformatf("%0d lows, at least 10", inwin_lows));
        check("lock_held_100us", lock && !status[1] && $realtime >= t_mark + 100000.0, $sformatf("lock %b, STATUS 0x%02h", lock, status));
      end

      // inwin forced low on 7 or 8 of every 16 cycles, never twice in a row
      else if (name == "inwin_lows_7_of_16" || name == "inwin_lows_8_of_16") begin
        set_corner("tt");
        power_up(18);
        wait_lock(30000.0, t_lock);
        t_mark = $realtime;
        low_pattern = name == "inwin_lows_7_of_16" ? {4{16'b0001_0101_0101_0101}} : {4{16'b0101_0101_0101_0101}};
        while (lock && $realtime < t_mark + 10000.0) #10;
        t_fall = $realtime;
        low_pattern = '0;
        #100;
        bus_read(4'd1, status);
        if (name == "inwin_lows_7_of_16") begin
          check("lock_held", status[1] == 1'b0 && t_fall >= t_mark + 10000.0, $sformatf("STATUS 0x%02h after 10 us", status));
        end else begin
          check("loss_declared", status[1] == 1'b1 && t_fall < t_mark + 1000.0,
                $sformatf("STATUS 0x%02h, lock fell %.0f ns after the pattern began", status, t_fall - t_mark));
        end
      end

      // inwin forced low on 5 of every 64 cycles from the start, then released
      else if (name == "lock_needs_60_of_64") begin
        set_corner("tt");
        low_pattern = 64'h8000_4000_2001_0010;
        power_up(18);
        wait (ss_en);
        t_mark = $realtime;
        #10000;
        check("no_lock_at_59_of_64", !lock, $sformatf("lock %b after 10 us with 59 of 64 highs", lock));
        low_pattern = '0;
        wait_lock($realtime + 15000.0, t_lock);
        check("lock_after_release", t_lock > 0, $sformatf("%.2f us", (t_lock - t_mark) / 1000.0));
      end

      // divider dividing by 19 at N = 18 while inwin stays high
      else if (name == "divider_miscount") begin
        set_corner("tt");
        power_up(18);
        wait_lock(30000.0, t_lock);
        t_mark = $realtime;
        divider_offset = 1;
        while (lock && $realtime < t_mark + 10000.0) #10;
        t_fall = $realtime;
        divider_offset = 0;
        #100;
        bus_read(4'd1, status);
        check("loss_on_counts", !lock && status[1] && t_fall < t_mark + 5000.0,
              $sformatf("STATUS 0x%02h, lock fell %.2f us after the miscount began", status, (t_fall - t_mark) / 1000.0));
      end

      // a real cycle slip from a 0.15 V kick on the filter
      else if (name == "cycle_slip") begin
        set_corner("tt");
        power_up(18);
        wait_lock(30000.0, t_lock);
        #2000;
        t_mark = $realtime;
        slips = 0;
        vc1 = vc1 + 0.15;
        vctrl = vctrl + 0.15;
        while (lock && $realtime < t_mark + 2000.0) #1;
        t_fall = $realtime;
        #100;
        bus_read(4'd1, status);
        $display("  %0d slips, lock fell %.0f ns after the kick", slips, t_fall - t_mark);
        check("loss_declared", !lock && status[1], $sformatf("lock %b, STATUS 0x%02h", lock, status));
        wait_lock(t_mark + 20000.0, t_lock);
        check("relock", t_lock > 0, $sformatf("%.2f us after the kick", (t_lock - t_mark) / 1000.0));
      end

      // reference present only from 5 us, so the logic leaves reset with it and starts cold
      else if (name == "reference_late_at_power_up") begin
        set_corner("tt");
        ref_start_at = 5000.0;
        next_ref = 5000.0;
        power_up(18);
        wait_lock(ref_start_at + 15000.0, t_lock);
        report_loop();
        bus_read(4'd1, status);
        check("lock_15us", t_lock > 0 && t_lock - ref_start_at <= 15000.0,
              $sformatf("%.2f us after the reference starts", (t_lock - ref_start_at) / 1000.0));
        check("lor_set", status[2], $sformatf("STATUS 0x%02h", status));
      end

      // next reference edge 5 us late while locked
      else if (name == "late_reference") begin
        case_reference_gap(5000.0, corner, n_value);
      end

      // 2 us gap while locked, at one N and corner
      else if (name == "missing_reference") begin
        case_reference_gap(2000.0, corner, n_value);
      end

      // N rewritten from 18 to 19 while locked
      else if (name == "n_rewritten") begin
        set_corner("tt");
        power_up(18);
        wait_lock(30000.0, t_lock);
        #1000;
        t_mark = $realtime;
        bus_write(4'd0, {3'b000, 3'd3, 2'b01});
        #200;
        check("lock_drops", !lock, $sformatf("lock %b 200 ns after the write", lock));
        wait_lock(t_mark + 15000.0, t_lock);
        report_loop();
        check("relock_n19", t_lock > 0 && ring_frequency > 0.95e9 * 0.999 && ring_frequency < 0.95e9 * 1.001,
              $sformatf("%.2f us, %.5f GHz", (t_lock - t_mark) / 1000.0, ring_frequency / 1.0e9));
      end

      // f(vmid) at the 70% point of a 1.25x band, target 1.5% under the next band
      else if (name == "vmid_at_70_percent") begin
        set_corner("tt");
        gain_low = 0.7 * $ln(1.25) / 0.5;
        gain_high = 0.3 * $ln(1.25) / 0.5;
        f_band0 = 0.9e9 * 1.015 / (1.10 ** 5);
        power_up(18);
        wait_lock(30000.0, t_lock);
        report_loop();
        check("nearest_band", band == 3'd5, $sformatf("band %0d", band));
        check("locked", t_lock > 0 && t_lock <= 15000.0, $sformatf("%.2f us", t_lock / 1000.0));
        check("vctrl_window", vctrl > 0.5 && vctrl < 1.3, $sformatf("%.3f V", vctrl));
      end

      // Kvco 150 MHz/V with the band forced 2 to 11% under the target
      else if (name == "slow_kvco_2" || name == "slow_kvco_5" || name == "slow_kvco_8" || name == "slow_kvco_11") begin : slow_kvco
        real residual;
        integer slips_at_lock;
        set_corner("tt");
        residual = name == "slow_kvco_2" ? 0.02 : name == "slow_kvco_5" ? 0.05
                 : name == "slow_kvco_8" ? 0.08 : 0.11;
        gain_low = 150.0 / 900.0;
        gain_high = 150.0 / 900.0;
        f_band0 = 0.9e9 / (1.0 + residual) / (1.10 ** 3);
        power_up(18);
        bus_write(4'd2, {1'b0, 3'd3, 1'b1, 3'b000});
        bus_write(4'd0, 8'b0000_1011);
        slips = 0;
        last_slip_time = -1.0;
        wait_lock(40000.0, t_lock);
        report_loop();
        if (slips > 0) $display("  %0d slips after handover, last at %.2f us, lock at %.2f us",
                                slips, last_slip_time / 1000.0, t_lock / 1000.0);
        else $display("  no slips after handover, lock at %.2f us", t_lock / 1000.0);
        check("locked", t_lock > 0, $sformatf("%.2f us", t_lock / 1000.0));

        // judge the slips over 3 us of lock
        slips_at_lock = slips;
        #3000;
        $display("  %0d slips in the 3 us after lock", slips - slips_at_lock);
        check("no_slip_after_lock", t_lock > 0 && slips == slips_at_lock && last_slip_time < t_lock,
              $sformatf("%0d slips after lock, last slip %.2f us, lock %.2f us", slips - slips_at_lock, last_slip_time / 1000.0, t_lock / 1000.0));
        check("lock_held", lock, $sformatf("lock %b 3 us later", lock));
      end

      // reference stopped during FLL acquisition
      else if (name == "reference_stop_fll") begin : stop_fll
        real droop, droop_limit, clear_delay;
        set_corner("tt");
        power_up(18);
        wait (cp_en);
        #300;
        stop_reference(2000.0);

        // The pump discharges the filter from the first unmatched divider edge until
        // the watchdog clears it, so the droop may reach the pump current over the
        // watchdog time. A 10 mV droop would need the pump off within about 10 ns,
        // which only the pfd or the cp can do.
        #(ref_stop_at + WATCHDOG_ACTIVE_NS - $realtime);
        v_fire = settled_vctrl();
        #(ref_resume_at - $realtime);
        v_return = settled_vctrl();
        v_before = last_ref_vctrl;
        clear_delay = fall_delay(first_cp_fall);
        droop = (first_cp_fall < 0.0 ? v_return : cp_fall_vctrl) - v_before;
        droop_limit = I_PUMP * WATCHDOG_ACTIVE_NS * 1.0e-9 / (C1 + C2);
        $display("  cp_en cleared %.0f ns after the first missing reference edge, vctrl moved %.2f mV from the last edge until then and %.2f mV in the gap after the watchdog time",
                 clear_delay, droop * 1000.0, (v_return - v_fire) * 1000.0);
        check("pump_cleared", clear_delay > 0.0 && clear_delay <= WATCHDOG_ACTIVE_NS, $sformatf("%.0f ns after the stop", clear_delay));
        check("droop_before_watchdog", droop < droop_limit && droop > -droop_limit,
              $sformatf("%.2f mV against %.1f mV", droop * 1000.0, droop_limit * 1000.0));
        check("held_after_watchdog", (v_return - v_fire) < 0.010 && (v_return - v_fire) > -0.010,
              $sformatf("%.2f mV", (v_return - v_fire) * 1000.0));
        watch_from_now();
        wait_lock(ref_resume_at + 15000.0, t_lock);
        watch_rises = 1'b0;
        check("lock_returns", t_lock > 0 && t_lock - ref_resume_at <= RELOCK_NS, $sformatf("%.2f us after the return", (t_lock - ref_resume_at) / 1000.0));
        check("band_and_gain_kept", !calibration_seen, $sformatf("search or calibration %b", calibration_seen));
      end

      // divider periods alternating 19 and 21 ns at twelve phases from the fast heartbeat
      else if (name == "divider_19_21") begin : alternating
        real phase;
        integer start_cycles;
        set_corner("tt");
        power_up(18);
        wait (cp_en);
        divider_pattern = "alternating";
        // Place two phases 1 ps either side of the falling reference edge, so that
        // both ways a synchroniser can resolve a coincident edge are run.
        for (int i = 0; i < 12; i++) begin
          phase = i == 0 ? 0.5 : i == 1 ? 0.0 : i == 2 ? 0.001 : i == 3 ? 19.999 : i == 4 ? 1.0
                : i == 5 ? 2.5 : i == 6 ? 5.0 : i == 7 ? 9.5 : i == 8 ? 10.0 : i == 9 ? 15.0
                : i == 10 ? 19.0 : 19.5;
          align_divider(phase);
          start_cycles = forced_cycles;
          wait (forced_cycles >= start_cycles + 80);
          $display("  first 19 ns period %.3f ns after the falling reference edge: %0d of %0d cycles judged, %0d flags so far",
                   phase, judged_cycles, forced_cycles, lost_flags);
        end
        check_no_flags(960);
      end

      // FLL sweep with divider periods drawn from 18 to 22 ns, each held 1 to 4 cycles
      else if (name == "fll_random_periods") begin
        set_corner("tt");
        power_up(18);
        wait (cp_en);
        divider_pattern = "random";
        align_divider(0.5);
        for (int i = 1; i <= 5; i++) begin
          wait (forced_cycles >= 300 * i);
          $display("  %0d of %0d cycles judged, %0d flags so far, state %0d",
                   judged_cycles, forced_cycles, lost_flags, dut.state);
        end
        check_no_flags(1500);
      end

      // reference stopped during the FLL at eight divider phases and two periods
      else if (name == "reference_stop_flag") begin : stop_flag
        real phase, delay, worst, first_edge;
        integer inactive_stops;
        set_corner("tt");
        power_up(18);
        bus_write(4'd2, {1'b0, 3'd4, 1'b1, 3'b000});
        bus_write(4'd3, {1'b0, 1'b1, 4'd7, 2'd1});
        bus_write(4'd0, 8'b0000_1011);
        worst = 0.0;
        inactive_stops = 0;
        for (int i = 0; i < 8; i++) begin
          divider_period = i < 5 ? 20.0 : 22.0;
          phase = i == 0 ? 0.5 : i == 1 ? 5.0 : i == 2 ? 10.0 : i == 3 ? 15.0 : i == 4 ? 19.5
                : i == 5 ? 1.0 : i == 6 ? 8.0 : 15.0;
          align_divider(phase);
          wait (cp_en);
          #300;

          // stop at the next rising edge but one, so the last falling edge comes 10 ns before
          ref_stop_at = next_ref + T_REF;
          ref_resume_at = ref_stop_at + 500.0;
          #(ref_stop_at - T_REF / 2.0 - $realtime);
          if (!cp_en && !ss_en) inactive_stops = inactive_stops + 1;
          @(posedge div_clk);
          first_edge = $realtime;
          while ((cp_en || ss_en) && $realtime < ref_resume_at) #0.1;
          delay = $realtime - ref_stop_at;
          if (delay > worst) worst = delay;
          $display("  %.0f ns divider, first edge %.1f ns after the last reference edge: cp_en and ss_en low %.1f ns after the stop",
                   divider_period, first_edge - (ref_stop_at - T_REF / 2.0), delay);
          #(ref_resume_at - $realtime);
        end
        bus_read(4'd1, status);
        check("flag_150ns", worst <= 150.0 && inactive_stops == 0,
              $sformatf("worst %.1f ns after the stop, %0d stops with the pump and transconductor off", worst, inactive_stops));
        check("lor_set", status[2] && lost_flags == 8, $sformatf("%0d flags, STATUS 0x%02h", lost_flags, status));
      end

      else begin
        $display("unknown case %s", name);
        failures = failures + 1;
      end

    $display("result %s %s", name, failures == 0 ? "pass" : "fail");
    $finish;
  end

endmodule
