`timescale 1ns / 1ps

module logic_tb;

  localparam realtime PERIOD = 50_000.0;   // 20 kHz
  localparam real     STROBE_SECONDS = 25.0e-6;
  localparam int      DONE_CLOCKS = 26;
  localparam int      AFTER_CLOCKS = 6;    // clocks watched after DONE
  localparam int      HALVES = 2 * (DONE_CLOCKS + AFTER_CLOCKS);
  localparam int      PHASE_CHECKS = 2 * 12 + 1;
  localparam realtime RESOLUTION = 0.001;  // ns, as the time precision
  localparam int      SPREAD = 400;        // offsets spread over the correction window
  localparam real     GOLDEN = 0.6180339887498949;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [11:0] trim;
  logic        cal, az, strobe, done, cmp;

  autonul_model model (.*);

  // CLOCK
  // First rising edge at 25 us, as in the whole-circuit deck.
  always #(PERIOD / 2) clk = !clk;

  // CHECK COUNTS
  int checks = 0;
  int failures = 0;

  task automatic check(input string name, input bit pass, input real offset, input string detail);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL %s at v0 %.6f mV: %s", name, offset * 1.0e3, detail);
    end
  endtask

  // REFERENCE SEARCH
  // Decisions come from the model's functions at the strobe time, never from cmp,
  // so that a fault in the logic cannot reach the reference.
  function automatic bit too_high(input logic [11:0] code);
    real out_ref;
    out_ref = model.gain_at(STROBE_SECONDS) * model.residual(code);
    if (out_ref > model.swing_high) out_ref = model.swing_high;
    if (out_ref < model.swing_low)  out_ref = model.swing_low;
    return out_ref > model.vc;
  endfunction

  function automatic logic [11:0] reference_code();
    logic [11:0] code;
    code = '0;
    for (int bit_index = 11; bit_index >= 0; bit_index--) begin
      code[bit_index] = 1'b1;
      if (too_high(code)) code[bit_index] = 1'b0;
    end
    return code;
  endfunction

  // SEARCH WINDOW
  // The final code lies below the last rejected trial by that bit less all the
  // lower bits. The linear figure is the larger of w0 and the largest w_k less the
  // sum of the lower weights. The bow changes every such step with the upper bits,
  // so the same step is also taken from model.residual over every prefix, and the
  // larger of the two figures is the window. At tt both come to w0, because bit 0
  // from code 0 steps by exactly w0 and the bow shortens the other steps.
  real window_linear, window_bowed, window, comparator_term, span;

  task automatic measure_window();
    real lower, step;
    logic [11:0] prefix, low_ones;
    window_linear = model.w[0];
    lower = 0.0;
    for (int bit_index = 1; bit_index < 12; bit_index++) begin
      lower += model.w[bit_index - 1];
      if (model.w[bit_index] - lower > window_linear) window_linear = model.w[bit_index] - lower;
    end

    window_bowed = 0.0;
    for (int bit_index = 0; bit_index < 12; bit_index++) begin
      low_ones = (12'd1 << bit_index) - 12'd1;
      for (int upper = 0; upper < (1 << (11 - bit_index)); upper++) begin
        prefix = upper << (bit_index + 1);
        step = model.residual(prefix | (12'd1 << bit_index)) - model.residual(prefix | low_ones);
        if (step > window_bowed) window_bowed = step;
      end
    end

    window = window_bowed > window_linear ? window_bowed : window_linear;
    comparator_term = model.vc / model.gain_at(STROBE_SECONDS);
    span = model.residual(12'hfff) - model.residual(12'h000);
  endtask

  // The search guarantee holds where code 0 lies at or below the comparator's
  // threshold and code 4095 at or above it.
  function automatic bit correctable(input real offset);
    return offset - comparator_term <= 0.0 && offset - comparator_term >= -span;
  endfunction

  // DONE TIME
  realtime done_at;

  always @(posedge done) done_at = $realtime;

  // AZ AND STROBE EDGES
  // Recorded from reset release to the end of the watch after DONE.
  bit      recording = 1'b0;
  realtime az_falls[$], az_rises[$], strobe_rises[$];
  logic    az_seen [HALVES];     // AZ in the middle of each clock phase

  always @(negedge az)     if (recording) az_falls.push_back($realtime);
  always @(posedge az)     if (recording) az_rises.push_back($realtime);
  always @(posedge strobe) if (recording) strobe_rises.push_back($realtime);

  int az_checks = 0;
  int strobe_checks = 0;
  int strobe_outside_checks = 0;

  // PHASES OF EACH BIT
  // Bit 11 takes the third and fourth clocks after the first edge, and each
  // later bit the next two. An edge at the end of the watch can fall on either
  // side of the recording's end, so edges from then on are not counted.
  task automatic check_phases(input real offset, input realtime first_edge, input realtime watch_end);
    realtime reset_start, detection_start, detection_end, rise_at, fall_at;
    int clock, at_edge, stray, strobes, outside;
    bit levels;

    for (int bit_index = 11; bit_index >= 0; bit_index--) begin
      clock = 2 + 2 * (11 - bit_index);
      reset_start = first_edge + clock * PERIOD;
      detection_start = reset_start + PERIOD;
      detection_end = detection_start + PERIOD;

      // AZ
      levels = az_seen[2 * clock] === 1'b1 && az_seen[2 * clock + 1] === 1'b1
               && az_seen[2 * clock + 2] === 1'b0 && az_seen[2 * clock + 3] === 1'b0;
      at_edge = 0;
      stray = 0;
      foreach (az_falls[i])
        if (az_falls[i] > reset_start && az_falls[i] < detection_end) begin
          if (az_falls[i] == detection_start) at_edge++;
          else stray++;
        end
      foreach (az_rises[i])
        if (az_rises[i] > reset_start && az_rises[i] < detection_end) stray++;
      az_checks++;
      check("az", levels && at_edge == 1 && stray == 0, offset,
            $sformatf("bit %0d: AZ %b%b in the reset clock, %b%b in detection, %0d falls at the detection edge, %0d other edges",
                      bit_index, az_seen[2 * clock], az_seen[2 * clock + 1], az_seen[2 * clock + 2],
                      az_seen[2 * clock + 3], at_edge, stray));

      // STROBE
      strobes = 0;
      rise_at = -1.0;
      foreach (strobe_rises[i])
        if (strobe_rises[i] >= reset_start && strobe_rises[i] < detection_end) begin
          strobes++;
          rise_at = strobe_rises[i];
        end
      fall_at = -1.0;
      foreach (az_falls[i])
        if (rise_at >= 0.0 && az_falls[i] <= rise_at) fall_at = az_falls[i];
      strobe_checks++;
      if (strobes != 1)
        check("strobe", 1'b0, offset, $sformatf("bit %0d: %0d STROBE rises in its two clocks", bit_index, strobes));
      else if (fall_at < 0.0)
        check("strobe", 1'b0, offset, $sformatf("bit %0d: STROBE rises %.3f us after the reset clock starts, with no AZ fall before it",
                                                bit_index, (rise_at - reset_start) * 1.0e-3));
      else
        check("strobe", rise_at >= detection_start
                        && rise_at - fall_at > STROBE_SECONDS * 1.0e9 - RESOLUTION / 2
                        && rise_at - fall_at < STROBE_SECONDS * 1.0e9 + RESOLUTION / 2, offset,
              $sformatf("bit %0d: STROBE rises %.3f us after AZ falls and %.3f us into the detection clock",
                        bit_index, (rise_at - fall_at) * 1.0e-3, (rise_at - detection_start) * 1.0e-3));
    end

    // STROBE outside the bits' clocks
    outside = 0;
    foreach (strobe_rises[i])
      if (strobe_rises[i] < first_edge + 2 * PERIOD
          || (strobe_rises[i] >= first_edge + DONE_CLOCKS * PERIOD && strobe_rises[i] < watch_end))
        outside++;
    strobe_outside_checks++;
    check("strobe_outside", outside == 0, offset, $sformatf("%0d STROBE rises outside the bits' clocks", outside));
  endtask

  // ONE CALIBRATION
  // Reset is held over one rising edge and released 35 us after it. The modes are
  // sampled in the middle of each clock phase, clear of the edges.
  task automatic calibrate_once(input real offset, input string code_check);
    realtime first_edge;
    logic [11:0] expected;
    int search_errors, after_errors;
    real left;
    string late;

    model.v0 = offset;
    expected = reference_code();
    rst_n = 1'b0;
    @(posedge clk);
    #(0.7 * PERIOD);
    done_at = -1.0;
    az_falls.delete();
    az_rises.delete();
    strobe_rises.delete();
    recording = 1'b1;
    rst_n = 1'b1;
    @(posedge clk);
    first_edge = $realtime;

    search_errors = 0;
    after_errors = 0;
    for (int half = 0; half < HALVES; half++) begin
      #(PERIOD / 4);
      az_seen[half] = az;
      if (half < 2 * DONE_CLOCKS) begin
        if (cal !== 1'b1 || done !== 1'b0) search_errors++;
      end else begin
        if (cal !== 1'b0 || az !== 1'b0 || done !== 1'b1) after_errors++;
      end
      #(PERIOD / 4);
    end
    recording = 1'b0;

    check(code_check, trim === expected, offset, $sformatf("code %0d, reference %0d", trim, expected));

    if (correctable(offset)) begin
      left = model.residual(trim) - comparator_term;
      check("residual", left <= 0.0 && left > -window, offset,
            $sformatf("residual less comparator term %.4f uV, window %.4f uV", left * 1.0e6, window * 1.0e6));
    end

    if (done_at < 0.0) late = "DONE did not rise";
    else late = $sformatf("DONE %.2f clocks after the first edge", (done_at - first_edge) / PERIOD);
    check("done_time", done_at == first_edge + DONE_CLOCKS * PERIOD, offset, late);

    check("modes", search_errors == 0 && after_errors == 0, offset,
          $sformatf("%0d bad samples in the search, %0d after DONE", search_errors, after_errors));

    check_phases(offset, first_edge, first_edge + HALVES * PERIOD / 2);
  endtask

  // RESET IN THE MIDDLE OF A SEARCH
  // The search after the reset runs on another offset, so that a bit left over
  // from the interrupted search shows in its code, which is reported as reset.
  task automatic interrupt(input real first, input real second, input int clock, input real phase);
    model.v0 = first;
    rst_n = 1'b0;
    @(posedge clk);
    #(0.7 * PERIOD);
    rst_n = 1'b1;
    @(posedge clk);
    #((clock + phase) * PERIOD);
    rst_n = 1'b0;
    #1;
    check("reset", trim === 12'h000 && done === 1'b0 && cal === 1'b1 && az === 1'b1 && strobe === 1'b0,
          first, $sformatf("clock %0d: trim %0d done %b cal %b az %b strobe %b", clock, trim, done, cal, az, strobe));
    calibrate_once(second, "reset");
  endtask

  // OFFSETS
  real offsets[$];
  int  expected_checks;

  // Each slot of the window holds one offset, placed at a golden-ratio fraction of
  // its width, so that the offsets meet the code steps at every phase without a
  // random draw.
  task automatic list_offsets();
    real position;
    offsets.push_back(model.v0);
    offsets.push_back(0.0);
    offsets.push_back(-span);
    for (int index = 0; index < SPREAD; index++) begin
      position = GOLDEN * index;
      position = (index + position - $floor(position)) / SPREAD;
      offsets.push_back(-span * position);
    end
    offsets.push_back(10.0e-6);
    offsets.push_back(100.0e-6);
    offsets.push_back(-span - 10.0e-6);
    offsets.push_back(-span - 100.0e-6);
  endtask

  // Reset points: in the synchroniser, in the reset clock of bit 11 and in the
  // detection of bits 10, 4 and 0 with STROBE high.
  localparam int INTERRUPTS = 5;

  int  stop_clock [INTERRUPTS] = '{0, 2, 5, 17, 25};
  real stop_phase [INTERRUPTS] = '{0.25, 0.25, 0.75, 0.75, 0.75};

  // RUNS
  // The parameters are those of the model bench at the typical corner on the
  // extracted core, from signoff sim signoff/autonul.toml model --corner tt --samples 0
  // (2026-12-24).
  string params;
  real   first, second;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "logic_tb: no +params=FILE");
    model.load(params);
    measure_window();
    list_offsets();

    expected_checks = 0;
    foreach (offsets[index]) expected_checks += (correctable(offsets[index]) ? 4 : 3) + PHASE_CHECKS;

    foreach (offsets[index]) calibrate_once(offsets[index], "code");

    for (int index = 0; index < INTERRUPTS; index++) begin
      first = offsets[3 + 37 * index];
      second = offsets[3 + 37 * index + 200];
      expected_checks += (correctable(second) ? 5 : 4) + PHASE_CHECKS;
      interrupt(first, second, stop_clock[index], stop_phase[index]);
    end

    if (checks != expected_checks) begin
      $display("FAIL count: %0d checks ran, %0d expected", checks, expected_checks);
      failures += checks > expected_checks ? checks - expected_checks : expected_checks - checks;
    end

    $display("window_linear_uv = %.4f", window_linear * 1.0e6);
    $display("window_bowed_uv = %.4f", window_bowed * 1.0e6);
    $display("comparator_uv = %.6f", comparator_term * 1.0e6);
    $display("az_checks = %0d", az_checks);
    $display("strobe_checks = %0d", strobe_checks);
    $display("strobe_outside_checks = %0d", strobe_outside_checks);
    $display("offsets = %0d", offsets.size());
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
