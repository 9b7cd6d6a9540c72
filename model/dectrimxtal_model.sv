// Real-number envelope model of the dectrimxtal oscillator, its amplitude loop and its trimmed clock.
`timescale 1ns/1fs

module dectrimxtal_model (
  input  logic       en,
  input  logic [7:0] code,
  output logic       clk
);

  localparam int MAX_SLOTS = 32;
  localparam int MAX_POINTS = 64;
  localparam real FINE_STEP = 0.25e-6;   // s, envelope step while anything moves
  localparam real COARSE_STEP = 8e-6;    // s, longest step once the loop has settled
  localparam real SETTLED = 1e-6;        // largest change in one step that lets the step grow
  localparam real PI = 3.14159265358979;

  // PARAMETERS FROM THE FILE
  real vdd, temp, lm, cm, c0, rm_file, f_rated, vref_file;
  real ctot [256];
  real rn_code [256];
  real xin_gain [256];
  real vg_code [256];
  real icore_code [256];
  real sweep_code [MAX_SLOTS];
  real sweep_vg [MAX_SLOTS][MAX_POINTS];
  real sweep_icore [MAX_SLOTS][MAX_POINTS];
  real sweep_rn [MAX_SLOTS][MAX_POINTS];
  real sweep_gm [MAX_SLOTS][MAX_POINTS];
  real det_amp [MAX_POINTS];
  real det_dv [MAX_POINTS];
  real det_tau, ota_gm, ota_gout, ota_isource, ota_isink;
  real vota_low, vota_high, filter_r, filter_c, clk_min_amp, clk_gap;
  real core_eta;          // compression of the core's fundamental Gm against the exponential device
  int slots, points, det_points;

  // OPTIONS
  real offset_ppm, rm, start_amp;

  // STATE
  real motional_amp;      // A, crystal current amplitude
  real xin_amp;           // V
  real freq_hz;
  real drive_w;
  real vota;
  real icore;
  real vref;              // V, written by testbenches
  real rn_eff;            // ohm, -Re Zc at the present current and amplitude
  real detector;          // V, VPK - VRF
  real filter_v;          // V, across the filter capacitor
  real series_hz;
  real gap_end;           // ns
  logic clk_enable;

  // PARAMETER FILE
  // Names are numbered by shape: scalars, per code, the slot codes, per sweep point, detector.
  localparam int SCALARS = 20;
  localparam int CODE_NAMES = 5;
  localparam int POINT_NAMES = 4;
  localparam int FIRST_CODE = SCALARS;
  localparam int SLOT_NAME = FIRST_CODE + CODE_NAMES;
  localparam int FIRST_POINT = SLOT_NAME + 1;
  localparam int FIRST_DETECTOR = FIRST_POINT + POINT_NAMES;
  localparam int NAMES = FIRST_DETECTOR + 2;

  bit seen_scalar [SCALARS];
  bit seen_code [CODE_NAMES][256];
  bit seen_slot [MAX_SLOTS];
  bit seen_point [POINT_NAMES][MAX_SLOTS][MAX_POINTS];
  bit seen_detector [2][MAX_POINTS];

  function automatic string name_of(input int id);
    case (id)
      0: return "vdd";
      1: return "temp";
      2: return "lm";
      3: return "cm";
      4: return "c0";
      5: return "rm";
      6: return "f_rated";
      7: return "vref";
      8: return "det_tau";
      9: return "ota_gm";
      10: return "ota_gout";
      11: return "ota_isource";
      12: return "ota_isink";
      13: return "vota_low";
      14: return "vota_high";
      15: return "filter_r";
      16: return "filter_c";
      17: return "clk_min_amp";
      18: return "clk_gap";
      19: return "core_eta";
      20: return "ctot";
      21: return "rn_code";
      22: return "xin_gain";
      23: return "vg_code";
      24: return "icore_code";
      25: return "sweep_code";
      26: return "sweep_vg";
      27: return "sweep_icore";
      28: return "sweep_rn";
      29: return "sweep_gm";
      30: return "det_amp";
      31: return "det_dv";
      default: return "";
    endcase
  endfunction

  function automatic int id_of(input string name, input string where);
    for (int id = 0; id < NAMES; id++)
      if (name == name_of(id)) return id;
    $fatal(1, "%s: unknown name %s", where, name);
    return 0;
  endfunction

  function automatic bit is_space(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic int to_index(input string text, input string where);
    int value = 0;
    if (text.len() == 0 || text.len() > 6) $fatal(1, "%s: bad index %s", where, text);
    for (int k = 0; k < text.len(); k++) begin
      if (text[k] < "0" || text[k] > "9") $fatal(1, "%s: bad index %s", where, text);
      value = value * 10 + int'(text[k]) - 48;
    end
    return value;
  endfunction

  // A number must parse whole: sign, digits with an optional point, optional exponent.
  function automatic real to_number(input string text, input string where);
    int k = 0;
    int digits = 0;
    int count;
    real value;
    if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
    while (k < text.len() && text[k] >= "0" && text[k] <= "9") begin k++; digits++; end
    if (k < text.len() && text[k] == ".") begin
      k++;
      while (k < text.len() && text[k] >= "0" && text[k] <= "9") begin k++; digits++; end
    end
    if (digits == 0) $fatal(1, "%s: bad number %s", where, text);
    if (k < text.len() && (text[k] == "e" || text[k] == "E")) begin
      k++;
      if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
      digits = 0;
      while (k < text.len() && text[k] >= "0" && text[k] <= "9") begin k++; digits++; end
      if (digits == 0) $fatal(1, "%s: bad number %s", where, text);
    end
    if (k != text.len()) $fatal(1, "%s: bad number %s", where, text);
    count = $sscanf(text, "%f", value);
    if (count != 1 || value != value || value > 1e300 || value < -1e300)
      $fatal(1, "%s: bad number %s", where, text);
    return value;
  endfunction

  task automatic store(input string name, input int i, input int j, input real value, input string where);
    int id = id_of(name, where);
    if (id < FIRST_POINT && j != 0) $fatal(1, "%s: %s takes J = 0", where, name);
    if ((id < FIRST_CODE || id >= FIRST_DETECTOR) && i != 0) $fatal(1, "%s: %s takes I = 0", where, name);
    if (id < FIRST_CODE) begin
      if (seen_scalar[id]) $fatal(1, "%s: duplicate %s", where, name);
      seen_scalar[id] = 1'b1;
    end else if (id < SLOT_NAME) begin
      if (i > 255) $fatal(1, "%s: code %0d out of range", where, i);
      if (seen_code[id - FIRST_CODE][i]) $fatal(1, "%s: duplicate %s %0d", where, name, i);
      seen_code[id - FIRST_CODE][i] = 1'b1;
    end else if (id == SLOT_NAME) begin
      if (i >= MAX_SLOTS) $fatal(1, "%s: slot %0d out of range", where, i);
      if (seen_slot[i]) $fatal(1, "%s: duplicate %s %0d", where, name, i);
      seen_slot[i] = 1'b1;
    end else if (id < FIRST_DETECTOR) begin
      if (i >= MAX_SLOTS || j >= MAX_POINTS) $fatal(1, "%s: point %0d %0d out of range", where, i, j);
      if (seen_point[id - FIRST_POINT][i][j]) $fatal(1, "%s: duplicate %s %0d %0d", where, name, i, j);
      seen_point[id - FIRST_POINT][i][j] = 1'b1;
    end else begin
      if (j >= MAX_POINTS) $fatal(1, "%s: point %0d out of range", where, j);
      if (seen_detector[id - FIRST_DETECTOR][j]) $fatal(1, "%s: duplicate %s %0d", where, name, j);
      seen_detector[id - FIRST_DETECTOR][j] = 1'b1;
    end

    case (id)
      0: vdd = value;
      1: temp = value;
      2: lm = value;
      3: cm = value;
      4: c0 = value;
      5: rm_file = value;
      6: f_rated = value;
      7: vref_file = value;
      8: det_tau = value;
      9: ota_gm = value;
      10: ota_gout = value;
      11: ota_isource = value;
      12: ota_isink = value;
      13: vota_low = value;
      14: vota_high = value;
      15: filter_r = value;
      16: filter_c = value;
      17: clk_min_amp = value;
      18: clk_gap = value;
      19: core_eta = value;
      20: ctot[i] = value;
      21: rn_code[i] = value;
      22: xin_gain[i] = value;
      23: vg_code[i] = value;
      24: icore_code[i] = value;
      25: sweep_code[i] = value;
      26: sweep_vg[i][j] = value;
      27: sweep_icore[i][j] = value;
      28: sweep_rn[i][j] = value;
      29: sweep_gm[i][j] = value;
      30: det_amp[j] = value;
      default: det_dv[j] = value;
    endcase
  endtask

  task automatic check_complete(input string path);
    for (int id = 0; id < SCALARS; id++)
      if (!seen_scalar[id]) $fatal(1, "%s: missing %s", path, name_of(id));
    for (int n = 0; n < CODE_NAMES; n++)
      for (int i = 0; i < 256; i++)
        if (!seen_code[n][i]) $fatal(1, "%s: missing %s %0d", path, name_of(FIRST_CODE + n), i);

    // slots and points run from 0 without a gap
    slots = 0;
    while (slots < MAX_SLOTS && seen_slot[slots]) slots++;
    for (int i = slots; i < MAX_SLOTS; i++)
      if (seen_slot[i]) $fatal(1, "%s: missing sweep_code %0d", path, slots);
    if (slots < 2) $fatal(1, "%s: fewer than two sweep slots", path);
    points = 0;
    while (points < MAX_POINTS && seen_point[0][0][points]) points++;
    if (points < 2) $fatal(1, "%s: fewer than two sweep points", path);
    for (int n = 0; n < POINT_NAMES; n++)
      for (int i = 0; i < MAX_SLOTS; i++)
        for (int j = 0; j < MAX_POINTS; j++)
          if ((i < slots && j < points) != seen_point[n][i][j])
            $fatal(1, "%s: %s %0d %0d missing or beyond the sweep", path, name_of(FIRST_POINT + n), i, j);
    det_points = 0;
    while (det_points < MAX_POINTS && seen_detector[0][det_points]) det_points++;
    if (det_points < 2) $fatal(1, "%s: fewer than two detector points", path);
    for (int j = 0; j < MAX_POINTS; j++)
      if (seen_detector[0][j] != (j < det_points) || seen_detector[1][j] != (j < det_points))
        $fatal(1, "%s: det_amp or det_dv %0d missing or beyond the table", path, j);

    // order that the lookups rely on
    if (sweep_code[0] != 0 || sweep_code[slots - 1] != 255) $fatal(1, "%s: sweep slots must span codes 0 to 255", path);
    for (int i = 1; i < slots; i++)
      if (sweep_code[i] <= sweep_code[i - 1]) $fatal(1, "%s: sweep_code not increasing at slot %0d", path, i);
    for (int i = 0; i < slots; i++)
      for (int j = 1; j < points; j++)
        if (sweep_icore[i][j] <= sweep_icore[i][j - 1] || sweep_gm[i][j] <= sweep_gm[i][j - 1]
            || sweep_vg[i][j] >= sweep_vg[i][j - 1])
          $fatal(1, "%s: sweep slot %0d not monotonic at point %0d", path, i, j);
    for (int j = 1; j < det_points; j++)
      if (det_amp[j] <= det_amp[j - 1]) $fatal(1, "%s: det_amp not increasing at point %0d", path, j);
    for (int i = 0; i < 256; i++)
      if (ctot[i] <= 0 || xin_gain[i] <= 0) $fatal(1, "%s: ctot or xin_gain not positive at code %0d", path, i);
    if (lm <= 0 || cm <= 0 || det_tau <= 0 || filter_c <= 0 || filter_r < 0 || vota_high <= vota_low || core_eta <= 0)
      $fatal(1, "%s: non-physical scalar", path);
  endtask

  task automatic read_params(input string path);
    int fd;
    int number = 0;
    string line;
    string fields [4];
    string where;
    int count;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    // Icarus's $fgets leaves the string unchanged at the end of the file, so it is cleared first.
    while (!$feof(fd)) begin
      int k;
      line = "";
      count = $fgets(line, fd);
      number++;
      where = $sformatf("%s:%0d", path, number);
      count = 0;
      k = 0;
      while (k < line.len()) begin
        int first;
        while (k < line.len() && is_space(line[k])) k++;
        first = k;
        while (k < line.len() && !is_space(line[k])) k++;
        if (k > first) begin
          if (count < 4) fields[count] = line.substr(first, k - 1);
          count++;
        end
      end
      if (count > 0 && fields[0][0] != "#") begin
        if (count != 4) $fatal(1, "%s: expected NAME I J VALUE", where);
        store(fields[0], to_index(fields[1], where), to_index(fields[2], where), to_number(fields[3], where), where);
      end
    end
    $fclose(fd);
    check_complete(path);
  endtask

  // LOOKUPS
  // The end segments extrapolate, because the followers keep following beyond the table.
  function automatic real detector_target(input real amplitude);
    int low = 0;
    int high = det_points - 1;
    while (high - low > 1) begin
      int middle = (low + high) / 2;
      if (amplitude >= det_amp[middle]) low = middle;
      else high = middle;
    end
    return det_dv[low] + (det_dv[high] - det_dv[low]) * (amplitude - det_amp[low]) / (det_amp[high] - det_amp[low]);
  endfunction

  // Core current of one slot at a steal gate; the table runs from the highest gate down.
  function automatic real slot_icore(input int slot, input real gate);
    int low = 0;
    int high = points - 1;
    if (gate >= sweep_vg[slot][0]) return sweep_icore[slot][0];
    if (gate <= sweep_vg[slot][points - 1]) return sweep_icore[slot][points - 1];
    while (high - low > 1) begin
      int middle = (low + high) / 2;
      if (gate <= sweep_vg[slot][middle]) low = middle;
      else high = middle;
    end
    return sweep_icore[slot][low] + (sweep_icore[slot][high] - sweep_icore[slot][low])
           * (gate - sweep_vg[slot][low]) / (sweep_vg[slot][high] - sweep_vg[slot][low]);
  endfunction

  // 2 I1(x) / (x I0(x)), the fundamental gain of an exponential device fed by a fixed current
  function automatic real describing_ratio(input real x);
    real t, i0, i1;
    if (x < 1e-6) return 1.0;
    if (x < 3.75) begin
      t = (x / 3.75) * (x / 3.75);
      i0 = 1.0 + t * (3.5156229 + t * (3.0899424 + t * (1.2067492 + t * (0.2659732 + t * (0.0360768 + t * 0.0045813)))));
      i1 = x * (0.5 + t * (0.87890594 + t * (0.51498869 + t * (0.15084934 + t * (0.02658733 + t * (0.00301532 + t * 0.00032411))))));
      return 2.0 * i1 / (x * i0);
    end
    t = 3.75 / x;
    i0 = 0.39894228 + t * (0.01328592 + t * (0.00225319 + t * (-0.00157565 + t * (0.00916281
         + t * (-0.02057706 + t * (0.02635537 + t * (-0.01647633 + t * 0.00392377)))))));
    i1 = 0.39894228 + t * (-0.03988024 + t * (-0.00362018 + t * (0.00163801 + t * (-0.01031555
         + t * (0.02282967 + t * (-0.02895312 + t * (0.01787654 - t * 0.00420059)))))));
    return 2.0 * i1 / (x * i0);
  endfunction

  // Rn of one slot at a core current and XIN amplitude: the small-signal gm at that current is
  // reduced to its fundamental Gm, which is then read back through the slot's own gm-to-Rn table.
  function automatic real slot_rn(input int slot, input real current, input real amplitude);
    int low = 0;
    int high = points - 1;
    real gm, fundamental, share;
    if (current <= sweep_icore[slot][0]) gm = sweep_gm[slot][0] * current / sweep_icore[slot][0];
    else if (current >= sweep_icore[slot][points - 1]) gm = sweep_gm[slot][points - 1];
    else begin
      while (high - low > 1) begin
        int middle = (low + high) / 2;
        if (current >= sweep_icore[slot][middle]) low = middle;
        else high = middle;
      end
      share = (current - sweep_icore[slot][low]) / (sweep_icore[slot][high] - sweep_icore[slot][low]);
      gm = sweep_gm[slot][low] + (sweep_gm[slot][high] - sweep_gm[slot][low]) * share;
    end
    if (current <= 0.0 || gm <= 0.0) return 0.0;
    // The drawn core compresses harder than an exponential device, because XOUT reaches triode at
    // each current peak, so the drive is read against core_eta times the current.
    fundamental = gm * describing_ratio(amplitude * gm / (core_eta * current));

    if (fundamental <= sweep_gm[slot][0]) return sweep_rn[slot][0] * fundamental / sweep_gm[slot][0];
    low = 0;
    high = points - 1;
    while (high - low > 1) begin
      int middle = (low + high) / 2;
      if (fundamental >= sweep_gm[slot][middle]) low = middle;
      else high = middle;
    end
    share = (fundamental - sweep_gm[slot][low]) / (sweep_gm[slot][high] - sweep_gm[slot][low]);
    return sweep_rn[slot][low] + (sweep_rn[slot][high] - sweep_rn[slot][low]) * share;
  endfunction

  // CODE STATE
  int slot_low;           // sweep slot at or below the code
  real slot_share;        // position of the code between slot_low and the next slot
  real scale_low, scale_high;   // ctot ratios squared; Rn scales close to 1/ctot^2 between slots
  real gain;              // xin_gain at the code

  task automatic set_code(input int value);
    slot_low = 0;
    while (slot_low < slots - 2 && real'(value) >= sweep_code[slot_low + 1]) slot_low++;
    slot_share = (real'(value) - sweep_code[slot_low]) / (sweep_code[slot_low + 1] - sweep_code[slot_low]);
    scale_low = ctot[int'(sweep_code[slot_low])] / ctot[value];
    scale_low = scale_low * scale_low;
    scale_high = ctot[int'(sweep_code[slot_low + 1])] / ctot[value];
    scale_high = scale_high * scale_high;
    gain = xin_gain[value];
    freq_hz = code_freq_hz(value);
  endtask

  function automatic real code_freq_hz(input int value);
    return series_hz * (1.0 + offset_ppm * 1e-6) * (1.0 + cm / (2.0 * ctot[value]));
  endfunction

  function automatic real steering(input real gate);
    return (1.0 - slot_share) * slot_icore(slot_low, gate) + slot_share * slot_icore(slot_low + 1, gate);
  endfunction

  function automatic real core_rn(input real current, input real amplitude);
    return (1.0 - slot_share) * scale_low * slot_rn(slot_low, current, amplitude)
           + slot_share * scale_high * slot_rn(slot_low + 1, current, amplitude);
  endfunction

  // SETUP
  string params_path;
  bit loaded = 1'b0;
  real ota_rest;

  initial begin
    clk = 1'b0;
    clk_enable = 1'b0;
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "dectrimxtal_model needs +params=FILE");
    read_params(params_path);
    if (!$value$plusargs("offset_ppm=%f", offset_ppm)) offset_ppm = 0.0;
    if (!$value$plusargs("rm=%f", rm)) rm = rm_file;
    if (!$value$plusargs("start_amp=%f", start_amp)) start_amp = 1e-6;
    vref = vref_file;
    series_hz = 1.0 / (2.0 * PI * $sqrt(lm * cm));
    ota_rest = 0.5 * (vota_low + vota_high);
    motional_amp = 0.0;
    set_code(int'(code));
    gap_end = 0.0;
    xin_amp = 0.0;
    drive_w = 0.0;
    vota = vota_low;
    filter_v = vota_low;
    icore = 0.0;
    rn_eff = 0.0;
    detector = detector_target(0.0);
    loaded = 1'b1;
  end

  // CODE CHANGE
  always @(code) begin
    if (loaded) begin
      gap_end = $realtime + clk_gap * 1e9;
      clk_enable = 1'b0;
    end
  end

  // A coarse step is cut short by any input change, which also sets the fine step again.
  event wake;
  always @(en or code or vref) ->wake;

  // Every delay below is positive, so Verilator's zero-delay scheduling is not needed.
  /* verilator lint_off ZERODLY */

  // ENVELOPE
  // Each step integrates the interval behind it with the inputs latched at its start, and
  // then latches EN, CODE and VREF anew. At an EN rise the crystal keeps what energy it
  // has left, and start_amp only sets a floor.
  initial begin
    real step, elapsed, last, change, latched_vref;
    real ota_current, target, rate, previous_amp, previous_vota, previous_detector;
    logic latched_en, rising;
    logic [7:0] latched_code;
    latched_en = 1'b0;
    step = FINE_STEP;
    #(FINE_STEP * 1e9);
    latched_vref = vref;
    latched_code = code;
    set_code(int'(code));
    last = $realtime;
    forever begin
      elapsed = ($realtime - last) * 1e-9;
      last = $realtime;
      previous_amp = motional_amp;
      previous_vota = vota;
      previous_detector = detector;

      if (!latched_en) begin
        motional_amp = motional_amp * $exp(-elapsed * rm / (2.0 * lm));
        vota = vota_low;
        filter_v = vota_low;
        detector = detector_target(0.0);
        icore = 0.0;
        rn_eff = 0.0;
        step = COARSE_STEP;
      end else begin
        xin_amp = motional_amp * gain;

        // detector, compared with VREF/3
        target = detector_target(xin_amp * vref_file / latched_vref);
        detector = target + (detector - target) * $exp(-elapsed / det_tau);

        // OTA into the series R and C, then the clamps
        ota_current = (ota_gm * detector - ota_gout * (filter_v - ota_rest)) / (1.0 + ota_gout * filter_r);
        if (ota_current > ota_isource) ota_current = ota_isource;
        if (ota_current < -ota_isink) ota_current = -ota_isink;
        vota = filter_v + ota_current * filter_r;
        if (vota > vota_high) vota = vota_high;
        if (vota < vota_low) vota = vota_low;
        if (filter_r > 0.0) filter_v = filter_v + (vota - filter_v) / filter_r * elapsed / filter_c;
        else filter_v = vota;

        // steering and the core
        icore = steering(vota);
        rn_eff = core_rn(icore, xin_amp);
        rate = (rn_eff - rm) / (2.0 * lm);
        motional_amp = motional_amp * $exp(rate * elapsed);

        // step length
        change = (motional_amp - previous_amp) / motional_amp;
        if (change < 0.0) change = -change;
        if (vota - previous_vota > change) change = vota - previous_vota;
        if (previous_vota - vota > change) change = previous_vota - vota;
        if (detector - previous_detector > change) change = detector - previous_detector;
        if (previous_detector - detector > change) change = previous_detector - detector;
        if (change > 4.0 * SETTLED) step = FINE_STEP;
        else if (change < SETTLED && step < COARSE_STEP) step = 2.0 * step;
      end

      // new inputs
      rising = en && !latched_en;
      latched_en = en;
      if (rising && motional_amp * gain < start_amp) motional_amp = start_amp / gain;
      if (rising || code != latched_code || vref != latched_vref) step = FINE_STEP;
      if (code != latched_code) set_code(int'(code));
      latched_code = code;
      latched_vref = vref;
      xin_amp = motional_amp * gain;
      drive_w = 0.5 * rm * motional_amp * motional_amp;
      clk_enable = latched_en && xin_amp >= clk_min_amp && $realtime >= gap_end;

      if (step > FINE_STEP) begin
        fork
          #(step * 1e9);
          @(wake);
        join_any
        disable fork;
        // Under Verilator a disabled waiter is freed only when its event fires, and every
        // disable fork walks all those still held, so wake is fired here to free it at once.
        ->wake;
      end else #(step * 1e9);
    end
  end

  // CLOCK
  initial begin
    real half;
    forever begin
      if (!clk_enable) begin
        clk = 1'b0;
        @(posedge clk_enable);
      end
      half = 0.5e9 / freq_hz;
      clk = 1'b1;
      #(half);
      clk = 1'b0;
      #(half);
    end
  end
  /* verilator lint_on ZERODLY */

endmodule
