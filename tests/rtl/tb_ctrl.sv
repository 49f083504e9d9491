`timescale 1ps / 1fs

// Closed-loop testbench of walphase_ctrl around the behavioural plant
module tb_ctrl;

  localparam logic [2:0] RESET = 3'd0;
  localparam logic [2:0] MEASURE = 3'd1;
  localparam logic [2:0] CHECK = 3'd2;
  localparam logic [2:0] RANGE = 3'd3;
  localparam logic [2:0] TRACK = 3'd4;
  localparam logic [2:0] MAINTAIN = 3'd5;
  localparam logic [2:0] HOLD = 3'd6;
  localparam logic [2:0] ERROR = 3'd7;

  localparam logic [3:0] CTRL = 4'd0;
  localparam logic [3:0] RANGE_REGISTER = 4'd1;
  localparam logic [3:0] COARSE_REGISTER = 4'd2;
  localparam logic [3:0] FINE_REGISTER = 4'd3;
  localparam logic [3:0] STROBE = 4'd4;
  localparam logic [3:0] K_REGISTER = 4'd5;
  localparam logic [3:0] STATUS = 4'd8;
  localparam logic [3:0] CAUSE = 4'd9;
  localparam logic [3:0] COUNT = 4'd10;
  localparam logic [3:0] MONITOR = 4'd11;

  localparam logic [7:0] ENABLE = 8'h01;
  localparam logic [7:0] STANDBY = 8'h02;
  localparam logic [7:0] OVERRIDE = 8'h04;
  localparam logic [7:0] PRESET = 8'h08;

  localparam int LOCK_CYCLES = 200;
  localparam int RELOCK_CYCLES = 64;
  localparam int HOLD_UPDATES = 16;
  localparam int WINDOW_PCLK = 512;
  localparam real PER_DEGREE = 0.0015;

  logic        rst_n;
  logic        pclk = 1'b0;
  logic [3:0]  addr = '0;
  logic [7:0]  wdata = '0;
  logic        we = 1'b0;
  logic [7:0]  rdata;

  logic        ref_clk, uclk, early, late, win, tdc_arm, load, lock, err, rx_en, pd_en;
  logic [21:0] tdc_q;
  logic [6:0]  range_t;
  logic [3:0]  coarse_t;
  logic [4:0]  fine_b;
  logic [7:0]  strobe_sel;

  walphase_ctrl dut (
    .rst_n, .uclk, .early, .late, .win, .tdc_q, .tdc_arm, .range_t, .coarse_t, .fine_b,
    .load, .lock, .err, .pclk, .addr, .wdata, .we, .rdata, .strobe_sel, .rx_en, .pd_en
  );

  plant line (
    .rst_n, .rx_en, .tdc_arm, .range_t, .coarse_t, .fine_b, .ref_clk, .uclk, .early, .late,
    .win, .tdc_q
  );

  // Host clock, 100 MHz
  always #5000 pclk = ~pclk;

  // Bookkeeping

  int  cases = 0;
  int  failures = 0;
  int  ref_cycles = 0;
  int  start_cycle = 0;
  real drift = 0.0;
  bit  watch = 1'b1;
  int  two_period = 0;
  bit  lock_seen = 1'b0;
  bit  reset_done = 1'b0;
  int  unknown_outputs = 0;
  int  calibration_fail_cases = 0;
  logic [7:0] visited = '0;
  real worst_shortening = 0.0;
  real last_delay = 0.0;
  string worst_move = "none";

  function automatic real delay_error();
    return line.line_delay() - line.period;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Strings through a function, since Icarus pads a ?: of two literals
  function automatic string choose(input bit condition, input string yes, input string no);
    if (condition)
      return yes;
    return no;
  endfunction

  function automatic string code_text();
    return $sformatf("(%0d,%0d,%0d)", dut.core.range, dut.core.coarse, dut.core.fine);
  endfunction

  always @(posedge ref_clk) begin
    ref_cycles++;
    if (drift != 0.0)
      line.scale = line.scale * (1.0 + drift);
  end

  // Kept codes compared with a fresh count
  bit kept_checked = 1'b0;

  always @(posedge uclk) begin
    if (!$isunknown(dut.core.state))
      visited[dut.core.state] = 1'b1;
    if (dut.core.recheck_q === 1'b1 && dut.core.kept_check_q === 1'b1)
      kept_checked = 1'b1;
    if (lock === 1'b1) begin
      lock_seen = 1'b1;
      if (watch && magnitude(delay_error()) > line.period / 4.0)
        two_period++;
    end
  end

  // Every update: how much the line got shorter, against one coarse step, at the
  // plant's own scale so that drift does not count
  always @(negedge rst_n) begin
    #1;
    last_delay = line.stage_delay() / line.scale;
  end

  always @(posedge uclk) begin
    real now, shortening;
    #1;
    now = line.stage_delay() / line.scale;
    shortening = (last_delay - now) / line.coarse_step;
    if (reset_done && rst_n === 1'b1 && line.gap_range < 0 && !line.dead_fine
        && shortening > worst_shortening) begin
      worst_shortening = shortening;
      worst_move = $sformatf("%.3f coarse steps into %s in state %0d, after case %0d", shortening,
                             code_text(), dut.core.state, cases);
    end
    last_delay = now;
  end

  // Bit by bit, since Icarus gets $isunknown of a wide concatenation wrong
  localparam int OUTPUT_BITS = $bits({tdc_arm, range_t, coarse_t, fine_b, load, lock, err, rdata,
                                      strobe_sel, rx_en, pd_en});

  function automatic int unknown_bits();
    logic [OUTPUT_BITS-1:0] outputs;
    int total = 0;
    outputs = {tdc_arm, range_t, coarse_t, fine_b, load, lock, err, rdata, strobe_sel, rx_en, pd_en};
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        total++;
    return total;
  endfunction

  always @(negedge uclk)
    if (reset_done)
      unknown_outputs += unknown_bits();

  task automatic report(input string name, input bit ok, input string reason);
    cases++;
    if (!ok)
      failures++;
    $display("%s %s: %s", choose(ok, "PASS", "FAIL"), name, reason);
  endtask

  // Host port

  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge pclk);
    addr = address;
    wdata = value;
    we = 1'b1;
    @(negedge pclk);
    we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    @(negedge pclk);
    addr = address;
    #1;
    value = rdata;
  endtask

  // Corners: stage bench (rising edge) and TDC bench figures, in ps. The coarse step is a
  // quarter of the range unit plus the bench's overlap of coarse 4 over the next range.

  localparam int TT = 0;
  localparam int SLOW = 1;
  localparam int FAST = 2;
  real corner_t0[3] = '{138.16, 193.42, 100.64};
  real corner_unit[3] = '{76.31, 104.5, 57.48};
  real corner_coarse[3] = '{19.67, 25.94, 14.46};
  real corner_fine[3] = '{0.906, 1.222, 0.718};
  real corner_tap[3] = '{285.87, 393.69, 211.32};
  real corner_offset[3] = '{84.3, 118.5, 64.4};
  string corner_name[3] = '{"tt", "slow", "fast"};

  task automatic corner(input int index, input real mhz);
    line.t0 = corner_t0[index];
    line.unit = corner_unit[index];
    line.coarse_step = corner_coarse[index];
    line.fine_step = corner_fine[index];
    line.tdc_tap = corner_tap[index];
    line.tdc_offset = corner_offset[index];
    line.period = 1.0e6 / mhz;
    line.scale = 1.0;
    line.running = 1'b1;
    line.dead_fine = 1'b0;
    line.gap_range = -1;
    drift = 0.0;
  endtask

  task automatic restart();
    rst_n = 1'b0;
    repeat (8) @(posedge ref_clk);
    visited = '0;
    two_period = 0;
    lock_seen = 1'b0;
    watch = 1'b1;
    #(line.period / 4.0);
    rst_n = 1'b1;
    start_cycle = ref_cycles;
  endtask

  task automatic wait_lock(input int max_cycles, output int cycles);
    int begin_cycle;
    begin_cycle = ref_cycles;
    while (lock !== 1'b1 && err !== 1'b1 && ref_cycles - begin_cycle < max_cycles)
      @(posedge ref_clk);
    cycles = ref_cycles - start_cycle;
  endtask

  // Lock must hold, and the line stay inside the window, for a number of updates
  task automatic hold(input int updates, output bit ok, output real worst);
    ok = lock === 1'b1;
    worst = 0.0;
    repeat (updates) begin
      @(posedge uclk);
      #1;
      if (lock !== 1'b1)
        ok = 1'b0;
      if (magnitude(delay_error()) > worst)
        worst = magnitude(delay_error());
    end
    if (worst > line.window)
      ok = 1'b0;
  endtask

  // The code nearest a line delay of some periods, as {range, coarse, fine}, with six fine
  // steps of room on either side
  function automatic logic [10:0] code_for(input real periods);
    real stage, best, error;
    logic [10:0] code;
    stage = periods * line.period / 8.0 / line.scale - line.t0;
    best = 1.0e9;
    code = '0;
    for (int r = 0; r < 8; r++)
      for (int c = 0; c < 5; c++)
        for (int f = 6; f < 26; f++) begin
          error = magnitude(r * line.unit + c * line.coarse_step + f * line.fine_step - stage);
          if (error < best - 0.01) begin
            best = error;
            code = {3'(r), 3'(c), 5'(f)};
          end
        end
    return code;
  endfunction

  // Start from preset codes, as firmware does: disable, write the codes, enable with preset
  task automatic preset_start(input logic [10:0] code);
    wait (dut.pclk_reset_n === 1'b1);
    write_register(CTRL, 8'h00);
    wait (dut.core.enable === 1'b0);
    wait (dut.core.state == RESET && {dut.core.range, dut.core.coarse, dut.core.fine} == 11'd0);
    write_register(RANGE_REGISTER, {5'd0, code[10:8]});
    write_register(COARSE_REGISTER, {5'd0, code[7:5]});
    write_register(FINE_REGISTER, {3'd0, code[4:0]});
    visited = '0;
    two_period = 0;
    lock_seen = 1'b0;
    write_register(CTRL, ENABLE | PRESET);
    start_cycle = ref_cycles;
  endtask

  // Lock from reset, judged at one period; returns a reason when it fails
  task automatic lock_from_reset(output bit ok, output string reason, output int cycles);
    real worst;
    bit held;
    restart();
    wait_lock(400, cycles);
    if (err === 1'b1) begin
      ok = 1'b0;
      reason = $sformatf("err after %0d reference cycles at %s, cause %b", cycles, code_text(),
                         dut.core.cause);
      return;
    end
    if (lock !== 1'b1) begin
      ok = 1'b0;
      reason = $sformatf("no lock in %0d reference cycles, state %0d at %s", cycles,
                         dut.core.state, code_text());
      return;
    end
    hold(HOLD_UPDATES, held, worst);
    ok = held && cycles <= LOCK_CYCLES && two_period == 0;
    reason = $sformatf("lock in %0d reference cycles at %s, count %0d, worst error %.1f ps over %0d updates",
                       cycles, code_text(), dut.core.count, worst, HOLD_UPDATES);
    if (!held)
      reason = {reason, ", lost or outside the window"};
    if (two_period != 0)
      reason = {reason, ", locked away from one period"};
  endtask

  // Standby with the codes kept: entry handshake, drift, exit and relock. Relock cycles
  // are counted from the update at which the controller sees the release.
  task automatic standby_relock(input real degrees, input int standby_ns, output bit ok,
                                output string reason, output int cycles,
                                output int from_enable);
    bit early_gate, handshake;
    int release_cycle, enable_cycle;
    logic [10:0] kept;
    real worst;
    bit held;
    early_gate = 1'b0;
    write_register(CTRL, ENABLE | STANDBY);
    while (dut.core.standby_ack !== 1'b1) begin
      @(posedge pclk);
      if (rx_en !== 1'b1)
        early_gate = 1'b1;
    end
    handshake = lock === 1'b0 && dut.core.state == HOLD;
    kept = {dut.core.range, dut.core.coarse, dut.core.fine};
    repeat (4) @(posedge pclk);
    handshake = handshake && rx_en === 1'b0 && pd_en === 1'b0;
    line.scale = line.scale * (1.0 + PER_DEGREE * degrees);
    #(standby_ns * 1000);
    visited = '0;
    two_period = 0;
    write_register(CTRL, ENABLE);
    wait (rx_en === 1'b1);
    enable_cycle = ref_cycles;
    repeat (2) @(posedge pclk);
    handshake = handshake && rx_en === 1'b1;
    wait (dut.core.standby === 1'b0);
    release_cycle = ref_cycles;
    start_cycle = release_cycle;
    wait_lock(400, cycles);
    from_enable = cycles + release_cycle - enable_cycle;
    hold(HOLD_UPDATES, held, worst);
    ok = !early_gate && handshake && held && cycles <= RELOCK_CYCLES && two_period == 0;
    reason = $sformatf("kept (%0d,%0d,%0d), %+.0f C, relock in %0d reference cycles at %s, %s, worst error %.1f ps%s%s",
                       kept[10:8], kept[7:5], kept[4:0], degrees, cycles, code_text(),
                       choose(visited[RANGE], "through range", "kept codes used"), worst,
                       choose(early_gate, ", receiver gated before the acknowledge", ""),
                       choose(handshake, "", ", handshake wrong"));
  endtask

  // Cases

  task automatic run_cases();
    bit ok;
    string reason;
    real frequencies[3] = '{266.0, 400.0, 533.0};
    int offsets[2] = '{6, -6};
    real slow_frequencies[2] = '{160.0, 100.0};
    real outside_band[2] = '{250.0, 560.0};
    logic [7:0] value;

    rst_n = 1'b1;
    #1 rst_n = 1'b0;

    // Reset
    #10;
    unknown_outputs += unknown_bits();
    ok = unknown_bits() == 0;
    report("reset", ok, $sformatf("%0d of %0d output bits unknown while reset is asserted",
                                  unknown_bits(), OUTPUT_BITS));
    corner(TT, 533.0);
    restart();
    reset_done = 1'b1;
    repeat (3) @(posedge uclk);
    #1;
    ok = unknown_bits() == 0;
    report("reset release", ok, $sformatf("%0d of %0d output bits unknown after release",
                                          unknown_bits(), OUTPUT_BITS));

    // 1: lock from reset
    for (int c = TT; c <= FAST; c++)
      foreach (frequencies[f]) begin
        int cycles;
        corner(c, frequencies[f]);
        lock_from_reset(ok, reason, cycles);
        report($sformatf("1 lock %s %0.0f MHz", corner_name[c], frequencies[f]), ok, reason);
      end

    // 2: preset six fine steps off lock passes the check
    foreach (offsets[o]) begin
      int cycles;
      real worst;
      bit held;
      logic [10:0] code;
      corner(TT, 533.0);
      restart();
      code = code_for(1.0);
      code[4:0] = code[4:0] + 5'(offsets[o]);
      preset_start(code);
      wait_lock(400, cycles);
      hold(HOLD_UPDATES, held, worst);
      ok = held && !visited[TRACK] && !visited[RANGE] && visited[CHECK];
      report($sformatf("2 preset %0d fine steps off tt 533 MHz", offsets[o]), ok,
             $sformatf("preset (%0d,%0d,%0d), lock in %0d reference cycles at %s, worst error %.1f ps, track %s",
                       code[10:8], code[7:5], code[4:0], cycles, code_text(), worst,
                       choose(visited[TRACK], "entered", "skipped")));
    end

    // 3: preset at a two-period code fails the check
    begin
      int cycles;
      real worst;
      bit held;
      logic [10:0] code;
      corner(TT, 533.0);
      restart();
      code = code_for(2.0);
      preset_start(code);
      wait_lock(400, cycles);
      hold(HOLD_UPDATES, held, worst);
      ok = held && visited[CHECK] && visited[RANGE] && visited[TRACK] && two_period == 0;
      report("3 preset at two periods tt 533 MHz", ok,
             $sformatf("preset (%0d,%0d,%0d), lock in %0d reference cycles at %s, worst error %.1f ps",
                       code[10:8], code[7:5], code[4:0], cycles, code_text(), worst));
    end

    // 4: drift through both fine ends while locked
    begin
      int down_swaps = 0, up_swaps = 0, losses = 0, outside = 0, left = 0, cycles;
      logic [2:0] last_coarse;
      real worst = 0.0;
      corner(TT, 533.0);
      lock_from_reset(ok, reason, cycles);
      last_coarse = dut.core.coarse;
      for (int phase_step = 0; phase_step < 2; phase_step++) begin
        drift = phase_step == 0 ? 1.0e-4 : -1.0e-4;
        for (int n = 0; n < 3000; n++) begin
          @(posedge uclk);
          #1;
          if (lock !== 1'b1)
            losses++;
          if (dut.core.state !== MAINTAIN)
            left++;
          if (magnitude(delay_error()) > worst)
            worst = magnitude(delay_error());
          if (magnitude(delay_error()) > line.window)
            outside++;
          if (dut.core.coarse < last_coarse)
            down_swaps++;
          if (dut.core.coarse > last_coarse)
            up_swaps++;
          last_coarse = dut.core.coarse;
          if (phase_step == 0 ? down_swaps > 0 && n > 60 : up_swaps > 0 && n > 60)
            break;
        end
      end
      drift = 0.0;
      ok = ok && down_swaps > 0 && up_swaps > 0 && losses == 0 && outside == 0 && left == 0;
      report("4 drift through fine ends while locked tt 533 MHz", ok,
             $sformatf("%0d down and %0d up exchanges, %0d updates unlocked, %0d outside the window, worst error %.1f ps, scale %.3f",
                       down_swaps, up_swaps, losses, outside, worst, line.scale));
    end

    // 5: drift across range boundaries while locked carries into the range code
    for (int c = TT; c <= FAST; c++) begin
      int cycles, losses = 0, left = 0, ranges_up = 0, ranges_down = 0, n;
      logic [2:0] last_range;
      real worst = 0.0;
      corner(c, 300.0);
      lock_from_reset(ok, reason, cycles);
      last_range = dut.core.range;
      for (int phase_step = 0; phase_step < 2; phase_step++) begin
        drift = phase_step == 0 ? -5.0e-5 : 5.0e-5;
        for (n = 0; n < 20000; n++) begin
          @(posedge uclk);
          #1;
          if (lock !== 1'b1)
            losses++;
          if (dut.core.state !== MAINTAIN)
            left++;
          if (magnitude(delay_error()) > worst)
            worst = magnitude(delay_error());
          if (dut.core.range > last_range)
            ranges_up++;
          if (dut.core.range < last_range)
            ranges_down++;
          last_range = dut.core.range;
          if (phase_step == 0 ? ranges_up > 0 && n > 100 : ranges_down > 0 && n > 100)
            break;
        end
      end
      drift = 0.0;
      ok = ok && ranges_up > 0 && ranges_down > 0 && losses == 0 && left == 0;
      report($sformatf("5 drift across range boundaries while locked %s 300 MHz", corner_name[c]),
             ok, $sformatf("%0d range carries up and %0d down, %0d updates unlocked, %0d out of maintain, worst error %.1f ps",
                           ranges_up, ranges_down, losses, left, worst));
    end

    // 6: the reference doubles while locked
    for (int c = TT; c <= FAST; c++) begin
      int cycles, n;
      real worst;
      bit held;
      corner(c, 266.0);
      lock_from_reset(ok, reason, cycles);
      if (!ok) begin
        report($sformatf("6 reference doubles %s 266 to 532 MHz", corner_name[c]), 1'b0, reason);
      end else begin
        watch = 1'b0;
        line.period = 1.0e6 / 532.0;
        for (n = 0; n < 100 && lock === 1'b1; n++)
          @(posedge uclk);
        watch = 1'b1;
        two_period = 0;
        start_cycle = ref_cycles;
        wait_lock(600, cycles);
        hold(HOLD_UPDATES, held, worst);
        ok = n < 100 && held && two_period == 0;
        report($sformatf("6 reference doubles %s 266 to 532 MHz", corner_name[c]), ok,
               $sformatf("lock dropped %0d updates after the change, relock in %0d reference cycles at %s, worst error %.1f ps",
                         n, cycles, code_text(), worst));
      end
    end

    // 7: reference too fast for range 0
    begin
      int cycles;
      corner(TT, 1000.0);
      restart();
      wait_lock(400, cycles);
      repeat (8) @(posedge uclk);
      ok = err === 1'b1 && !lock_seen && dut.core.cause[1];
      calibration_fail_cases++;
      report("7 too fast tt 1000 MHz", ok,
             $sformatf("err %b after %0d reference cycles, cause %b, lock %s", err, cycles,
                       dut.core.cause, choose(lock_seen, "seen", "never")));
    end

    // 8: reference too slow for the table
    foreach (slow_frequencies[f]) begin
      int cycles;
      real mhz = slow_frequencies[f];
      corner(TT, mhz);
      restart();
      wait_lock(400, cycles);
      repeat (8) @(posedge uclk);
      ok = err === 1'b1 && !lock_seen && dut.core.cause[0];
      calibration_fail_cases++;
      report($sformatf("8 too slow tt %0.0f MHz", mhz), ok,
             $sformatf("err %b after %0d reference cycles, count %0d, cause %b, lock %s", err,
                       cycles, dut.core.count, dut.core.cause, choose(lock_seen, "seen", "never")));
    end

    // 8: a short count leaves the target above range 7, and track runs out
    begin
      int cycles;
      corner(TT, 160.0);
      line.tdc_offset = line.tdc_offset + 600.0;
      restart();
      wait_lock(800, cycles);
      repeat (8) @(posedge uclk);
      ok = err === 1'b1 && !lock_seen && visited[TRACK];
      calibration_fail_cases++;
      report("8 too slow tt 160 MHz, count two taps short", ok,
             $sformatf("err %b after %0d reference cycles, count %0d, cause %b, track %s, lock %s",
                       err, cycles, dut.core.count, dut.core.cause,
                       choose(visited[TRACK], "entered", "skipped"), choose(lock_seen, "seen", "never")));
    end

    // 9: a count six taps short starts track below the half-period crossing
    begin
      int cycles;
      real worst;
      bit held;
      corner(TT, 266.0);
      line.tdc_offset = line.tdc_offset + 1800.0;
      restart();
      wait_lock(800, cycles);
      hold(HOLD_UPDATES, held, worst);
      ok = held && two_period == 0;
      report("9 count six taps short tt 266 MHz", ok,
             $sformatf("count %0d, lock in %0d reference cycles at %s, worst error %.1f ps",
                       dut.core.count, cycles, code_text(), worst));
    end

    // 10: every MHz of the band at every corner, so every count boundary is crossed
    for (int c = TT; c <= FAST; c++) begin
      int misses = 0, slowest = 0, cycles;
      int low_count = 99, high_count = 0;
      string first_miss = "";
      for (int mhz = 266; mhz <= 533; mhz++) begin
        corner(c, real'(mhz));
        lock_from_reset(ok, reason, cycles);
        if (cycles > slowest)
          slowest = cycles;
        if (dut.core.count < low_count)
          low_count = dut.core.count;
        if (dut.core.count > high_count)
          high_count = dut.core.count;
        if (!ok) begin
          if (misses == 0)
            first_miss = $sformatf(", first at %0d MHz: %s", mhz, reason);
          misses++;
        end
      end
      report($sformatf("10 sweep %s", corner_name[c]), misses == 0,
             $sformatf("%0d of 268 frequencies missed, counts %0d to %0d, slowest lock %0d reference cycles%s",
                       misses, low_count, high_count, slowest, first_miss));
    end

    // 10: the line's fine step off the K register, every 3 MHz
    for (int c = TT; c <= FAST; c++)
      for (int steps = 19; steps <= 23; steps += 4) begin
        int misses = 0, slowest = 0, cycles;
        string first_miss = "";
        for (int mhz = 266; mhz <= 533; mhz += 3) begin
          corner(c, real'(mhz));
          line.fine_step = line.coarse_step / real'(steps);
          lock_from_reset(ok, reason, cycles);
          if (cycles > slowest)
            slowest = cycles;
          if (!ok) begin
            if (misses == 0)
              first_miss = $sformatf(", first at %0d MHz: %s", mhz, reason);
            misses++;
          end
        end
        report($sformatf("10 sweep %s, %0d fine steps per coarse step, K 21", corner_name[c], steps),
               misses == 0, $sformatf("%0d of 90 frequencies missed, slowest lock %0d reference cycles%s",
                                      misses, slowest, first_miss));
      end

    // 11: a count two taps long puts the bottom of the range above one period; the first
    // track update reads late and steps the range down
    for (int c = TT; c <= FAST; c++) begin
      int misses = 0, stepped = 0, cycles;
      string first_miss = "";
      for (int mhz = 270; mhz <= 530; mhz += 20) begin
        corner(c, real'(mhz));
        line.tdc_offset = line.tdc_offset - 2.0 * line.tdc_tap;
        lock_from_reset(ok, reason, cycles);
        if (dut.core.stepped_q)
          stepped++;
        if (!ok) begin
          if (misses == 0)
            first_miss = $sformatf(", first at %0d MHz: %s", mhz, reason);
          misses++;
        end
      end
      report($sformatf("11 count two taps long %s", corner_name[c]), misses == 0 && stepped > 0,
             $sformatf("%0d of 14 frequencies missed, %0d stepped down%s", misses, stepped,
                       first_miss));
    end

    // 13: standby with the codes kept, a 10 C drift either way, and relock, at every MHz
    for (int c = TT; c <= FAST; c++) begin
      int misses = 0, slowest = 0, slowest_enable = 0, cycles, from_enable = 0, runs = 0;
      string first_miss = "";
      for (int mhz = 266; mhz <= 533; mhz++)
        for (int sign = -1; sign <= 1; sign += 2) begin
          corner(c, real'(mhz));
          lock_from_reset(ok, reason, cycles);
          if (ok)
            standby_relock(10.0 * sign, 200, ok, reason, cycles, from_enable);
          runs++;
          if (cycles > slowest)
            slowest = cycles;
          if (from_enable > slowest_enable)
            slowest_enable = from_enable;
          if (!ok) begin
            if (misses == 0)
              first_miss = $sformatf(", first at %0d MHz: %s", mhz, reason);
            misses++;
          end
        end
      report($sformatf("13 standby relock after 10 C %s", corner_name[c]), misses == 0,
             $sformatf("%0d of %0d relocks missed, slowest %0d reference cycles from the release seen by the sequencer, %0d from rx_en%s",
                       misses, runs, slowest, slowest_enable, first_miss));
    end

    // 14: the reference moves from 266 to 533 MHz across standby
    for (int c = TT; c <= FAST; c++) begin
      int cycles;
      real worst;
      bit held;
      corner(c, 266.0);
      lock_from_reset(ok, reason, cycles);
      write_register(CTRL, ENABLE | STANDBY);
      wait (rx_en === 1'b0);
      line.period = 1.0e6 / 533.0;
      #200000;
      two_period = 0;
      visited = '0;
      write_register(CTRL, ENABLE);
      start_cycle = ref_cycles;
      wait_lock(800, cycles);
      hold(HOLD_UPDATES, held, worst);
      ok = ok && held && two_period == 0 && visited[RANGE];
      report($sformatf("14 266 to 533 MHz across standby %s", corner_name[c]), ok,
             $sformatf("kept codes %s, lock in %0d reference cycles at %s, worst error %.1f ps",
                       choose(visited[RANGE], "rejected", "used"), cycles, code_text(), worst));
    end

    // 15: the reference stops while locked
    begin
      int cycles, pclk_cycles = 0;
      corner(TT, 400.0);
      lock_from_reset(ok, reason, cycles);
      line.running = 1'b0;
      while (err !== 1'b1 && pclk_cycles < 4 * WINDOW_PCLK) begin
        @(posedge pclk);
        pclk_cycles++;
      end
      #1;
      ok = ok && err === 1'b1 && lock === 1'b0 && pclk_cycles <= WINDOW_PCLK;
      read_register(CAUSE, value);
      ok = ok && value[0];
      calibration_fail_cases++;
      report("15 reference stops tt 400 MHz", ok,
             $sformatf("err %b after %0d pclk cycles, lock %b, cause %b", err, pclk_cycles, lock,
                       value[4:0]));
      line.running = 1'b1;
    end

    // 16: references outside the band end with err and no lock
    for (int c = TT; c <= FAST; c++)
      foreach (outside_band[f]) begin
        int cycles;
        corner(c, outside_band[f]);
        restart();
        repeat (3 * WINDOW_PCLK) @(posedge pclk);
        #1;
        read_register(CAUSE, value);
        ok = err === 1'b1 && lock === 1'b0 && two_period == 0 && value[1:0] != 2'b00;
        calibration_fail_cases++;
        report($sformatf("16 outside the band %s %0.0f MHz", corner_name[c], outside_band[f]), ok,
               $sformatf("err %b, lock %b, cause %b, lock %s", err, lock, value[4:0],
                         choose(lock_seen, "seen before err", "never")));
      end

    // 17: a long standby raises no err, nor does the first window after it
    begin
      int cycles;
      bit any_err = 1'b0;
      corner(SLOW, 266.0);
      lock_from_reset(ok, reason, cycles);
      write_register(CTRL, ENABLE | STANDBY);
      repeat (3 * WINDOW_PCLK) begin
        @(posedge pclk);
        any_err = any_err || err === 1'b1;
      end
      write_register(CTRL, ENABLE);
      repeat (3 * WINDOW_PCLK) begin
        @(posedge pclk);
        any_err = any_err || err === 1'b1;
      end
      read_register(MONITOR, value);
      ok = ok && !any_err && lock === 1'b1 && value >= 8'd82;
      report("17 monitor held through standby slow 266 MHz", ok,
             $sformatf("err %s, lock %b, last monitor count %0d", choose(any_err, "seen", "never"),
                       lock, value));
    end

    // 18: a dead fine stage and a gap between ranges raise err, never lock
    begin
      int cycles;
      corner(TT, 400.0);
      line.dead_fine = 1'b1;
      restart();
      wait_lock(1200, cycles);
      ok = err === 1'b1 && !lock_seen;
      calibration_fail_cases++;
      report("18 dead fine stage tt 400 MHz", ok,
             $sformatf("err %b after %0d reference cycles, cause %b, lock %s", err, cycles,
                       dut.core.cause, choose(lock_seen, "seen", "never")));
      corner(TT, 370.0);
      line.gap_range = 1;
      line.gap = 60.0;
      restart();
      wait_lock(1200, cycles);
      ok = err === 1'b1 && !lock_seen;
      calibration_fail_cases++;
      report("18 gap of 60 ps above range 1 tt 370 MHz", ok,
             $sformatf("err %b after %0d reference cycles at %s, cause %b, lock %s", err, cycles,
                       code_text(), dut.core.cause, choose(lock_seen, "seen", "never")));
    end

    // 19: override holds the written codes, and its release checks them
    begin
      int cycles;
      real worst;
      bit held, followed;
      logic [10:0] code;
      corner(TT, 400.0);
      lock_from_reset(ok, reason, cycles);
      code = code_for(1.0);
      code[7:5] = (code[7:5] > 0) ? code[7:5] - 3'd1 : code[7:5] + 3'd1;
      write_register(RANGE_REGISTER, {5'd0, code[10:8]});
      write_register(COARSE_REGISTER, {5'd0, code[7:5]});
      write_register(FINE_REGISTER, {3'd0, code[4:0]});
      write_register(CTRL, ENABLE | OVERRIDE);
      repeat (40) @(posedge uclk);
      followed = {dut.core.range, dut.core.coarse, dut.core.fine} == code && lock === 1'b0;
      read_register(RANGE_REGISTER, value);
      followed = followed && value[2:0] == code[10:8];
      visited = '0;
      kept_checked = 1'b0;
      write_register(CTRL, ENABLE);
      start_cycle = ref_cycles;
      wait_lock(400, cycles);
      hold(HOLD_UPDATES, held, worst);
      ok = ok && followed && held && kept_checked && !visited[TRACK];
      report("19 override tt 400 MHz", ok,
             $sformatf("override (%0d,%0d,%0d) %s, relock in %0d reference cycles at %s, worst error %.1f ps",
                       code[10:8], code[7:5], code[4:0], choose(followed, "held", "not held"),
                       cycles, code_text(), worst));
    end

    // 20: register readback
    begin
      int cycles;
      logic [7:0] status, count_value, monitor_count, strobe_value;
      corner(TT, 400.0);
      lock_from_reset(ok, reason, cycles);
      repeat (2 * WINDOW_PCLK) @(posedge pclk);
      read_register(STATUS, status);
      read_register(COUNT, count_value);
      read_register(MONITOR, monitor_count);
      write_register(STROBE, 8'd5);
      repeat (2) @(posedge pclk);
      read_register(STROBE, strobe_value);
      ok = ok && status[0] && !status[1] && status[5:3] == MAINTAIN
        && count_value[4:0] == dut.core.count && monitor_count >= 8'd126 && monitor_count <= 8'd130
        && strobe_value == 8'd5 && strobe_sel == 8'b0010_0000;
      report("20 register readback tt 400 MHz", ok,
             $sformatf("status %b, count %0d, monitor %0d, strobe select %b", status,
                       count_value, monitor_count, strobe_sel));
      write_register(STROBE, 8'd1);
    end

    // 21: a kept code one exchange away from lock, after a passed check
    begin
      int cycles;
      real worst;
      bit held;
      logic [10:0] code;
      corner(TT, 400.0);
      restart();
      code = code_for(1.0);
      // Same line delay, written with fine near its top and coarse one lower
      if (code[7:5] > 0 && code[4:0] < 5'd6) begin
        code[7:5] = code[7:5] - 3'd1;
        code[4:0] = code[4:0] + 5'd21 - 5'd6;
      end else
        code[4:0] = 5'd28;
      preset_start(code);
      wait_lock(400, cycles);
      hold(HOLD_UPDATES, held, worst);
      ok = held && !visited[RANGE] && cycles <= RELOCK_CYCLES + 16;
      report("21 exchange after a passed check tt 400 MHz", ok,
             $sformatf("preset (%0d,%0d,%0d), lock in %0d reference cycles at %s, %s",
                       code[10:8], code[7:5], code[4:0], cycles, code_text(),
                       choose(visited[RANGE], "fell back", "no fall-back")));
    end

    // 22: clearing enable clears err and lock, and walks the codes down
    begin
      int cycles;
      corner(TT, 1000.0);
      restart();
      wait_lock(400, cycles);
      repeat (8) @(posedge uclk);
      write_register(CTRL, 8'h00);
      repeat (60) @(posedge uclk);
      ok = err === 1'b0 && lock === 1'b0 && dut.core.state == RESET
        && {dut.core.range, dut.core.coarse, dut.core.fine} == 11'd0;
      write_register(CTRL, ENABLE);
      report("22 enable cleared after err", ok,
             $sformatf("err %b, lock %b, state %0d, code %s", err, lock, dut.core.state,
                       code_text()));
    end

    // 12: no update shortened the line by more than one coarse step
    report("12 largest shortening in one update", worst_shortening <= 1.0 + 1.0e-6,
           $sformatf("%s", worst_move));

    report("outputs known at every update", unknown_outputs == 0 && line.code_faults == 0,
           $sformatf("%0d unknown output bits, %0d reference edges with a broken thermometer",
                     unknown_outputs, line.code_faults));

    $display("calibration_fail_cases = %0d", calibration_fail_cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_output_bits = %0d", OUTPUT_BITS);
    $display("failures = %0d", failures);
    $display("cases = %0d failures = %0d", cases, failures);
  endtask

  initial begin
    run_cases();
    $finish;
  end

endmodule
