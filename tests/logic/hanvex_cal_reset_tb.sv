`timescale 1ns/1ps

// Reset test for hanvex_cal: no output may be unknown once reset is applied
module hanvex_cal_reset_tb;

  logic       clk;
  logic       clk_run = 1'b0;
  logic       rst_n;
  logic       pd;
  logic       recal;
  logic       bg_ok;
  logic       dec;
  logic       test_short;
  logic       cal;
  logic       short_inputs;
  logic       search;
  logic       eq;
  logic       strobe;
  logic [5:0] trim;
  logic       cal_done;

  logic [11:0] outputs;
  logic [11:0] unknown = '0;
  bit          checking = 1'b0;
  int          checks = 0;
  int          x_outputs;

  hanvex_cal dut (
    .clk, .rst_n, .pd, .recal, .bg_ok, .dec, .test_short,
    .cal, .short_inputs, .search, .eq, .strobe, .trim, .cal_done
  );

  assign outputs = {short_inputs, cal_done, trim, strobe, eq, search, cal};

  always begin
    #500;
    if (clk_run)
      clk = ~clk;
  end

  // Latch model, unknown between strobes
  always @(posedge strobe) begin
    #100;
    dec = ($signed(trim) < 0);
  end

  always @(negedge strobe)
    dec = 1'bx;

  // Checks on every output change and on a 10 ns grid
  function automatic void check_outputs();
    checks++;
    for (int b = 0; b < $bits(outputs); b++)
      if ($isunknown(outputs[b]) && !unknown[b]) begin
        unknown[b] = 1'b1;
        $display("unknown output bit %0d at %t", b, $time);
      end
  endfunction

  always @(outputs)
    if (checking)
      check_outputs();

  always begin
    #10;
    if (checking)
      check_outputs();
  end

  task automatic cycles(int count);
    repeat (count) @(posedge clk);
    @(negedge clk);
    #100;
  endtask

  initial begin
    $timeformat(-6, 3, " us", 0);

    // Every input is unknown and CLK is not running until rst_n falls
    #100;
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    #1000;
    pd         = 1'b0;
    bg_ok      = 1'b1;
    recal      = 1'b0;
    test_short = 1'b0;
    #1000;
    clk     = 1'b0;
    clk_run = 1'b1;
    cycles(5);

    // Full calibration, RECAL with the test select, PD and loss of bg_ok
    rst_n = 1'b1;
    cycles(100);
    test_short = 1'b1;
    recal = 1'b1;
    cycles(3);
    recal = 1'b0;
    cycles(40);
    recal = 1'b1;
    cycles(2);
    recal = 1'b0;
    cycles(120);
    pd = 1'b1;
    cycles(3);
    pd = 1'b0;
    cycles(50);
    test_short = 1'b0;
    bg_ok = 1'b0;
    cycles(3);
    bg_ok = 1'b1;
    cycles(100);

    // CLK stopped
    @(negedge clk);
    clk_run = 1'b0;
    #2000;
    pd = 1'b1;
    #2000;
    pd = 1'b0;
    #2000;
    rst_n = 1'b0;
    #2000;

    checking = 1'b0;
    x_outputs = $countones(unknown);
    $display("checks = %0d", checks);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

  initial begin
    #10ms;
    $fatal(1, "watchdog expired");
  end

endmodule
