`timescale 1ps / 1fs

// Relock from kept codes after a 10 C drift, at every MHz of the band, around the
// behavioural plant. A reference near a TDC count boundary puts the count's position
// up to a quarter unit from the kept code before any drift, so the kept-code check
// of ctrl can reject correct codes and send the relock through range and track
// (design review S5). The standby relock limit of the specification is 64 reference
// cycles; this bench counts from the controller's reset release with the kept codes
// preset, since standby is not built yet.
module tb_boundary;

  localparam logic [2:0] RANGE = 3'd3;
  localparam int RELOCK_CYCLES = 64;

  logic        rst_n;
  logic        enable = 1'b1;
  logic        preset_en = 1'b0;
  logic [2:0]  preset_range = '0;
  logic [2:0]  preset_coarse = '0;
  logic [4:0]  preset_fine = '0;
  logic [4:0]  k = 5'd22;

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

  int ref_cycles = 0;
  int start_cycle = 0;
  bit ranged = 1'b0;

  always @(posedge ref_clk)
    ref_cycles++;

  always @(posedge uclk)
    if (state === RANGE)
      ranged = 1'b1;

  task automatic restart();
    rst_n = 1'b0;
    repeat (8) @(posedge ref_clk);
    ranged = 1'b0;
    #(line.period / 4.0);
    rst_n = 1'b1;
    // Counted from the controller's own reset release, past the synchroniser,
    // as a standby exit would start
    wait (dut.reset_n === 1'b1);
    start_cycle = ref_cycles;
  endtask

  task automatic wait_lock(input int max_cycles, output int cycles);
    while (lock !== 1'b1 && err !== 1'b1 && ref_cycles - start_cycle < max_cycles)
      @(posedge ref_clk);
    cycles = ref_cycles - start_cycle;
  endtask

  // Stage delay at code 0 and range unit of each corner, in ps, as in the
  // controller testbench, with the fine steps per coarse step of the stage bench
  real corner_t0[3] = '{135.0, 200.0, 97.0};
  real corner_unit[3] = '{75.0, 110.0, 54.0};
  int  corner_steps[3] = '{23, 23, 22};
  string corner_name[3] = '{"tt", "slow", "fast"};
  real drifts[2] = '{-10.0, 10.0};

  // Line delay change per degree, as in the specification's budget
  localparam real PER_DEGREE = 0.0015;

  int cases = 0;
  int rejected = 0;
  int slow_relocks = 0;
  int no_lock = 0;
  int worst = 0;
  string first = "";
  int corner_rejected[3] = '{0, 0, 0};
  int corner_slow[3] = '{0, 0, 0};
  int corner_slow_accepted[3] = '{0, 0, 0};
  int corner_worst[3] = '{0, 0, 0};

  initial begin
    rst_n = 1'b0;
    for (int c = 0; c < 3; c++)
      foreach (drifts[d])
        for (int mhz = 266; mhz <= 533; mhz++) begin
          int cycles;
          line.t0 = corner_t0[c];
          line.unit = corner_unit[c];
          line.steps = corner_steps[c];
          k = 5'(corner_steps[c]);
          line.period = 1.0e6 / real'(mhz);
          line.scale = 1.0;
          preset_en = 1'b0;
          restart();
          wait_lock(400, cycles);
          repeat (8) @(posedge uclk);
          if (lock !== 1'b1) begin
            no_lock++;
            continue;
          end
          preset_range = range;
          preset_coarse = coarse;
          preset_fine = fine;
          preset_en = 1'b1;
          line.scale = 1.0 + PER_DEGREE * drifts[d];
          restart();
          wait_lock(400, cycles);
          cases++;
          if (cycles > worst)
            worst = cycles;
          if (cycles > corner_worst[c])
            corner_worst[c] = cycles;
          if (ranged) begin
            rejected++;
            corner_rejected[c]++;
          end
          if (cycles > RELOCK_CYCLES || lock !== 1'b1) begin
            slow_relocks++;
            corner_slow[c]++;
            if (!ranged)
              corner_slow_accepted[c]++;
            if (first == "")
              first = $sformatf("%s %0d MHz %+0.0f C: count %0d, kept (%0d,%0d,%0d), %s, relock in %0d cycles",
                                corner_name[c], mhz, drifts[d], dut.count_q, preset_range,
                                preset_coarse, preset_fine,
                                ranged ? "rejected" : "accepted", cycles);
          end
        end
    for (int c = 0; c < 3; c++)
      $display("%s: %0d of %0d kept codes rejected, %0d relocks over %0d cycles (%0d from accepted codes), worst %0d cycles",
               corner_name[c], corner_rejected[c], 2 * 268, corner_slow[c], RELOCK_CYCLES,
               corner_slow_accepted[c], corner_worst[c]);
    $display("first_slow_relock: %s", first);
    $display("boundary_cases = %0d", cases);
    $display("boundary_no_lock = %0d", no_lock);
    $display("boundary_rejected = %0d", rejected);
    $display("boundary_slow_relocks = %0d", slow_relocks);
    $display("boundary_worst_relock_cycles = %0d", worst);
    $finish;
  end

endmodule
