`timescale 1ns / 1ps

// The defaults are the tt fit at 27 C in records/model_parameters.csv, and the model bench fits every parameter again at each corner.
module bowsprit_lo #(
  // law: exponent of the converter against the band code and vtune in volts
  parameter real LAW_X0 = -0.872076302,
  parameter real LAW_X_CODE = 0.147404338,
  parameter real LAW_K1 = 2.09377543,
  parameter real LAW_K2 = 0.576324833,
  parameter real LAW_K3 = -0.240249535,
  // law: compression of the converter, per mA and per mA squared
  parameter real LAW_RHO1 = 0.0240846934,
  parameter real LAW_RHO2 = -0.000429268012,
  // law: offset taken from the exponential, the floor sink and the width of the knee between them, in mA
  parameter real LAW_OFFSET_MA = 0.06,
  parameter real LAW_FLOOR_MA = 0.583284543,
  parameter real LAW_KNEE_MA = 0,
  // tank: output frequency in GHz and power in dBm as polynomials in ln(tail / 1 mA) - TANK_CENTRE
  parameter real TANK_CENTRE = 1.13175329,
  parameter real TANK_F0 = 118.677952,
  parameter real TANK_F1 = 7.89135632,
  parameter real TANK_F2 = 0.848981906,
  parameter real TANK_F3 = -0.722024944,
  parameter real TANK_F4 = -0.203091062,
  parameter real TANK_F5 = 0.0516443113,
  parameter real TANK_F6 = 0.0212471097,
  parameter real TANK_P0 = -6.14145689,
  parameter real TANK_P1 = 2.43895028,
  parameter real TANK_P2 = 0.740243516,
  parameter real TANK_P3 = -0.162731117,
  parameter real TANK_P4 = -0.143486811,
  parameter real TANK_P5 = -0.000541321866,
  parameter real TANK_P6 = 0.0131669034,
  parameter integer NEWTON_STEPS = 30
) (
  input  real        vtune,
  input  logic [2:0] band,
  output real        itail_ma,
  output real        f_out_ghz,
  output real        p_out_dbm,
  output logic       valid
);

  real target, level, current, residual, slope, above, u;
  integer step;
  logic solved;

  always @* begin
    if ($isunknown(band) || vtune != vtune) begin
      itail_ma = 0.0 / 0.0;
      f_out_ghz = 0.0 / 0.0;
      p_out_dbm = 0.0 / 0.0;
      valid = 1'b0;
    end else begin
      // exponent
      target = LAW_X0 + LAW_X_CODE * band + LAW_K1 * vtune + LAW_K2 * vtune ** 2 + LAW_K3 * vtune ** 3;

      // converter: ln T + rho1 T + rho2 T^2 = target
      // A slope at or below zero means that the compression turns over, where the converter has no single solution.
      level = target;
      solved = 1'b1;
      for (step = 0; step < NEWTON_STEPS; step = step + 1) begin
        current = $exp(level);
        residual = level + LAW_RHO1 * current + LAW_RHO2 * current ** 2 - target;
        slope = 1.0 + LAW_RHO1 * current + 2.0 * LAW_RHO2 * current ** 2;
        if (slope <= 0.0) solved = 1'b0;
        level = level - residual / slope;
      end

      // offset and floor
      above = $exp(level) - LAW_OFFSET_MA;
      itail_ma = 0.5 * (above + LAW_FLOOR_MA + $sqrt((above - LAW_FLOOR_MA) ** 2 + LAW_KNEE_MA ** 2));

      // tank
      u = $ln(itail_ma) - TANK_CENTRE;
      f_out_ghz = TANK_F0 + u * (TANK_F1 + u * (TANK_F2 + u * (TANK_F3 + u * (TANK_F4 + u * (TANK_F5 + u * TANK_F6)))));
      p_out_dbm = TANK_P0 + u * (TANK_P1 + u * (TANK_P2 + u * (TANK_P3 + u * (TANK_P4 + u * (TANK_P5 + u * TANK_P6)))));
      valid = solved;
    end
  end

endmodule
