// Calibration runs of the Autonul model, at one corner or sample or over a list of offsets.
`timescale 1ns / 1ps

module calibrate;

  localparam realtime PERIOD = 50_000.0;   // 20 kHz
  localparam int      TIMEOUT_CLOCKS = 40;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [11:0] trim;
  logic        cal, az, strobe, done, cmp;

  autonul_model model (
    .clk    (clk),
    .rst_n  (rst_n),
    .trim   (trim),
    .cal    (cal),
    .az     (az),
    .strobe (strobe),
    .done   (done),
    .cmp    (cmp)
  );

  // CLOCK
  // As in the whole-circuit deck: first rising edge at 25 us, reset released 35 us after it.
  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // ONE CALIBRATION
  realtime released, finished_at;
  real     offset;

  always @(posedge done) finished_at = $realtime;

  task automatic run_once(output bit finished);
    int clocks;
    rst_n = 1'b0;
    @(posedge clk);
    #(0.7 * PERIOD);
    rst_n = 1'b1;
    released = $realtime;
    clocks = 0;
    while (!done && clocks < TIMEOUT_CLOCKS) begin
      @(posedge clk);
      #1;
      clocks++;
    end
    finished = done;
    offset = model.offset_after(trim);
  endtask

  // RUNS
  string params, offsets_path;
  int    offsets_file, index;
  real   start;
  bit    finished;
  int    fixed_code;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "calibrate: no +params=FILE");
    model.load(params);

    // OFFSET AT A GIVEN CODE
    // No calibration; the code is one that another run chose.
    if ($value$plusargs("code=%d", fixed_code)) begin
      if (fixed_code < 0 || fixed_code > 4095) $fatal(1, "calibrate: code %0d is outside 0 to 4095", fixed_code);
      offset = model.offset_after(fixed_code[11:0]);
      $display("fixed_code = %0d", fixed_code);
      $display("fixed_residual_uv = %.4f", model.residual(fixed_code[11:0]) * 1.0e6);
      $display("fixed_offset_signed_uv = %.4f", offset * 1.0e6);
      $finish;
    end

    if (!$value$plusargs("offsets=%s", offsets_path)) begin
      run_once(finished);
      if (!finished) $fatal(1, "calibrate: DONE did not rise within %0d clocks", TIMEOUT_CLOCKS);
      $display("code = %0d", trim);
      $display("done_ms = %.4f", (finished_at - released) * 1.0e-6);
      $display("residual_uv = %.4f", model.residual(trim) * 1.0e6);
      $display("offset_signed_uv = %.4f", offset * 1.0e6);
      $display("offset_uv = %.4f", (offset < 0.0 ? -offset : offset) * 1.0e6);
      $display("gain_25us = %.2f", model.gain_at(25.0e-6));
    end else begin
      // one V0 in volts a line; the other parameters stay as loaded
      offsets_file = $fopen(offsets_path, "r");
      if (offsets_file == 0) $fatal(1, "calibrate: cannot open %s", offsets_path);
      index = 0;
      while ($fscanf(offsets_file, "%f", start) == 1) begin
        model.v0 = start;
        run_once(finished);
        if (!finished) $fatal(1, "calibrate: DONE did not rise for offset %0d", index);
        $display("run %0d v0_mv %.6f code %0d offset_signed_uv %.4f", index, start * 1.0e3, trim, offset * 1.0e6);
        index++;
      end
      if (!$feof(offsets_file)) $fatal(1, "calibrate: unreadable line after %0d offsets", index);
      $fclose(offsets_file);
      $display("runs = %0d", index);
    end
    $finish;
  end

endmodule
