`timescale 1ps / 1fs

// Closed-loop testbench of ctrl around the behavioural plant
module tb_ctrl;

  localparam logic [2:0] MEASURE = 3'd1;
  localparam logic [2:0] CHECK = 3'd2;
  localparam logic [2:0] RANGE = 3'd3;
  localparam logic [2:0] TRACK = 3'd4;
  localparam logic [2:0] MAINTAIN = 3'd5;

  localparam int LOCK_CYCLES = 200;
  localparam int HOLD_UPDATES = 16;

  logic        rst_n;
  logic        enable = 1'b1;
  logic        preset_en = 1'b0;
  logic [2:0]  preset_range = '0;
  logic [2:0]  preset_coarse = '0;
  logic [4:0]  preset_fine = '0;
  logic [4:0]  k = 5'd24;

  logic        ref_clk, uclk, early, late, win, tdc_arm, lock, err;
  logic [21:0] tdc_q;
  logic [6:0]  range_t;
  logic [3:0]  coarse_t;
  logic [30:0] fine_t;
  logic [2:0]  range, coarse, state;
  logic [4:0]  fine;

  ctrl dut (
    .uclk, .rst_n, .enable, .early, .late, .win, .tdc_q, .preset_en, .preset_range,
    .preset_coarse, .preset_fine, .k, .tdc_arm, .range_t, .coarse_t, .fine_t, .range,
    .coarse, .fine, .lock, .err, .state
  );

  plant line (
    .rst_n, .tdc_arm, .range_t, .coarse_t, .fine_t, .ref_clk, .uclk, .early, .late, .win,
    .tdc_q
  );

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
    return $sformatf("(%0d,%0d,%0d)", range, coarse, fine);
  endfunction

  always @(posedge ref_clk) begin
    ref_cycles++;
    if (drift != 0.0)
      line.scale = line.scale * (1.0 + drift);
  end

  always @(posedge uclk) begin
    if (!$isunknown(state))
      visited[state] = 1'b1;
    if (lock === 1'b1) begin
      lock_seen = 1'b1;
      if (watch && magnitude(delay_error()) > line.period / 4.0)
        two_period++;
    end
  end

  // Bit by bit, since Icarus gets $isunknown of a wide concatenation wrong
  localparam int OUTPUT_BITS = $bits({tdc_arm, range_t, coarse_t, fine_t, range, coarse, fine,
                                      lock, err, state});

  function automatic int unknown_bits();
    logic [OUTPUT_BITS-1:0] outputs;
    int total = 0;
    outputs = {tdc_arm, range_t, coarse_t, fine_t, range, coarse, fine, lock, err, state};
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

  // Case setup

  // Stage delay at code 0 and range unit of each corner, in ps
  localparam int TT = 0;
  localparam int FAST = 2;
  real corner_t0[3] = '{135.0, 200.0, 97.0};
  real corner_unit[3] = '{75.0, 110.0, 54.0};
  string corner_name[3] = '{"tt", "slow", "fast"};

  task automatic corner(input int index, input real mhz, input int steps);
    line.t0 = corner_t0[index];
    line.unit = corner_unit[index];
    line.period = 1.0e6 / mhz;
    line.steps = steps;
    line.scale = 1.0;
    line.tdc_offset = 0.0;
    k = 5'(steps);
    drift = 0.0;
    preset_en = 1'b0;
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

  // Lock position in fine steps, and the code that holds it
  function automatic int lock_position(input real periods);
    real stage;
    stage = periods * line.period / 8.0 / line.scale;
    return $rtoi((stage - line.t0) / line.unit * 4.0 * line.steps + 0.5);
  endfunction

  task automatic set_preset(input int position);
    int r, c, f;
    r = position / (4 * line.steps);
    c = (position - 4 * line.steps * r) / line.steps;
    if (c > 4)
      c = 4;
    f = position - 4 * line.steps * r - line.steps * c;
    preset_range = 3'(r);
    preset_coarse = 3'(c);
    preset_fine = 5'(f);
    preset_en = 1'b1;
  endtask

  // Lock from reset, judged at one period; returns a reason when it fails
  task automatic lock_from_reset(output bit ok, output string reason, output int cycles);
    real worst;
    bit held;
    restart();
    wait_lock(400, cycles);
    if (err === 1'b1) begin
      ok = 1'b0;
      reason = $sformatf("err after %0d reference cycles at %s", cycles, code_text());
      return;
    end
    if (lock !== 1'b1) begin
      ok = 1'b0;
      reason = $sformatf("no lock in %0d reference cycles, state %0d at %s", cycles, state,
                         code_text());
      return;
    end
    hold(HOLD_UPDATES, held, worst);
    ok = held && cycles <= LOCK_CYCLES && two_period == 0;
    reason = $sformatf("lock in %0d reference cycles at %s, worst error %.1f ps over %0d updates",
                       cycles, code_text(), worst, HOLD_UPDATES);
    if (!held)
      reason = {reason, ", lost or outside the window"};
    if (two_period != 0)
      reason = {reason, ", locked away from one period"};
  endtask

  // Cases

  task automatic run_cases();
    bit ok;
    string reason;
    real frequencies[3] = '{266.0, 400.0, 533.0};
    int offsets[2] = '{6, -6};
    real slow_frequencies[2] = '{160.0, 100.0};

    rst_n = 1'b1;
    #1 rst_n = 1'b0;

    // Reset
    #10;
    unknown_outputs += unknown_bits();
    ok = unknown_bits() == 0;
    report("reset", ok, $sformatf("%0d of %0d output bits unknown while reset is asserted",
                                  unknown_bits(), OUTPUT_BITS));
    corner(TT, 533.0, 24);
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
        corner(c, frequencies[f], 24);
        lock_from_reset(ok, reason, cycles);
        report($sformatf("1 lock %s %0.0f MHz", corner_name[c], frequencies[f]), ok, reason);
      end

    // 2: preset six fine steps off lock passes the check
    foreach (offsets[o]) begin
      int cycles;
      real worst;
      bit held;
      corner(TT, 533.0, 24);
      set_preset(lock_position(1.0) + offsets[o]);
      restart();
      wait_lock(400, cycles);
      hold(HOLD_UPDATES, held, worst);
      ok = held && !visited[TRACK] && !visited[RANGE] && visited[CHECK];
      report($sformatf("2 preset %0d fine steps off tt 533 MHz", offsets[o]), ok,
             $sformatf("preset (%0d,%0d,%0d), lock in %0d reference cycles at %s, worst error %.1f ps, track %s",
                       preset_range, preset_coarse, preset_fine, cycles, code_text(), worst,
                       choose(visited[TRACK], "entered", "skipped")));
    end

    // 3: preset at a two-period code fails the check
    begin
      int cycles;
      real worst;
      bit held;
      corner(TT, 533.0, 24);
      set_preset(lock_position(2.0));
      restart();
      wait_lock(400, cycles);
      hold(HOLD_UPDATES, held, worst);
      ok = held && visited[CHECK] && visited[RANGE] && visited[TRACK] && two_period == 0;
      report("3 preset at two periods tt 533 MHz", ok,
             $sformatf("preset (%0d,%0d,%0d), lock in %0d reference cycles at %s, worst error %.1f ps",
                       preset_range, preset_coarse, preset_fine, cycles, code_text(), worst));
    end

    // 4: drift through both fine ends while locked
    begin
      int down_swaps = 0, up_swaps = 0, losses = 0, outside = 0, left = 0, cycles;
      logic [2:0] last_coarse;
      real worst = 0.0;
      corner(TT, 533.0, 24);
      lock_from_reset(ok, reason, cycles);
      last_coarse = coarse;
      for (int phase_step = 0; phase_step < 2; phase_step++) begin
        drift = phase_step == 0 ? 1.0e-4 : -1.0e-4;
        for (int n = 0; n < 3000; n++) begin
          @(posedge uclk);
          #1;
          if (lock !== 1'b1)
            losses++;
          if (state !== MAINTAIN)
            left++;
          if (magnitude(delay_error()) > worst)
            worst = magnitude(delay_error());
          if (magnitude(delay_error()) > line.window)
            outside++;
          if (coarse < last_coarse)
            down_swaps++;
          if (coarse > last_coarse)
            up_swaps++;
          last_coarse = coarse;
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

    // 5: drift with coarse at its end falls back through measure
    begin
      int cycles, n;
      real worst;
      bit held, measured = 1'b0;
      corner(TT, 427.0, 24);
      lock_from_reset(ok, reason, cycles);
      if (!ok || coarse != 3'd4) begin
        report("5 drift at the coarse end tt 427 MHz", 1'b0,
               $sformatf("needs a lock at coarse 4 first: %s", reason));
      end else begin
        drift = -1.0e-4;
        for (n = 0; n < 2000 && lock === 1'b1; n++)
          @(posedge uclk);
        drift = 0.0;
        #1;
        measured = state === MEASURE;
        start_cycle = ref_cycles;
        two_period = 0;
        wait_lock(400, cycles);
        hold(HOLD_UPDATES, held, worst);
        ok = measured && held && two_period == 0;
        report("5 drift at the coarse end tt 427 MHz", ok,
               $sformatf("lock lost after %0d updates%s, relock in %0d reference cycles at %s, worst error %.1f ps",
                         n, choose(measured, " into measure", " without measure"), cycles,
                         code_text(), worst));
      end
    end

    // 6: the reference doubles while locked
    begin
      int cycles, n;
      real worst;
      bit held;
      corner(TT, 266.0, 24);
      lock_from_reset(ok, reason, cycles);
      if (!ok) begin
        report("6 reference doubles 266 to 532 MHz", 1'b0, reason);
      end else begin
        watch = 1'b0;
        line.period = 1.0e6 / 532.0;
        for (n = 0; n < 100 && lock === 1'b1; n++)
          @(posedge uclk);
        watch = 1'b1;
        two_period = 0;
        start_cycle = ref_cycles;
        wait_lock(400, cycles);
        hold(HOLD_UPDATES, held, worst);
        ok = n < 100 && held && two_period == 0;
        report("6 reference doubles 266 to 532 MHz", ok,
               $sformatf("lock dropped %0d updates after the change, relock in %0d reference cycles at %s, worst error %.1f ps",
                         n, cycles, code_text(), worst));
      end
    end

    // 7: reference too fast for range 0
    begin
      int cycles;
      corner(TT, 1000.0, 24);
      restart();
      wait_lock(400, cycles);
      repeat (8) @(posedge uclk);
      ok = err === 1'b1 && !lock_seen;
      calibration_fail_cases++;
      report("7 too fast tt 1000 MHz", ok,
             $sformatf("err %b after %0d reference cycles, lock %s", err, cycles,
                       choose(lock_seen, "seen", "never")));
    end

    // 8: reference too slow for the table
    foreach (slow_frequencies[f]) begin
      int cycles;
      real mhz = slow_frequencies[f];
      corner(TT, mhz, 24);
      restart();
      wait_lock(400, cycles);
      repeat (8) @(posedge uclk);
      ok = err === 1'b1 && !lock_seen;
      calibration_fail_cases++;
      report($sformatf("8 too slow tt %0.0f MHz", mhz), ok,
             $sformatf("err %b after %0d reference cycles, count %0d, lock %s", err, cycles,
                       dut.count_q, choose(lock_seen, "seen", "never")));
    end

    // 8: a short count leaves the target above range 7, and track runs out
    begin
      int cycles;
      corner(TT, 160.0, 24);
      line.tdc_offset = -600.0;
      restart();
      wait_lock(600, cycles);
      repeat (8) @(posedge uclk);
      ok = err === 1'b1 && !lock_seen && visited[TRACK];
      calibration_fail_cases++;
      report("8 too slow tt 160 MHz, count two taps short", ok,
             $sformatf("err %b after %0d reference cycles, count %0d, track %s, lock %s", err,
                       cycles, dut.count_q, choose(visited[TRACK], "entered", "skipped"),
                       choose(lock_seen, "seen", "never")));
    end

    // 9: a count six taps short starts track below the half-period crossing
    begin
      int cycles;
      real worst;
      bit held;
      corner(TT, 266.0, 24);
      line.tdc_offset = -1800.0;
      restart();
      wait_lock(600, cycles);
      hold(HOLD_UPDATES, held, worst);
      ok = held && two_period == 0;
      report("9 count six taps short tt 266 MHz", ok,
             $sformatf("count %0d, lock in %0d reference cycles at %s, worst error %.1f ps",
                       dut.count_q, cycles, code_text(), worst));
    end

    // 10: dense sweep of the band
    for (int c = TT; c <= FAST; c++)
      for (int steps = 20; steps <= 26; steps += 3) begin
        int misses = 0, slowest = 0, cycles;
        string first_miss = "";
        for (real mhz = 266.0; mhz <= 533.5; mhz += 3.0) begin
          corner(c, mhz, steps);
          lock_from_reset(ok, reason, cycles);
          if (cycles > slowest)
            slowest = cycles;
          if (!ok) begin
            if (misses == 0)
              first_miss = $sformatf(", first at %0.0f MHz: %s", mhz, reason);
            misses++;
          end
        end
        report($sformatf("10 sweep %s K %0d", corner_name[c], steps), misses == 0,
               $sformatf("%0d of 90 frequencies missed, slowest lock %0d reference cycles%s",
                         misses, slowest, first_miss));
      end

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
