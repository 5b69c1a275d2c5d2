`include "constants.vams"
`include "disciplines.vams"

// triangle of table point i, so that the sum in lookup interpolates linearly between neighbours
`define HAT(i) max(0.0, 1.0 - abs(v - (start + (i) * step)) / step)

module bpf_model(IN, OUT, VCM, VFP, VFN, VBP, VBN, IBIAS, VDD, VSS);
  inout IN, OUT, VCM, VFP, VFN, VBP, VBN, IBIAS, VDD, VSS;
  electrical IN, OUT, VCM, VFP, VFN, VBP, VBN, IBIAS, VDD, VSS;
  electrical x1, x2, xs1, xs2, z1, z2, c1, c2, w2, ws1, ws2, ref, u1, u2;
  branch (xs1, x1) port1;
  branch (xs2, x2) port2;
  branch (ws1, OUT) wport1;
  branch (ws2, w2) wport2;

  // quad conductances on 27 control points from vstart in steps of vstep
  // R1's channel sits at VREF, a few mV under the VCM that its gate lines follow, so it has a table
  // of its own.
  parameter real vstart = 0.5;
  parameter real vstep = 0.05;
  // R1, from W2 to X1
  parameter real ga00 = 0, ga01 = 0, ga02 = 0, ga03 = 0, ga04 = 0, ga05 = 0, ga06 = 0, ga07 = 0, ga08 = 0;
  parameter real ga09 = 0, ga10 = 0, ga11 = 0, ga12 = 0, ga13 = 0, ga14 = 0, ga15 = 0, ga16 = 0, ga17 = 0;
  parameter real ga18 = 0, ga19 = 0, ga20 = 0, ga21 = 0, ga22 = 0, ga23 = 0, ga24 = 0, ga25 = 0, ga26 = 0;
  // R2, from X2 to VCM
  parameter real gb00 = 0, gb01 = 0, gb02 = 0, gb03 = 0, gb04 = 0, gb05 = 0, gb06 = 0, gb07 = 0, gb08 = 0;
  parameter real gb09 = 0, gb10 = 0, gb11 = 0, gb12 = 0, gb13 = 0, gb14 = 0, gb15 = 0, gb16 = 0, gb17 = 0;
  parameter real gb18 = 0, gb19 = 0, gb20 = 0, gb21 = 0, gb22 = 0, gb23 = 0, gb24 = 0, gb25 = 0, gb26 = 0;
  // R0, from IN to Z1
  parameter real gc00 = 0, gc01 = 0, gc02 = 0, gc03 = 0, gc04 = 0, gc05 = 0, gc06 = 0, gc07 = 0, gc08 = 0;
  parameter real gc09 = 0, gc10 = 0, gc11 = 0, gc12 = 0, gc13 = 0, gc14 = 0, gc15 = 0, gc16 = 0, gc17 = 0;
  parameter real gc18 = 0, gc19 = 0, gc20 = 0, gc21 = 0, gc22 = 0, gc23 = 0, gc24 = 0, gc25 = 0, gc26 = 0;

  // quadratic and cubic terms of the f0 quads' current, i = g v (1 + a v - k v^2), a in 1/V and
  // k in 1/V^2 on the same points, v taken from the terminal whose signal the gates follow
  // k is negative where the current expands with the swing, as it does over most of the range.
  parameter real qa00 = 0, qa01 = 0, qa02 = 0, qa03 = 0, qa04 = 0, qa05 = 0, qa06 = 0, qa07 = 0, qa08 = 0;
  parameter real qa09 = 0, qa10 = 0, qa11 = 0, qa12 = 0, qa13 = 0, qa14 = 0, qa15 = 0, qa16 = 0, qa17 = 0;
  parameter real qa18 = 0, qa19 = 0, qa20 = 0, qa21 = 0, qa22 = 0, qa23 = 0, qa24 = 0, qa25 = 0, qa26 = 0;
  parameter real ka00 = 0, ka01 = 0, ka02 = 0, ka03 = 0, ka04 = 0, ka05 = 0, ka06 = 0, ka07 = 0, ka08 = 0;
  parameter real ka09 = 0, ka10 = 0, ka11 = 0, ka12 = 0, ka13 = 0, ka14 = 0, ka15 = 0, ka16 = 0, ka17 = 0;
  parameter real ka18 = 0, ka19 = 0, ka20 = 0, ka21 = 0, ka22 = 0, ka23 = 0, ka24 = 0, ka25 = 0, ka26 = 0;

  // poly floors beside the quads
  parameter real gfloor = 1.25e-6 from [0:inf);
  parameter real gbfloor = 0.29e-6 from [0:inf);

  // integrating branches from each Z node to ground, and the rest of each Z node
  // Each branch is its MIM array over a triode lead to VSS, fitted as the series resistance and
  // capacitance of the branch at 20 kHz, rlead the mean of the two. The order of the two parts does
  // not matter here, since nothing else of the model meets the node between them.
  parameter real cint1 = 50e-12 from (0:inf);
  parameter real cint2 = 50e-12 from (0:inf);
  parameter real rlead = 1.1e3 from [0:inf);
  parameter real cz1 = 0.5e-12 from [0:inf);
  parameter real cz2 = 0.5e-12 from [0:inf);
  parameter real cx1 = 0 from [0:inf);
  parameter real cx2 = 0.2e-12 from [0:inf);

  // The Z and Y ports' conductance falls as the square of frequency, gz - hz w^2 at each Z node,
  // held from growing past tfall so that the term stays a bounded loss well above the band.
  parameter real hz1 = 0 from [0:inf);
  parameter real hz2 = 0 from [0:inf);
  parameter real tfall = 100e-9 from (0:inf);

  // wiring from W2 onto Z1 and X1, which the transistors see as coupling and not as load
  parameter real cwz1 = 0 from [0:inf);
  parameter real cwx1 = 0 from [0:inf);

  // the quads' own susceptance at their X ends, R1 across its terminals and R2 from X2 to VCM
  parameter real cr1 = 0 from [0:inf);
  parameter real cr2 = 0 from [0:inf);

  // CFOA ports: X and W impedances, X-to-Z current gain, Z conductance, follower gains
  // A delay t enters as the first-order term 1 - s t, a lag for t > 0 and a lead for t < 0.
  parameter real rx1 = 6e3 from [0:inf);
  parameter real rx2 = 6e3 from [0:inf);
  parameter real lx1 = 0 from [0:inf);
  parameter real lx2 = 0 from [0:inf);
  parameter real alpha1 = 1.0, alpha2 = 1.0;
  parameter real tz1 = 0, tz2 = 0;
  parameter real gz1 = 5e-9 from [0:inf);
  parameter real gz2 = 5e-9 from [0:inf);
  parameter real ax2 = 1.0, tx2 = 0;
  parameter real aw1 = 1.0, tw1 = 0, aw2 = 1.0, tw2 = 0;
  parameter real rw1 = 2e3 from (0:inf);
  parameter real rw2 = 2e3 from (0:inf);
  parameter real lw1 = 0 from [0:inf);
  parameter real lw2 = 0 from [0:inf);

  // W loads inside the channel, each quad's gate drive and the wiring, on OUT and on W2
  parameter real cw1 = 0 from [0:inf);
  parameter real cw2 = 0 from [0:inf);

  // mid-rail output resistance and supply current
  parameter real rvcm = 2e3 from (0:inf);
  parameter real idd = 140e-6 from [0:inf);

  // noise: current at each Z node with its 1/f corner, and the X follower's input voltage
  parameter real inz = 0 from [0:inf);
  parameter real fcz = 0 from [0:inf);
  parameter real enx = 0 from [0:inf);

  // one table read at control v
  analog function real lookup;
    input v, start, step,
      t00, t01, t02, t03, t04, t05, t06, t07, t08,
      t09, t10, t11, t12, t13, t14, t15, t16, t17,
      t18, t19, t20, t21, t22, t23, t24, t25, t26;
    real v, start, step,
      t00, t01, t02, t03, t04, t05, t06, t07, t08,
      t09, t10, t11, t12, t13, t14, t15, t16, t17,
      t18, t19, t20, t21, t22, t23, t24, t25, t26;
    begin
      lookup = t00 * `HAT(0) + t01 * `HAT(1) + t02 * `HAT(2) + t03 * `HAT(3) + t04 * `HAT(4)
        + t05 * `HAT(5) + t06 * `HAT(6) + t07 * `HAT(7) + t08 * `HAT(8) + t09 * `HAT(9)
        + t10 * `HAT(10) + t11 * `HAT(11) + t12 * `HAT(12) + t13 * `HAT(13) + t14 * `HAT(14)
        + t15 * `HAT(15) + t16 * `HAT(16) + t17 * `HAT(17) + t18 * `HAT(18) + t19 * `HAT(19)
        + t20 * `HAT(20) + t21 * `HAT(21) + t22 * `HAT(22) + t23 * `HAT(23) + t24 * `HAT(24)
        + t25 * `HAT(25) + t26 * `HAT(26);
    end
  endfunction

  real vc, vc0, g1, g2, g0, a, k, v1, v2, kt;

  // scale of the derivative nodes u1 and u2, so that they hold volts
  localparam real tscale = 1e-6;

  analog begin
    kt = 4 * `P_K * $temperature;

    // controls about mid-rail, held inside the tables
    vc = min(max(0.5 * V(VFP, VFN), vstart), vstart + 26 * vstep);
    vc0 = min(max(0.5 * V(VBP, VBN), vstart), vstart + 26 * vstep);
    g1 = lookup(vc, vstart, vstep,
      ga00, ga01, ga02, ga03, ga04, ga05, ga06, ga07, ga08,
      ga09, ga10, ga11, ga12, ga13, ga14, ga15, ga16, ga17,
      ga18, ga19, ga20, ga21, ga22, ga23, ga24, ga25, ga26);
    g2 = lookup(vc, vstart, vstep,
      gb00, gb01, gb02, gb03, gb04, gb05, gb06, gb07, gb08,
      gb09, gb10, gb11, gb12, gb13, gb14, gb15, gb16, gb17,
      gb18, gb19, gb20, gb21, gb22, gb23, gb24, gb25, gb26);
    g0 = lookup(vc0, vstart, vstep,
      gc00, gc01, gc02, gc03, gc04, gc05, gc06, gc07, gc08,
      gc09, gc10, gc11, gc12, gc13, gc14, gc15, gc16, gc17,
      gc18, gc19, gc20, gc21, gc22, gc23, gc24, gc25, gc26);
    a = lookup(vc, vstart, vstep,
      qa00, qa01, qa02, qa03, qa04, qa05, qa06, qa07, qa08,
      qa09, qa10, qa11, qa12, qa13, qa14, qa15, qa16, qa17,
      qa18, qa19, qa20, qa21, qa22, qa23, qa24, qa25, qa26);
    k = lookup(vc, vstart, vstep,
      ka00, ka01, ka02, ka03, ka04, ka05, ka06, ka07, ka08,
      ka09, ka10, ka11, ka12, ka13, ka14, ka15, ka16, ka17,
      ka18, ka19, ka20, ka21, ka22, ka23, ka24, ka25, ka26);

    // divider tap VREF, quiet, and the mid-rail follower that drives VCM from it
    // The followers and Z nodes work against VREF, a supply-referred level, as the transistors do.
    V(ref, VSS) <+ 0.5 * V(VDD, VSS);
    I(ref, VCM) <+ V(ref, VCM) / rvcm;
    I(VDD, VSS) <+ idd;
    I(IBIAS, VSS) <+ 0;

    // R0 from IN into Z1
    I(IN, z1) <+ (g0 + gbfloor) * V(IN, z1);
    I(IN, z1) <+ white_noise(kt * (g0 + gbfloor), "r0");

    // CFOA1: Y on VREF, X1 through R1 from W2, Z1 takes the current that leaves X1
    V(xs1, ref) <+ white_noise(enx * enx, "x1");
    V(port1) <+ rx1 * I(port1) + lx1 * ddt(I(port1));
    v1 = V(w2, x1);
    I(w2, x1) <+ g1 * v1 * (1 + a * v1 - k * v1 * v1) + gfloor * v1;
    I(w2, x1) <+ cr1 * ddt(V(w2, x1));
    I(w2, x1) <+ white_noise(kt * (g1 + gfloor), "r1");
    I(VSS, z1) <+ alpha1 * (I(port1) - tz1 * ddt(I(port1)));
    I(z1, ref) <+ gz1 * V(z1, ref);
    I(u1, VSS) <+ V(u1, VSS) + tfall * ddt(V(u1, VSS)) - tscale * ddt(V(z1, ref));
    I(z1, ref) <+ hz1 / tscale * ddt(V(u1, VSS));
    I(z1, VSS) <+ cz1 * ddt(V(z1, VSS));
    I(z1, VSS) <+ white_noise(inz * inz, "z1") + flicker_noise(inz * inz * fcz, 1, "z1_flicker");
    I(z1, c1) <+ V(z1, c1) / rlead;
    I(c1, VSS) <+ cint1 * ddt(V(c1, VSS));

    // W1 drives OUT
    V(ws1, ref) <+ aw1 * (V(z1, ref) - tw1 * ddt(V(z1, ref)));
    V(wport1) <+ rw1 * I(wport1) + lw1 * ddt(I(wport1));
    I(OUT, VSS) <+ cw1 * ddt(V(OUT, VSS));

    // CFOA2: Y senses Z1, X2 through R2 to VCM, Z2 takes the current that leaves X2
    V(xs2, ref) <+ ax2 * (V(z1, ref) - tx2 * ddt(V(z1, ref))) + white_noise(enx * enx, "x2");
    V(port2) <+ rx2 * I(port2) + lx2 * ddt(I(port2));
    I(x2, VSS) <+ cx2 * ddt(V(x2, VSS));
    v2 = V(x2, VCM);
    I(x2, VCM) <+ g2 * v2 * (1 + a * v2 - k * v2 * v2) + gfloor * v2;
    I(x2, VCM) <+ cr2 * ddt(V(x2, VCM));
    I(x2, VCM) <+ white_noise(kt * (g2 + gfloor), "r2");
    I(VSS, z2) <+ alpha2 * (I(port2) - tz2 * ddt(I(port2)));
    I(z2, ref) <+ gz2 * V(z2, ref);
    I(u2, VSS) <+ V(u2, VSS) + tfall * ddt(V(u2, VSS)) - tscale * ddt(V(z2, ref));
    I(z2, ref) <+ hz2 / tscale * ddt(V(u2, VSS));
    I(z2, VSS) <+ cz2 * ddt(V(z2, VSS));
    I(z2, VSS) <+ white_noise(inz * inz, "z2") + flicker_noise(inz * inz * fcz, 1, "z2_flicker");
    I(z2, c2) <+ V(z2, c2) / rlead;
    I(c2, VSS) <+ cint2 * ddt(V(c2, VSS));

    // W2 drives R1
    V(ws2, ref) <+ aw2 * (V(z2, ref) - tw2 * ddt(V(z2, ref)));
    V(wport2) <+ rw2 * I(wport2) + lw2 * ddt(I(wport2));
    I(w2, VSS) <+ cw2 * ddt(V(w2, VSS));
    I(w2, z1) <+ cwz1 * ddt(V(w2, z1));
    I(w2, x1) <+ cwx1 * ddt(V(w2, x1));
    I(x1, VSS) <+ cx1 * ddt(V(x1, VSS));
  end
endmodule
