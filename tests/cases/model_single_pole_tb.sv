`timescale 1ns / 1ps

// steps of vin in the amplifying phase, with the output printed just after an update at set times after each
module model_single_pole_tb #(
  parameter real SOURCE_KOHM = 0.0,
  parameter real OFFSET_MV = 0.0
);

  logic ph1 = 1'b1;
  logic ph2 = 1'b0;
  real vin = 0.3;
  real vout;

  boota_model #(.UPDATE_NS(0.5), .SOURCE_KOHM(SOURCE_KOHM), .OFFSET_MV(OFFSET_MV)) dut (.ph1(ph1), .ph2(ph2), .vin(vin), .vout(vout));

  task report(input real step_time);
    real offsets [0:7];
    offsets = '{0.001, 2.001, 5.001, 10.001, 20.001, 30.001, 40.001, 80.001};
    for (int i = 0; i < 8; i++) begin
      #(step_time + offsets[i] - $realtime);
      $display("sample %.3f %.12e", $realtime, vout);
    end
  endtask

  initial begin
    #10 ph1 = 1'b0;
    #10 ph2 = 1'b1;
    #30 vin = -0.2;
    report(50.0);
    #(150.0 - $realtime) vin = 0.55;
    report(150.0);
    $finish;
  end

endmodule
