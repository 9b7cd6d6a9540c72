// Self-checking testbench of dectrimxtal_trim around the oscillator model.
`timescale 1ns/1fs

module trim_tb;

  localparam int F_RATED_HZ = 16024278;
  localparam int F_REF_HZ = 1000000;
  localparam int FULL_LOG2 = 17;
  localparam int WAIT_PERIODS = 4096;
  localparam real REF_HALF_NS = 0.5e9 / F_REF_HZ;
  localparam real COUNT_HZ = real'(F_REF_HZ) / real'(1 << FULL_LOG2);   // one count of a full window
  localparam int SEARCH_LIMIT = 600000;   // reference periods, longer than any search
  localparam real RESIDUAL_LIMIT_PPM = 3.0;

  // The between-code cases put f_rated 3% of a step from one code. Near code 5 a
  // step is about 1.2 ppm, so the two distances differ by more than two counts
  // and the choice is decided by the table, not by the count's phase.
  localparam int PAIR_LOW = 5;
  localparam real PAIR_SHARE = 0.03;
  localparam real BEYOND_PPM = 20.0;       // past either end of the range

  // CLOCKS AND DUT
  logic clk_ref = 1'b0;
  logic own_clk = 1'b0;
  logic use_own = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic en = 1'b0;
  logic model_clk;
  logic clk_xtal;
  logic [7:0] code;
  logic done, out_of_range;

  always #(REF_HALF_NS) clk_ref = !clk_ref;

  initial begin
    real half;
    half = 0.5e9 / real'(F_RATED_HZ);
    wait (use_own);
    forever #(half) own_clk = !own_clk;
  end

  assign clk_xtal = use_own ? own_clk : model_clk;

  dectrimxtal_model model (.en(en), .code(code), .clk(model_clk));

  dectrimxtal_trim #(.F_RATED_HZ(F_RATED_HZ), .F_REF_HZ(F_REF_HZ), .FULL_LOG2(FULL_LOG2)) dut (
    .clk_xtal(clk_xtal), .clk_ref(clk_ref), .rst_n(rst_n), .start(start),
    .code(code), .done(done), .out_of_range(out_of_range)
  );

  // RESULTS
  int failures = 0;
  int checks = 0;
  string case_name;

  task automatic check(input bit ok, input string message);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, message);
    end
  endtask

  // WAIT MONITOR
  // Every gate opening must come a full settling time after the last code
  // change, and the counter must read zero all through that time.
  longint ref_cycles = 0;
  longint change_cycle = 0;
  bit counted_in_wait = 1'b0;
  logic gate_was = 1'b0;

  always @(posedge clk_ref) ref_cycles++;

  always @(code or posedge start) begin
    change_cycle = ref_cycles;
    counted_in_wait = 1'b0;
  end

  always @(negedge clk_ref) begin
    if (dut.gate && !gate_was) begin
      check(ref_cycles - change_cycle >= WAIT_PERIODS,
            $sformatf("window opened %0d reference periods after a code change", ref_cycles - change_cycle));
      check(!counted_in_wait, $sformatf("counter moved during the wait before code %0d", code));
    end
    if (!dut.gate && !gate_was && dut.counter != 0) counted_in_wait = 1'b1;
    gate_was = dut.gate;
  end

  // FULL-WINDOW COUNTS
  bit check_counts = 1'b0;

  always @(posedge clk_ref)
    if (check_counts && dut.state == dut.DECIDE && dut.measured_full) begin
      real expected;
      expected = real'(F_RATED_HZ) / COUNT_HZ;
      check(real'(dut.measured) >= expected - 1.0 && real'(dut.measured) <= expected + 1.0,
            $sformatf("full window counted %0d at f_rated, expected %.1f", dut.measured, expected));
    end

  // TABLE OF THE MODEL
  function automatic real error_hz(input int value);
    return model.code_freq_hz(value) - real'(F_RATED_HZ);
  endfunction

  function automatic real abs_real(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Nearest code, and the runner-up when the two lie within two counts of each
  // other, where the count's phase may decide either way.
  task automatic nearest(output int best, output int second, output bit close);
    best = 0;
    for (int k = 1; k < 256; k++)
      if (abs_real(error_hz(k)) < abs_real(error_hz(best))) best = k;
    second = best == 0 ? 1 : best == 255 ? 254 :
             abs_real(error_hz(best - 1)) < abs_real(error_hz(best + 1)) ? best - 1 : best + 1;
    close = abs_real(error_hz(second)) - abs_real(error_hz(best)) < 2.0 * COUNT_HZ;
  endtask

  // SEQUENCES
  task automatic run_search(output longint periods);
    longint begun;
    @(negedge clk_ref) start = 1'b1;
    begun = ref_cycles;
    repeat (4) @(negedge clk_ref);
    start = 1'b0;
    while (!done && ref_cycles - begun < SEARCH_LIMIT) @(negedge clk_ref);
    periods = ref_cycles - begun;
    check(done, $sformatf("no done within %0d reference periods", SEARCH_LIMIT));
  endtask

  task automatic check_trimmed(input longint periods);
    int best, second;
    bit close;
    real residual_ppm;
    nearest(best, second, close);
    residual_ppm = error_hz(code) / real'(F_RATED_HZ) * 1e6;
    $display("case %s: code %0d, nearest %0d, residual %.3f ppm, test time %.1f ms",
             case_name, code, best, residual_ppm, real'(periods) * 1e-3);
    check(!out_of_range, "out_of_range raised inside the range");
    if (close)
      check(code == best || code == second,
            $sformatf("code %0d, nearest %0d or %0d", code, best, second));
    else
      check(code == best, $sformatf("code %0d, nearest %0d", code, best));
    check(abs_real(residual_ppm) <= RESIDUAL_LIMIT_PPM, $sformatf("residual %.3f ppm", residual_ppm));
  endtask

  task automatic check_saturated(input int expected, input longint periods);
    $display("case %s: code %0d, out_of_range %b, test time %.1f ms",
             case_name, code, out_of_range, real'(periods) * 1e-3);
    check(out_of_range === 1'b1, "out_of_range not raised");
    check(code == expected, $sformatf("code %0d, expected %0d", code, expected));
  endtask

  task automatic reset_parts();
    rst_n = 1'b0;
    repeat (5) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (5) @(negedge clk_ref);
  endtask

  // Offsets that place f_rated where a case needs it, from the table at no offset
  task automatic print_plan();
    real low_hz, high_hz, share_low, share_high;
    real offset_ppm;
    if ($value$plusargs("offset_ppm=%f", offset_ppm) && offset_ppm != 0.0)
      $fatal(1, "the plan is made at no crystal offset");
    low_hz = model.code_freq_hz(PAIR_LOW);
    high_hz = model.code_freq_hz(PAIR_LOW + 1);
    share_low = low_hz + PAIR_SHARE * (high_hz - low_hz);
    share_high = high_hz - PAIR_SHARE * (high_hz - low_hz);
    $display("offset nearer_lower %.6f", (real'(F_RATED_HZ) / share_low - 1.0) * 1e6);
    $display("offset nearer_upper %.6f", (real'(F_RATED_HZ) / share_high - 1.0) * 1e6);
    $display("offset slow_crystal %.6f",
             (real'(F_RATED_HZ) / model.code_freq_hz(0) - 1.0) * 1e6 - BEYOND_PPM);
    $display("offset fast_crystal %.6f",
             (real'(F_RATED_HZ) / model.code_freq_hz(255) - 1.0) * 1e6 + BEYOND_PPM);
  endtask

  // CASES
  initial begin
    longint periods;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "trim_tb needs +case=NAME");
    #1;

    if (case_name == "plan")
      print_plan();

    // one search for the trim flow, no checks
    else if (case_name == "trim") begin
      en = 1'b1;
      reset_parts();
      run_search(periods);
      $display("trim done %b", done);
      $display("trim code %0d", code);
      $display("trim out_of_range %b", out_of_range);
      $display("trim residual_ppm %.4f", error_hz(code) / real'(F_RATED_HZ) * 1e6);
      $display("trim test_ms %.3f", real'(periods) * 1e-3);
    end

    // own clock at exactly f_rated
    else if (case_name == "rated") begin
      use_own = 1'b1;
      check(dut.TARGET == $rtoi(real'(F_RATED_HZ) / COUNT_HZ + 0.5),
            $sformatf("target %0d", dut.TARGET));
      reset_parts();
      check_counts = 1'b1;
      run_search(periods);
      $display("case %s: code %0d, test time %.1f ms", case_name, code, real'(periods) * 1e-3);
    end

    else if (case_name == "nearer_lower" || case_name == "nearer_upper") begin
      en = 1'b1;
      reset_parts();
      run_search(periods);
      check_trimmed(periods);
      if (case_name == "nearer_lower")
        check(code == PAIR_LOW, $sformatf("code %0d, expected %0d", code, PAIR_LOW));
      if (case_name == "nearer_upper")
        check(code == PAIR_LOW + 1, $sformatf("code %0d, expected %0d", code, PAIR_LOW + 1));
    end

    else if (case_name == "slow_crystal" || case_name == "fast_crystal") begin
      en = 1'b1;
      reset_parts();
      run_search(periods);
      check_saturated(case_name == "slow_crystal" ? 0 : 255, periods);
    end

    else if (case_name == "dead_crystal") begin
      reset_parts();
      run_search(periods);
      check_saturated(0, periods);
    end

    // reset three trials into a search, then a whole search
    else if (case_name == "reset_restart") begin
      en = 1'b1;
      reset_parts();
      @(negedge clk_ref) start = 1'b1;
      repeat (4) @(negedge clk_ref);
      start = 1'b0;
      wait (dut.bit_index == 3'd4);
      repeat (1000) @(negedge clk_ref);
      rst_n = 1'b0;
      #1;
      check(code === 8'd0 && done === 1'b0 && out_of_range === 1'b0,
            $sformatf("outputs in reset: code %0d, done %b, out_of_range %b", code, done, out_of_range));
      repeat (5) @(negedge clk_ref);
      rst_n = 1'b1;
      repeat (5) @(negedge clk_ref);
      check(!done, "done after reset");
      run_search(periods);
      check_trimmed(periods);
    end

    else
      $fatal(1, "unknown case %s", case_name);

    // Under Verilator a process goes on past $finish, so the counts are guarded
    // here rather than skipped by an earlier $finish.
    if (case_name != "plan" && case_name != "trim") begin
      $display("failures %0d", failures);
      $display("checks %0d", checks);
    end
    $finish;
  end

endmodule
