module sequencer (
  input  logic       CLK,
  input  logic       EN,
  input  logic       MODE,
  input  logic [3:0] CNT,
  output logic       RST,
  output logic       VALID
);

  localparam logic [7:0] HOLD = 8'd16;

  logic       en_meta, en_sync;
  logic       mode_meta, mode_sync, mode_last;
  logic       restart;
  logic       rst_q, valid_q;
  logic [7:0] count, count_next, valid_at;

  // synchronisers
  always_ff @(posedge CLK or negedge EN)
    if (!EN) begin
      en_meta   <= 1'b0;
      en_sync   <= 1'b0;
      mode_meta <= 1'b0;
      mode_sync <= 1'b0;
      mode_last <= 1'b0;
    end else begin
      en_meta   <= 1'b1;
      en_sync   <= en_meta;
      mode_meta <= MODE;
      mode_sync <= mode_meta;
      // follow the value mode_sync is about to take until EN is through, so enabling is not seen as a mode change
      mode_last <= en_sync ? mode_sync : mode_meta;
    end

  assign restart    = !en_sync || (mode_sync != mode_last);
  assign count_next = count + 8'd1;
  assign valid_at   = mode_sync ? HOLD + {1'b0, CNT, 3'b000} + 8'd8
                                : HOLD + {2'b00, CNT, 2'b00} + 8'd4;

  // reset hold and valid count
  always_ff @(posedge CLK or negedge EN)
    if (!EN) begin
      count   <= 8'd0;
      rst_q   <= 1'b1;
      valid_q <= 1'b0;
    end else if (restart) begin
      count   <= 8'd0;
      rst_q   <= 1'b1;
      valid_q <= 1'b0;
    end else if (!valid_q) begin
      count <= count_next;
      if (count_next >= HOLD) rst_q <= 1'b0;
      if (count_next >= valid_at) valid_q <= 1'b1;
    end

  // EN gates the outputs as well, so they hold from time zero with the clock stopped
  assign RST   = rst_q | !EN;
  assign VALID = valid_q & EN;

endmodule
