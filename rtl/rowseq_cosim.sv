// Vector wrapper that runs the row sequencer inside ngspice's d_cosim through Icarus, with its own 16 MHz clock.
`timescale 1ns / 1ps
module rowseq_cosim (
    input  logic [2:0]  in,              // rst_n start sat
    output logic [14:0] out              // pwr park sel rst_b cl_l hd_l cl_s hd_s cmp orst oph1 oph2 adc long_first busy
);

  // CLOCK
  // The clock stays in Icarus because it reaches no analog node, and an analog clock would cost the transient
  // a few dozen time points every period.
  logic clk = 1'b0;
  always #31.25 clk = ~clk;

  rowseq sequencer (
      .clk(clk), .sat(in[0]), .start(in[1]), .rst_n(in[2]),
      .pwr(out[14]), .park(out[13]), .sel(out[12]), .rst_b(out[11]), .cl_l(out[10]), .hd_l(out[9]),
      .cl_s(out[8]), .hd_s(out[7]), .cmp(out[6]), .orst(out[5]), .oph1(out[4]), .oph2(out[3]),
      .adc(out[2]), .long_first(out[1]), .busy(out[0])
  );
endmodule
