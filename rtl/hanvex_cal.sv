`timescale 1ns/1ps

// This is the power-up calibration of the PTAT-loop trim DAC. Once rst_n and
// bg_ok are high and pd is low, we wait 12 cycles, switch the amplifier into
// calibration, and 8 cycles later run a six-bit successive-approximation
// search on an offset-binary register, MSB first, eight cycles a bit
// (equalise, six to settle, strobe). The loop is then restored and settles
// for 24 cycles before cal_done rises, and a recal edge seen after that
// starts over. If test_short is high when the calibration switches close,
// short_inputs follows cal for that calibration, so the search nulls the
// amplifier's own offset without the core's.

module hanvex_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       recal,
  input  logic       bg_ok,
  input  logic       dec,
  input  logic       test_short,
  output logic       cal,
  output logic       short_inputs,
  output logic       search,
  output logic       eq,
  output logic       strobe,
  output logic [5:0] trim,
  output logic       cal_done
);

  localparam logic [2:0] SETTLE  = 3'd0;
  localparam logic [2:0] SEARCH  = 3'd1;
  localparam logic [2:0] RESTORE = 3'd2;
  localparam logic [2:0] RELEASE = 3'd3;
  localparam logic [2:0] DONE    = 3'd4;

  localparam logic [5:0] ZERO_TRIM = 6'b100000;

  logic       run_n;
  logic [1:0] run_sync;
  logic       arst_n;
  logic [1:0] recal_sync;
  logic       recal_last;
  logic       recal_edge;
  logic       recal_pending;
  logic [1:0] short_sync;

  logic [2:0] state;
  logic [4:0] count;
  logic [5:0] code;
  logic [5:0] trial;

  // Reset synchroniser
  // Any of the three conditions clears both stages at once, so the state
  // machine is reset even with CLK stopped. Release takes two CLK edges.
  assign run_n = rst_n & bg_ok & ~pd;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n)
      run_sync <= 2'b00;
    else
      run_sync <= {run_sync[0], 1'b1};

  assign arst_n = run_sync[1];

  // RECAL synchroniser and edge detect
  // The stages reset high so that a RECAL held high across reset is not
  // taken for a new edge when reset is released.
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      recal_sync <= 2'b11;
      recal_last <= 1'b1;
    end else begin
      recal_sync <= {recal_sync[0], recal};
      recal_last <= recal_sync[1];
    end

  assign recal_edge = recal_sync[1] & ~recal_last;

  // Test select synchroniser
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n)
      short_sync <= 2'b00;
    else
      short_sync <= {short_sync[0], test_short};

  // Sequencer
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      state         <= SETTLE;
      count         <= '0;
      code          <= ZERO_TRIM;
      trial         <= '0;
      cal           <= 1'b0;
      short_inputs  <= 1'b0;
      search        <= 1'b0;
      eq            <= 1'b0;
      strobe        <= 1'b0;
      cal_done      <= 1'b0;
      recal_pending <= 1'b0;
    end else begin
      count <= count + 5'd1;
      if (recal_edge)
        recal_pending <= 1'b1;

      case (state)
        SETTLE: begin
          // The calibration switches close 8 cycles ahead of the first
          // equalise. The first stage takes some microseconds to settle from
          // their edges, and a sign bit strobed before that can be wrong:
          // with 4 cycles a die with no offset ended on code -1, not 0.
          // The test select is taken here and held to the end of the
          // calibration. short_inputs is its own flop on cal's edges rather
          // than an AND of two flops, which could glitch when both switch.
          if (count == 5'd11) begin
            code         <= ZERO_TRIM;
            trial        <= ZERO_TRIM;
            cal          <= 1'b1;
            short_inputs <= short_sync[1];
            search       <= 1'b1;
          end
          if (count == 5'd19) begin
            state <= SEARCH;
            count <= '0;
            eq    <= 1'b1;
          end
        end

        SEARCH: begin
          eq     <= 1'b0;
          strobe <= (count == 5'd6);
          if (count == 5'd7) begin
            // dec high means the trial trim is too high
            code  <= (dec ? code & ~trial : code) | (trial >> 1);
            trial <= trial >> 1;
            count <= '0;
            if (trial[0]) begin
              state  <= RESTORE;
              search <= 1'b0;
            end else begin
              eq <= 1'b1;
            end
          end
        end

        RESTORE:
          if (count == 5'd1) begin
            state        <= RELEASE;
            count        <= '0;
            cal          <= 1'b0;
            short_inputs <= 1'b0;
          end

        RELEASE:
          if (count == 5'd23) begin
            state    <= DONE;
            count    <= '0;
            cal_done <= 1'b1;
          end

        DONE: begin
          count <= '0;
          if (recal_pending || recal_edge) begin
            state         <= SETTLE;
            cal_done      <= 1'b0;
            recal_pending <= 1'b0;
          end
        end

        default: begin
          state <= SETTLE;
          count <= '0;
        end
      endcase
    end

  assign trim = code ^ ZERO_TRIM;

endmodule
