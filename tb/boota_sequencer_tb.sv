`timescale 1ns / 1ps

module boota_sequencer_tb;

  localparam realtime CLOCK_PERIOD = 25.0;
  localparam int SLOTS = 16;
  localparam int PH1_LAST = 5;
  localparam int PH2_FIRST = 7;
  localparam int PH2_LAST = 14;

  // about 1 LSB of 13 bits over 1.4 V
  localparam real RESIDUE_TOLERANCE = 0.17e-3;
  localparam real STAGE_GAIN = 2.0;
  localparam int RESIDUE_POINTS = 7;
  real sweep [RESIDUE_POINTS] = '{-0.35, -0.25, -0.1, 0.0, 0.05, 0.2, 0.35};

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  wire  ph1, ph1_b, ph2, ph2_b;
  real  vin = 0.0;
  real  vout;

  boota_sequencer dut (
    .clk  (clk),
    .rst_n(rst_n),
    .ph1  (ph1),
    .ph1_b(ph1_b),
    .ph2  (ph2),
    .ph2_b(ph2_b)
  );

  // the model's state is exact at every event, so a 1 ns output update is enough for values read at the end of ph2
  boota_model #(.UPDATE_NS(1.0)) amplifier (
    .ph1 (ph1),
    .ph2 (ph2),
    .vin (vin),
    .vout(vout)
  );

  always #(CLOCK_PERIOD / 2) clk = !clk;

  int checks = 0;
  int failures = 0;

  function automatic void check(input bit ok, input string name, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s at %0.3f ns", name, detail, $realtime);
    end
  endfunction

  // reference model
  int slot = 0;
  realtime last_event = 0.0;
  bit running = 1'b0;
  event slot_advanced;

  function automatic bit ph1_at(input int s);
    return s <= PH1_LAST;
  endfunction

  function automatic bit ph2_at(input int s);
    return s >= PH2_FIRST && s <= PH2_LAST;
  endfunction

  function automatic bit expected(input int index);
    case (index)
      0: return ph1_at(slot);
      1: return !ph1_at(slot);
      2: return ph2_at(slot);
      default: return !ph2_at(slot);
    endcase
  endfunction

  int expected_edges [4] = '{0, 0, 0, 0};
  int seen_edges [4] = '{0, 0, 0, 0};
  string names [4] = '{"ph1", "ph1_b", "ph2", "ph2_b"};

  task automatic count_reference_edges(input int old_slot, input int new_slot);
    if (ph1_at(old_slot) != ph1_at(new_slot)) begin
      expected_edges[0]++;
      expected_edges[1]++;
    end
    if (ph2_at(old_slot) != ph2_at(new_slot)) begin
      expected_edges[2]++;
      expected_edges[3]++;
    end
  endtask

  // residue stage
  // the stage input is the sample during ph1 and the 0 V reference from the gap after ph1 until the next
  // sample, so the amplified charge is that of the sample alone
  real sampled = 0.0;
  bit residue_enable = 1'b0;
  int residues = 0;
  real worst_residue_error = 0.0;

  always @(negedge ph1) sampled = vin;

  task automatic check_residue();
    real target, error;
    target = STAGE_GAIN * (sampled - vin);
    error = vout - target;
    residues++;
    if (error > worst_residue_error || -error > worst_residue_error)
      worst_residue_error = error < 0.0 ? -error : error;
    $display("RESIDUE vin_mv=%0.4f vout_mv=%0.4f error_uv=%0.2f", sampled * 1e3, vout * 1e3, error * 1e6);
    check(error <= RESIDUE_TOLERANCE && error >= -RESIDUE_TOLERANCE, "residue",
          $sformatf("vout %0.6f V against %0.6f V", vout, target));
  endtask

  // the reference advances in the active region, ahead of the outputs' nonblocking updates
  always @(posedge clk or negedge rst_n) begin
    int next_slot;
    last_event = $realtime;
    if (!rst_n) begin
      next_slot = 0;
    end else begin
      next_slot = (slot + 1) % SLOTS;
      if (slot == PH2_LAST && residue_enable) check_residue();
    end
    if (running) count_reference_edges(slot, next_slot);
    slot = next_slot;
    running = 1'b1;
    -> slot_advanced;
  end

  // every output edge
  realtime ph1_fall = -1.0e9;
  realtime ph2_fall = -1.0e9;
  logic [3:0] previous = 4'bxxxx;

  task automatic check_edge(input int index, input logic value);
    if (previous[index] === 1'bx) begin
      check(running && value === expected(index), {names[index], " first value"},
            $sformatf("%b before any reset or against %b", value, expected(index)));
    end else begin
      seen_edges[index]++;
      check(value === expected(index), {names[index], " edge"},
            $sformatf("went to %b in slot %0d, expected %b", value, slot, expected(index)));
      check($realtime == last_event, {names[index], " edge time"},
            $sformatf("edge %0.3f ns after the last clock or reset edge", $realtime - last_event));
    end
    previous[index] = value;
  endtask

  always @(ph1) begin
    check_edge(0, ph1);
    if (ph1 === 1'b0) ph1_fall = $realtime;
    if (ph1 === 1'b1 && rst_n)
      check($realtime - ph2_fall >= CLOCK_PERIOD, "gap before ph1",
            $sformatf("ph1 rose %0.3f ns after ph2 fell", $realtime - ph2_fall));
  end

  always @(ph2) begin
    check_edge(2, ph2);
    if (ph2 === 1'b0) ph2_fall = $realtime;
    if (ph2 === 1'b1)
      check($realtime - ph1_fall >= CLOCK_PERIOD, "gap before ph2",
            $sformatf("ph2 rose %0.3f ns after ph1 fell", $realtime - ph1_fall));
  end

  always @(ph1_b) check_edge(1, ph1_b);
  always @(ph2_b) check_edge(3, ph2_b);

  // levels mid-clock and just after every clock and reset edge
  task automatic check_levels();
    if (!running) return;
    check(ph1 === ph1_at(slot) && ph2 === ph2_at(slot), "phase level",
          $sformatf("ph1 %b ph2 %b in slot %0d", ph1, ph2, slot));
    check(ph1_b === !ph1 && ph2_b === !ph2, "complement",
          $sformatf("ph1 %b ph1_b %b ph2 %b ph2_b %b", ph1, ph1_b, ph2, ph2_b));
    check(!(ph1 === 1'b1 && ph2 === 1'b1), "overlap", "ph1 and ph2 both high");
  endtask

  always @(negedge clk) check_levels();
  always @(posedge clk) #0.001 check_levels();
  always @(negedge rst_n) #0.001 check_levels();

  task automatic check_edge_counts(input string when);
    #0.001;
    for (int index = 0; index < 4; index++)
      check(seen_edges[index] == expected_edges[index], {names[index], " edge count"},
            $sformatf("%0d edges against %0d %s", seen_edges[index], expected_edges[index], when));
  endtask

  // stimulus
  task automatic wait_slot(input int target);
    do @(slot_advanced); while (slot != target);
  endtask

  task automatic release_reset();
    @(negedge clk) rst_n = 1'b1;
  endtask

  initial begin
    // held across clock edges from the start
    vin = sweep[0];
    #3 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1 check(slot == 0 && ph1 === 1'b1 && ph2 === 1'b0, "reset hold", "outputs left the reset state");
    check_edge_counts("with reset held");
    release_reset();

    // residue sweep
    residue_enable = 1'b1;
    for (int point = 0; point < RESIDUE_POINTS; point++) begin
      wait_slot(PH1_LAST + 1);
      @(negedge clk) vin = 0.0;
      wait_slot(SLOTS - 1);
      if (point + 1 < RESIDUE_POINTS) @(negedge clk) vin = sweep[point + 1];
    end
    residue_enable = 1'b0;
    check(residues == RESIDUE_POINTS, "residue count",
          $sformatf("%0d residues against %0d", residues, RESIDUE_POINTS));
    check_edge_counts("after the sweep");

    // asynchronous assertion in the middle of ph2, held over two clock edges
    wait_slot(10);
    #7.3 rst_n = 1'b0;
    #0.001 check(ph1 === 1'b1 && ph2 === 1'b0, "async reset in ph2", "outputs did not follow rst_n at once");
    repeat (2) @(posedge clk);
    release_reset();
    repeat (2 * SLOTS) @(posedge clk);
    check_edge_counts("after reset in ph2");

    // short pulse inside ph1, between two clock edges
    wait_slot(3);
    #4.1 rst_n = 1'b0;
    #0.001 check(slot == 0 && ph1 === 1'b1 && ph2 === 1'b0, "async reset in ph1", "outputs did not follow rst_n");
    #5.0 rst_n = 1'b1;
    repeat (2 * SLOTS) @(posedge clk);
    check_edge_counts("after reset in ph1");

    // assertion in each gap
    wait_slot(6);
    #11.0 rst_n = 1'b0;
    @(posedge clk);
    release_reset();
    wait_slot(15);
    #2.0 rst_n = 1'b0;
    #0.001 check(ph1 === 1'b1 && ph2 === 1'b0, "async reset in the gap", "outputs did not follow rst_n");
    release_reset();
    repeat (2 * SLOTS) @(posedge clk);
    check_edge_counts("at the end");

    #1;
    $display("SUMMARY checks=%0d failures=%0d residues=%0d worst_residue_error_uv=%0.2f",
             checks, failures, residues, worst_residue_error * 1e6);
    $display("END boota_sequencer_tb");
    $finish(0);
  end

  initial begin
    #(100 * SLOTS * CLOCK_PERIOD);
    $display("FAIL watchdog: the stimulus did not finish at %0.3f ns", $realtime);
    $finish(0);
  end

endmodule
