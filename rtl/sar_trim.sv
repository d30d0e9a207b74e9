module sar_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       done,
    output logic       cal,
    output logic       strobe_en,
    output logic       sign,
    output logic [5:0] mag
);

  logic [1:0] sync;
  logic       rst_sync_n;
  logic       sign_en;
  logic [6:0] phase;
  logic       keep;
  logic       receive;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign rst_sync_n = sync[1];

  // The sign is taken at code 0 on the edge that releases the search, one edge before the MSB
  // trial, so that the code never passes through the opposite polarity. The flop is reset by rst_n
  // itself and enabled only once sync[0] has had a period to settle.
  assign sign_en = sync[0] & ~sync[1];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)       sign <= 1'b0;
    else if (sign_en) sign <= cmp;

  // phase[6] marks the MSB trial, phase[k] the decision of mag[k]
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) phase <= 7'b100_0000;
    else             phase <= {1'b0, phase[6:1]};

  assign keep = (cmp == sign);

  // magnitude
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) mag <= 6'd0;
    else
      for (int k = 0; k < 6; k++)
        if (phase[k + 1])  mag[k] <= 1'b1;
        else if (phase[k]) mag[k] <= keep;

  // end of search
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)   done <= 1'b0;
    else if (phase[0]) done <= 1'b1;

  // Receive starts on the falling edge after done, half a period later, so that C_F catches up
  // with the output through the fast tracking path before it reconnects. The flop holds receive
  // rather than cal so that its zero start-up value is its reset value.
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) receive <= 1'b0;
    else             receive <= done;

  assign cal       = ~receive;
  assign strobe_en = ~done;

endmodule
