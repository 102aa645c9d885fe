// sievra_driver: behavioural model of the transmit driver, one channel

`include "disciplines.vams"
`include "constants.vams"

module sievra_driver(inp, inn, vref, out);
  inout inp, inn, vref, out;
  electrical inp, inn, vref, out;
  electrical vip, vin, gmo, mir, x, slope, drv;
  electrical p1, n1, p2, p3, p4, n2, n3, n4;

  // feedback network
  parameter real r1 = 9.5e3 from (0:inf);
  parameter real r2 = 99.75e3 from (0:inf);
  parameter real cf = 0.24e-12 from [0:inf);
  parameter real cbody = 3.7e-18 from [0:inf);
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
  parameter real dro = 0 from (-2:2);
  parameter real edge_voltage = 5e-3 from (0:inf);

  // internal states are currents carried as volts across rs
  parameter real rs = 1e4 from (0:inf);
  parameter real tau_slope = 1e-8 from (0:inf);
  parameter real slope_floor = 1e-3 from (0:inf);

  real i_gm, i_mirror, u, charge_rate, v_open;

  analog begin
    // R1 in two sections and R2 in four, each resistor's body capacitance
    // shared between the ends of its sections, the lead capacitor across R2
    I(inp, p1) <+ V(inp, p1) / (r1 / 2);
    I(p1, vip) <+ V(p1, vip) / (r1 / 2);
    I(vip, p2) <+ V(vip, p2) / (r2 / 4);
    I(p2, p3) <+ V(p2, p3) / (r2 / 4);
    I(p3, p4) <+ V(p3, p4) / (r2 / 4);
    I(p4, vref) <+ V(p4, vref) / (r2 / 4);
    I(inn, n1) <+ V(inn, n1) / (r1 / 2);
    I(n1, vin) <+ V(n1, vin) / (r1 / 2);
    I(vin, n2) <+ V(vin, n2) / (r2 / 4);
    I(n2, n3) <+ V(n2, n3) / (r2 / 4);
    I(n3, n4) <+ V(n3, n4) / (r2 / 4);
    I(n4, out) <+ V(n4, out) / (r2 / 4);
    I(vip, vref) <+ cf * ddt(V(vip, vref));
    I(vin, out) <+ cf * ddt(V(vin, out));

    I(inp) <+ cbody * r1 / 4 * ddt(V(inp));
    I(p1) <+ cbody * r1 / 2 * ddt(V(p1));
    I(vip) <+ cbody * (r1 / 4 + r2 / 8) * ddt(V(vip));
    I(p2) <+ cbody * r2 / 4 * ddt(V(p2));
    I(p3) <+ cbody * r2 / 4 * ddt(V(p3));
    I(p4) <+ cbody * r2 / 4 * ddt(V(p4));
    I(vref) <+ cbody * r2 / 8 * ddt(V(vref));
    I(inn) <+ cbody * r1 / 4 * ddt(V(inn));
    I(n1) <+ cbody * r1 / 2 * ddt(V(n1));
    I(vin) <+ cbody * (r1 / 4 + r2 / 8) * ddt(V(vin));
    I(n2) <+ cbody * r2 / 4 * ddt(V(n2));
    I(n3) <+ cbody * r2 / 4 * ddt(V(n3));
    I(n4) <+ cbody * r2 / 4 * ddt(V(n4));
    I(out) <+ cbody * r2 / 8 * ddt(V(out));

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
    // halves unequal by dg, and an output resistance of ro (1 + dro/2)
    // while the pull-up sources and ro (1 - dro/2) while the pull-down sinks
    u = V(x, vref);
    v_open = g1 * u - (g1 - g0) * vd * tanh(u / vd) + dg * (sqrt(u * u + vd * vd) - vd);
    V(drv, vref) <+ v_open;
    I(drv, out) <+ V(drv, out) / (ro * (1 + 0.5 * dro * tanh(V(drv, out) / edge_voltage)));
  end
endmodule
