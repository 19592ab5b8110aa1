`timescale 1ns/1ps

// Self-checking bench for hanvex_cal inside the real-number model, at one corner's fit
module hanvex_cal_tb;

  localparam int SETTLE_CYCLES  = 20;
  localparam int AHEAD_CYCLES   = 8;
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
  logic       test_short;
  logic       cal;
  logic       short_inputs;
  logic       search;
  logic       eq;
  logic       strobe;
  logic [5:0] trim;
  logic       cal_done;

  real vdd  = 0.0;
  real vddd = `VDDD_SUPPLY;
  real vss  = 0.0;
  real vref, ibn0, ibn1, ibn2, ibn3, ibp0, ibp1;

  real amplifier_mv = 0.0;
  real core_mv      = 0.0;
  bit  expect_short = 1'b0;
  int  failures     = 0;
  int  clk_edges    = 0;

  hanvex_model #(
`include `MODEL_FIT
  ) dut (
    .VDD(vdd), .VDDD(vddd), .VSS(vss), .VREF(vref),
    .IBN0(ibn0), .IBN1(ibn1), .IBN2(ibn2), .IBN3(ibn3), .IBP0(ibp0), .IBP1(ibp1),
    .CLK(clk), .RST_N(rst_n), .PD(pd), .RECAL(recal), .TEST_SHORT(test_short),
    .CAL_DONE(cal_done), .TRIM(trim)
  );

  assign cal          = dut.cal;
  assign short_inputs = dut.short_inputs;
  assign search       = dut.search;
  assign eq           = dut.eq;
  assign strobe       = dut.strobe;

  // bg_ok is the model's. The bench takes it away with the supply, and gets it
  // back START_NS after the supply returns, a whole number of clock periods.
  always @(bg_ok)
    vdd = bg_ok ? `SUPPLY : 0.0;

  // 1 MHz clock that can be stopped low
  always begin
    #500;
    if (clk_run)
      clk = ~clk;
  end

  always @(posedge clk)
    clk_edges++;

  // Checks
  function automatic void fail(string message);
    failures++;
    $display("FAIL at %t: %s", $time, message);
  endfunction

  function automatic void expect_cleared(string scenario);
    if ({cal, short_inputs, search, eq, strobe, cal_done} !== 6'b0)
      fail($sformatf("%s: cal short_inputs search eq strobe cal_done = %b%b%b%b%b%b, expected all low",
                     scenario, cal, short_inputs, search, eq, strobe, cal_done));
    if (trim !== 6'sd0)
      fail($sformatf("%s: trim = %b, expected zero trim", scenario, trim));
  endfunction

  function automatic string signal_name(int index);
    case (index)
      0:       return "cal";
      1:       return "search";
      2:       return "eq";
      3:       return "strobe";
      4:       return "cal_done";
      default: return "short_inputs";
    endcase
  endfunction

  // Follow one calibration cycle by cycle. Cycle 0 is the first settle cycle,
  // which begins lag rising edges after the trigger. One failure is counted
  // for each signal that leaves its expected waveform. short_inputs must
  // follow cal if expect_short is set and stay low otherwise.
  task automatic follow(string scenario, int lag, logic done_before,
                        logic signed [5:0] held_trim, logic signed [5:0] final_trim,
                        int last_cycle);
    logic [6:0] failed = '0;
    logic [5:0] bit_trim = '0;
    logic       want_cal, want_search, want_eq, want_strobe, want_done;
    logic [6:0] got, want;
    int         cycle, position, bit_number;
    bit         check_trim;
    logic signed [5:0] want_trim;

    wait (dut.bg_ok === 1'b1);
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

      got  = {short_inputs, trim == want_trim, cal_done, strobe, eq, search, cal};
      want = {want_cal & expect_short, 1'b1, want_done, want_strobe, want_eq, want_search,
              want_cal};
      if (!check_trim)
        got[5] = 1'b1;
      for (int s = 0; s < 7; s++)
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

  // The supply back, and the model's bg_ok up after its start-up delay
  task automatic raise_bg_ok;
    bg_ok = 1'b1;
    wait (dut.bg_ok === 1'b1);
  endtask

  task automatic stop_clock;
    @(negedge clk);
    clk_run = 1'b0;
    #2000;
  endtask

  // Offset cases, and the cycles at which bg_ok falls, an early RECAL rises
  // or test_short changes
  real               amplifier_offsets [6];
  real               core_offsets      [6];
  int                drop_cycles       [7];
  int                recal_cycles      [8];
  int                select_cycles     [7];

  task automatic load_cases;
    amplifier_offsets[0] = 1.1;   core_offsets[0] = -0.8;
    amplifier_offsets[1] = -0.5;  core_offsets[1] = 0.2; 
    amplifier_offsets[2] = 4.2;   core_offsets[2] = -1.2;
    amplifier_offsets[3] = 0.9;   core_offsets[3] = -3.9;
    amplifier_offsets[4] = 5.4;   core_offsets[4] = 10.3;
    amplifier_offsets[5] = -6.9;  core_offsets[5] = -8.8;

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

    select_cycles[0] = SETTLE_CYCLES - AHEAD_CYCLES;
    select_cycles[1] = SETTLE_CYCLES - AHEAD_CYCLES + 1;
    select_cycles[2] = SETTLE_CYCLES;
    select_cycles[3] = SETTLE_CYCLES + 7;
    select_cycles[4] = 40;
    select_cycles[5] = SEARCH_END + 1;
    select_cycles[6] = RELEASE_START + 10;
  endtask

  task automatic set_offsets(real amplifier, real core);
    amplifier_mv       = amplifier;
    core_mv            = core;
    dut.amp_offset_mv  = amplifier;
    dut.core_offset_mv = core;
  endtask

  // The code that a search must find, from the model's own comparator, by
  // successive approximation on an offset-binary register
  function automatic logic signed [5:0] code_for(real amplifier, real core, bit shorted);
    real        saved_amplifier, saved_core;
    logic [5:0] code, trial;
    saved_amplifier    = dut.amp_offset_mv;
    saved_core         = dut.core_offset_mv;
    dut.amp_offset_mv  = amplifier;
    dut.core_offset_mv = core;
    code  = 6'b100000;
    trial = 6'b100000;
    for (int n = 0; n < 6; n++) begin
      if (dut.decide(code ^ 6'b100000, shorted, dut.temperature_c, `SUPPLY))
        code = code & ~trial;
      code  = code | (trial >> 1);
      trial = trial >> 1;
    end
    dut.amp_offset_mv  = saved_amplifier;
    dut.core_offset_mv = saved_core;
    return code ^ 6'b100000;
  endfunction

  function automatic string reset_name(int input_index);
    case (input_index)
      0:       return "rst_n low";
      1:       return "bg_ok low";
      default: return "pd high";
    endcase
  endfunction

  int                edges_before;
  logic signed [5:0] held_trim;
  bit                select_before;
  string             direction;

  task automatic expect_done(string scenario, logic signed [5:0] final_trim, int count);
    bit failed = 0;
    repeat (count) begin
      @(posedge clk);
      @(negedge clk);
      if (!failed && ({cal, short_inputs, search, eq, strobe, cal_done} !== 6'b000001 ||
                      trim !== final_trim)) begin
        failed = 1;
        fail($sformatf("%s: cal short_inputs search eq strobe cal_done = %b%b%b%b%b%b, trim = %0d, expected done at %0d",
                       scenario, cal, short_inputs, search, eq, strobe, cal_done, $signed(trim),
                       final_trim));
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
    dut.temperature_c = `CORNER_TEMP;
    load_cases();
    #10;
    rst_n      = 1'b0;
    pd         = 1'b0;
    recal      = 1'b0;
    bg_ok      = 1'b1;
    test_short = 1'b0;
    clk_run    = 1'b1;

    cycles(4);
    expect_cleared("rst_n low with clock running");

    // Final codes, each released by a different input
    foreach (amplifier_offsets[i]) begin
      set_offsets(amplifier_offsets[i], core_offsets[i]);
      hold_in_reset($sformatf("reset before offset %.1f + %.1f mV", amplifier_mv, core_mv),
                    i % 3);
      rst_n = 1'b1;
      pd    = 1'b0;
      raise_bg_ok();
      follow($sformatf("offset %.1f + %.1f mV", amplifier_mv, core_mv), RESET_LAG, 1'b0,
             6'sd0, code_for(amplifier_offsets[i], core_offsets[i], 0), DONE_START + 10);
      $display("offset %4.1f + %5.1f mV: trim = %0d", amplifier_mv, core_mv, $signed(trim));
      hold_in_reset($sformatf("reset after offset %.1f + %.1f mV", amplifier_mv, core_mv),
                    (i + 1) % 3);
    end

    // RECAL held high across reset, then a RECAL after cal_done
    set_offsets(1.0, 2.0);
    recal = 1'b1;
    hold_in_reset("reset with recal high", 1);
    raise_bg_ok();
    follow("recal high across reset", RESET_LAG, 1'b0, 6'sd0, code_for(1.0, 2.0, 0), DONE_START);
    expect_done("recal high after cal_done", code_for(1.0, 2.0, 0), 40);
    recal = 1'b0;
    expect_done("recal falling", code_for(1.0, 2.0, 0), 10);
    set_offsets(-1.0, -2.0);
    fork
      follow("recal after cal_done", RECAL_LAG, 1'b1, code_for(1.0, 2.0, 0), code_for(-1.0, -2.0, 0), DONE_START);
      pulse_recal(3);
    join
    expect_done("after recal", code_for(-1.0, -2.0, 0), 40);

    // RECAL edges while calibrating wait for cal_done
    foreach (recal_cycles[i]) begin
      set_offsets(5.4, 10.3);
      hold_in_reset($sformatf("reset before early recal at cycle %0d", recal_cycles[i]), 1);
      raise_bg_ok();
      fork
        follow($sformatf("early recal at cycle %0d, first run", recal_cycles[i]), RESET_LAG,
               1'b0, 6'sd0, code_for(5.4, 10.3, 0), DONE_START);
        begin
          repeat (RESET_LAG + recal_cycles[i]) @(posedge clk);
          between_edges();
          pulse_recal(2);
        end
      join
      set_offsets(1.1, -0.8);
      follow($sformatf("early recal at cycle %0d, second run", recal_cycles[i]), 1, 1'b1,
             code_for(5.4, 10.3, 0), code_for(1.1, -0.8, 0), DONE_START);
      expect_done($sformatf("early recal at cycle %0d, after second run", recal_cycles[i]),
                  code_for(1.1, -0.8, 0), 40);
    end

    // An early RECAL is forgotten on reset
    set_offsets(1.0, 2.0);
    fork
      follow("recal before bg_ok drop", RECAL_LAG, 1'b1, code_for(1.1, -0.8, 0), code_for(1.0, 2.0, 0), 30);
      pulse_recal(1);
    join
    cycles(1);
    pulse_recal(1);
    cycles(3);
    if (dut.u_cal.recal_pending !== 1'b1)
      fail("early recal was not remembered");
    bg_ok = 1'b0;
    #5;
    expect_cleared("bg_ok low with recal pending");
    cycles(3);
    raise_bg_ok();
    follow("recal pending cleared by reset", RESET_LAG, 1'b0, 6'sd0, code_for(1.0, 2.0, 0), DONE_START);
    expect_done("no recal after reset", code_for(1.0, 2.0, 0), 40);

    // PD after cal_done and mid-search
    set_offsets(-6.9, -8.8);
    pd = 1'b1;
    #5;
    expect_cleared("pd after cal_done");
    cycles(5);
    expect_cleared("pd held high");
    pd = 1'b0;
    follow("pd low, then search", RESET_LAG, 1'b0, 6'sd0, code_for(-6.9, -8.8, 0), 40);
    pd = 1'b1;
    #5;
    expect_cleared("pd mid-search");
    cycles(5);
    expect_cleared("pd held high mid-search");
    pd = 1'b0;
    follow("pd low after search interrupted", RESET_LAG, 1'b0, 6'sd0, code_for(-6.9, -8.8, 0),
           DONE_START + 10);

    // bg_ok falling in each state
    foreach (drop_cycles[i]) begin
      if (i % 2)
        set_offsets(1.0, 2.0);
      else
        set_offsets(-1.0, -2.0);
      hold_in_reset($sformatf("bg_ok low before cycle %0d", drop_cycles[i]), 1);
      raise_bg_ok();
      follow($sformatf("bg_ok up before cycle %0d", drop_cycles[i]), RESET_LAG, 1'b0,
             6'sd0, (i % 2) ? code_for(1.0, 2.0, 0) : code_for(-1.0, -2.0, 0), drop_cycles[i]);
      bg_ok = 1'b0;
      #5;
      expect_cleared($sformatf("bg_ok low at cycle %0d", drop_cycles[i]));
      cycles(2);
      expect_cleared($sformatf("bg_ok held low after cycle %0d", drop_cycles[i]));
      raise_bg_ok();
      follow($sformatf("bg_ok up after cycle %0d", drop_cycles[i]), RESET_LAG, 1'b0,
             6'sd0, (i % 2) ? code_for(1.0, 2.0, 0) : code_for(-1.0, -2.0, 0), DONE_START + 5);
    end

    // rst_n low mid-search
    set_offsets(1.1, -0.8);
    hold_in_reset("rst_n low", 0);
    rst_n = 1'b1;
    follow("rst_n up", RESET_LAG, 1'b0, 6'sd0, code_for(1.1, -0.8, 0), 33);
    rst_n = 1'b0;
    #5;
    expect_cleared("rst_n low mid-search");
    cycles(2);
    rst_n = 1'b1;
    follow("rst_n up after search interrupted", RESET_LAG, 1'b0, 6'sd0, code_for(1.1, -0.8, 0),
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
    follow("clock restarted after pd", RESET_LAG, 1'b0, 6'sd0, code_for(1.1, -0.8, 0), DONE_START + 5);

    stop_clock();
    edges_before = clk_edges;
    bg_ok = 1'b0;
    #50;
    expect_cleared("bg_ok low with clock stopped");
    raise_bg_ok();
    #5000;
    expect_cleared("bg_ok high with clock still stopped");
    if (clk_edges != edges_before)
      fail("clock edges while stopped");
    clk_run = 1'b1;
    follow("clock restarted after bg_ok", RESET_LAG, 1'b0, 6'sd0, code_for(1.1, -0.8, 0), DONE_START + 5);

    stop_clock();
    rst_n = 1'b0;
    #50;
    expect_cleared("rst_n low with clock stopped");
    rst_n = 1'b1;
    clk_run = 1'b1;
    follow("clock restarted after rst_n", RESET_LAG, 1'b0, 6'sd0, code_for(1.1, -0.8, 0), DONE_START + 5);

    // Test select on a RECAL, then a normal RECAL
    // The amplifier alone gives -8 and with the core 5.
    set_offsets(4.2, -6.9);
    test_short   = 1'b1;
    expect_short = 1'b1;
    fork
      follow("recal with test_short high", RECAL_LAG, 1'b1, code_for(1.1, -0.8, 0), code_for(4.2, -6.9, 1), DONE_START);
      pulse_recal(3);
    join
    expect_done("test_short high after cal_done", code_for(4.2, -6.9, 1), 40);
    $display("offset %4.1f mV, inputs shorted: trim = %0d", amplifier_mv, $signed(trim));

    test_short   = 1'b0;
    expect_short = 1'b0;
    fork
      follow("recal with test_short low", RECAL_LAG, 1'b1, code_for(4.2, -6.9, 1), code_for(4.2, -6.9, 0), DONE_START);
      pulse_recal(3);
    join
    expect_done("test_short low after cal_done", code_for(4.2, -6.9, 0), 40);
    $display("offset %4.1f + %5.1f mV: trim = %0d", amplifier_mv, core_mv, $signed(trim));

    // Test select at power-up, cut short by each reset input
    for (int input_index = 0; input_index < 3; input_index++) begin
      test_short   = 1'b1;
      expect_short = 1'b1;
      hold_in_reset($sformatf("%s with test_short high", reset_name(input_index)), input_index);
      rst_n = 1'b1;
      pd    = 1'b0;
      raise_bg_ok();
      follow($sformatf("test_short high after %s", reset_name(input_index)), RESET_LAG, 1'b0,
             6'sd0, code_for(4.2, -6.9, 1), 30);
      hold_in_reset($sformatf("%s with inputs shorted", reset_name(input_index)), input_index);
      test_short   = 1'b0;
      expect_short = 1'b0;
      rst_n = 1'b1;
      pd    = 1'b0;
      raise_bg_ok();
      follow($sformatf("test_short low after %s with inputs shorted", reset_name(input_index)),
             RESET_LAG, 1'b0, 6'sd0, code_for(4.2, -6.9, 0), DONE_START + 5);
    end

    // test_short changed during a calibration, high and low in turn
    foreach (select_cycles[i]) begin
      select_before = (i % 2 == 1);
      test_short    = select_before;
      expect_short  = select_before;
      held_trim     = trim;
      direction     = select_before ? "falling" : "rising";
      fork
        follow($sformatf("test_short %s at cycle %0d", direction, select_cycles[i]),
               RECAL_LAG, 1'b1, held_trim, select_before ? code_for(4.2, -6.9, 1) : code_for(4.2, -6.9, 0), DONE_START);
        pulse_recal(3);
        begin
          repeat (RECAL_LAG + select_cycles[i]) @(posedge clk);
          between_edges();
          test_short = ~select_before;
        end
      join
      expect_short = ~select_before;
      held_trim    = trim;
      fork
        follow($sformatf("next recal after test_short changed at cycle %0d", select_cycles[i]),
               RECAL_LAG, 1'b1, held_trim, select_before ? code_for(4.2, -6.9, 0) : code_for(4.2, -6.9, 1), DONE_START);
        pulse_recal(3);
      join
    end

    // test_short toggling off the clock grid through a normal search
    test_short   = 1'b0;
    expect_short = 1'b0;
    held_trim    = trim;
    fork
      follow("test_short toggling during the search", RECAL_LAG, 1'b1, held_trim, code_for(4.2, -6.9, 0),
             DONE_START);
      pulse_recal(3);
      begin
        repeat (RECAL_LAG + SETTLE_CYCLES - AHEAD_CYCLES) @(posedge clk);
        between_edges();
        repeat (130) begin
          #370;
          test_short = ~test_short;
        end
        test_short = 1'b0;
      end
    join
    expect_done("after test_short toggling", code_for(4.2, -6.9, 0), 40);

    // Offsets across the trim range and a little beyond, amplifier and core
    // together, then the amplifier alone through the test select
    test_short   = 1'b0;
    expect_short = 1'b0;
    for (int step = -8; step <= 8; step++) begin
      held_trim = trim;
      set_offsets(1.3 * step, 0.7 * step);
      fork
        follow($sformatf("offset %.1f + %.1f mV", amplifier_mv, core_mv), RECAL_LAG, 1'b1,
               held_trim, code_for(amplifier_mv, core_mv, 0), DONE_START);
        pulse_recal(3);
      join
      $display("offset %5.1f + %5.1f mV: trim = %0d", amplifier_mv, core_mv, $signed(trim));
    end
    test_short   = 1'b1;
    expect_short = 1'b1;
    for (int step = -4; step <= 4; step++) begin
      held_trim = trim;
      set_offsets(3.9 * step, -5.0);
      fork
        follow($sformatf("offset %.1f mV, inputs shorted", amplifier_mv), RECAL_LAG, 1'b1,
               held_trim, code_for(amplifier_mv, core_mv, 1), DONE_START);
        pulse_recal(3);
      join
      $display("offset %5.1f mV, inputs shorted: trim = %0d", amplifier_mv, $signed(trim));
    end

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
