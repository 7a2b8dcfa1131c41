// Self-checking testbench of the row sequencer against the row table in clock counts.
`timescale 1ns / 1ps
module rowseq_tb;

  localparam real PERIOD = 62.5;
  localparam int FRAME_CLOCKS = 483;       // frame reset (17) plus the long capture up to the row start
  localparam int ROW_CLOCKS = 138;

  logic clk = 1'b0, start = 1'b0, sat = 1'b0;
  logic rst_n;                             // driven from x to 0 at time 0, a falling edge for the asynchronous reset
  logic pwr, park, sel, rst_b, cl_l, hd_l, cl_s, hd_s, cmp, orst, oph1, oph2, adc, long_first, busy;

  rowseq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0, checks = 0, unknown_outputs = 0;
  int k = -1;                              // clocks since start was taken, -1 when idle
  logic expect_long_first = 1'b1;

  // REFERENCE ROW TABLE
  // Levels after the rising edge that begins clock c of the row (c < 0 is the frame).
  function automatic logic [12:0] reference(input int at);
    logic p, pk, s, r, cll, hdl, cls, hds, cm, o, a;
    int c;
    c = at - FRAME_CLOCKS;
    if (at < 0) return 13'b0101000001000 ;
    if (c < 0) begin
      r = !(at < 17);
      return {1'b0, 1'b1, 1'b0, r, 4'b0000, 1'b0, 1'b1, 1'b0, 2'b00};
    end
    if (c >= ROW_CLOCKS) return 13'b0101000001000;
    p = !(c >= 36 && c < 49) && c < 138;
    pk = !p;
    s = !(c >= 36 && c < 49) && c < 138;
    r = !((c >= 17 && c < 33) || (c >= 66 && c < 82));
    cll = c < 16;
    hdl = c < 35;
    cls = c >= 36 && c < 65;
    hds = c >= 36 && c < 84;
    cm = c == 85;
    o = !((c >= 87 && c < 112) || (c >= 113 && c < 138));
    a = (c >= 50 && c < 86) || (c >= 87 && c < 111) || (c >= 113 && c < 137);
    return {p, pk, s, r, cll, hdl, cls, hds, cm, o, a, 2'b00};
  endfunction

  // Output phases follow orst by half a clock: oph1 is high from 87.5 to 112.5, oph2 from 113.5 to 138.5.
  function automatic logic [1:0] phases(input int at);
    int c;
    c = at - FRAME_CLOCKS;
    return {c >= 87 && c < 112, c >= 113 && c < 138};
  endfunction

  task automatic compare(input string name, input logic got, input logic want);
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 10) $display("mismatch %s at clock %0d: got %b, want %b", name, k, got, want);
    end
  endtask

  // CHECK AFTER EACH RISING EDGE
  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      logic [12:0] want;
      if (k >= 0) k++;
      else if (busy === 1'b1) k = 0;
      want = reference(k);
      compare("pwr", pwr, want[12]);
      compare("park", park, want[11]);
      compare("sel", sel, want[10]);
      compare("rst_b", rst_b, want[9]);
      compare("cl_l", cl_l, want[8]);
      compare("hd_l", hd_l, want[7]);
      compare("cl_s", cl_s, want[6]);
      compare("hd_s", hd_s, want[5]);
      compare("cmp", cmp, want[4]);
      compare("orst", orst, want[3]);
      compare("adc", adc, want[2]);
      compare("busy", busy, k >= 0 && k < FRAME_CLOCKS + ROW_CLOCKS);
      if (k == FRAME_CLOCKS + ROW_CLOCKS) begin
        compare("long_first", long_first, expect_long_first);
        k = -1;
      end
    end
  end

  // CHECK AFTER EACH FALLING EDGE
  always @(negedge clk) begin
    #1;
    if (rst_n) begin
      logic [1:0] want;
      want = phases(k);
      compare("oph1", oph1, want[1]);
      compare("oph2", oph2, want[0]);
    end
  end

  // EFFECTIVE CAPTURES
  // Each capture is counted from its reset release to its signal clamp, plus the hold delay of the reset level.
  realtime release_time[$], clamp_l, clamp_s, hold_l, hold_s;
  always @(posedge rst_b) if (rst_n && busy) release_time.push_back($realtime);
  always @(negedge cl_l) if (rst_n) clamp_l = $realtime;
  always @(negedge cl_s) if (rst_n) clamp_s = $realtime;
  always @(negedge hd_l) if (rst_n) hold_l = $realtime;
  always @(negedge hd_s) if (rst_n) hold_s = $realtime;

  task automatic read_row(input logic saturated);
    sat = 1'b0;
    expect_long_first = !saturated;
    release_time.delete();
    @(negedge clk) start = 1'b1;
    @(posedge clk) #2 start = 1'b0;
    // The comparator latch answers during the cmp clock.
    wait (cmp === 1'b1);
    @(negedge clk) sat = saturated;
    wait (busy === 1'b0);
    @(posedge clk);
    if (release_time.size() != 3) begin
      failures++;
      $display("expected three reset releases in a frame and row, saw %0d", release_time.size());
    end else begin
      checks += 4;
      if ($rtoi((clamp_l - release_time[0]) / PERIOD + 0.5) != 482) failures++;
      if ($rtoi((hold_l - release_time[1]) / PERIOD + 0.5) != 2) failures++;
      if ($rtoi((clamp_s - release_time[1]) / PERIOD + 0.5) != 32) failures++;
      if ($rtoi((hold_s - release_time[2]) / PERIOD + 0.5) != 2) failures++;
      $display("long_capture_clocks = %0d", $rtoi((clamp_l - release_time[0]) / PERIOD + 0.5) - $rtoi((hold_l - release_time[1]) / PERIOD + 0.5));
      $display("short_capture_clocks = %0d", $rtoi((clamp_s - release_time[1]) / PERIOD + 0.5) - $rtoi((hold_s - release_time[2]) / PERIOD + 0.5));
    end
  endtask

  // RESET TEST
  // Every output must be known while reset is asserted and after it, including a reset in mid-row.
  task automatic check_known(input string when);
    logic [14:0] outputs;
    outputs = {pwr, park, sel, rst_b, cl_l, hd_l, cl_s, hd_s, cmp, orst, oph1, oph2, adc, long_first, busy};
    for (int i = 0; i < 15; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
      unknown_outputs++;
      $display("unknown output bit %0d %s", i, when);
    end
  endtask

  initial begin
    rst_n = 1'b0;
    #1 check_known("during reset");
    repeat (3) @(posedge clk);
    #5 rst_n = 1'b1;
    #1 check_known("after reset");

    read_row(1'b0);
    read_row(1'b1);
    read_row(1'b0);

    // reset in the middle of a row
    @(negedge clk) start = 1'b1;
    @(posedge clk) #1 start = 1'b0;
    repeat (FRAME_CLOCKS + 40) @(posedge clk);
    #3 rst_n = 1'b0;
    #1 check_known("in a mid-row reset");
    checks++;
    if (pwr !== 1'b0 || park !== 1'b1 || sel !== 1'b0 || rst_b !== 1'b1 || orst !== 1'b1) begin
      failures++;
      $display("mid-row reset did not return the column to power-down");
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
