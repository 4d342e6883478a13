// anisig core model
`include "disciplines.vams"

module anisig_core(SUM, VOUT, CLAMP, AVDD, AVSS);
  inout SUM, VOUT, CLAMP, AVDD, AVSS;
  electrical SUM, VOUT, CLAMP, AVDD, AVSS, settle;

  // static transfer and tau, defaults as fitted by the model bench at typ on the extracted core
  // (make model_codes at typ on commit 2d588f3, TRIM = 011)
  parameter real centre = 1.85e-9;                            // A, Isum at VOUT = AVDD/2
  parameter real slope = 0.2118e6 from (0:inf);               // 1/A, d(VOUT/AVDD)/dIsum at the centre
  parameter real knee_high = 0.795 from [0.5:1);              // VOUT/AVDD where the upper bend starts
  parameter real knee_low = 0.206 from (0:0.5];               // VOUT/AVDD where the lower bend starts
  parameter real level_high = 0.968 from (0.5:inf);           // VOUT/AVDD that the upper bend approaches
  parameter real level_low = 0.0285 from (-inf:0.5);          // VOUT/AVDD that the lower bend approaches

  // settling and terminals
  parameter real tau = 379e-9 from (0:inf);                   // s, the VOUT pole after CLAMP falls
  parameter real sum_frac = 0.449 from (0:1);                 // SUM held at this fraction of AVDD
  parameter real r_sum = 1e3 from (0:inf);                    // Ohm, input resistance at SUM
  parameter real r_out = 1e3 from (0:inf);                    // Ohm, output resistance at VOUT
  parameter real clamp_width = 20e-3 from (0:inf);            // V, smoothing of the CLAMP threshold

  real avdd, isum, line, frac, clamped, target;

  analog begin
    avdd = V(AVDD, AVSS);

    // SUM held at sum_frac of AVDD; Isum is the current drawn out of SUM
    I(SUM, AVSS) <+ (V(SUM, AVSS) - sum_frac * avdd) / r_sum;
    isum = (sum_frac * avdd - V(SUM, AVSS)) / r_sum;

    // straight line through the centre, bent at the knees
    // Each bend is an exponential approach to its level that meets the line with equal slope.
    line = 0.5 + slope * (isum - centre);
    if (line > knee_high)
      frac = level_high - (level_high - knee_high) * exp(-(line - knee_high) / (level_high - knee_high));
    else if (line < knee_low)
      frac = level_low + (knee_low - level_low) * exp((line - knee_low) / (knee_low - level_low));
    else
      frac = line;

    // CLAMP high pulls the target to AVSS
    clamped = 1 / (1 + exp((V(CLAMP, AVSS) - 0.5 * avdd) / clamp_width));
    target = avdd * frac * clamped;

    // one pole: settle follows the target with time constant tau
    I(settle, AVSS) <+ V(settle, AVSS) - target;
    I(settle, AVSS) <+ tau * ddt(V(settle, AVSS));

    // output through r_out
    I(VOUT, AVSS) <+ (V(VOUT, AVSS) - V(settle, AVSS)) / r_out;
  end
endmodule
