`timescale 1ps / 1fs

// Relock from kept codes after a 10 C drift, at every MHz of the band and every corner
module tb_boundary;

  localparam logic [2:0] RANGE = 3'd3;
  localparam int RELOCK_CYCLES = 64;
  localparam real PER_DEGREE = 0.0015;

  logic        rst_n;
  // pclk stays low, as in the transistor runs, so the register block stays in reset and
  // holds what the bench writes into it
  logic        pclk = 1'b0;
  logic [7:0]  rdata;

  logic        ref_clk, uclk, early, late, win, tdc_arm, load, lock, err, rx_en, pd_en;
  logic [21:0] tdc_q;
  logic [6:0]  range_t;
  logic [3:0]  coarse_t;
  logic [4:0]  fine_b;
  logic [7:0]  strobe_sel;

  walphase_ctrl dut (
    .rst_n, .uclk, .early, .late, .win, .tdc_q, .tdc_arm, .range_t, .coarse_t, .fine_b,
    .load, .lock, .err, .pclk, .addr(4'd0), .wdata(8'd0), .we(1'b0), .rdata, .strobe_sel, .rx_en,
    .pd_en
  );

  plant line (
    .rst_n, .rx_en, .tdc_arm, .range_t, .coarse_t, .fine_b, .ref_clk, .uclk, .early, .late,
    .win, .tdc_q
  );

  int ref_cycles = 0;
  int start_cycle = 0;
  bit ranged = 1'b0;

  always @(posedge ref_clk)
    ref_cycles++;

  always @(posedge uclk)
    if (dut.core.state === RANGE)
      ranged = 1'b1;

  task automatic restart(input bit preset, input logic [10:0] code);
    rst_n = 1'b0;
    #1;
    dut.registers.control_q = preset ? 4'b1001 : 4'b0001;
    dut.registers.range_q = code[10:8];
    dut.registers.coarse_q = code[7:5];
    dut.registers.fine_q = code[4:0];
    repeat (8) @(posedge ref_clk);
    ranged = 1'b0;
    #(line.period / 4.0);
    rst_n = 1'b1;
    wait (dut.uclk_reset_n === 1'b1);
    start_cycle = ref_cycles;
  endtask

  task automatic wait_lock(input int max_cycles, output int cycles);
    while (lock !== 1'b1 && err !== 1'b1 && ref_cycles - start_cycle < max_cycles)
      @(posedge ref_clk);
    cycles = ref_cycles - start_cycle;
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Stage and TDC bench figures of each corner, in ps, as in the controller testbench. The
  // coarse step is a quarter of the range unit plus the bench's overlap of coarse 4 over the
  // next range.
  real corner_t0[3] = '{138.16, 193.42, 100.64};
  real corner_unit[3] = '{76.31, 104.5, 57.48};
  real corner_coarse[3] = '{19.67, 25.94, 14.46};
  real corner_fine[3] = '{0.906, 1.222, 0.718};
  real corner_tap[3] = '{285.87, 393.69, 211.32};
  real corner_offset[3] = '{84.3, 118.5, 64.4};
  string corner_name[3] = '{"tt", "slow", "fast"};
  real drifts[2] = '{-10.0, 10.0};

  int cases = 0;
  int rejected = 0;
  int slow_relocks = 0;
  int wrong_period = 0;
  int no_lock = 0;
  int worst = 0;
  string first = "";
  int corner_rejected[3] = '{0, 0, 0};
  int corner_slow[3] = '{0, 0, 0};
  int corner_worst[3] = '{0, 0, 0};
  int corner_low[3] = '{99, 99, 99};
  int corner_high[3] = '{0, 0, 0};

  initial begin
    rst_n = 1'b0;
    for (int c = 0; c < 3; c++)
      foreach (drifts[d])
        for (int mhz = 266; mhz <= 533; mhz++) begin
          int cycles;
          logic [10:0] kept;
          line.t0 = corner_t0[c];
          line.unit = corner_unit[c];
          line.coarse_step = corner_coarse[c];
          line.fine_step = corner_fine[c];
          line.tdc_tap = corner_tap[c];
          line.tdc_offset = corner_offset[c];
          line.period = 1.0e6 / real'(mhz);
          line.scale = 1.0;
          restart(1'b0, '0);
          wait_lock(400, cycles);
          repeat (8) @(posedge uclk);
          if (lock !== 1'b1) begin
            no_lock++;
            continue;
          end

          // Kept codes written with CTRL.preset before the reset release. Near a TDC count
          // boundary the count's position lies furthest from them.
          kept = {dut.core.range, dut.core.coarse, dut.core.fine};
          line.scale = 1.0 + PER_DEGREE * drifts[d];
          restart(1'b1, kept);
          wait_lock(400, cycles);
          cases++;
          if (dut.core.count < corner_low[c])
            corner_low[c] = dut.core.count;
          if (dut.core.count > corner_high[c])
            corner_high[c] = dut.core.count;
          if (cycles > worst)
            worst = cycles;
          if (cycles > corner_worst[c])
            corner_worst[c] = cycles;
          if (ranged) begin
            rejected++;
            corner_rejected[c]++;
          end
          if (lock === 1'b1 && magnitude(line.line_delay() - line.period) > line.period / 4.0)
            wrong_period++;
          if (cycles > RELOCK_CYCLES || lock !== 1'b1) begin
            slow_relocks++;
            corner_slow[c]++;
            if (first == "")
              first = $sformatf("%s %0d MHz %+0.0f C: count %0d, kept (%0d,%0d,%0d), %s, relock in %0d cycles",
                                corner_name[c], mhz, drifts[d], dut.core.count, kept[10:8],
                                kept[7:5], kept[4:0], ranged ? "rejected" : "accepted", cycles);
          end
        end
    for (int c = 0; c < 3; c++)
      $display("%s: counts %0d to %0d, %0d of %0d kept codes rejected, %0d relocks over %0d cycles, worst %0d cycles",
               corner_name[c], corner_low[c], corner_high[c], corner_rejected[c], 2 * 268,
               corner_slow[c], RELOCK_CYCLES, corner_worst[c]);
    if (first == "")
      first = "none";
    $display("first_slow_relock: %s", first);
    $display("boundary_cases = %0d", cases);
    $display("boundary_no_lock = %0d", no_lock);
    $display("boundary_rejected = %0d", rejected);
    $display("boundary_slow_relocks = %0d", slow_relocks);
    $display("boundary_wrong_period = %0d", wrong_period);
    $display("boundary_worst_relock_cycles = %0d", worst);
    $finish;
  end

endmodule
