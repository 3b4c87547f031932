`timescale 1ns / 1ps

module boota_model_settle_tb;

  localparam real STEP_NS = 0.1;
  localparam real STOP_NS = 3060.0;

  logic clk = 1'b0;
  logic rst_n;
  logic ph1, ph1_b, ph2, ph2_b;
  real vid = 0.0;
  real vin = 0.0;
  real vout;
  real pwl_time [0:63];
  real pwl_value [0:63];
  int pwl_count;
  int out;

  boota_sequencer sequencer (.clk(clk), .rst_n(rst_n), .ph1(ph1), .ph1_b(ph1_b), .ph2(ph2), .ph2_b(ph2_b));
  // 1 kOhm on each side from the source to the cs bottom plates, as in the deck
  boota_model #(.UPDATE_NS(STEP_NS), .SOURCE_KOHM(1.0)) dut (.ph1(ph1), .ph2(ph2), .vin(vin), .vout(vout));

  function automatic real source(input real now);
    if (now <= pwl_time[0]) return pwl_value[0];
    for (int i = 1; i < pwl_count; i++)
      if (now <= pwl_time[i])
        return pwl_value[i - 1] + (pwl_value[i] - pwl_value[i - 1]) * (now - pwl_time[i - 1]) / (pwl_time[i] - pwl_time[i - 1]);
    return pwl_value[pwl_count - 1];
  endfunction

  task automatic read_stimulus;
    string path, line;
    int fd, code;
    real time_ns, value;
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    pwl_count = 0;
    while ($fgets(line, fd)) begin
      code = $sscanf(line, "%f %f", time_ns, value);
      if (code != 2) $fatal(1, "%s: unreadable line '%s'", path, line);
      if (pwl_count == 64) $fatal(1, "%s holds more than 64 points", path);
      pwl_time[pwl_count] = time_ns;
      pwl_value[pwl_count] = value;
      pwl_count++;
    end
    $fclose(fd);
    if (pwl_count < 2) $fatal(1, "%s holds fewer than 2 points", path);
  endtask

  // 10 MHz clock; the deck's 1 ns edges from 50 ns cross mid-supply 0.5 ns later
  initial begin
    #50.5;
    forever begin
      clk = 1'b1;
      #50.0;
      clk = 1'b0;
      #50.0;
    end
  end

  // an x to 0 change at time zero is the negedge that resets the sequencer
  initial begin
    rst_n = 1'b0;
    #20.5 rst_n = 1'b1;
  end

  initial begin
    read_stimulus();
    #0.005;
    forever begin
      vid = source($realtime);
      vin = vid;
      #(STEP_NS);
    end
  end

  initial begin
    string path;
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(out, "time vod vid ph2");
    #0.01;
    while ($realtime < STOP_NS) begin
      $fdisplay(out, "%.6e %.9e %.6e %0d", $realtime * 1e-9, vout, vid, ph2);
      #(STEP_NS);
    end
    $fclose(out);
    $finish;
  end

endmodule
