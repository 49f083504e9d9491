`timescale 1ps / 1ps

// Code player of the switch bench for ngspice's d_cosim on Icarus. It stands in for the
// controller's code flops with one code per update edge, and for the host's strobe select,
// from two lists that the bench writes.
module switch_codes (
  input  logic       uclk,
  input  logic       phase,
  output logic [0:6] range_t,
  output logic [0:3] coarse_t,
  output logic [0:4] fine_b,
  output logic [0:7] strobe_sel,
  output logic       rx_en,
  output logic       pd_en,
  output logic       tdc_arm
);

  // Codes are {range[2:0], coarse[2:0], fine[4:0]}, one per update. Selects are
  // {phase edge[7:0], select[3:0]}, the first at edge 0 giving the start.
  logic [10:0] codes [0:255];
  logic [11:0] selects [0:255];
  string       code_file, select_file;
  int          code_count = 0;
  int          select_count = 0;
  int          update = 0;
  int          next_select = 1;
  int          phase_edges = 0;
  int          select_delay = 0;
  int          run = 0;

  task automatic apply(input logic [10:0] code);
    for (int i = 0; i < 7; i++)
      range_t[i] = code[10:8] > 3'(i);
    for (int i = 0; i < 4; i++)
      coarse_t[i] = code[7:5] > 3'(i);
    for (int i = 0; i < 5; i++)
      fine_b[i] = code[i];
  endtask

  task automatic show(input logic [3:0] number);
    for (int i = 0; i < 8; i++)
      strobe_sel[i] = number == 4'(i);
  endtask

  initial begin
    rx_en = 1'b1;
    pd_en = 1'b1;
    tdc_arm = 1'b0;
    // ngspice reads a word after = as a parameter, so a run passes its number, not file names
    if (!$value$plusargs("run=%d", run) || !$value$plusargs("select_delay=%d", select_delay)) begin
      $display("switch_codes: +run= and +select_delay= are needed");
      $finish;
    end
    $sformat(code_file, "codes%0d.hex", run);
    $sformat(select_file, "selects%0d.hex", run);
    for (int i = 0; i < 256; i++) begin
      codes[i] = 'x;
      selects[i] = 'x;
    end
    $readmemh(code_file, codes);
    $readmemh(select_file, selects);
    while (code_count < 256 && !$isunknown(codes[code_count]))
      code_count++;
    while (select_count < 256 && !$isunknown(selects[select_count]))
      select_count++;
    if (code_count == 0 || select_count == 0 || selects[0][11:4] != 8'd0) begin
      $display("switch_codes: %s or %s holds no start", code_file, select_file);
      $finish;
    end
    apply(codes[0]);
    show(selects[0][3:0]);
  end

  // Range, coarse and fine change together at an update edge, as the controller's flops
  // change them. A bridge can pass x, and 0, x, 1 would be two edges, so only 0 to 1 counts.
  logic last_uclk = 1'b0;

  always @(uclk)
    if (uclk === 1'b0 || uclk === 1'b1) begin
      if (uclk && !last_uclk && update + 1 < code_count) begin
        update++;
        apply(codes[update]);
      end
      last_uclk = uclk;
    end

  // The select comes from the host's clock domain, so its instant is ours to choose: a set
  // delay after a given rising edge of the phase input.
  logic       last_phase = 1'b0;
  logic [3:0] pending;
  event       due;

  always @(due)
    #(select_delay) show(pending);

  always @(phase)
    if (phase === 1'b0 || phase === 1'b1) begin
      if (phase && !last_phase) begin
        phase_edges++;
        if (next_select < select_count && 32'(selects[next_select][11:4]) == phase_edges) begin
          pending = selects[next_select][3:0];
          next_select++;
          -> due;
        end
      end
      last_phase = phase;
    end

endmodule
