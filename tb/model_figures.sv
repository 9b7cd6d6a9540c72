// Runs the real-number model through start-up, steady codes, a VREF step, a kick and code steps.
`timescale 1ns/1fs

module model_figures;

  logic en;
  logic [7:0] code;
  logic clk;
  string scenario;

  dectrimxtal_model model (.en(en), .code(code), .clk(clk));

  // CLOCK EDGES
  int edges;
  real first_edge, last_edge;   // ns

  always @(posedge clk) begin
    if (edges == 0) first_edge = $realtime;
    last_edge = $realtime;
    edges++;
  end

  // Samples sit between envelope steps (every 0.25 us) so that no sample races an update.
  localparam real OFFSET = 0.1e-6;

  function automatic real probe(input int which);
    case (which)
      0: return model.xin_amp;
      1: return model.motional_amp;
      default: return model.drive_w;
    endcase
  endfunction

  task automatic trace(input string name, input int which, input real span, input real every, input real origin);
    int samples = int'(span / every);
    for (int k = 0; k <= samples; k++) begin
      $display("%s %.6e %.9e", name, $realtime * 1e-9 - origin, probe(which));
      #(every * 1e9);
    end
  endtask

  task automatic trace_pair(input string first, input string second, input real span, input real every, input real origin);
    int samples = int'(span / every);
    for (int k = 0; k <= samples; k++) begin
      $display("%s %.6e %.9e", first, $realtime * 1e-9 - origin, model.xin_amp);
      $display("%s %.6e %.9e", second, $realtime * 1e-9 - origin, model.drive_w);
      #(every * 1e9);
    end
  endtask

  task automatic settle(input int value, input real span);
    code = 8'(value);
    en = 1'b1;
    #(span * 1e9);
  endtask

  task automatic clock_rate(input string name, input real span);
    edges = 0;
    #(span * 1e9);
    if (edges < 2) $fatal(1, "%s: no clock", name);
    $display("%s %.12e", name, (edges - 1) / ((last_edge - first_edge) * 1e-9));
  endtask

  // Time from now to the next rising CLK edge, bounded by span.
  task automatic clock_gap(input string name, input real span);
    real start = $realtime;
    fork
      @(posedge clk);
      #(span * 1e9);
    join_any
    disable fork;
    if ($realtime - start >= span * 1e9) $fatal(1, "%s: no clock within %g s", name, span);
    $display("%s %.6e", name, ($realtime - start) * 1e-9);
  endtask

  task automatic code_step(input int to, input string name);
    real origin;
    settle(128, 5e-3);
    origin = $realtime * 1e-9;
    code = 8'(to);
    fork
      clock_gap({name, "_gap_s"}, 1e-3);
      trace({name, "_xin"}, 0, 3e-3, 1e-6, origin);
    join
  endtask

  int steady_codes [3] = '{0, 255, 128};
  real origin;   // s, time zero of a trace

  initial begin
    en = 1'b0;
    code = 8'd128;
    edges = 0;
    if (!$value$plusargs("case=%s", scenario)) $fatal(1, "model_figures needs +case=NAME");
    #(OFFSET * 1e9);

    // 1 uV to regulation at code 255
    if (scenario == "startup") begin
      code = 8'd255;
      #1000;
      en = 1'b1;
      trace_pair("startup_xin", "startup_drive", 6e-3, 1e-6, $realtime * 1e-9);

    end else if (scenario == "steady") begin
      foreach (steady_codes[n]) begin
        int value;
        value = steady_codes[n];
        settle(value, 5e-3);
        $display("steady_xin_code%0d %.9e", value, model.xin_amp);
        $display("steady_motional_code%0d %.9e", value, model.motional_amp);
        $display("steady_drive_code%0d %.9e", value, model.drive_w);
        $display("steady_icore_code%0d %.9e", value, model.icore);
        $display("steady_vota_code%0d %.9e", value, model.vota);
        $display("model_freq_code%0d %.12e", value, model.code_freq_hz(value));
        clock_rate($sformatf("clk_freq_code%0d", value), 1e-3);
      end

    // 1% step of VREF at code 128
    end else if (scenario == "step") begin
      settle(128, 5e-3);
      origin = $realtime * 1e-9 + 100e-6;
      trace("step_motional", 1, 100e-6 - 0.5e-6, 0.5e-6, origin);
      model.vref = model.vref * 1.01;
      trace("step_motional", 1, 500e-6, 0.5e-6, origin);

    // growth over 500 cycles at code 255 from rest
    end else if (scenario == "kick") begin
      code = 8'd255;
      #1000;
      en = 1'b1;
      origin = $realtime * 1e-9;
      #250;
      $display("kick_span_s %.9e", 500.0 / model.code_freq_hz(255));
      trace("kick_motional", 1, 500.0 / model.code_freq_hz(255) + 1e-6, 0.25e-6, origin);

    end else if (scenario == "codestep") begin
      code_step(0, "codestep0");
      code_step(64, "codestep64");

    end else $fatal(1, "unknown case %s", scenario);

    $display("done 1");
    $finish(0);
  end

endmodule
