// Row sequencer for the aurcol column: frame reset, both CDS sample pairs, the saturation decision and the output phases.
module rowseq #(
    parameter int LONG = 480,            // long capture in clocks (480,000 on silicon)
    parameter int RATIO = 16,            // long over short capture
    parameter int COUNT_BITS = 19
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,                  // read one row, beginning with its frame reset
    input  logic sat,                    // comparator latch, valid from CMP_AT + 1
    output logic pwr,
    output logic park,
    output logic sel,
    output logic rst_b,
    output logic cl_l,
    output logic hd_l,
    output logic cl_s,
    output logic hd_s,
    output logic cmp,
    output logic orst,
    output logic oph1,
    output logic oph2,
    output logic adc,
    output logic long_first,             // S1 is the long sample
    output logic busy
);

  // ROW TABLE
  // Each capture counts from its reset release and is sampled t_d = 2 clocks after its signal edge,
  // so the effective captures are exactly LONG and LONG / RATIO.
  localparam int SHORT = LONG / RATIO;
  localparam int HOLD_DELAY = 2;
  localparam int RESET_CLOCKS = 16;
  localparam int CL_L_OPEN = 16;
  localparam int RESET_L_START = CL_L_OPEN + 1;
  localparam int RESET_L_END = RESET_L_START + RESET_CLOCKS;
  localparam int HD_L_OPEN = RESET_L_END + HOLD_DELAY;
  localparam int SLEEP_START = HD_L_OPEN + 1;
  localparam int CL_S_OPEN = RESET_L_END + SHORT + HOLD_DELAY;
  localparam int SLEEP_END = CL_S_OPEN - 16;
  localparam int RESET_S_START = CL_S_OPEN + 1;
  localparam int RESET_S_END = RESET_S_START + RESET_CLOCKS;
  localparam int HD_S_OPEN = RESET_S_END + HOLD_DELAY;
  localparam int CMP_AT = HD_S_OPEN + 1;
  localparam int S0_AT = CMP_AT + 1;
  localparam int PHASE_CLOCKS = 24;
  localparam int OPH1_START = S0_AT + 1;
  localparam int S1_AT = OPH1_START + PHASE_CLOCKS;
  localparam int ORST_AT = S1_AT + 1;
  localparam int OPH2_START = ORST_AT + 1;
  localparam int S2_AT = OPH2_START + PHASE_CLOCKS;
  localparam int ROW_END = S2_AT + 1;
  localparam int ADC_S0_START = SLEEP_END + 1;    // the ADC capacitor tracks from the wake, as it may hold a saturated sample

  // FRAME TABLE
  // The frame reset is released FRAME_RELEASE clocks into the frame, and the row starts so that
  // bank L clamps the signal exactly LONG + HOLD_DELAY clocks after that release.
  localparam int FRAME_RELEASE = RESET_CLOCKS + 1;
  localparam int FRAME_END = FRAME_RELEASE + LONG + HOLD_DELAY - CL_L_OPEN;

  typedef enum logic [1:0] {IDLE, FRAME, ROW} state_t;

  state_t state, state_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic oph1_early, oph2_early;

  // STATE AND COUNTER
  always_comb begin
    state_next = state;
    count_next = count + 1'b1;
    case (state)
      IDLE: begin
        count_next = '0;
        if (start) state_next = FRAME;
      end
      FRAME: if (count == COUNT_BITS'(FRAME_END - 1)) begin
        state_next = ROW;
        count_next = '0;
      end
      ROW: if (count == COUNT_BITS'(ROW_END - 1)) begin
        state_next = IDLE;
        count_next = '0;
      end
      default: state_next = IDLE;
    endcase
  end

  function automatic logic in_window(input logic [COUNT_BITS-1:0] at, input int first, input int last);
    return at >= COUNT_BITS'(first) && at < COUNT_BITS'(last);
  endfunction

  // REGISTERED DECODE
  // Outputs are decoded from the next state, so each line changes on the clock edge that starts its clock.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      pwr <= 1'b0;
      park <= 1'b1;
      sel <= 1'b0;
      rst_b <= 1'b1;
      cl_l <= 1'b0;
      hd_l <= 1'b0;
      cl_s <= 1'b0;
      hd_s <= 1'b0;
      cmp <= 1'b0;
      orst <= 1'b1;
      oph1_early <= 1'b0;
      oph2_early <= 1'b0;
      adc <= 1'b0;
      long_first <= 1'b1;
      busy <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      busy <= state_next != IDLE;
      if (state_next == ROW) begin
        pwr <= !in_window(count_next, SLEEP_START, SLEEP_END) && count_next < COUNT_BITS'(ROW_END);
        park <= in_window(count_next, SLEEP_START, SLEEP_END);
        sel <= !in_window(count_next, SLEEP_START, SLEEP_END);
        rst_b <= !(in_window(count_next, RESET_L_START, RESET_L_END) || in_window(count_next, RESET_S_START, RESET_S_END));
        cl_l <= in_window(count_next, 0, CL_L_OPEN);
        hd_l <= in_window(count_next, 0, HD_L_OPEN);
        cl_s <= in_window(count_next, SLEEP_START, CL_S_OPEN);
        hd_s <= in_window(count_next, SLEEP_START, HD_S_OPEN);
        cmp <= in_window(count_next, CMP_AT, CMP_AT + 1);
        orst <= !(in_window(count_next, OPH1_START, ORST_AT) || in_window(count_next, OPH2_START, ROW_END));
        oph1_early <= in_window(count_next, OPH1_START, ORST_AT);
        oph2_early <= in_window(count_next, OPH2_START, S2_AT + 1);
        adc <= in_window(count_next, ADC_S0_START, S0_AT) || in_window(count_next, OPH1_START, S1_AT)
               || in_window(count_next, OPH2_START, S2_AT);
      end else begin
        pwr <= 1'b0;
        park <= 1'b1;
        sel <= 1'b0;
        rst_b <= !(state_next == FRAME && count_next < COUNT_BITS'(FRAME_RELEASE));
        cl_l <= 1'b0;
        hd_l <= 1'b0;
        cl_s <= 1'b0;
        hd_s <= 1'b0;
        cmp <= 1'b0;
        orst <= 1'b1;
        oph1_early <= 1'b0;
        oph2_early <= 1'b0;
        adc <= 1'b0;
      end
      if (state == ROW && count == COUNT_BITS'(S0_AT)) long_first <= !sat;
    end
  end

  // OUTPUT PHASES
  // The bank output switches move half a clock after orst, so a bank never meets the bus while orst
  // still holds it at vcl (break before make at clocks OPH1_START, ORST_AT and OPH2_START).
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      oph1 <= 1'b0;
      oph2 <= 1'b0;
    end else begin
      oph1 <= oph1_early;
      oph2 <= oph2_early;
    end
  end

endmodule
