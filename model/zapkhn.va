`include "constants.vams"
`include "disciplines.vams"

// KHN biquad of two plus-type DDCC, with the shifters, readbacks and HOLD clamps of the macro.
// Each conveyor: VX = b1 g(VY1) - b2 g(VY2) + b3 g(VY3) behind R_X + s L_X, IZ = alpha0 IX,
// so the Z copy carries the current into C_X as well as into R.
module zapkhn_va(in, lp, bp, hp, vmid, ibias, avdd, dvdd, vss, enable, boost, hold, enable_rb, hold_rb);
  inout in, lp, bp, hp, vmid, ibias, avdd, dvdd, vss, enable, boost, hold, enable_rb, hold_rb;
  electrical in, lp, bp, hp, vmid, ibias, avdd, dvdd, vss, enable, boost, hold, enable_rb, hold_rb;

  // internal states, each a node whose voltage is the state
  electrical y11, y12, y13, y22;
  electrical ix1, ix2;
  // the integrator nodes, ahead of the series leads; BP and LP are the capacitor plates
  electrical x2, bpz, lpz;
  electrical on_shift, hold_shift, enabled, ramp;

  // defaults are the model_wake bench's fit at typ; the model benches fit every corner anew

  // conveyor terms, fitted from the ddcc benches
  parameter real beta1 = 0.9982;
  parameter real beta2 = 0.9983;
  parameter real beta3 = 0.9982;
  // beta(s) = beta0 / (1 + s tbeta), or beta0 (1 - s tbeta) where the input leads (tbeta < 0)
  parameter real tbeta1 = 6.029e-12;
  parameter real tbeta2 = 6.309e-11;
  parameter real tbeta3 = -3.567e-11;
  parameter real vshape = 2.63 from (0:inf);
  parameter real even = -0.1343;
  // the follower balances its pairs, G1 (VY1 - VY2) = G2 (VX - VY3), and each G follows its pair's
  // common mode; with VX near VY1 - VY2 + VY3 the two common modes differ by u = VY2 - VY3, and
  // G1/G2 = 1 + kcm u + kcm3 u^3
  parameter real kcm = 0.2907;
  parameter real kcm3 = -0.004132;
  parameter real alpha0 = 1.007;
  parameter real rx = 115.2 from (0:inf);
  parameter real lx = 5.218e-06 from (0:inf);
  parameter real cx = 1.325e-13 from [0:inf);
  parameter real cy1 = 1.484e-13 from [0:inf);
  parameter real cy2 = 1.203e-13 from [0:inf);
  parameter real cy3 = 1.296e-13 from [0:inf);
  parameter real rz = 3.596e+05 from (0:inf);
  parameter real cz = 7.995e-14 from [0:inf);

  // filter network, the kit's values at the corner
  parameter real r1 = 2500 from (0:inf);
  parameter real r2 = 2500 from (0:inf);
  parameter real rc1 = 349 from [0:inf);
  parameter real rc2 = 298.6 from [0:inf);
  parameter real c1 = 3.714e-12 from (0:inf);
  parameter real c2 = 7.423e-12 from (0:inf);

  // wiring of the core, and the open clamps on BP and LP
  parameter real cwbp = 9.968e-14 from [0:inf);
  parameter real cwlp = 1.164e-13 from [0:inf);
  parameter real cwbpz = 4.396e-14 from [0:inf);
  parameter real cwlpz = 5.451e-14 from [0:inf);
  parameter real cwhp = 5.488e-14 from [0:inf);
  parameter real cwx2 = 2.589e-14 from [0:inf);

  // control: shifters, wake and clamps
  parameter real tshift = 3e-9 from (0:inf);
  parameter real twake = 25e-9 from (0:inf);
  parameter real ghold = 1e-3 from (0:inf);
  parameter real roff = 1e7 from (0:inf);
  parameter real rreadback = 500 from (0:inf);
  parameter real vsmooth = 0.03 from (0:inf);

  // sequenced = 0: no sequencer, the clamps open thold after ENABLE rises
  parameter integer sequenced = 1 from [0:1];
  parameter real thold = 260e-9 from (0:inf);
  parameter real treset = 5e-9 from (0:inf);

  // supply
  // the iq bench's 2.000 mA at typ on the extracted macro, less the 20 uA that the reference's
  // output leg draws from the same AVDD
  parameter real iq_on = 1.98e-3 from [0:inf);
  parameter real iq_off = 4e-9 from [0:inf);

  // IBIAS pin
  // rbias_on puts the pin at 2.12 V on 20 uA, where the ac bench reads 2.118 V at typ on the
  // extracted macro
  parameter real rbias_on = 106e3 from (0:inf);
  // the series PMOS opens the pin in OFF, so only its leakage is left, 0.1 nA at 3.6 V and 85 C
  // at ff
  parameter real rbias_off = 36e9 from (0:inf);

  real u_enable, u_hold, en, clamp, g1, g2, g3, e1, e2, rseries, opened;

  analog function real shape;
    input v, vs, k;
    real v, vs, k, t;
    begin
      t = vs * tanh(v / vs);
      shape = t * (1 + k * t);
    end
  endfunction

  analog function real pairs;
    input y1, y2, y3, k1, k3;
    real y1, y2, y3, k1, k3, u;
    begin
      u = y2 - y3;
      pairs = (y1 - y2) * (k1 * u + k3 * u * u * u);
    end
  endfunction

  analog function real smooth;
    input v, vs;
    real v, vs;
    begin
      smooth = 0.5 * (1 + tanh(v / vs));
    end
  endfunction

  analog begin
    // logic inputs, DVDD levels
    u_enable = smooth(V(enable, vss) - 0.5 * V(dvdd, vss), vsmooth);
    u_hold = smooth(V(hold, vss) - 0.5 * V(dvdd, vss), vsmooth);

    // clamp opened without a sequencer: a ramp that starts with ENABLE and resets when it falls
    I(ramp) <+ ddt(V(ramp)) - u_enable * (2 - V(ramp)) * ln(2) / thold + (1 - u_enable) * V(ramp) / treset;
    opened = smooth(V(ramp) - 1, 0.02);
    if (sequenced == 0)
      u_hold = u_enable * (1 - opened) + (1 - u_enable);

    // level shifters, then the bias wake
    I(on_shift) <+ tshift * ddt(V(on_shift)) + V(on_shift) - u_enable;
    I(hold_shift) <+ tshift * ddt(V(hold_shift)) + V(hold_shift) - u_hold;
    I(enabled) <+ twake * ddt(V(enabled)) + V(enabled) - V(on_shift);
    en = V(enabled);
    clamp = V(hold_shift);

    // readbacks on DVDD
    I(enable_rb, vss) <+ (V(enable_rb, vss) - V(dvdd, vss) * smooth(V(on_shift) - 0.5, 0.05)) / rreadback;
    I(hold_rb, vss) <+ (V(hold_rb, vss) - V(dvdd, vss) * smooth(V(hold_shift) - 0.5, 0.05)) / rreadback;

    // Y inputs: gate load and the pole of each input
    // the integrator node of BP carries the Y2 gates of both conveyors
    I(in, vss) <+ cy1 * ddt(V(in, vss));
    I(bpz, vss) <+ 2 * cy2 * ddt(V(bpz, vss));
    I(lpz, vss) <+ cy3 * ddt(V(lpz, vss));
    g1 = shape(V(in, vmid), vshape, even);
    g2 = shape(V(bpz, vmid), vshape, even);
    g3 = shape(V(lpz, vmid), vshape, even);
    I(y11) <+ max(tbeta1, 0) * ddt(V(y11)) + V(y11) - g1 - max(-tbeta1, 0) * ddt(g1);
    I(y12) <+ max(tbeta2, 0) * ddt(V(y12)) + V(y12) - g2 - max(-tbeta2, 0) * ddt(g2);
    I(y13) <+ max(tbeta3, 0) * ddt(V(y13)) + V(y13) - g3 - max(-tbeta3, 0) * ddt(g3);
    I(y22) <+ max(tbeta2, 0) * ddt(V(y22)) + V(y22) - g2 - max(-tbeta2, 0) * ddt(g2);

    // U1: HP = IN - BP + LP, C1 integrates its X current
    // the X current is a state, L_X dI/dt = en (E - VX) - R I, and an open R in power-down
    e1 = beta1 * V(y11) - beta2 * V(y12) + beta3 * V(y13) + pairs(V(y11), V(y12), V(y13), kcm, kcm3);
    e2 = -beta2 * V(y22) + pairs(0, V(y22), 0, kcm, kcm3);
    rseries = en * rx + (1 - en) * roff;
    I(ix1) <+ lx * ddt(V(ix1)) + rseries * V(ix1) - en * (e1 - V(hp, vmid));
    I(ix2) <+ lx * ddt(V(ix2)) + rseries * V(ix2) - en * (e2 - V(x2, vmid));
    I(hp, vss) <+ -V(ix1) + cx * ddt(V(hp, vss));
    I(x2, vss) <+ -V(ix2) + cx * ddt(V(x2, vss));
    I(bpz, vss) <+ -alpha0 * en * V(ix1);
    I(lpz, vss) <+ -alpha0 * en * V(ix2);

    // Z outputs; R_Z stays in power-down too, as the DC path of BP and LP before the clamps act
    I(bpz, vmid) <+ V(bpz, vmid) / rz + cz * ddt(V(bpz, vss));
    I(lpz, vmid) <+ V(lpz, vmid) / rz + cz * ddt(V(lpz, vss));

    // R and C of the filter; R2 and C2 return the second integrator
    I(hp, vmid) <+ V(hp, vmid) / r1;
    I(x2, vmid) <+ V(x2, vmid) / r2;
    I(bpz, bp) <+ V(bpz, bp) / rc1;
    I(bp, vss) <+ c1 * ddt(V(bp, vss));
    I(lpz, lp) <+ V(lpz, lp) / rc2;
    I(lp, vss) <+ c2 * ddt(V(lp, vss));
    I(bp, vss) <+ cwbp * ddt(V(bp, vss));
    I(lp, vss) <+ cwlp * ddt(V(lp, vss));
    I(bpz, vss) <+ cwbpz * ddt(V(bpz, vss));
    I(lpz, vss) <+ cwlpz * ddt(V(lpz, vss));
    I(hp, vss) <+ cwhp * ddt(V(hp, vss));
    I(x2, vss) <+ cwx2 * ddt(V(x2, vss));

    // HOLD clamps to mid-rail
    I(bp, vmid) <+ ghold * clamp * V(bp, vmid);
    I(lp, vmid) <+ ghold * clamp * V(lp, vmid);

    // supply, and the IBIAS pin opened by the series PMOS in power-down
    I(avdd, vss) <+ en * iq_on + iq_off;
    I(ibias, vss) <+ V(ibias, vss) * (en / rbias_on + (1 - en) / rbias_off);
  end
endmodule
