// Row sequencer for the aurcol column: overlapped frame resets, both CDS sample pairs, the saturation decision and the output phases.
module rowseq #(
    parameter int LONG = 480,            // long capture in clocks (480,000 on silicon)
    parameter int RATIO = 16,            // long over short capture
    parameter int COUNT_BITS = 19,
    parameter int ROWS = 240,            // rows a frame
    parameter int ROW_BITS = 8,
    parameter int BIAS_LEAD = 32         // clocks by which colbias wakes ahead of each pwr rising edge
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,                  // read one frame
    input  logic sat,                    // comparator latch, valid from CMP_AT + 1
    output logic pwr,
    output logic park,
    output logic sel,
    output logic rst_b,                  // CDS resets of the read row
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
    output logic busy,
    output logic [ROW_BITS-1:0] row_addr,
    output logic [ROW_BITS-1:0] frame_addr,
    output logic frame_rst,              // reset of row frame_addr held, released on the falling edge
    output logic bias_sleep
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
  // Rows are read back to back, one a slot. The frame reset of row r + LEAD_ROWS is released during the slot
  // of row r, RELEASE_AT clocks into it, which leaves exactly LONG + HOLD_DELAY clocks to that row's own
  // cl_l opening. The first LEAD_ROWS slots of a frame release rows and read nothing.
  localparam int FRAME_RESET_CLOCKS = RESET_CLOCKS + 1;
  localparam int CAPTURE_LEAD = LONG + HOLD_DELAY - CL_L_OPEN;   // release to the start of the row's own slot
  localparam int PAD_LIMIT = 64;

  function automatic int lead_rows(input int row_clocks);
    return (CAPTURE_LEAD + row_clocks - 1) / row_clocks;
  endfunction

  function automatic int release_at(input int row_clocks);
    return lead_rows(row_clocks) * row_clocks - CAPTURE_LEAD;
  endfunction

  // A release may not share a clock edge with a sampling-switch opening, an ADC sampling edge or either
  // edge of cmp, and its reset must fit in the slot.
  function automatic bit release_clear(input int at);
    return at >= FRAME_RESET_CLOCKS && at != CL_L_OPEN && at != HD_L_OPEN && at != CL_S_OPEN
           && at != HD_S_OPEN && at != CMP_AT && at != S0_AT && at != S1_AT && at != S2_AT;
  endfunction

  // Idle clocks after S2 that move the release off every sampling edge (none on silicon, one when compressed).
  function automatic int row_pad();
    for (int pad = 0; pad < PAD_LIMIT; pad++)
      if (release_clear(release_at(ROW_END + pad))) return pad;
    return PAD_LIMIT;
  endfunction

  localparam int ROW_PAD = row_pad();
  localparam int ROW_CLOCKS = ROW_END + ROW_PAD;
  localparam int LEAD_ROWS = lead_rows(ROW_CLOCKS);
  localparam int RELEASE_AT = release_at(ROW_CLOCKS);
  localparam int FRAME_RESET_START = RELEASE_AT - FRAME_RESET_CLOCKS;
  localparam int SLOTS = LEAD_ROWS + ROWS;
  localparam int SLOT_BITS = $clog2(SLOTS + 1);

  localparam int WAKE_AT = SLEEP_END > BIAS_LEAD ? SLEEP_END - BIAS_LEAD : 0;

  if (ROW_PAD >= PAD_LIMIT) $error("rowseq: no clear release clock within PAD_LIMIT idle clocks");
  if (LEAD_ROWS < 1) $error("rowseq: the long capture is shorter than one row");
  if (BIAS_LEAD > ROW_CLOCKS) $error("rowseq: BIAS_LEAD longer than a row");
  if (ROW_CLOCKS > 2 ** COUNT_BITS || ROWS > 2 ** ROW_BITS) $error("rowseq: counter too narrow");

  typedef enum logic {IDLE, FRAME} state_t;

  state_t state, state_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic [SLOT_BITS-1:0] slot, slot_next;
  logic read_next, release_next, read_follows;
  logic oph1_early, oph2_early;

  // STATE AND COUNTERS
  always_comb begin
    state_next = state;
    count_next = count + 1'b1;
    slot_next = slot;
    case (state)
      IDLE: begin
        count_next = '0;
        slot_next = '0;
        if (start) state_next = FRAME;
      end
      FRAME: if (count == COUNT_BITS'(ROW_CLOCKS - 1)) begin
        count_next = '0;
        if (slot == SLOT_BITS'(SLOTS - 1)) state_next = IDLE;
        else slot_next = slot + 1'b1;
      end
      default: state_next = IDLE;
    endcase
  end

  // Slot s reads row s - LEAD_ROWS and releases row s.
  assign read_next = state_next == FRAME && slot_next >= SLOT_BITS'(LEAD_ROWS);
  assign release_next = state_next == FRAME && slot_next < SLOT_BITS'(ROWS);
  assign read_follows = state_next == FRAME && slot_next >= SLOT_BITS'(LEAD_ROWS - 1)
                        && slot_next < SLOT_BITS'(SLOTS - 1);

  function automatic logic in_window(input logic [COUNT_BITS-1:0] at, input int first, input int last);
    return at >= COUNT_BITS'(first) && at < COUNT_BITS'(last);
  endfunction

  // REGISTERED DECODE
  // Outputs are decoded from the next state, so each line changes on the clock edge that starts its clock.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      slot <= '0;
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
      row_addr <= '0;
      frame_addr <= '0;
      frame_rst <= 1'b0;
      bias_sleep <= 1'b1;
    end else begin
      state <= state_next;
      count <= count_next;
      slot <= slot_next;
      busy <= state_next != IDLE;

      // read row
      if (read_next && count_next < COUNT_BITS'(ROW_END)) begin
        pwr <= !in_window(count_next, SLEEP_START, SLEEP_END);
        park <= in_window(count_next, SLEEP_START, SLEEP_END);
        sel <= !in_window(count_next, SLEEP_START, SLEEP_END);
        rst_b <= !(in_window(count_next, RESET_L_START, RESET_L_END) || in_window(count_next, RESET_S_START, RESET_S_END));
        cl_l <= in_window(count_next, 0, CL_L_OPEN);
        hd_l <= in_window(count_next, 0, HD_L_OPEN);
        cl_s <= in_window(count_next, SLEEP_START, CL_S_OPEN);
        hd_s <= in_window(count_next, SLEEP_START, HD_S_OPEN);
        cmp <= in_window(count_next, CMP_AT, CMP_AT + 1);
        orst <= !(in_window(count_next, OPH1_START, ORST_AT) || in_window(count_next, OPH2_START, ROW_END));
        oph1_early <= in_window(count_next, OPH1_START, S1_AT);
        oph2_early <= in_window(count_next, OPH2_START, S2_AT);
        adc <= in_window(count_next, ADC_S0_START, S0_AT) || in_window(count_next, OPH1_START, S1_AT)
               || in_window(count_next, OPH2_START, S2_AT);
      end else begin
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
      end
      if (read_next) row_addr <= ROW_BITS'(slot_next - SLOT_BITS'(LEAD_ROWS));
      if (state == FRAME && count == COUNT_BITS'(S0_AT) && slot >= SLOT_BITS'(LEAD_ROWS)) long_first <= !sat;

      // frame reset
      frame_rst <= release_next && in_window(count_next, FRAME_RESET_START, RELEASE_AT);
      if (release_next) frame_addr <= ROW_BITS'(slot_next);

      // bias standby, awake from BIAS_LEAD clocks ahead of each pwr rising edge
      bias_sleep <= !((read_next && (in_window(count_next, 0, SLEEP_START)
                                     || in_window(count_next, WAKE_AT, ROW_END)))
                      || (read_follows && in_window(count_next, ROW_CLOCKS - BIAS_LEAD, ROW_CLOCKS)));
    end
  end

  // OUTPUT PHASES
  // The bank output switches close half a clock after orst releases the bus and open half a clock before orst
  // takes it back, so a bank never meets the bus while orst holds it at vcl (break before make at clocks
  // OPH1_START, ORST_AT, OPH2_START and ROW_END). Each opening is half a clock after its ADC sampling edge.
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
