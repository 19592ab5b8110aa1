`timescale 1ns/1ps

// Model bench: VREF against temperature at fixed codes, then one power-up with calibration
module model_sweep;

  real  vdd  = `SUPPLY;
  real  vddd = `VDDD_SUPPLY;
  real  vss  = 0.0;
  real  vref, ibn0, ibn1, ibn2, ibn3, ibp0, ibp1;
  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic pd    = 1'b0;
  logic recal = 1'b0;
  logic test_short = 1'b0;
  logic cal_done;
  logic [5:0] trim;
  realtime rise;

  hanvex_model #(
`include "model_fit.svh"
  ) dut (
    .VDD(vdd), .VDDD(vddd), .VSS(vss), .VREF(vref),
    .IBN0(ibn0), .IBN1(ibn1), .IBN2(ibn2), .IBN3(ibn3), .IBP0(ibp0), .IBP1(ibp1),
    .CLK(clk), .RST_N(rst_n), .PD(pd), .RECAL(recal), .TEST_SHORT(test_short),
    .CAL_DONE(cal_done), .TRIM(trim)
  );

  always #500 clk = ~clk;

  initial begin
    int codes [3] = '{0, 4, -4};
    logic signed [5:0] pins;

    // VREF against temperature, two's complement codes on the trim pins
    foreach (codes[i]) begin
      pins = codes[i];
      for (int step = 0; step <= 25; step++)
        $display("vref %0d %.1f %.9f", codes[i], -40.0 + 5.0 * step,
                 dut.solve_core(pins, -40.0 + 5.0 * step, vdd));
    end

    // Power-up at the corner's temperature, released from reset once VREF is up
    dut.temperature_c = `CORNER_TEMP;
    wait (dut.bg_ok === 1'b1);
    #1000;
    if (vref != dut.solve_core(6'd0, dut.temperature_c, vdd))
      $display("FAIL: VREF at the port %.6f differs from the solved core", vref);
    rst_n = 1'b1;
    rise = $realtime;
    fork
      wait (cal_done === 1'b1);
      #400us;
    join_any
    if (cal_done !== 1'b1) begin
      $display("FAIL: no CAL_DONE within 400 us of reset");
      $fatal(1, "no CAL_DONE");
    end
    $display("model_trim_code = %0d", $signed(trim));
    $display("model_cal_us = %.2f", ($realtime - rise) / 1000.0);
    $display("model_vref_cal_v = %.6f", vref);
    $display("model_ibn_ua = %.4f", ibn0 * 1e6);
    $display("model_ibp_ua = %.4f", ibp0 * 1e6);
    $finish;
  end

endmodule
