// ----------------------------------------------------------------------------
// bertemp_expect.sv    Expected output code for the logic testbenches
// ----------------------------------------------------------------------------

package bertemp_expect;

  // Bow correction from its defining formula rather than the RTL's table:
  // round(BOW_GAIN*(306 - c)*(466 - c)) below code 306, held below code 156.
  function automatic int bow_for(input int raw);
    int  held;
    real value;
    if (raw >= 306) return 0;
    held  = (raw < 156) ? 156 : raw;
    value = bertemp_pkg::BOW_GAIN * (306 - held) * (466 - held);
    return $rtoi(value + 0.5);
  endfunction

  // Pin code for the counter's sum: clamped to 10 bits, then corrected
  function automatic int pin_code(input int sum);
    if (sum < 0)    sum = 0;
    if (sum > 1023) sum = 1023;
    sum = sum - bow_for(sum);
    return (sum < 0) ? 0 : sum;
  endfunction

endpackage
