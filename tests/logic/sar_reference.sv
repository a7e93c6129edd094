// SAR control reference

package sar_reference;

  localparam real LSB = 1.0 / 512.0;

  // Ideal transfer function
  function automatic int ideal_code(real volts);
    real code;
    code = $floor(volts / LSB + 512.0);
    if (code < 0.0) return 0;
    if (code > 1023.0) return 1023;
    return int'(code);
  endfunction

  // Trial code expected in a given cycle
  function automatic logic [9:0] expected_trial(int code, int trial_cycle);
    int decided;
    logic [9:0] trial;
    decided = 14 - trial_cycle;
    trial = 10'(code) & ~10'((1 << decided) - 1);
    trial[decided - 1] = 1'b1;
    return trial;
  endfunction

endpackage
