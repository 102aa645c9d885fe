// sievra_driver: behavioural model of the transmit driver, one channel

`include "disciplines.vams"
`include "constants.vams"

module sievra_driver(inp, inn, vref, out);
  inout inp, inn, vref, out;
  electrical inp, inn, vref, out;
  electrical vip, vin, gmo, mir, x, slope, drv;

  // feedback network
  parameter real r1 = 9.5e3 from (0:inf);
  parameter real r2 = 99.75e3 from (0:inf);
  parameter real cf = 0.24e-12 from [0:inf);
  parameter real cin = 0.2e-12 from [0:inf);
  parameter real cdiff = 0.3e-12 from [0:inf);

  // transconductor
  parameter real gm = 0.8e-3 from (0:inf);
  parameter real imax = 60e-6 from (0:inf);
  parameter real tau_gm = 1e-9 from (0:inf);

  // common-gate and mirror path
  parameter real tau_mirror = 6e-9 from (0:inf);

  // node X
  parameter real rx = 760e3 from (0:inf);
  parameter real cx = 2.07e-12 from (0:inf);
  parameter real dcx = 0 from (-inf:inf);

  // follower
  parameter real g0 = 0.99 from (0:inf);
  parameter real g1 = 1.0 from (0:inf);
  parameter real vd = 0.3 from (0:inf);
  parameter real dg = 0 from (-inf:inf);
  parameter real ro = 140 from (0:inf);

  // internal states are currents carried as volts across rs
  parameter real rs = 1e4 from (0:inf);
  parameter real tau_slope = 1e-8 from (0:inf);
  parameter real slope_floor = 1e-3 from (0:inf);

  real i_gm, i_mirror, u, charge_rate, v_open;

  analog begin
    // R1 from each input, R2 with its lead capacitor back to VREF and OUT
    I(inp, vip) <+ V(inp, vip) / r1;
    I(inn, vin) <+ V(inn, vin) / r1;
    I(vip, vref) <+ V(vip, vref) / r2 + cf * ddt(V(vip, vref));
    I(vin, out) <+ V(vin, out) / r2 + cf * ddt(V(vin, out));
    I(vip) <+ cin * ddt(V(vip));
    I(vin) <+ cin * ddt(V(vin));
    I(vip, vin) <+ cdiff * ddt(V(vip, vin));

    // differential pair into node A, limited by its tail, one pole
    i_gm = imax * tanh(gm * V(vip, vin) / imax);
    I(gmo) <+ (V(gmo) - rs * i_gm) / rs + tau_gm * ddt(V(gmo)) / rs;

    // common-gate devices and unity mirrors, one lumped pole
    I(mir) <+ (V(mir) - V(gmo)) / rs + tau_mirror * ddt(V(mir)) / rs;
    i_mirror = V(mir) / rs;

    // node X integrates the mirror current; a rising edge sees cx + dcx/2,
    // a falling one cx - dcx/2, which is the main source of HD2
    I(slope) <+ (V(slope) - tau_slope * ddt(V(x, vref))) / rs;
    charge_rate = (sqrt(V(slope) * V(slope) + slope_floor * slope_floor) - slope_floor) / tau_slope;
    I(x, vref) <+ -i_mirror + V(x, vref) / rx + cx * ddt(V(x, vref)) + 0.5 * dcx * charge_rate;

    // complementary follower: gain g0 through crossover, g1 beyond vd,
    // and halves unequal by dg
    u = V(x, vref);
    v_open = g1 * u - (g1 - g0) * vd * tanh(u / vd) + dg * (sqrt(u * u + vd * vd) - vd);
    V(drv, vref) <+ v_open;
    I(drv, out) <+ V(drv, out) / ro;
  end
endmodule
