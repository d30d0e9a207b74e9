`timescale 1ns / 1ps

module sar_trim_reset_tb;

  localparam real PERIOD = 50.0;

  logic clk = 1'b0;
  logic running = 1'b0;
  logic rst_n;
  logic cmp = 1'bx;
  logic done, cal, strobe_en, sign;
  logic [5:0] mag;

  sar_trim dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .cmp      (cmp),
      .done     (done),
      .cal      (cal),
      .strobe_en(strobe_en),
      .sign     (sign),
      .mag      (mag)
  );

  always #(PERIOD / 2) if (running) clk = ~clk;

  int unknown_outputs = 0;

  task automatic count_unknown(input string when);
    logic [9:0] outputs;
    string names[10] = '{"mag[0]", "mag[1]", "mag[2]", "mag[3]", "mag[4]", "mag[5]", "sign",
                         "strobe_en", "cal", "done"};
    outputs = {done, cal, strobe_en, sign, mag};
    for (int index = 0; index < 10; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown_outputs++;
        $display("unknown: %s is %b %s", names[index], outputs[index], when);
      end
  endtask

  // cmp stays unknown throughout, so the search takes unknowns in while it runs
  initial begin
    // reset alone, before the clock has ever run
    #1 rst_n = 1'b0;
    #(2 * PERIOD);
    count_unknown("after the first reset, clock stopped");

    running = 1'b1;
    #(2 * PERIOD);
    count_unknown("after the first reset, clock running");

    rst_n = 1'b1;
    #(4 * PERIOD);
    rst_n = 1'b0;
    #(2 * PERIOD);
    count_unknown("after the second reset, clock running");

    // the clock stops high in mid-search, then the reset is asserted
    rst_n = 1'b1;
    #(4 * PERIOD);
    wait (clk === 1'b1);
    running = 1'b0;
    #(PERIOD / 4);
    rst_n = 1'b0;
    #(2 * PERIOD);
    count_unknown("after the third reset, clock stopped high");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
