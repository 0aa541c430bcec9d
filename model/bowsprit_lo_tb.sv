`timescale 1ns / 1ps

module bowsprit_lo_tb;
  parameter real LAW_X0 = -0.872076302;
  parameter real LAW_X_CODE = 0.147404338;
  parameter real LAW_K1 = 2.09377543;
  parameter real LAW_K2 = 0.576324833;
  parameter real LAW_K3 = -0.240249535;
  parameter real LAW_RHO1 = 0.0240846934;
  parameter real LAW_RHO2 = -0.000429268012;
  parameter real LAW_OFFSET_MA = 0.06;
  parameter real LAW_FLOOR_MA = 0.583284543;
  parameter real LAW_KNEE_MA = 0;
  parameter real TANK_CENTRE = 1.13175329;
  parameter real TANK_F0 = 118.677952;
  parameter real TANK_F1 = 7.89135632;
  parameter real TANK_F2 = 0.848981906;
  parameter real TANK_F3 = -0.722024944;
  parameter real TANK_F4 = -0.203091062;
  parameter real TANK_F5 = 0.0516443113;
  parameter real TANK_F6 = 0.0212471097;
  parameter real TANK_P0 = -6.14145689;
  parameter real TANK_P1 = 2.43895028;
  parameter real TANK_P2 = 0.740243516;
  parameter real TANK_P3 = -0.162731117;
  parameter real TANK_P4 = -0.143486811;
  parameter real TANK_P5 = -0.000541321866;
  parameter real TANK_P6 = 0.0131669034;
  parameter real TOLERANCE = 1e-6;
  parameter integer CASES = 1;

  real vtune, itail_ma, f_out_ghz, p_out_dbm;
  logic [2:0] band;
  logic valid;
  integer stimulus, outputs, found, code, index;
  real expected_tail, expected_frequency, expected_power;

  bowsprit_lo #(
    .LAW_X0(LAW_X0), .LAW_X_CODE(LAW_X_CODE), .LAW_K1(LAW_K1), .LAW_K2(LAW_K2), .LAW_K3(LAW_K3),
    .LAW_RHO1(LAW_RHO1), .LAW_RHO2(LAW_RHO2),
    .LAW_OFFSET_MA(LAW_OFFSET_MA), .LAW_FLOOR_MA(LAW_FLOOR_MA), .LAW_KNEE_MA(LAW_KNEE_MA),
    .TANK_CENTRE(TANK_CENTRE),
    .TANK_F0(TANK_F0), .TANK_F1(TANK_F1), .TANK_F2(TANK_F2), .TANK_F3(TANK_F3), .TANK_F4(TANK_F4), .TANK_F5(TANK_F5), .TANK_F6(TANK_F6),
    .TANK_P0(TANK_P0), .TANK_P1(TANK_P1), .TANK_P2(TANK_P2), .TANK_P3(TANK_P3), .TANK_P4(TANK_P4), .TANK_P5(TANK_P5), .TANK_P6(TANK_P6)
  ) dut (.vtune(vtune), .band(band), .itail_ma(itail_ma), .f_out_ghz(f_out_ghz), .p_out_dbm(p_out_dbm), .valid(valid));

  function automatic logic close(real value, real reference);
    // a NaN compares false, so it never passes
    return (value - reference <= TOLERANCE * (reference < 0 ? -reference : reference))
        && (reference - value <= TOLERANCE * (reference < 0 ? -reference : reference));
  endfunction

  initial begin
    stimulus = $fopen("stimulus.txt", "r");
    if (stimulus == 0) $fatal(1, "no stimulus.txt");
    outputs = $fopen("model.txt", "w");

    // cases from the equations of the model bench
    for (index = 0; index < CASES; index = index + 1) begin
      found = $fscanf(stimulus, "%d %f %f %f %f\n", code, vtune, expected_tail, expected_frequency, expected_power);
      if (found != 5) $fatal(1, "stimulus line %0d has %0d fields, expected 5", index + 1, found);
      band = code[2:0];
      #1;
      if (valid !== 1'b1) $fatal(1, "code %0d, vtune %f V: valid is %b", code, vtune, valid);
      if (!close(itail_ma, expected_tail)) $fatal(1, "code %0d, vtune %f V: tail %e mA, expected %e", code, vtune, itail_ma, expected_tail);
      if (!close(f_out_ghz, expected_frequency)) $fatal(1, "code %0d, vtune %f V: output %e GHz, expected %e", code, vtune, f_out_ghz, expected_frequency);
      if (!close(p_out_dbm, expected_power)) $fatal(1, "code %0d, vtune %f V: power %e dBm, expected %e", code, vtune, p_out_dbm, expected_power);
      $fdisplay(outputs, "%0d %.9e %.12e %.12e %.12e", code, vtune, itail_ma, f_out_ghz, p_out_dbm);
    end
    $fclose(outputs);

    // an unknown band code must give an invalid output, never a number
    band = 3'bx1x;
    #1;
    if (valid !== 1'b0) $fatal(1, "unknown band code: valid is %b, expected 0", valid);
    if (f_out_ghz == f_out_ghz) $fatal(1, "unknown band code: output %e GHz, expected no number", f_out_ghz);

    $display("bowsprit_lo_tb: %0d cases and the unknown band code passed", CASES);
    $finish;
  end
endmodule
