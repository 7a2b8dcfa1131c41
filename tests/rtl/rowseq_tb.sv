// Self-checking testbench of the row sequencer against its row and frame tables in clock counts, compressed and on silicon.
`timescale 1ns / 1ps
module rowseq_tb;

  localparam real PERIOD = 62.5;

  logic clk = 1'b0;
  logic rst_n;                             // driven from x to 0 at time 0, a falling edge for the asynchronous reset

  always #(PERIOD / 2) clk = ~clk;

  // Compressed mode as in the benches, and silicon timing with a frame just long enough to overlap twice.
  rowseq_check #(.LONG(480), .ROWS(8), .ROW_BITS(8), .ROW_CLOCKS(139), .LEAD_ROWS(4), .RELEASE_AT(90),
                 .FRAMES(2), .NAME("compressed_")) compressed (.clk(clk), .rst_n(rst_n));
  rowseq_check #(.LONG(480000), .ROWS(18), .ROW_BITS(5), .ROW_CLOCKS(30108), .LEAD_ROWS(16), .RELEASE_AT(1742),
                 .FRAMES(1), .NAME("silicon_")) silicon (.clk(clk), .rst_n(rst_n));

  initial begin
    rst_n = 1'b0;
    #1;
    compressed.check_known("during reset");
    silicon.check_known("during reset");
    repeat (3) @(posedge clk);
    #5 rst_n = 1'b1;
    #1;
    compressed.check_known("after reset");
    silicon.check_known("after reset");

    fork
      compressed.run();
      silicon.run();
    join

    // reset in the middle of a read row
    fork
      compressed.start_frame();
    join
    repeat (5 * 139 + 40) @(posedge clk);
    #3 rst_n = 1'b0;
    #1;
    compressed.check_known("in a mid-frame reset");
    compressed.check_idle("mid-frame reset");
    silicon.check_known("in a mid-frame reset");

    $display("checks = %0d", compressed.checks + silicon.checks);
    $display("failures = %0d", compressed.failures + silicon.failures);
    $display("unknown_outputs = %0d", compressed.unknown_outputs + silicon.unknown_outputs);
    $finish;
  end

endmodule

module rowseq_check #(
    parameter int LONG = 480,
    parameter int ROWS = 8,
    parameter int ROW_BITS = 8,
    parameter int ROW_CLOCKS = 139,        // expected, not taken from the design
    parameter int LEAD_ROWS = 4,
    parameter int RELEASE_AT = 90,
    parameter int FRAMES = 1,
    parameter string NAME = ""
) (
    input logic clk,
    input logic rst_n
);

  localparam real PERIOD = 62.5;
  localparam int SHORT = LONG / 16;
  localparam int S = SHORT - 30;           // shift of every edge from the short capture on, against the compressed row
  localparam int SLOTS = LEAD_ROWS + ROWS;
  localparam int FRAME_CLOCKS = SLOTS * ROW_CLOCKS;
  localparam int BIAS_LEAD = 32;

  logic start = 1'b0, sat = 1'b0;
  logic pwr, park, sel, rst_b, cl_l, hd_l, cl_s, hd_s, cmp, orst, oph1, oph2, adc, long_first, busy;
  logic frame_rst, bias_sleep;
  logic [ROW_BITS-1:0] row_addr, frame_addr;

  rowseq #(.LONG(LONG), .ROWS(ROWS), .ROW_BITS(ROW_BITS)) dut (.*);

  int failures = 0, checks = 0, unknown_outputs = 0;
  int k = -1;                              // clocks since start was taken, -1 when idle

  function automatic logic saturated(input int row);
    return row % 3 == 1;
  endfunction

  // REFERENCE TABLES
  // Levels after the rising edge that begins clock k of the frame.
  typedef struct packed {
    logic pwr, park, sel, rst_b, cl_l, hd_l, cl_s, hd_s, cmp, orst, adc, busy, frame_rst, bias_sleep;
  } levels_t;

  function automatic string line_name(input int bit_index);
    case (bit_index)
      13: return "pwr";
      12: return "park";
      11: return "sel";
      10: return "rst_b";
      9: return "cl_l";
      8: return "hd_l";
      7: return "cl_s";
      6: return "hd_s";
      5: return "cmp";
      4: return "orst";
      3: return "adc";
      2: return "busy";
      1: return "frame_rst";
      default: return "bias_sleep";
    endcase
  endfunction

  function automatic levels_t reference(input int at);
    levels_t want;
    int slot, c;
    logic read, next_read;
    want = '0;
    want.park = 1;
    want.rst_b = 1;
    want.orst = 1;
    want.bias_sleep = 1;
    if (at < 0 || at >= FRAME_CLOCKS) return want;
    slot = at / ROW_CLOCKS;
    c = at % ROW_CLOCKS;
    read = slot >= LEAD_ROWS;
    next_read = slot + 1 >= LEAD_ROWS && slot + 1 < SLOTS;
    want.busy = 1;
    want.frame_rst = slot < ROWS && c >= RELEASE_AT - 17 && c < RELEASE_AT;
    want.bias_sleep = !((read && (c < 36 || (c >= 49 + S - BIAS_LEAD && c < 138 + S)))
                        || (next_read && c >= ROW_CLOCKS - BIAS_LEAD));
    if (!read || c >= 138 + S) return want;
    want.pwr = !(c >= 36 && c < 49 + S);
    want.park = !want.pwr;
    want.sel = want.pwr;
    want.rst_b = !((c >= 17 && c < 33) || (c >= 66 + S && c < 82 + S));
    want.cl_l = c < 16;
    want.hd_l = c < 35;
    want.cl_s = c >= 36 && c < 65 + S;
    want.hd_s = c >= 36 && c < 84 + S;
    want.cmp = c == 85 + S;
    want.orst = !((c >= 87 + S && c < 112 + S) || (c >= 113 + S && c < 138 + S));
    want.adc = (c >= 50 + S && c < 86 + S) || (c >= 87 + S && c < 111 + S) || (c >= 113 + S && c < 137 + S);
    return want;
  endfunction

  // The bank output switches close half a clock after orst falls and open half a clock before it rises:
  // oph1 is high from 87.5 to 111.5 and oph2 from 113.5 to 137.5 (plus S).
  function automatic logic [1:0] phases(input int at);
    int slot, c;
    if (at < 0 || at >= FRAME_CLOCKS) return 2'b00;
    slot = at / ROW_CLOCKS;
    c = at % ROW_CLOCKS;
    if (slot < LEAD_ROWS) return 2'b00;
    return {c >= 87 + S && c < 111 + S, c >= 113 + S && c < 137 + S};
  endfunction

  task automatic compare(input string name, input logic got, input logic want);
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 10) $display("%smismatch %s at clock %0d: got %b, want %b", NAME, name, k, got, want);
    end
  endtask

  task automatic fail(input string what);
    failures++;
    if (failures <= 10) $display("%s%s", NAME, what);
  endtask

  // CHECK AFTER EACH RISING EDGE
  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      levels_t want, got;
      int slot, c;
      if (k >= 0) k++;
      else if (busy === 1'b1) k = 0;
      if (k >= FRAME_CLOCKS) k = busy === 1'b1 ? 0 : -1;   // a frame started on the last clock follows directly
      want = reference(k);
      got = {pwr, park, sel, rst_b, cl_l, hd_l, cl_s, hd_s, cmp, orst, adc, busy, frame_rst, bias_sleep};
      checks += $bits(got);
      if (got !== want)
        for (int i = $bits(got) - 1; i >= 0; i--) if (got[i] !== want[i]) begin
          failures++;
          if (failures <= 10) $display("%smismatch %s at clock %0d: got %b, want %b", NAME, line_name(i), k, got[i], want[i]);
        end
      if (k >= 0) begin
        slot = k / ROW_CLOCKS;
        c = k % ROW_CLOCKS;
        if (want.frame_rst) compare("frame_addr", frame_addr === ROW_BITS'(slot), 1'b1);
        if (slot >= LEAD_ROWS && (want.sel || !want.rst_b))
          compare("row_addr", row_addr === ROW_BITS'(slot - LEAD_ROWS), 1'b1);
        if (slot >= LEAD_ROWS && c >= 87 + S)
          compare("long_first", long_first, !saturated(slot - LEAD_ROWS));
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

  // COMPARATOR
  // sat holds the opposite answer until the latch decides during the cmp clock.
  always @(negedge clk)
    if (cmp === 1'b1) sat = saturated(int'(row_addr));
    else if (cl_l === 1'b1) sat = !saturated(int'(row_addr));

  // ROW DECODERS AND EDGES
  // A release must not share a clock edge with a sampling-switch opening, an ADC sample or a cmp edge,
  // and the released row is never the one selected.
  logic [ROWS-1:0] selected;
  logic [5:0] edges_before = '0;
  logic frame_rst_before = 1'b0;
  always_comb
    for (int row = 0; row < ROWS; row++) selected[row] = sel === 1'b1 && row_addr === ROW_BITS'(row);

  always @(selected) if (rst_n && $countones(selected) > 1) fail("two rows selected at once");

  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      logic [5:0] edges;
      edges = {cl_l, hd_l, cl_s, hd_s, adc, cmp};
      checks += 2;
      if (frame_rst === 1'b1 && sel === 1'b1 && frame_addr === row_addr) fail("released row is selected");
      if (frame_rst_before === 1'b1 && frame_rst === 1'b0
          && ((edges_before[5:1] & ~edges[5:1]) != 0 || edges_before[0] !== edges[0]))
        fail($sformatf("frame release at clock %0d shares its edge with a sampling edge", k));
      edges_before = edges;
      frame_rst_before = frame_rst;
    end
  end

  // EFFECTIVE CAPTURES
  // The long capture runs from the frame release to the row's cl_l opening, the short one from the second
  // CDS reset release to the cl_s opening, each less the hold delay of its reset level.
  realtime frame_release[ROWS], release_l, release_s, clamp_l, clamp_s;
  int overlapped = 0, rows_timed = 0;
  int first_long = -1, first_short = -1;
  int current_row;

  always @(negedge frame_rst) if (rst_n) begin
    frame_release[frame_addr] = $realtime;
    if (k / ROW_CLOCKS >= LEAD_ROWS) overlapped++;
  end
  always @(negedge cl_l) if (rst_n) begin
    clamp_l = $realtime;
    current_row = row_addr;
  end
  always @(posedge rst_b) if (rst_n && busy) begin
    if (hd_l === 1'b1) release_l = $realtime;
    else release_s = $realtime;
  end
  always @(negedge cl_s) if (rst_n) clamp_s = $realtime;

  function automatic int clocks(input realtime span);
    return $rtoi(span / PERIOD + (span >= 0 ? 0.5 : -0.5));
  endfunction

  always @(negedge hd_s) if (rst_n) begin
    int long_clocks, short_clocks, hold_s;
    long_clocks = clocks(clamp_l - frame_release[current_row]);
    short_clocks = clocks(clamp_s - release_l);
    hold_s = clocks($realtime - release_s);
    checks += 3;
    if (long_clocks != LONG + 2) fail($sformatf("row %0d long capture %0d clocks", current_row, long_clocks));
    if (short_clocks != SHORT + 2) fail($sformatf("row %0d short capture %0d clocks", current_row, short_clocks));
    if (hold_s != 2) fail($sformatf("row %0d bank S holds %0d clocks after its release", current_row, hold_s));
    if (current_row == LEAD_ROWS) begin
      first_long = long_clocks - hold_s;
      first_short = short_clocks - hold_s;
    end
    rows_timed++;
  end

  always @(negedge hd_l) if (rst_n) begin
    checks++;
    if (clocks($realtime - release_l) != 2) fail($sformatf("row %0d bank L holds %0d clocks after its release",
                                                          row_addr, clocks($realtime - release_l)));
  end

  // FRAMES
  task automatic start_frame();
    @(negedge clk) start = 1'b1;
    @(posedge clk) #2 start = 1'b0;
  endtask

  task automatic run();
    overlapped = 0;
    rows_timed = 0;
    for (int frame = 0; frame < FRAMES; frame++) begin
      start_frame();
      wait (busy === 1'b1);
      wait (busy === 1'b0);
    end
    @(posedge clk);
    checks += 2;
    if (rows_timed != FRAMES * ROWS) fail($sformatf("%0d rows timed in %0d frames of %0d", rows_timed, FRAMES, ROWS));
    if (overlapped != FRAMES * (ROWS - LEAD_ROWS))
      fail($sformatf("%0d frame releases during a read, want %0d", overlapped, FRAMES * (ROWS - LEAD_ROWS)));
    $display("%slong_capture_clocks = %0d", NAME, first_long);
    $display("%sshort_capture_clocks = %0d", NAME, first_short);
    $display("%soverlapped_releases = %0d", NAME, overlapped);
  endtask

  // RESET TEST
  // Every output must be known while reset is asserted and after it, including a reset in mid-frame.
  task automatic check_known(input string when);
    logic [18+2*ROW_BITS-1:0] outputs;
    outputs = {pwr, park, sel, rst_b, cl_l, hd_l, cl_s, hd_s, cmp, orst, oph1, oph2, adc, long_first, busy,
               frame_rst, bias_sleep, row_addr, frame_addr};
    for (int i = 0; i < $bits(outputs); i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
      unknown_outputs++;
      $display("%sunknown output bit %0d %s", NAME, i, when);
    end
  endtask

  task automatic check_idle(input string when);
    checks++;
    if (pwr !== 1'b0 || park !== 1'b1 || sel !== 1'b0 || rst_b !== 1'b1 || orst !== 1'b1 || frame_rst !== 1'b0
        || bias_sleep !== 1'b1)
      fail($sformatf("%s did not return the column to power-down", when));
  endtask

endmodule
