// Traces the model's start-up at code 255 from the floor set by +start_amp.
`timescale 1ns/1fs

module model_startup_trace;

  localparam real SPAN = 2e-3;      // s
  localparam real EVERY = 1e-6;     // s
  localparam real OFFSET = 0.1e-6;  // s, keeps samples between envelope steps

  logic en;
  logic [7:0] code;
  logic clk;
  real origin;

  dectrimxtal_model model (.en(en), .code(code), .clk(clk));

  initial begin
    en = 1'b0;
    code = 8'd255;
    #((OFFSET + 1e-6) * 1e9);
    en = 1'b1;
    origin = $realtime * 1e-9;
    for (int k = 0; k <= int'(SPAN / EVERY); k++) begin
      $display("startup_xin %.6e %.9e", $realtime * 1e-9 - origin, model.xin_amp);
      $display("startup_drive %.6e %.9e", $realtime * 1e-9 - origin, model.drive_w);
      #(EVERY * 1e9);
    end
    $display("done 1");
    $finish(0);
  end

endmodule
