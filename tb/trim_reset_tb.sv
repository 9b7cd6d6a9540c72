// Reset test of dectrimxtal_trim with running clocks and unknown inputs.
`timescale 1ns/1ps

module trim_reset_tb;

  localparam real REF_HALF_NS = 500.0;
  localparam real XTAL_HALF_NS = 31.2;
  localparam int SAMPLES = 40;             // reference periods checked in each phase

  logic clk_ref = 1'bx;
  logic clk_xtal = 1'bx;
  logic rst_n = 1'bx;
  logic start = 1'bx;
  logic [7:0] code;
  logic done, out_of_range;

  dectrimxtal_trim dut (
    .clk_xtal(clk_xtal), .clk_ref(clk_ref), .rst_n(rst_n), .start(start),
    .code(code), .done(done), .out_of_range(out_of_range)
  );

  // CLOCKS
  // Both start from x and run before reset is driven.
  initial begin
    #(3.0 * REF_HALF_NS);
    clk_ref = 1'b0;
    forever #(REF_HALF_NS) clk_ref = !clk_ref;
  end

  initial begin
    #(7.0 * XTAL_HALF_NS);
    clk_xtal = 1'b0;
    forever #(XTAL_HALF_NS) clk_xtal = !clk_xtal;
  end

  // UNKNOWN OUTPUT BITS
  int unknowns = 0;
  int samples = 0;

  task automatic sample(input string phase);
    logic [9:0] outputs;
    outputs = {code, done, out_of_range};
    samples++;
    for (int k = 0; k < 10; k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) begin
        unknowns++;
        $display("unknown output bit %0d in %s at %0t: code %b done %b out_of_range %b",
                 k, phase, $time, code, done, out_of_range);
      end
  endtask

  // Start alternates between x and a pseudo-random level every reference period.
  task automatic stir_start(input int seed);
    int state = seed;
    for (int k = 0; k < SAMPLES; k++) begin
      @(negedge clk_ref);
      state = state * 1103515245 + 12345;
      start = k % 2 == 0 ? 1'bx : state[16];
      sample("reset");
    end
  endtask

  initial begin
    #(10.0 * REF_HALF_NS);

    // reset from power-up, inputs unknown
    rst_n = 1'b0;
    #1;
    sample("reset");
    stir_start(7);

    // out of reset with start low
    start = 1'b0;
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (SAMPLES) @(negedge clk_ref) sample("idle");

    // reset again in the middle of a search
    start = 1'b1;
    repeat (5000) @(negedge clk_ref);
    start = 1'b0;
    repeat (1000) @(negedge clk_ref);
    rst_n = 1'b0;
    #1;
    sample("reset");
    stir_start(11);
    start = 1'b0;
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (SAMPLES) @(negedge clk_ref) sample("idle");

    $display("samples %0d", samples);
    $display("reset_unknowns %0d", unknowns);
    if (unknowns != 0) $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule
