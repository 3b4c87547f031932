module boota_sequencer (
  input  logic clk,
  input  logic rst_n,
  output logic ph1,
  output logic ph1_b,
  output logic ph2,
  output logic ph2_b
);

  // stage slots
  localparam logic [3:0] PH1_FIRST = 4'd0;
  localparam logic [3:0] PH1_LAST  = 4'd5;
  localparam logic [3:0] PH2_FIRST = 4'd7;
  localparam logic [3:0] PH2_LAST  = 4'd14;

  logic [3:0] count;
  logic [3:0] count_next;
  logic       ph1_next;
  logic       ph2_next;

  // the phases are decoded from the next count, so each output flop holds
  // the phase of the slot that the counter is in
  assign count_next = count + 4'd1;
  assign ph1_next   = count_next <= PH1_LAST;
  assign ph2_next   = (count_next >= PH2_FIRST) && (count_next <= PH2_LAST);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= PH1_FIRST;
      ph1   <= 1'b1;
      ph1_b <= 1'b0;
      ph2   <= 1'b0;
      ph2_b <= 1'b1;
    end else begin
      count <= count_next;
      ph1   <= ph1_next;
      ph1_b <= !ph1_next;
      ph2   <= ph2_next;
      ph2_b <= !ph2_next;
    end
  end

endmodule
