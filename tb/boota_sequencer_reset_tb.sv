`timescale 1ns / 1ps

module boota_sequencer_reset_tb;

  localparam realtime CLOCK_PERIOD = 25.0;
  localparam int SLOTS = 16;

  // the gate netlist runs with unit delays, so outputs are read this long after a reset edge
  localparam realtime SETTLE = 5.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  bit   clock_on = 1'b0;
  wire  ph1, ph1_b, ph2, ph2_b;

  boota_sequencer dut (
    .clk  (clk),
    .rst_n(rst_n),
    .ph1  (ph1),
    .ph1_b(ph1_b),
    .ph2  (ph2),
    .ph2_b(ph2_b)
  );

  always #(CLOCK_PERIOD / 2) if (clock_on) clk = !clk;

  int samples = 0;
  int unknown_outputs = 0;

  task automatic sample(input string when);
    logic [3:0] outputs;
    string names [4] = '{"ph1", "ph1_b", "ph2", "ph2_b"};
    outputs = {ph2_b, ph2, ph1_b, ph1};
    samples++;
    for (int index = 0; index < 4; index++)
      if ($isunknown(outputs[index])) begin
        unknown_outputs++;
        $display("UNKNOWN %s = %b %s at %0.3f ns", names[index], outputs[index], when, $realtime);
      end
  endtask

  // every mid-clock after the first reset
  bit armed = 1'b0;
  always @(negedge clk) if (armed) sample("mid-clock");

  initial begin
    // reset with the clock stopped, from the power-up state
    #7 rst_n = 1'b0;
    #(SETTLE) sample("with the clock stopped");
    armed = 1'b1;

    // held across clock edges
    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    #(SETTLE) sample("after a clock edge in reset");
    @(negedge clk) rst_n = 1'b1;
    repeat (3 * SLOTS) @(posedge clk);

    // again in the middle of a period, then released
    repeat (9) @(posedge clk);
    #6.0 rst_n = 1'b0;
    #(SETTLE) sample("after assertion mid-period");
    @(negedge clk) rst_n = 1'b1;
    repeat (2 * SLOTS) @(posedge clk);

    #(SETTLE);
    $display("SUMMARY samples=%0d unknown_outputs=%0d", samples, unknown_outputs);
    $display("END boota_sequencer_reset_tb");
    $finish(0);
  end

  initial begin
    #(100 * SLOTS * CLOCK_PERIOD);
    $display("FAIL watchdog: the stimulus did not finish at %0.3f ns", $realtime);
    $finish(0);
  end

endmodule
