`timescale 1ns / 1ps

module logic_reset_tb;

  localparam realtime PERIOD = 50_000.0;   // 20 kHz

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        cmp = 1'bx;
  logic [11:0] trim;
  logic        cal, az, strobe, done;

  sar_cal dut (.*);

  // CLOCK
  always #(PERIOD / 2) clk = !clk;

  // UNKNOWN OUTPUT BITS
  // A bit counts once, however many of the points find it X or Z.
  logic [15:0] unknown = '0;
  int          points = 0;

  task automatic look();
    logic [15:0] outputs;
    outputs = {trim, cal, az, strobe, done};
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
    points++;
  endtask

  // POINTS
  // rst_n is driven low from the initial block at 1 ns, because a value set at
  // time zero makes no falling edge for the asynchronous resets.
  initial begin
    #1 rst_n = 1'b0;
    @(posedge clk);
    #1 look();
    @(negedge clk);
    #1 look();
    @(posedge clk);
    #(PERIOD / 4) look();
    @(posedge clk);
    #(0.7 * PERIOD - 1) look();
    #1 rst_n = 1'b1;
    #1 look();
    #(0.3 * PERIOD - 2) look();

    $display("reset_points = %0d", points);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
