`timescale 1ns/1ps

// Real-number model of Hanvex for top-level simulation, with the real
// calibration logic inside. The core is solved as its three loops are: the
// PTAT loop drives delta-VBE plus the PTAT amplifier's net offset across R1,
// the CTAT loop drives node A's VBE across R2, and the TlnT loop drives
// VBE(QP) - VBE(QK) across R3 and clamps at zero. Mirrored copies of the
// three currents sum into R4 to give VREF, and into the bias references.
//
// Fitted at each corner by the model bench (benches/model.tcl) from block
// simulations: the npn13G2 unit's VBE against current and temperature
// (npn_array), each resistor string against temperature (res_array), every
// copy's ratio to its loop's sensed branch and each amplifier's offset
// against temperature and supply, the bias outputs' gain, and the DAC's
// curve against code and temperature, with the MSB's error (mirror,
// ota_trim, ota and bias together). Fixed, not fitted: the unit counts of QA
// (4), QB (32), QP and QK (16), the form of the trim curve (proportional to
// absolute temperature with polynomial corrections), the half-LSB shift of
// the DAC during the search, equal current density of QA and QB during
// calibration, and the start-up timing below. The defaults are round typical
// values; benches pass a fit.
//
// temperature_c, amp_offset_mv and core_offset_mv are set by a bench through
// hierarchical assignment: the die temperature, the PTAT amplifier's own
// offset (its sensed input above its reference input at balance), and the
// core's mismatch as an excess of QA's VBE over QB's. With TEST_SHORT the
// calibration reads the amplifier with both inputs on node A, so it nulls
// amp_offset_mv alone.

module hanvex_model #(
  // VBE of one npn13G2 unit: VT*(n0 + n1*tau)*ln(I/1A) + VT*b + VT*c*ln(T/T0)
  // + d*tau + e*tau^2, tau = T/T0 - 1
  parameter real VBE_N0 = 1.0245,
  parameter real VBE_N1 = 0.0,
  parameter real VBE_B  = 39.88,
  parameter real VBE_C  = -4.198,
  parameter real VBE_D  = -0.9815,
  parameter real VBE_E  = 0.0,

  // Resistor strings (ohm): R0 + R1*dt + R2*dt^2, dt = temperature_c - 27
  parameter real R1_0 = 35.75e3, parameter real R1_1 = 4.5,  parameter real R1_2 = 0.0,
  parameter real R2_0 = 383.3e3, parameter real R2_1 = 48.0, parameter real R2_2 = 0.0,
  parameter real R3_0 = 278.1e3, parameter real R3_1 = 35.0, parameter real R3_2 = 0.0,
  parameter real R4_0 = 371.5e3, parameter real R4_1 = 47.0, parameter real R4_2 = 0.0,

  // Copy ratios, each to its loop's sensed branch (B, D or E), against dt
  // and against VDD - VDD_FIT: QA to B, QP to B, VREF to B, QK to B, VREF to
  // D, QK to D, VREF to E
  parameter real VDD_FIT = 3.3,
  parameter real A_B_0   = 1.0,    parameter real A_B_1   = 0.0, parameter real A_B_2   = 0.0, parameter real A_B_V   = 0.0,
  parameter real P_B_0   = 0.8947, parameter real P_B_1   = 0.0, parameter real P_B_2   = 0.0, parameter real P_B_V   = 0.0,
  parameter real REF_B_0 = 0.6667, parameter real REF_B_1 = 0.0, parameter real REF_B_2 = 0.0, parameter real REF_B_V = 0.0,
  parameter real K_B_0   = 0.3333, parameter real K_B_1   = 0.0, parameter real K_B_2   = 0.0, parameter real K_B_V   = 0.0,
  parameter real REF_D_0 = 1.0,    parameter real REF_D_1 = 0.0, parameter real REF_D_2 = 0.0, parameter real REF_D_V = 0.0,
  parameter real K_D_0   = 0.5,    parameter real K_D_1   = 0.0, parameter real K_D_2   = 0.0, parameter real K_D_V   = 0.0,
  parameter real REF_E_0 = 0.25,   parameter real REF_E_1 = 0.0, parameter real REF_E_2 = 0.0, parameter real REF_E_V = 0.0,

  // Amplifier offsets (V), each as its sensed input minus its reference input
  // with the loop balanced, against dt and VDD
  parameter real OS_PTAT_0 = 55.6e-6, parameter real OS_PTAT_1 = -1.2e-6, parameter real OS_PTAT_2 = 0.0, parameter real OS_PTAT_V = 0.0,
  parameter real OS_CTAT_0 = -5.4e-6, parameter real OS_CTAT_1 = 0.0,     parameter real OS_CTAT_2 = 0.0, parameter real OS_CTAT_V = 0.0,
  parameter real OS_TLNT_0 = -5.4e-6, parameter real OS_TLNT_1 = 0.0,     parameter real OS_TLNT_2 = 0.0, parameter real OS_TLNT_V = 0.0,

  // PTAT amplifier's offset change (V) from zero trim at code c, two's
  // complement on the trim pins: (T/T0) * (c*(A1 + B1*dt + C1*dt^2) +
  // c^2*(A2 + B2*dt) + c^3*(A3 + B3*dt)), plus M0 + M1*dt + M2*dt^2 while the
  // sign bit is set (the MSB's error against the lower bits)
  parameter real TRIM_A1 = -0.495e-3, parameter real TRIM_B1 = 0.0, parameter real TRIM_C1 = 0.0,
  parameter real TRIM_A2 = 0.0,       parameter real TRIM_B2 = 0.0,
  parameter real TRIM_A3 = 0.0,       parameter real TRIM_B3 = 0.0,
  parameter real TRIM_M0 = 0.0,       parameter real TRIM_M1 = 0.0, parameter real TRIM_M2 = 0.0,

  // Bias outputs (A) per ampere of B and of D, against dt
  parameter real IBN_B_0 = 1.85, parameter real IBN_B_1 = 0.0, parameter real IBN_B_2 = 0.0,
  parameter real IBN_D_0 = 1.31, parameter real IBN_D_1 = 0.0, parameter real IBN_D_2 = 0.0,
  parameter real IBP_B_0 = 1.85, parameter real IBP_B_1 = 0.0, parameter real IBP_B_2 = 0.0,
  parameter real IBP_D_0 = 1.31, parameter real IBP_D_1 = 0.0, parameter real IBP_D_2 = 0.0,

  // Start-up: VDD above which the core starts, and the delay from then (or
  // from PD falling) to bg_ok. 41 us was the powerup bench's slowest bg_ok over
  // the crossings of the ranges (40.34 us after VDD passed 2.5 V, ss at -40 C
  // and 3.6 V, doc/notes/start-up-windup-cold.rst), rounded up; it stays above
  // the slowest of the .ci/run on 833cacf (35.59 us, the same corner), so the
  // model is never ready early. 2.5 V lies below the 3.0 V supply minimum; 0.8 V is
  // where the 1.2 V logic is taken to run. START_NS stays a whole number of
  // 1 MHz clock periods, on which the logic bench relies.
  parameter real VDD_START    = 2.5,
  parameter real VDDD_LOGIC   = 0.8,
  parameter real START_NS     = 41000.0
) (
  input  real        VDD,
  input  real        VDDD,
  input  real        VSS,
  output real        VREF,
  output real        IBN0,
  output real        IBN1,
  output real        IBN2,
  output real        IBN3,
  output real        IBP0,
  output real        IBP1,
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       PD,
  input  logic       RECAL,
  input  logic       TEST_SHORT,
  output logic       CAL_DONE,
  output logic [5:0] TRIM
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE    = 1.602176634e-19;
  localparam real T0        = 300.15;

  real temperature_c  = 27.0;
  real amp_offset_mv  = 0.0;
  real core_offset_mv = 0.0;

  logic bg_ok = 1'b0;
  logic dec   = 1'b0;
  logic cal, short_inputs, search, eq, strobe;
  logic running;
  int   starts = 0;

  hanvex_cal u_cal (
    .clk          (CLK),
    .rst_n        (RST_N),
    .pd           (PD),
    .recal        (RECAL),
    .bg_ok        (bg_ok),
    .dec          (dec),
    .test_short   (TEST_SHORT),
    .cal          (cal),
    .short_inputs (short_inputs),
    .search       (search),
    .eq           (eq),
    .strobe       (strobe),
    .trim         (TRIM),
    .cal_done     (CAL_DONE)
  );

  // Curve helpers
  function automatic real quadratic(real c0, real c1, real c2, real dt);
    return c0 + dt * (c1 + dt * c2);
  endfunction

  function automatic real vbe(real current, real kelvin);
    real vt, tau;
    vt  = BOLTZMANN * kelvin / CHARGE;
    tau = kelvin / T0 - 1.0;
    return vt * (VBE_N0 + VBE_N1 * tau) * $ln(current) + vt * VBE_B
           + vt * VBE_C * $ln(kelvin / T0) + VBE_D * tau + VBE_E * tau * tau;
  endfunction

  // PTAT amplifier's offset change from zero trim. The code is real so that
  // the search's half-LSB shift can be applied, so the sign bit comes apart.
  function automatic real trim_shift(real code, logic sign, real temp_c);
    real dt;
    dt = temp_c - 27.0;
    return (temp_c + 273.15) / T0 * (code * (TRIM_A1 + dt * (TRIM_B1 + dt * TRIM_C1))
           + code * code * (TRIM_A2 + TRIM_B2 * dt) + code * code * code * (TRIM_A3 + TRIM_B3 * dt))
           + (sign ? TRIM_M0 + dt * (TRIM_M1 + dt * TRIM_M2) : 0.0);
  endfunction

  // PTAT amplifier's net offset at a code
  function automatic real ptat_offset(real code, logic sign, real temp_c, real supply);
    real dt, dv;
    dt = temp_c - 27.0;
    dv = supply - VDD_FIT;
    return quadratic(OS_PTAT_0, OS_PTAT_1, OS_PTAT_2, dt) + OS_PTAT_V * dv
           + amp_offset_mv * 1e-3 + trim_shift(code, sign, temp_c);
  endfunction

  // Core currents (A) and VREF (V) with the loops closed
  real current_b, current_d, current_e;

  function automatic real solve_core(logic [5:0] pins, real temp_c, real supply);
    real kelvin, dt, dv;
    real r1, r2, r3, r4;
    real a_b, p_b, ref_b, k_b, ref_d, k_d, ref_e;
    real v_a, v_p, i_k, delta_vbe;
    kelvin = temp_c + 273.15;
    dt = temp_c - 27.0;
    dv = supply - VDD_FIT;

    r1 = quadratic(R1_0, R1_1, R1_2, dt);
    r2 = quadratic(R2_0, R2_1, R2_2, dt);
    r3 = quadratic(R3_0, R3_1, R3_2, dt);
    r4 = quadratic(R4_0, R4_1, R4_2, dt);
    a_b   = quadratic(A_B_0, A_B_1, A_B_2, dt) + A_B_V * dv;
    p_b   = quadratic(P_B_0, P_B_1, P_B_2, dt) + P_B_V * dv;
    ref_b = quadratic(REF_B_0, REF_B_1, REF_B_2, dt) + REF_B_V * dv;
    k_b   = quadratic(K_B_0, K_B_1, K_B_2, dt) + K_B_V * dv;
    ref_d = quadratic(REF_D_0, REF_D_1, REF_D_2, dt) + REF_D_V * dv;
    k_d   = quadratic(K_D_0, K_D_1, K_D_2, dt) + K_D_V * dv;
    ref_e = quadratic(REF_E_0, REF_E_1, REF_E_2, dt) + REF_E_V * dv;

    // PTAT loop: QA has 4 units, QB 32, and delta-VBE needs no current
    delta_vbe = vbe(a_b * 1e-6 / 4.0, kelvin) - vbe(1e-6 / 32.0, kelvin);
    current_b = (delta_vbe + core_offset_mv * 1e-3
                 + ptat_offset(real'($signed(pins)), pins[5], temp_c, supply)) / r1;

    // CTAT loop on node A
    v_a = vbe(a_b * current_b / 4.0, kelvin);
    current_d = (v_a + quadratic(OS_CTAT_0, OS_CTAT_1, OS_CTAT_2, dt) + OS_CTAT_V * dv) / r2;

    // TlnT loop: QK's current includes R3's, so iterate; it clamps at zero
    v_p = vbe(p_b * current_b / 16.0, kelvin);
    current_e = 0.0;
    for (int n = 0; n < 40; n++) begin
      i_k = k_b * current_b + k_d * current_d + current_e;
      current_e = (v_p + quadratic(OS_TLNT_0, OS_TLNT_1, OS_TLNT_2, dt) + OS_TLNT_V * dv
                   - vbe(i_k / 16.0, kelvin)) / r3;
      if (current_e < 0.0)
        current_e = 0.0;
    end

    return r4 * (ref_b * current_b + ref_d * current_d + ref_e * current_e);
  endfunction

  // Latch decision during the search: high when the trial code is above the
  // code that nulls the amplifier, which reads node C against node A at equal
  // density, or node A against itself with its inputs shorted. The DAC lowers
  // the offset as the code rises, and the search input shifts it by half an
  // LSB.
  function automatic logic decide(logic [5:0] pins, logic shorted, real temp_c, real supply);
    real reading;
    reading = (shorted ? 0.0 : -core_offset_mv * 1e-3)
              - ptat_offset(real'($signed(pins)) - 0.5, pins[5], temp_c, supply);
    return reading > 0.0;
  endfunction

  // Power and start-up
  // Each power-up starts its own timer, and only the latest may raise bg_ok.
  assign running = (VDD > VDD_START) && (VDDD > VDDD_LOGIC) && (PD !== 1'b1);

  task automatic start_timer(int ticket);
    #(START_NS);
    if (running && ticket == starts)
      bg_ok = 1'b1;
  endtask

  always @(running) begin
    starts = starts + 1;
    bg_ok  = 1'b0;
    if (running)
      fork
        start_timer(starts);
      join_none
  end

  always @(posedge strobe) begin
    #100;
    dec = decide(TRIM, short_inputs, temperature_c, VDD);
  end

  // Outputs follow every change of state, supply or temperature
  always @(bg_ok or TRIM or VDD or temperature_c or amp_offset_mv or core_offset_mv) begin
    real vref;
    if (bg_ok) begin
      vref = solve_core(TRIM, temperature_c, VDD);
      VREF = vref;
      IBN0 = quadratic(IBN_B_0, IBN_B_1, IBN_B_2, temperature_c - 27.0) * current_b
           + quadratic(IBN_D_0, IBN_D_1, IBN_D_2, temperature_c - 27.0) * current_d;
      IBP0 = quadratic(IBP_B_0, IBP_B_1, IBP_B_2, temperature_c - 27.0) * current_b
           + quadratic(IBP_D_0, IBP_D_1, IBP_D_2, temperature_c - 27.0) * current_d;
    end else begin
      VREF = 0.0;
      IBN0 = 0.0;
      IBP0 = 0.0;
    end
    IBN1 = IBN0;
    IBN2 = IBN0;
    IBN3 = IBN0;
    IBP1 = IBP0;
  end

endmodule
