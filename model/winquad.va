// Winquad behavioural model: one module a block, each written as its equations.
//
// Compiled by OpenVAF to OSDI (openvaf model/winquad.va -o build/winquad.osdi) and loaded in ngspice
// with `osdi build/winquad.osdi`; the macro's subcircuit with its pins (vdd vss iin ibp ibr ihp agnd
// f0..f4 q0..q4) is benches/model_winquad.inc. simtester/model.py fits every parameter from the block's
// bench at the corner and writes the model cards; the defaults below are round design values, not results.
// Two are not fitted: the dac's step law is the strings' own (tools/dacgen.py), which the bench checks
// against the transistor taps, and zload's resistance reaches no output.
//
// Continuous time only: OpenVAF compiles cross, timer, transition, idtmod and absdelay wrongly, so each
// delay is a first-order all-pass, (1 - s tau/2) / (1 + s tau/2): phase -w tau to first order, gain 1.
// An all-pass is written on an internal node u: u + (tau/2) du/dt = input, output = 2 u - input.
// Currents that pass through an all-pass are carried as volts on a 10 kohm scale (ISCALE) so that
// the solver's voltage tolerances hold them to a part in 1e5 of a 10 uA signal.

`include "constants.vams"
`include "disciplines.vams"

`define ISCALE 1.0e4

// MO-DVCC: V(x) = V(ref) + beta (V(y1) - V(y2)), I(z+) = +alpha I(x), I(z-) = -alpha I(x),
// where I(x) is all the current that the x follower delivers: into the load on x and into the cell's
// own capacitance on x (cx), which its output device carries and its copies mirror.
// Port dynamics (design review DR-10): the follower's delay tau_x, the x terminal's impedance
// rx + s lx (the loop's gain falls with frequency, so it rises as an inductance), cx, and a delay of
// each copy. With a load Y on x this is I(z) / V(y) = alpha beta (Y + s cx) / (1 + (rx + s lx)(Y + s cx))
// with the two delays: the plan's (1/R)(1 + s R Cx)/(1 + s/wu + ...) to first order in s.
// z outputs: an output conductance to ref (where the filter's nodes sit) and a capacitance to vss;
// y inputs: a capacitance to vss.
module modvcc(vss, ref, y1, y2, x, zp1, zp2, zp3, zn1);
  inout vss, ref, y1, y2, x, zp1, zp2, zp3, zn1;
  electrical vss, ref, y1, y2, x, zp1, zp2, zp3, zn1;
  electrical ux, xo, up1, up2, up3, un1;
  branch (xo, x) bx;

  parameter real beta = 1.0;                     // V(x) / (V(y1) - V(y2)) at low frequency
  parameter real tau_x = 0.0 from [0:inf);       // follower delay (s)
  parameter real rx = 0.0 from [0:inf);          // x terminal resistance (ohm)
  parameter real lx = 0.0 from [0:inf);          // x terminal inductance (H)
  parameter real cx = 0.0 from [0:inf);          // capacitance on x inside the cell, copied (F)
  parameter real alpha_p1 = 1.0;                 // I(zp1) / I(x)
  parameter real alpha_p2 = 1.0;
  parameter real alpha_p3 = 1.0;
  parameter real alpha_n1 = 1.0;                 // -I(zn1) / I(x)
  parameter real tau_p1 = 0.0 from [0:inf);      // delay of each copy (s)
  parameter real tau_p2 = 0.0 from [0:inf);
  parameter real tau_p3 = 0.0 from [0:inf);
  parameter real tau_n1 = 0.0 from [0:inf);
  parameter real cy1 = 0.0 from [0:inf);         // y input capacitances (F)
  parameter real cy2 = 0.0 from [0:inf);
  parameter real gzp = 0.0 from [0:inf);         // z+ output conductance (S) and capacitance (F)
  parameter real czp = 0.0 from [0:inf);
  parameter real gzn = 0.0 from [0:inf);         // z- output conductance (S) and capacitance (F)
  parameter real czn = 0.0 from [0:inf);

  real vt, ix;

  analog begin
    // the follower: its target through the delay, then rx + s lx to the pin
    vt = beta * V(y1, y2);
    I(ux) <+ V(ux) - vt;
    I(ux) <+ 0.5 * tau_x * ddt(V(ux));
    V(xo) <+ V(ref) + 2.0 * V(ux) - vt;
    V(bx) <+ rx * I(bx) + lx * ddt(I(bx));
    I(x, vss) <+ cx * ddt(V(x, vss));
    ix = I(bx);

    // the copies, each through its delay
    I(up1) <+ V(up1) - `ISCALE * ix;
    I(up1) <+ 0.5 * tau_p1 * ddt(V(up1));
    I(up2) <+ V(up2) - `ISCALE * ix;
    I(up2) <+ 0.5 * tau_p2 * ddt(V(up2));
    I(up3) <+ V(up3) - `ISCALE * ix;
    I(up3) <+ 0.5 * tau_p3 * ddt(V(up3));
    I(un1) <+ V(un1) - `ISCALE * ix;
    I(un1) <+ 0.5 * tau_n1 * ddt(V(un1));
    // a current from vss to z leaves the z pin
    I(vss, zp1) <+ alpha_p1 * (2.0 * V(up1) / `ISCALE - ix);
    I(vss, zp2) <+ alpha_p2 * (2.0 * V(up2) / `ISCALE - ix);
    I(vss, zp3) <+ alpha_p3 * (2.0 * V(up3) / `ISCALE - ix);
    I(vss, zn1) <+ -alpha_n1 * (2.0 * V(un1) / `ISCALE - ix);

    // port loads
    I(y1, vss) <+ cy1 * ddt(V(y1, vss));
    I(y2, vss) <+ cy2 * ddt(V(y2, vss));
    I(zp1, ref) <+ gzp * V(zp1, ref);
    I(zp2, ref) <+ gzp * V(zp2, ref);
    I(zp3, ref) <+ gzp * V(zp3, ref);
    I(zn1, ref) <+ gzn * V(zn1, ref);
    I(zp1, vss) <+ czp * ddt(V(zp1, vss));
    I(zp2, vss) <+ czp * ddt(V(zp2, vss));
    I(zp3, vss) <+ czp * ddt(V(zp3, vss));
    I(zn1, vss) <+ czn * ddt(V(zn1, vss));
  end
endmodule

// Electronic resistor: two diode-connected devices between a control pair symmetric about agnd.
// R = 1 / G, G = kg vov / (1 + theta vov), the square law's conductance with mobility reduction,
// where vov = 2 n Vt ln(1 + exp((vc - vth) / (2 n Vt))) is the overdrive carried smoothly into
// moderate inversion and vc = (V(vcp) - V(vcn)) / 2 is the control voltage.
// I = G (V(a) - vm) about the pair's midpoint vm, half of it into each control node; the
// devices' capacitance at a (ca) likewise half to each.
module eres(a, vcp, vcn);
  inout a, vcp, vcn;
  electrical a, vcp, vcn;

  parameter real kg = 4.0e-4 from (0:inf);       // A/V^2
  parameter real vth = 0.65;                     // V
  parameter real nslope = 1.4 from (0:inf);
  parameter real theta = 0.0 from [0:inf);       // 1/V
  parameter real ca = 0.0 from [0:inf);          // F

  real vc, vm, vov, g, i;

  analog begin
    vc = 0.5 * V(vcp, vcn);
    vm = V(vcn) + vc;
    vov = 2.0 * nslope * $vt * ln(1.0 + exp((vc - vth) / (2.0 * nslope * $vt)));
    g = kg * vov / (1.0 + theta * vov);
    i = g * (V(a) - vm);
    I(a, vcp) <+ 0.5 * i;
    I(a, vcn) <+ 0.5 * i;
    I(a, vcp) <+ 0.5 * ca * ddt(V(a, vcp));
    I(a, vcn) <+ 0.5 * ca * ddt(V(a, vcn));
  end
endmodule

// Capacitor pair: each capacitor behind its series lead (the drawn rppd; the loop's lead is on C1,
// C2 carries a short one), and the coupling cm between the two plates' wiring.
module cpair(n1, n2, vss);
  inout n1, n2, vss;
  electrical n1, n2, vss;
  electrical c1, c2;

  parameter real ca = 5.0e-12 from (0:inf);      // F, C1
  parameter real cb = 5.0e-12 from (0:inf);      // F, C2
  parameter real rsa = 840.0 from (0:inf);       // ohm, C1's lead
  parameter real rsb = 21.0 from (0:inf);        // ohm, C2's
  parameter real cm = 0.0 from [0:inf);          // F

  analog begin
    I(n1, c1) <+ V(n1, c1) / rsa;
    I(c1, vss) <+ ca * ddt(V(c1, vss));
    I(n2, c2) <+ V(n2, c2) / rsb;
    I(c2, vss) <+ cb * ddt(V(c2, vss));
    I(n1, n2) <+ cm * ddt(V(n1, n2));
  end
endmodule

// Bias cell, as the span levels that it sets about agnd for the dacs (diode replicas of eres).
module bias(agnd, vhp, vlp, vln, vhn);
  inout agnd, vhp, vlp, vln, vhn;
  electrical agnd, vhp, vlp, vln, vhn;

  parameter real dvhp = 1.23;                    // V(vhp) - V(agnd)
  parameter real dvlp = 0.86;                    // V(vlp) - V(agnd)
  parameter real dvln = 0.86;                    // V(agnd) - V(vln)
  parameter real dvhn = 1.23;                    // V(agnd) - V(vhn)

  analog begin
    V(vhp, agnd) <+ dvhp;
    V(vlp, agnd) <+ dvlp;
    V(agnd, vln) <+ dvln;
    V(agnd, vhn) <+ dvhn;
  end
endmodule

// Analog ground buffer: a divider of the supply.
module agnd_buf(vdd, vss, out);
  inout vdd, vss, out;
  electrical vdd, vss, out;

  parameter real ratio = 0.5;

  analog begin
    V(out, vss) <+ ratio * V(vdd, vss);
  end
endmodule

// Trim dac: tap k of each string, tp = vlp + t(k) (vhp - vlp) and tn = vln + t(k) (vhn - vln), with
// t(k) the strings' step law: the overdrive rises in equal ratios, two coarse steps from vov_lo to
// fine_lo, 28 fine ones to fine_hi and one to vov_hi; a bit is set above half the supply.
module dac(vdd, vss, vhp, vlp, vln, vhn, b0, b1, b2, b3, b4, tp, tn);
  inout vdd, vss, vhp, vlp, vln, vhn, b0, b1, b2, b3, b4, tp, tn;
  electrical vdd, vss, vhp, vlp, vln, vhn, b0, b1, b2, b3, b4, tp, tn;

  parameter real vov_lo = 0.23 from (0:inf);
  parameter real fine_lo = 0.285 from (0:inf);
  parameter real fine_hi = 0.52 from (0:inf);
  parameter real vov_hi = 0.60 from (0:inf);
  parameter integer low_steps = 2 from [1:inf);
  parameter integer fine_steps = 28 from [1:inf);

  real half, code, vov, t;

  analog begin
    half = 0.5 * V(vdd, vss);
    code = 0.0;
    if (V(b0, vss) > half) code = code + 1.0;
    if (V(b1, vss) > half) code = code + 2.0;
    if (V(b2, vss) > half) code = code + 4.0;
    if (V(b3, vss) > half) code = code + 8.0;
    if (V(b4, vss) > half) code = code + 16.0;
    if (code < low_steps)
      vov = vov_lo * pow(fine_lo / vov_lo, code / low_steps);
    else if (code < low_steps + fine_steps)
      vov = fine_lo * pow(fine_hi / fine_lo, (code - low_steps) / fine_steps);
    else
      vov = fine_hi * pow(vov_hi / fine_hi, code - low_steps - fine_steps);
    t = (vov - vov_lo) / (vov_hi - vov_lo);
    V(tp, vss) <+ V(vlp, vss) + t * V(vhp, vlp);
    V(tn, vss) <+ V(vln, vss) + t * V(vhn, vln);
  end
endmodule

// Control-line buffer: out = gain in + vos, through its output impedance rout + s lout in the filter's
// band (rout may be negative: the buffer's impedance there lies a little past 90 degrees).
module vcbuf(vss, in, out);
  inout vss, in, out;
  electrical vss, in, out;
  electrical oi;
  branch (oi, out) bo;

  parameter real gain = 1.0;
  parameter real vos = 0.0;                      // V
  parameter real rout = 0.0;                     // ohm
  parameter real lout = 0.0 from [0:inf);        // H

  analog begin
    V(oi, vss) <+ gain * V(in, vss) + vos;
    V(bo) <+ rout * I(bo) + lout * ddt(I(bo));
  end
endmodule

// Input splitter: the regulated input holds iin at vin through rin + s lin; two copies of the input
// current, each through its delay, leave o2 and o4 (a2 and a4 are negative: the copies are
// inverted); o2 has its output capacitance to vss.
module isplit(vss, iin, o2, o4);
  inout vss, iin, o2, o4;
  electrical vss, iin, o2, o4;
  electrical ii, u2, u4;
  branch (iin, ii) bi;

  parameter real vin = 0.9;                      // V
  parameter real rin = 0.0 from [0:inf);         // ohm
  parameter real lin = 0.0 from [0:inf);         // H
  parameter real a2 = -1.0;
  parameter real a4 = -1.0;
  parameter real tau2 = 0.0 from [0:inf);        // s
  parameter real tau4 = 0.0 from [0:inf);
  parameter real co2 = 0.0 from [0:inf);         // F

  real i;

  analog begin
    V(ii, vss) <+ vin;
    V(bi) <+ rin * I(bi) + lin * ddt(I(bi));
    i = I(bi);
    I(u2) <+ V(u2) - `ISCALE * i;
    I(u2) <+ 0.5 * tau2 * ddt(V(u2));
    I(u4) <+ V(u4) - `ISCALE * i;
    I(u4) <+ 0.5 * tau4 * ddt(V(u4));
    I(vss, o2) <+ a2 * (2.0 * V(u2) / `ISCALE - i);
    I(vss, o4) <+ a4 * (2.0 * V(u4) / `ISCALE - i);
    I(o2, vss) <+ co2 * ddt(V(o2, vss));
  end
endmodule

// Dummy load of an unused z output: a diode-connected device, about 1/gm to vss.
module zload(vss, in);
  inout vss, in;
  electrical vss, in;

  parameter real r = 10.0e3 from (0:inf);        // ohm

  analog begin
    I(in, vss) <+ V(in, vss) / r;
  end
endmodule
