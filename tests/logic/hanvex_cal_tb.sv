`timescale 1ns/1ps

// Self-checking bench for hanvex_cal with a behavioural latch
module hanvex_cal_tb;

  localparam int SETTLE_CYCLES  = 16;
  localparam int AHEAD_CYCLES   = 4;
  localparam int BIT_CYCLES     = 8;
  localparam int SEARCH_END     = SETTLE_CYCLES + 6 * BIT_CYCLES;
  localparam int RELEASE_START  = SEARCH_END + 2;
  localparam int DONE_START     = RELEASE_START + 24;
  localparam int RESET_LAG      = 2;
  localparam int RECAL_LAG      = 3;

  logic       clk = 1'b0;
  logic       clk_run = 1'b0;
  logic       rst_n;
  logic       pd;
  logic       recal;
  logic       bg_ok;
  logic       dec;
  logic       cal;
  logic       search;
  logic       eq;
  logic       strobe;
  logic [5:0] trim;
  logic       cal_done;

  real offset_mv = 0.0;
  int  failures  = 0;
  int  clk_edges = 0;

  hanvex_cal dut (
    .clk, .rst_n, .pd, .recal, .bg_ok, .dec,
    .cal, .search, .eq, .strobe, .trim, .cal_done
  );

  // 1 MHz clock that can be stopped low
  always begin
    #500;
    if (clk_run)
      clk = ~clk;
  end

  always @(posedge clk)
    clk_edges++;

  // Latch model
  // The output is unknown between strobes so that any use of dec outside
  // the strobe cycle shows up as a wrong code. 0.25 mV is the half-LSB
  // shift that the DAC applies during the search.
  always @(posedge strobe) begin
    #100;
    dec = (offset_mv + 0.5 * real'($signed(trim)) - 0.25 > 0.0);
  end

  always @(negedge strobe)
    dec = 1'bx;

  // Checks
  function automatic void fail(string message);
    failures++;
    $display("FAIL at %t: %s", $time, message);
  endfunction

  function automatic void expect_cleared(string scenario);
    if ({cal, search, eq, strobe, cal_done} !== 5'b0)
      fail($sformatf("%s: cal search eq strobe cal_done = %b%b%b%b%b, expected all low",
                     scenario, cal, search, eq, strobe, cal_done));
    if (trim !== 6'sd0)
      fail($sformatf("%s: trim = %b, expected zero trim", scenario, trim));
  endfunction

  function automatic string signal_name(int index);
    case (index)
      0:       return "cal";
      1:       return "search";
      2:       return "eq";
      3:       return "strobe";
      default: return "cal_done";
    endcase
  endfunction

  // Follow one calibration cycle by cycle. Cycle 0 is the first settle cycle,
  // which begins lag rising edges after the trigger. One failure is counted
  // for each signal that leaves its expected waveform.
  task automatic follow(string scenario, int lag, logic done_before,
                        logic signed [5:0] held_trim, logic signed [5:0] final_trim,
                        int last_cycle);
    logic [5:0] failed = '0;
    logic [5:0] bit_trim = '0;
    logic       want_cal, want_search, want_eq, want_strobe, want_done;
    logic [5:0] got, want;
    int         cycle, position, bit_number;
    bit         check_trim;
    logic signed [5:0] want_trim;

    for (int n = 1; n <= lag + last_cycle; n++) begin
      @(posedge clk);
      @(negedge clk);
      cycle = n - lag;
      want_cal    = 1'b0;
      want_search = 1'b0;
      want_eq     = 1'b0;
      want_strobe = 1'b0;
      want_done   = 1'b0;
      check_trim  = 1'b1;
      want_trim   = held_trim;

      if (cycle < 0) begin
        want_done = done_before;
      end else if (cycle >= SETTLE_CYCLES - AHEAD_CYCLES && cycle < SETTLE_CYCLES) begin
        want_cal    = 1'b1;
        want_search = 1'b1;
        want_trim   = 6'sd0;
      end else if (cycle >= SETTLE_CYCLES && cycle < SEARCH_END) begin
        position    = (cycle - SETTLE_CYCLES) % BIT_CYCLES;
        bit_number  = (cycle - SETTLE_CYCLES) / BIT_CYCLES;
        want_cal    = 1'b1;
        want_search = 1'b1;
        want_eq     = (position == 0);
        want_strobe = (position == BIT_CYCLES - 1);
        // The trial bit is set and every lower bit is clear, and the code
        // stays put for the whole bit.
        if (position == 0)
          bit_trim = trim;
        check_trim = 1'b0;
        if ((((trim ^ 6'b100000) >> (5 - bit_number)) & 6'd1) !== 6'd1 ||
            ((trim ^ 6'b100000) & ((6'd1 << (5 - bit_number)) - 6'd1)) !== 6'd0 ||
            (bit_number == 0 && trim !== 6'd0) || trim !== bit_trim) begin
          if (!failed[5])
            fail($sformatf("%s, cycle %0d: trim = %b during bit %0d",
                           scenario, cycle, trim, 5 - bit_number));
          failed[5] = 1'b1;
        end
      end else if (cycle >= SEARCH_END && cycle < RELEASE_START) begin
        want_cal   = 1'b1;
        want_trim  = final_trim;
      end else if (cycle >= RELEASE_START) begin
        want_done = (cycle >= DONE_START);
        want_trim = final_trim;
      end

      got  = {trim == want_trim, cal_done, strobe, eq, search, cal};
      want = {1'b1, want_done, want_strobe, want_eq, want_search, want_cal};
      if (!check_trim)
        got[5] = 1'b1;
      for (int s = 0; s < 6; s++)
        if (got[s] !== want[s] && !failed[s]) begin
          failed[s] = 1'b1;
          if (s == 5)
            fail($sformatf("%s, cycle %0d: trim = %0d, expected %0d",
                           scenario, cycle, $signed(trim), want_trim));
          else
            fail($sformatf("%s, cycle %0d: %s = %b, expected %b",
                           scenario, cycle, signal_name(s), got[s], want[s]));
        end
    end
  endtask

  // Stimulus helpers
  task automatic between_edges;
    @(negedge clk);
    #100;
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge clk);
    between_edges();
  endtask

  task automatic pulse_recal(int high_cycles);
    recal = 1'b1;
    cycles(high_cycles);
    recal = 1'b0;
  endtask

  task automatic stop_clock;
    @(negedge clk);
    clk_run = 1'b0;
    #2000;
  endtask

  // Offset cases, and the cycles at which bg_ok falls or an early RECAL rises
  real               offsets      [6];
  logic signed [5:0] codes        [6];
  int                drop_cycles  [7];
  int                recal_cycles [8];

  task automatic load_cases;
    offsets[0] = 0.3;    codes[0] = -6'sd1;
    offsets[1] = -0.3;   codes[1] = 6'sd1;
    offsets[2] = 3.0;    codes[2] = -6'sd6;
    offsets[3] = -3.0;   codes[3] = 6'sd6;
    offsets[4] = 15.7;   codes[4] = -6'sd31;
    offsets[5] = -15.7;  codes[5] = 6'sd31;

    drop_cycles[0] = 5;
    drop_cycles[1] = SETTLE_CYCLES;
    drop_cycles[2] = SETTLE_CYCLES + 7;
    drop_cycles[3] = 40;
    drop_cycles[4] = SEARCH_END + 1;
    drop_cycles[5] = RELEASE_START + 10;
    drop_cycles[6] = DONE_START + 5;

    for (int i = 0; i < 6; i++)
      recal_cycles[i] = drop_cycles[i];
    recal_cycles[6] = DONE_START - 4;
    recal_cycles[7] = DONE_START - 3;
  endtask

  int edges_before;

  task automatic expect_done(string scenario, logic signed [5:0] final_trim, int count);
    bit failed = 0;
    repeat (count) begin
      @(posedge clk);
      @(negedge clk);
      if (!failed && ({cal, search, eq, strobe, cal_done} !== 5'b00001 || trim !== final_trim)) begin
        failed = 1;
        fail($sformatf("%s: cal search eq strobe cal_done = %b%b%b%b%b, trim = %0d, expected done at %0d",
                       scenario, cal, search, eq, strobe, cal_done, $signed(trim), final_trim));
      end
    end
  endtask

  task automatic hold_in_reset(string scenario, int input_index);
    rst_n = (input_index != 0);
    bg_ok = (input_index != 1);
    pd    = (input_index == 2);
    #5;
    expect_cleared(scenario);
    cycles(3);
    expect_cleared({scenario, ", held"});
  endtask

  initial begin
    $timeformat(-6, 3, " us", 0);
    load_cases();
    #10;
    rst_n   = 1'b0;
    pd      = 1'b0;
    recal   = 1'b0;
    bg_ok   = 1'b1;
    clk_run = 1'b1;

    cycles(4);
    expect_cleared("rst_n low with clock running");

    // Final codes, each released by a different input
    foreach (offsets[i]) begin
      offset_mv = offsets[i];
      hold_in_reset($sformatf("reset before offset %.1f mV", offsets[i]), i % 3);
      rst_n = 1'b1;
      bg_ok = 1'b1;
      pd    = 1'b0;
      follow($sformatf("offset %.1f mV", offsets[i]), RESET_LAG, 1'b0, 6'sd0, codes[i],
             DONE_START + 10);
      $display("offset %5.1f mV: trim = %0d", offsets[i], $signed(trim));
      hold_in_reset($sformatf("reset after offset %.1f mV", offsets[i]), (i + 1) % 3);
    end

    // RECAL held high across reset, then a RECAL after cal_done
    offset_mv = 3.0;
    recal = 1'b1;
    hold_in_reset("reset with recal high", 1);
    bg_ok = 1'b1;
    follow("recal high across reset", RESET_LAG, 1'b0, 6'sd0, -6'sd6, DONE_START);
    expect_done("recal high after cal_done", -6'sd6, 40);
    recal = 1'b0;
    expect_done("recal falling", -6'sd6, 10);
    offset_mv = -3.0;
    fork
      follow("recal after cal_done", RECAL_LAG, 1'b1, -6'sd6, 6'sd6, DONE_START);
      pulse_recal(3);
    join
    expect_done("after recal", 6'sd6, 40);

    // RECAL edges while calibrating wait for cal_done
    foreach (recal_cycles[i]) begin
      offset_mv = 15.7;
      hold_in_reset($sformatf("reset before early recal at cycle %0d", recal_cycles[i]), 1);
      bg_ok = 1'b1;
      fork
        follow($sformatf("early recal at cycle %0d, first run", recal_cycles[i]), RESET_LAG,
               1'b0, 6'sd0, -6'sd31, DONE_START);
        begin
          repeat (RESET_LAG + recal_cycles[i]) @(posedge clk);
          between_edges();
          pulse_recal(2);
        end
      join
      offset_mv = 0.3;
      follow($sformatf("early recal at cycle %0d, second run", recal_cycles[i]), 1, 1'b1,
             -6'sd31, -6'sd1, DONE_START);
      expect_done($sformatf("early recal at cycle %0d, after second run", recal_cycles[i]),
                  -6'sd1, 40);
    end

    // An early RECAL is forgotten on reset
    offset_mv = 3.0;
    fork
      follow("recal before bg_ok drop", RECAL_LAG, 1'b1, -6'sd1, -6'sd6, 30);
      pulse_recal(1);
    join
    cycles(1);
    pulse_recal(1);
    cycles(3);
    if (dut.recal_pending !== 1'b1)
      fail("early recal was not remembered");
    bg_ok = 1'b0;
    #5;
    expect_cleared("bg_ok low with recal pending");
    cycles(3);
    bg_ok = 1'b1;
    follow("recal pending cleared by reset", RESET_LAG, 1'b0, 6'sd0, -6'sd6, DONE_START);
    expect_done("no recal after reset", -6'sd6, 40);

    // PD after cal_done and mid-search
    offset_mv = -15.7;
    pd = 1'b1;
    #5;
    expect_cleared("pd after cal_done");
    cycles(5);
    expect_cleared("pd held high");
    pd = 1'b0;
    follow("pd low, then search", RESET_LAG, 1'b0, 6'sd0, 6'sd31, 40);
    pd = 1'b1;
    #5;
    expect_cleared("pd mid-search");
    cycles(5);
    expect_cleared("pd held high mid-search");
    pd = 1'b0;
    follow("pd low after search interrupted", RESET_LAG, 1'b0, 6'sd0, 6'sd31,
           DONE_START + 10);

    // bg_ok falling in each state
    foreach (drop_cycles[i]) begin
      offset_mv = (i % 2) ? 3.0 : -3.0;
      hold_in_reset($sformatf("bg_ok low before cycle %0d", drop_cycles[i]), 1);
      bg_ok = 1'b1;
      follow($sformatf("bg_ok up before cycle %0d", drop_cycles[i]), RESET_LAG, 1'b0,
             6'sd0, (i % 2) ? -6'sd6 : 6'sd6, drop_cycles[i]);
      bg_ok = 1'b0;
      #5;
      expect_cleared($sformatf("bg_ok low at cycle %0d", drop_cycles[i]));
      cycles(2);
      expect_cleared($sformatf("bg_ok held low after cycle %0d", drop_cycles[i]));
      bg_ok = 1'b1;
      follow($sformatf("bg_ok up after cycle %0d", drop_cycles[i]), RESET_LAG, 1'b0,
             6'sd0, (i % 2) ? -6'sd6 : 6'sd6, DONE_START + 5);
    end

    // rst_n low mid-search
    offset_mv = 0.3;
    hold_in_reset("rst_n low", 0);
    rst_n = 1'b1;
    follow("rst_n up", RESET_LAG, 1'b0, 6'sd0, -6'sd1, 33);
    rst_n = 1'b0;
    #5;
    expect_cleared("rst_n low mid-search");
    cycles(2);
    rst_n = 1'b1;
    follow("rst_n up after search interrupted", RESET_LAG, 1'b0, 6'sd0, -6'sd1,
           DONE_START + 5);

    // CLK stopped after cal_done
    stop_clock();
    edges_before = clk_edges;
    pd = 1'b1;
    #50;
    expect_cleared("pd high with clock stopped");
    #5000;
    pd = 1'b0;
    #5000;
    expect_cleared("pd low with clock still stopped");
    if (clk_edges != edges_before)
      fail("clock edges while stopped");
    clk_run = 1'b1;
    follow("clock restarted after pd", RESET_LAG, 1'b0, 6'sd0, -6'sd1, DONE_START + 5);

    stop_clock();
    edges_before = clk_edges;
    bg_ok = 1'b0;
    #50;
    expect_cleared("bg_ok low with clock stopped");
    bg_ok = 1'b1;
    #5000;
    expect_cleared("bg_ok high with clock still stopped");
    if (clk_edges != edges_before)
      fail("clock edges while stopped");
    clk_run = 1'b1;
    follow("clock restarted after bg_ok", RESET_LAG, 1'b0, 6'sd0, -6'sd1, DONE_START + 5);

    stop_clock();
    rst_n = 1'b0;
    #50;
    expect_cleared("rst_n low with clock stopped");
    rst_n = 1'b1;
    clk_run = 1'b1;
    follow("clock restarted after rst_n", RESET_LAG, 1'b0, 6'sd0, -6'sd1, DONE_START + 5);

    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog on simulated time
  initial begin
    #100ms;
    $display("FAIL: watchdog expired at %t", $time);
    $fatal(1, "watchdog");
  end

endmodule
