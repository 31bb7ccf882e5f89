// Real-number model of the Autonul calibration loop around the sar_cal logic.
`timescale 1ns / 1ps

module autonul_model (
  input  logic        clk,
  input  logic        rst_n,
  output logic [11:0] trim,
  output logic        cal,
  output logic        az,
  output logic        strobe,
  output logic        done,
  output logic        cmp
);

  // PARAMETERS OF ONE CORNER OR SAMPLE
  // Offsets are input-referred, in volts, from the block runs of the same netlist.
  real v0;              // follower offset at code 0
  real w [0:11];        // follower offset at code 2^i less v0
  real u [0:10];        // follower offset at code 2048 + 2^i less that at 2048
  real t [0:9];         // follower offset at code 1024 + 2^i less that at 1024
  real a0;              // open-loop DC gain
  real p1;              // open-loop pole, rad/s
  real swing_low;       // OUT - REF at the lower rail
  real swing_high;      // OUT - REF at the upper rail
  real vc;              // comparator offset, CMP = 1 when OUT - REF > vc
  real shift;           // gain-32 offset less follower offset, at zero follower offset
  real shift_slope;     // its change with the follower offset

  // RESIDUAL OFFSET
  // A bit's step depends on what the collectors already carry. From code 0 a bit
  // alone moves the offset by w_i, on top of bit 11 by u_i and on top of bit 10 by
  // t_i, and near the calibrated codes the steps on top of one upper bit add up.
  // Codes with bit 11 therefore sum u_i on top of code 2048, and codes with bit 10
  // alone sum t_i on top of code 1024. Below 1024 the bits are added from the top
  // down, each step moved from w_i toward t_i in proportion to the weight already
  // set above it, so that w10 above a bit would give t_i.
  function automatic real residual(input logic [11:0] code);
    real sum, above;
    sum = 0.0;
    above = 0.0;
    if (code[11]) begin
      for (int bit_index = 0; bit_index < 11; bit_index++)
        if (code[bit_index]) sum += u[bit_index];
      residual = v0 + w[11] + sum;
    end else if (code[10]) begin
      for (int bit_index = 0; bit_index < 10; bit_index++)
        if (code[bit_index]) sum += t[bit_index];
      residual = v0 + w[10] + sum;
    end else begin
      for (int bit_index = 9; bit_index >= 0; bit_index--)
        if (code[bit_index]) begin
          sum += w[bit_index] + (t[bit_index] - w[bit_index]) * above / w[10];
          above += w[bit_index];
        end
      residual = v0 + sum;
    end
  endfunction

  // OUTPUT AFTER CALIBRATION
  // The gain-32 amplifier sees the follower's residual plus the mode shift, which
  // moves with the residual because the two modes hold OUT at different levels.
  function automatic real offset_after(input logic [11:0] code);
    real follower;
    follower = residual(code);
    offset_after = follower + shift + shift_slope * follower;
  endfunction

  // DETECTION
  // The op-amp leaves its follower state when AZ falls and moves as one pole:
  // OUT - REF = a0 v(c) (1 - exp(-p1 t)), clipped at the rails.
  function automatic real detected(input logic [11:0] code, input real seconds);
    real out_ref;
    out_ref = a0 * residual(code) * (1.0 - $exp(-p1 * seconds));
    if (out_ref > swing_high) out_ref = swing_high;
    if (out_ref < swing_low)  out_ref = swing_low;
    detected = out_ref;
  endfunction

  function automatic real gain_at(input real seconds);
    gain_at = a0 * (1.0 - $exp(-p1 * seconds));
  endfunction

  // COMPARATOR
  // OUT - REF ramps only in detection (CAL high, AZ low), timed from the fall of AZ,
  // and rests at v(c) in the reset follower. The comparator is unused with CAL low,
  // so v(c) stands in for the amplifier's output there too. The decision waits #0,
  // which Icarus runs in the inactive region after every active event of the time
  // step, so an AZ change from the same clock edge as STROBE is seen first.
  realtime detect_start;   // last fall of AZ
  real     compared;       // OUT - REF at the last STROBE

  always @(negedge az) detect_start = $realtime;

  always @(posedge strobe) begin
    #0;
    if (cal === 1'b1 && az === 1'b0)
      compared = detected(trim, ($realtime - detect_start) * 1.0e-9);
    else
      compared = residual(trim);
    cmp <= compared > vc;
  end

  initial cmp = 1'b0;

  // LOGIC
  sar_cal logic_core (
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp    (cmp),
    .trim   (trim),
    .cal    (cal),
    .az     (az),
    .strobe (strobe),
    .done   (done)
  );

  // PARAMETER FILE
  // One "name value" pair a line, the names as above, with w0 to w11, u0 to u10 and t0 to t9 for the weights.
  task automatic load(input string path);
    int file, count, bit_index;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "autonul_model: cannot open %s", path);
    count = 0;
    while ($fscanf(file, "%s %f", name, value) == 2) begin
      if      (name == "v0")         v0 = value;
      else if (name == "a0")         a0 = value;
      else if (name == "p1")         p1 = value;
      else if (name == "swing_low")  swing_low = value;
      else if (name == "swing_high") swing_high = value;
      else if (name == "vc")         vc = value;
      else if (name == "shift")      shift = value;
      else if (name == "shift_slope") shift_slope = value;
      else if ($sscanf(name, "w%d", bit_index) == 1 && bit_index >= 0 && bit_index < 12)
        w[bit_index] = value;
      else if ($sscanf(name, "u%d", bit_index) == 1 && bit_index >= 0 && bit_index < 11)
        u[bit_index] = value;
      else if ($sscanf(name, "t%d", bit_index) == 1 && bit_index >= 0 && bit_index < 10)
        t[bit_index] = value;
      else $fatal(1, "autonul_model: unknown parameter %s in %s", name, path);
      count++;
    end
    if (!$feof(file)) $fatal(1, "autonul_model: unreadable line after %0d parameters in %s", count, path);
    $fclose(file);
    if (count != 41) $fatal(1, "autonul_model: %0d parameters in %s, 41 expected", count, path);
  endtask

endmodule
