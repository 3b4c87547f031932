`timescale 1ns / 1ps

module boota_records_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic ph1, ph1_b, ph2, ph2_b;
  real vin = 0.0;
  real vout;
  int levels = 8192;
  int out;

  boota_sequencer sequencer (.clk(clk), .rst_n(rst_n), .ph1(ph1), .ph1_b(ph1_b), .ph2(ph2), .ph2_b(ph2_b));
  boota_model #(.UPDATE_NS(0.0)) dut (.ph1(ph1), .ph2(ph2), .vin(vin), .vout(vout));

  function real level(input int code);
    return -0.35 + 0.7 * code / (levels - 1);
  endfunction

  // 40 MHz master clock
  initial begin
    #12.5;
    forever begin
      clk = 1'b1;
      #12.5;
      clk = 1'b0;
      #12.5;
    end
  end

  // an x to 0 change at time zero is the negedge that resets the sequencer
  initial begin
    rst_n = 1'b0;
    #5.5 rst_n = 1'b1;
  end

  initial begin
    string path;
    void'($value$plusargs("levels=%d", levels));
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(out, "code vin vout");
    // each level is sampled on cs in ph1, and the bottom plates are joined in ph2
    vin = level(0);
    for (int code = 0; code < levels; code++) begin
      @(posedge ph2);
      vin = 0.0;
      @(negedge ph2);
      #0.001;
      $fdisplay(out, "%0d %.9e %.9e", code, level(code), vout);
      @(posedge ph1);
      if (code + 1 < levels) vin = level(code + 1);
    end
    $fclose(out);
    $finish;
  end

endmodule
