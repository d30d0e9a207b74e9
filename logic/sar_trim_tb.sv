`timescale 1ns / 1ps

module sar_trim_tb;

  localparam real PERIOD = 50.0;
  localparam real CLOCK_DELAY = 5.0;
  localparam real LATCH_DELAY = 0.5;
  localparam real LSB_MV = 10.0;
  localparam real LATCH_OFFSET_MV = 1.3;
  localparam int PHASES = 20;
  localparam int EDGES_TO_DONE = 9;
  localparam int PERIODS_AFTER_DONE = 4;
  localparam int ABORT_EDGES = 9;
  localparam int EDGE_LIMIT = 16;
  localparam int REPORT_LIMIT = 20;

  logic clk = 1'b0;
  logic clk_dly = 1'b0;
  logic rst_n = 1'b0;
  logic cmp = 1'b0;
  logic done, cal, strobe_en, sign;
  logic [5:0] mag;

  sar_trim dut (
      .clk      (clk_dly),
      .rst_n    (rst_n),
      .cmp      (cmp),
      .done     (done),
      .cal      (cal),
      .strobe_en(strobe_en),
      .sign     (sign),
      .mag      (mag)
  );

  int failures = 0;
  int checks = 0;

  // clocks: the latch strobe, and the delayed copy that clocks the logic
  initial forever #(PERIOD / 2) clk = ~clk;

  initial begin
    #(CLOCK_DELAY);
    forever #(PERIOD / 2) clk_dly = ~clk_dly;
  end

  // channel model
  real untrimmed_mv = 0.0;
  real latch_offset_mv = 0.0;

  function automatic real dac_mv(logic code_sign, logic [5:0] code_mag, logic half_unit);
    real level;
    level = LSB_MV * (real'(code_mag) + (half_unit ? 0.5 : 0.0));
    return code_sign ? -level : level;
  endfunction

  always @(posedge clk)
    if (strobe_en === 1'b1) begin
      logic decision;
      decision = untrimmed_mv + dac_mv(sign, mag, done) + latch_offset_mv > 0.0;
      #(LATCH_DELAY) cmp = decision;
    end

  // Reference: the code that a comparator with this total input offset settles to, found
  // bit by bit with the same weights, each trial moving the total towards zero.
  function automatic void reference_code(input real offset_mv, output logic code_sign,
                                         output int code_mag);
    code_sign = offset_mv > 0.0;
    code_mag  = 0;
    for (int weight = 32; weight >= 1; weight /= 2) begin
      real left_mv;
      left_mv = code_sign ? offset_mv - LSB_MV * (code_mag + weight)
                          : offset_mv + LSB_MV * (code_mag + weight);
      if ((left_mv > 0.0) == code_sign) code_mag += weight;
    end
  endfunction

  // reference model of the search, stepped on the edges of the logic clock
  logic       model_done = 1'b0;
  logic       model_cal = 1'b1;
  logic       model_strobe_en = 1'b1;
  logic       model_sign = 1'b0;
  logic [5:0] model_mag = 6'd0;
  int         model_edges = 0;

  function automatic void reset_model();
    model_done      = 1'b0;
    model_cal       = 1'b1;
    model_strobe_en = 1'b1;
    model_sign      = 1'b0;
    model_mag       = 6'd0;
    model_edges     = 0;
  endfunction

  // The decision taken on an edge was made by the latch at the strobe before it, on the code
  // that the previous edge left.
  function automatic void step_model_rising();
    logic decision;
    int   bit_index;
    decision = untrimmed_mv + dac_mv(model_sign, model_mag, model_done) + latch_offset_mv > 0.0;
    model_edges++;
    if (model_edges == 2) model_sign = decision;
    else if (model_edges == 3) model_mag[5] = 1'b1;
    else if (model_edges > 3 && model_edges <= EDGES_TO_DONE) begin
      bit_index = EDGES_TO_DONE - model_edges;
      if (decision != model_sign) model_mag[bit_index] = 1'b0;
      if (bit_index > 0) model_mag[bit_index - 1] = 1'b1;
      else begin
        model_done      = 1'b1;
        model_strobe_en = 1'b0;
      end
    end
  endfunction

  function automatic void step_model_falling();
    if (model_done) model_cal = 1'b0;
  endfunction

  always @(negedge rst_n) reset_model();

  // outputs against the model 1 ps after every edge of the logic clock
  always @(posedge clk_dly or negedge clk_dly) begin
    logic rising;
    rising = clk_dly;
    if (rst_n === 1'b1) begin
      if (rising) step_model_rising();
      else step_model_falling();
    end
    #1ps;
    if (done === model_done && cal === model_cal && strobe_en === model_strobe_en &&
        sign === model_sign && mag === model_mag)
      check(1'b1, "");
    else
      check(1'b0, $sformatf("outputs %b %b %b %b %b, model %b %b %b %b %b, %0s edge, %0d after release",
                            done, cal, strobe_en, sign, mag, model_done, model_cal,
                            model_strobe_en, model_sign, model_mag, rising ? "rising" : "falling",
                            model_edges));
  end

  // outputs change only on an edge of the logic clock or when rst_n falls
  realtime clock_event_time = -1.0;
  realtime reset_event_time = -1.0;

  always @(posedge clk_dly or negedge clk_dly) clock_event_time = $realtime;

  always @(negedge rst_n) reset_event_time = $realtime;

  always @(done, cal, strobe_en, sign, mag) begin
    realtime changed;
    changed = $realtime;
    #1ps;
    if (changed == clock_event_time || changed == reset_event_time) check(1'b1, "");
    else check(1'b0, "output changed between edges of the logic clock");
  end

  // monitors
  int   edges = 0;
  int   done_edges = -1;
  realtime done_time = -1.0;
  realtime cal_fall_time = -1.0;
  realtime strobe_fall_time = -1.0;
  logic expected_sign = 1'b0;
  bit   watching = 1'b0;
  int   wrong_polarity = 0;

  always @(posedge clk_dly) edges++;

  always @(posedge done) begin
    done_time  = $realtime;
    done_edges = edges;
  end

  always @(negedge cal) cal_fall_time = $realtime;

  always @(negedge strobe_en) strobe_fall_time = $realtime;

  // The sign is cleared by rst_n and the magnitude a flop later by the synchronised
  // reset, so the polarity is watched only while rst_n is high.
  always @(sign or mag)
    if (watching && rst_n && mag != 6'd0 && sign !== expected_sign) wrong_polarity++;

  // A sign that switches on the same edge as a nonzero magnitude passes the code through the
  // opposite polarity for the skew between the flops, which zero-delay simulation hides.
  always @(posedge clk_dly) begin
    logic       sign_before;
    logic [5:0] mag_before;
    sign_before = sign;
    mag_before  = mag;
    #1ps;
    if (watching && rst_n && sign !== sign_before && (mag_before != 6'd0 || mag != 6'd0))
      wrong_polarity++;
  end

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("fail: %s, untrimmed %0.2f mV, latch offset %0.1f mV, at %0.2f ns", what,
                 untrimmed_mv, latch_offset_mv, $realtime);
    end
  endtask

  function automatic bit outputs_in_reset();
    return done === 1'b0 && cal === 1'b1 && strobe_en === 1'b1 && sign === 1'b0 &&
        mag === 6'd0;
  endfunction

  task automatic hold_reset();
    rst_n = 1'b0;
    repeat (2) @(posedge clk_dly);
  endtask

  task automatic release_at(input int phase);
    #((phase + 0.5) * PERIOD / PHASES);
    edges = 0;
    done_edges = -1;
    done_time = -1.0;
    cal_fall_time = -1.0;
    strobe_fall_time = -1.0;
    rst_n = 1'b1;
  endtask

  task automatic run_case(input real offset_mv, input real latch_mv, input int phase,
                          input int abort_edges, input bit abort_late);
    logic sign_expected;
    int   mag_expected;

    untrimmed_mv    = offset_mv;
    latch_offset_mv = latch_mv;
    reference_code(offset_mv + latch_mv, sign_expected, mag_expected);
    expected_sign  = sign_expected;
    wrong_polarity = 0;
    watching       = 1'b1;

    // reset in the middle of a search
    hold_reset();
    release_at(phase);
    repeat (abort_edges) @(posedge clk_dly);
    #(abort_late ? PERIOD * 3 / 4 : PERIOD / 4);
    rst_n = 1'b0;
    #1ps;
    check(outputs_in_reset(), "outputs not reset at once in mid-search");

    // full search after a new release
    hold_reset();
    release_at(phase);
    wait (done === 1'b1 || edges >= EDGE_LIMIT);
    #(PERIOD * 3 / 4);

    check(sign === sign_expected && mag == mag_expected[5:0], "wrong final code");
    check(done_edges == EDGES_TO_DONE, "wrong number of edges from release to done");
    check(done_time >= 0 && strobe_fall_time == done_time, "strobe_en does not fall with done");
    check(done_time >= 0 && cal_fall_time == done_time + PERIOD / 2,
          "cal does not fall on the falling edge after done");
    repeat (PERIODS_AFTER_DONE) @(posedge clk_dly);
    #1ps;
    check(sign === sign_expected && mag == mag_expected[5:0] && done === 1'b1 && cal === 1'b0,
          "code not frozen after done");
    check(wrong_polarity == 0, "code of the opposite polarity seen");
    watching = 1'b0;

    // reset after calibration
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1ps;
    check(outputs_in_reset(), "outputs not reset at once after done");
  endtask

  initial begin
    automatic int index = 0;
    for (int step = -280; step <= 280; step++)
      for (int latch = 0; latch < 2; latch++)
        for (int phase = 0; phase < PHASES; phase++) begin
          run_case(2.5 * step, latch != 0 ? LATCH_OFFSET_MV : -LATCH_OFFSET_MV, phase,
                   1 + index % ABORT_EDGES, (index / ABORT_EDGES) % 2 != 0);
          index++;
        end
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
