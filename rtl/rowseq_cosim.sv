// Vector wrapper that runs the row sequencer inside ngspice's d_cosim through Icarus, with its own 16 MHz clock.
`timescale 1ns / 1ps
module rowseq_cosim #(
    parameter int BENCH_ROWS = 8         // rows of pixels in a bench
) (
    input  logic [2:0] in,               // rst_n start sat
    output logic [2*BENCH_ROWS+13:0] out
);

  // OUTPUT ORDER
  // From the most significant bit, which is the first node of the XSPICE vector:
  //   pwr park cl_l hd_l cl_s hd_s cmp orst oph1 oph2 adc long_first busy (13 shared column lines),
  //   bias_sleep,
  //   sel[0] .. sel[BENCH_ROWS-1],
  //   rst_b[0] .. rst_b[BENCH_ROWS-1] (rst_b[BENCH_ROWS-1] is out[0]).
  localparam int ROW_BITS = 8;

  // CLOCK
  // The clock stays in Icarus because it reaches no analog node, and an analog clock would cost the transient
  // a few dozen time points every period.
  logic clk = 1'b0;
  always #31.25 clk = ~clk;

  logic pwr, park, sel, rst_b, cl_l, hd_l, cl_s, hd_s, cmp, orst, oph1, oph2, adc, long_first, busy;
  logic frame_rst, bias_sleep;
  logic [ROW_BITS-1:0] row_addr, frame_addr;
  logic [BENCH_ROWS-1:0] row_sel, row_rst_b;

  rowseq #(.ROWS(BENCH_ROWS), .ROW_BITS(ROW_BITS)) sequencer (
      .clk(clk), .rst_n(in[2]), .start(in[1]), .sat(in[0]),
      .pwr(pwr), .park(park), .sel(sel), .rst_b(rst_b), .cl_l(cl_l), .hd_l(hd_l), .cl_s(cl_s), .hd_s(hd_s),
      .cmp(cmp), .orst(orst), .oph1(oph1), .oph2(oph2), .adc(adc), .long_first(long_first), .busy(busy),
      .row_addr(row_addr), .frame_addr(frame_addr), .frame_rst(frame_rst), .bias_sleep(bias_sleep)
  );

  // ROW DECODERS
  always_comb
    for (int row = 0; row < BENCH_ROWS; row++) begin
      row_sel[BENCH_ROWS-1-row] = sel && row_addr == ROW_BITS'(row);
      row_rst_b[BENCH_ROWS-1-row] = !((!rst_b && row_addr == ROW_BITS'(row))
                                      || (frame_rst && frame_addr == ROW_BITS'(row)));
    end

  assign out = {pwr, park, cl_l, hd_l, cl_s, hd_s, cmp, orst, oph1, oph2, adc, long_first, busy,
                bias_sleep, row_sel, row_rst_b};

endmodule
