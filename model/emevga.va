// emevga: behavioural model of the linear-in-dB variable-gain amplifier.
// Continuous time only, for OpenVAF: no cross, timer, transition, idtmod or absdelay.
//
// Signal path, differential, input to output:
//   vd   = V(inp, inn) + vos                                   input-referred offset
//   vi   = vin_sat tanh(vd / vin_sat)                          input stage compression
//   g    = 10^(G(vctl) / 20)                                   the gain law, below
//   p1   : dp1/dt = 2 pi f1 (g vi - p1)                        dominant pole
//   p2   : dp2/dt = 2 pi f2 (p1 - p2)                          second pole
//   vo   = vsat tanh(p2 / vsat)                                output compression
//   outp = vocm + vo / 2,  outn = vocm - vo / 2                through rout each
//
// Gain law in dB, with the trim codes ci (0..31) and cs (0..15):
//   u    = (vctl - vpivot) (1 + slope_step (cs - 8)            the slope code scales the exponent about the pivot,
//          + slope_icpt_step (ci - 16))                        and the intercept code a little too
//   L    = gain_pivot_db + intercept_step_db (ci - 16)
//          + slope_db_v u + bow_db_v2 u^2 + cubic_db_v3 u^3    the generator's exponent and its curvature
//   lower soft end: power sum with the steering floor          Lf = 10 log10(10^(L/10) + 10^(floor_db/10))
//   upper soft end: smooth minimum with the ceiling            G  = -ln(exp(-k Lf) + exp(-k ceiling_db)) / k
//                                                              (computed about min(Lf, ceiling_db), so it cannot underflow)
// vctl is vctrl through the control path's lag tau_ctrl.
//
// Parameters come from the model bench (python/emevga/model.py), which fits them to the
// transistor macro at one corner; the defaults are its fit at tt (27 C, 1.8 V).

`include "constants.vams"
`include "disciplines.vams"

module emevga(inp, inn, outp, outn, vctrl, iptat, vref,
              d_int4, d_int3, d_int2, d_int1, d_int0, d_slp3, d_slp2, d_slp1, d_slp0, vdd, vss);
  inout inp, inn, outp, outn, vctrl, iptat, vref;
  inout d_int4, d_int3, d_int2, d_int1, d_int0, d_slp3, d_slp2, d_slp1, d_slp0, vdd, vss;
  electrical inp, inn, outp, outn, vctrl, iptat, vref;
  electrical d_int4, d_int3, d_int2, d_int1, d_int0, d_slp3, d_slp2, d_slp1, d_slp0, vdd, vss;
  electrical ctl, p1, p2;

  // gain law
  parameter real gain_pivot_db = 14.3 from (-100:100);       // gain at vpivot, mid codes
  parameter real vpivot = 0.7 from (0:1.8);                   // control voltage about which the slope code turns
  parameter real slope_db_v = 50.3 from (0:inf);              // slope at the pivot
  parameter real bow_db_v2 = 0.0;                             // second-order term of the exponent
  parameter real cubic_db_v3 = 0.0;                           // third-order term of the exponent
  parameter real ceiling_db = 41.5 from (-100:100);           // full steering: the upper soft end
  parameter real knee_per_db = 10.0 from (0:inf);             // sharpness of the upper end (1/dB)
  parameter real floor_db = -200.0;                           // steering floor: the lower soft end (a mismatch figure)
  parameter real intercept_step_db = 0.5;                     // gain step of one intercept code
  parameter real slope_step = 0.02;                           // slope step of one slope code, a fraction of the slope
  parameter real slope_icpt_step = -5e-4;                     // slope step of one intercept code, a fraction of the slope
  // dynamics and large signal
  parameter real f1 = 4e6 from (0:inf);                       // dominant pole (Hz)
  parameter real f2 = 20e6 from (0:inf);                      // second pole (Hz)
  parameter real tau_ctrl = 1e-6 from (0:inf);                // control path lag (s)
  parameter real vsat = 0.6 from (0:inf);                     // tanh limit of the differential output (V peak)
  parameter real vin_sat = 0.32 from (0:inf);                 // tanh limit of the differential input (V peak)
  // ports
  parameter real vocm = 0.9;                                  // output common mode (V)
  parameter real vos = 0.0;                                   // input-referred offset (V)
  parameter real rout = 100.0 from (0:inf);                   // output resistance of each side (Ohm)
  parameter real idd = 0.4e-3 from [0:inf);                   // supply current (A)
  parameter real riptat = 50e3 from (0:inf);                  // load that the bias pin presents to its PTAT source
  parameter real rin = 1e12 from (0:inf);                     // gate leakage stand-in on inputs, reference and code pins
  parameter real vlogic = 0.05 from (0:inf);                  // width of a code pin's threshold (V)

  real vsupply, ci, cs, u, law, lawf, low, gain_db, g, vi, vo;

  // one code pin's bit, 0 or 1, switched smoothly at half the supply
  analog function real bit;
    input v, half, width;
    real v, half, width;
    begin
      bit = 0.5 * (1.0 + tanh((v - half) / width));
    end
  endfunction

  analog begin
    vsupply = V(vdd, vss);
    ci = 16 * bit(V(d_int4, vss), vsupply / 2, vlogic) + 8 * bit(V(d_int3, vss), vsupply / 2, vlogic)
       + 4 * bit(V(d_int2, vss), vsupply / 2, vlogic) + 2 * bit(V(d_int1, vss), vsupply / 2, vlogic)
       + bit(V(d_int0, vss), vsupply / 2, vlogic);
    cs = 8 * bit(V(d_slp3, vss), vsupply / 2, vlogic) + 4 * bit(V(d_slp2, vss), vsupply / 2, vlogic)
       + 2 * bit(V(d_slp1, vss), vsupply / 2, vlogic) + bit(V(d_slp0, vss), vsupply / 2, vlogic);

    // control path lag: a first-order node (1 S to ground, tau_ctrl seconds)
    I(ctl) <+ V(ctl) - V(vctrl, vss);
    I(ctl) <+ ddt(tau_ctrl * V(ctl));

    // gain law
    u = (V(ctl) - vpivot) * (1.0 + slope_step * (cs - 8) + slope_icpt_step * (ci - 16));
    law = gain_pivot_db + intercept_step_db * (ci - 16) + slope_db_v * u + bow_db_v2 * u * u + cubic_db_v3 * u * u * u;
    lawf = 10.0 * log(pow(10.0, law / 10.0) + pow(10.0, floor_db / 10.0));
    low = min(lawf, ceiling_db);
    gain_db = low - ln(exp(-knee_per_db * (lawf - low)) + exp(-knee_per_db * (ceiling_db - low))) / knee_per_db;
    g = pow(10.0, gain_db / 20.0);

    // input stage compression, then two poles, each a first-order node
    vi = vin_sat * tanh((V(inp, inn) + vos) / vin_sat);
    I(p1) <+ V(p1) - g * vi;
    I(p1) <+ ddt(V(p1)) / (`M_TWO_PI * f1);
    I(p2) <+ V(p2) - V(p1);
    I(p2) <+ ddt(V(p2)) / (`M_TWO_PI * f2);

    // output compression and common mode
    vo = vsat * tanh(V(p2) / vsat);
    I(outp, vss) <+ (V(outp, vss) - vocm - vo / 2) / rout;
    I(outn, vss) <+ (V(outn, vss) - vocm + vo / 2) / rout;

    // pins: supply current, bias load, high-impedance inputs
    I(vdd, vss) <+ idd;
    I(iptat, vss) <+ V(iptat, vss) / riptat;
    I(inp, vss) <+ V(inp, vss) / rin;
    I(inn, vss) <+ V(inn, vss) / rin;
    I(vctrl, vss) <+ V(vctrl, vss) / rin;
    I(vref, vss) <+ V(vref, vss) / rin;
    I(d_int4, vss) <+ V(d_int4, vss) / rin;
    I(d_int3, vss) <+ V(d_int3, vss) / rin;
    I(d_int2, vss) <+ V(d_int2, vss) / rin;
    I(d_int1, vss) <+ V(d_int1, vss) / rin;
    I(d_int0, vss) <+ V(d_int0, vss) / rin;
    I(d_slp3, vss) <+ V(d_slp3, vss) / rin;
    I(d_slp2, vss) <+ V(d_slp2, vss) / rin;
    I(d_slp1, vss) <+ V(d_slp1, vss) / rin;
    I(d_slp0, vss) <+ V(d_slp0, vss) / rin;
  end
endmodule
