// Behavioural ring oscillator of the loop model, integrating phase from its controls.
`include "constants.vams"
`include "disciplines.vams"

// FREQUENCY LAW
// Shared by both modules. Instance parameters, so each instance takes its own corner's fit:
// f0 in Hz at vdd - vctrl = vc0 in band 0; kv, kv2 and kp in Hz/V of vdd - vctrl and vdd - vbp;
// voff the V of vbp - vctrl at f0; push in %/% of supply; bstep the added period a band code.
// Below ustop of vdd - vctrl the frequency falls to zero over a few stopw, through a smooth
// gate that keeps Newton steps small; zero leaves the law as it was. Band bits decode at half
// supply, smoothly for the same reason.
`define WESTRIM_FREQ_PARAMS \
  (* type="instance" *) parameter real f0 = 4.0e9 from (0:inf); \
  (* type="instance" *) parameter real vc0 = 0.35; \
  (* type="instance" *) parameter real kv = 6.0e9 from [0:inf); \
  (* type="instance" *) parameter real kv2 = 0.0; \
  (* type="instance" *) parameter real kp = 2.7e9 from [0:inf); \
  (* type="instance" *) parameter real voff = 0.0; \
  (* type="instance" *) parameter real vdd0 = 0.7 from (0:inf); \
  (* type="instance" *) parameter real push = 0.0; \
  (* type="instance" *) parameter real bstep = 0.0 from [0:inf); \
  (* type="instance" *) parameter real fmin = 0.5e9 from (0:inf); \
  (* type="instance" *) parameter real fmax = 8.0e9 from (0:inf); \
  (* type="instance" *) parameter real ustop = 0.0 from [0:inf); \
  parameter real stopw = 2e-3 from (0:inf);

`define WESTRIM_FREQ_LAW \
    u = V(vdd, vctrl); \
    w = V(vdd, vbp); \
    s = V(vdd, vss); \
    code = 0.5*(1 + tanh((V(b0, vss) - 0.5*s)/0.02)) \
         + 1.0*(1 + tanh((V(b1, vss) - 0.5*s)/0.02)) \
         + 2.0*(1 + tanh((V(b2, vss) - 0.5*s)/0.02)); \
    f = f0 + kv*(u - vc0) + kv2*(u - vc0)*(u - vc0) + kp*(w - u + voff); \
    f = f*(1 + push*(s - vdd0)/vdd0)/(1 + bstep*code); \
    if (f < fmin) \
      f = fmin; \
    if (f > fmax) \
      f = fmax; \
    if (ustop > 0) begin \
      gate = 0.5*(1 + tanh((u - ustop)/stopw)); \
      f = f*gate; \
    end

module westrim_osc(vctrl, vbp, vdd, vss, b0, b1, b2, op, on, qp, qn);
  input vctrl, vbp, vdd, vss, b0, b1, b2;
  output op, on, qp, qn;
  electrical vctrl, vbp, vdd, vss, b0, b1, b2, op, on, qp, qn;

  // FREQUENCY LAW
  `WESTRIM_FREQ_PARAMS

  // OUTPUT
  (* type="instance" *) parameter real phase0 = 0.0;               // cycles at time zero
  parameter real sharp = 3.0 from (0:inf);                          // tanh squash of the sine

  real u, w, s, code, f, ph, a, b, norm, half, gate;

  analog begin
    `WESTRIM_FREQ_LAW

    // PHASE
    // OpenVAF drops the initial condition of idt after the operating point, so the
    // start phase is added outside the integral.
    ph = idt(f, 0.0) + phase0;
    norm = tanh(sharp);
    a = tanh(sharp*sin(`M_TWO_PI*ph))/norm;
    b = tanh(sharp*cos(`M_TWO_PI*ph))/norm;

    // Replica bias ends the swing at vctrl, as in the ring.
    half = 0.5*u;
    V(op, vss) <+ s - half*(1 - a);
    V(on, vss) <+ s - half*(1 + a);
    V(qp, vss) <+ s - half*(1 - b);
    V(qn, vss) <+ s - half*(1 + b);
  end
endmodule

// Divided feedback clock of the same oscillator, for runs that need only fb.
module westrim_osc_fb(vctrl, vbp, vdd, vss, b0, b1, b2, fb);
  input vctrl, vbp, vdd, vss, b0, b1, b2;
  output fb;
  electrical vctrl, vbp, vdd, vss, b0, b1, b2, fb;

  // FREQUENCY LAW
  `WESTRIM_FREQ_PARAMS

  // OUTPUT
  // One rising edge each ndiv ring cycles, at ring phase k*ndiv, rail to rail of vdd0 as the
  // divider's output stage drives it; trise is its 20-80% time at f0.
  (* type="instance" *) parameter real phase0 = 0.0;               // ring cycles at time zero
  (* type="instance" *) parameter integer ndiv = 16 from [2:inf);
  (* type="instance" *) parameter real trise = 18.75e-12 from (0:inf);

  real u, w, s, code, f, ph, sharp, gate;

  analog begin
    `WESTRIM_FREQ_LAW

    // PHASE
    ph = idt(f, 0.0) + phase0;

    // EDGE
    // 20-80% of 0.5*(1 + tanh(x)) spans x = -atanh(0.6) to atanh(0.6).
    sharp = 2*atanh(0.6)*ndiv/(`M_TWO_PI*f0*trise);
    V(fb, vss) <+ 0.5*vdd0*(1 + tanh(sharp*sin(`M_TWO_PI*ph/ndiv))/tanh(sharp));
  end
endmodule

// The ring's phase as a sine and cosine and a divided fb edge of the same oscillator, for the
// cold start. The divider counts ring cycles only while en is high, and holds its count while
// en is low.
module westrim_osc_div(vctrl, vbp, vdd, vss, b0, b1, b2, en, ps, pc, fb);
  input vctrl, vbp, vdd, vss, b0, b1, b2, en;
  output ps, pc, fb;
  electrical vctrl, vbp, vdd, vss, b0, b1, b2, en, ps, pc, fb;

  // FREQUENCY LAW
  `WESTRIM_FREQ_PARAMS

  // OUTPUT
  (* type="instance" *) parameter real phase0 = 0.0;               // ring cycles at time zero
  (* type="instance" *) parameter integer ndiv = 16 from [2:inf);
  (* type="instance" *) parameter real trise = 18.75e-12 from (0:inf);
  // The solver takes a point this long after each rising fb edge, so that the digital input
  // that reads fb sees the edge at its true time and not up to a whole step late.
  (* type="instance" *) parameter real lead = 0.25e-12 from (0:inf);

  real u, w, s, code, f, ph, gate, count, fdiv, cyc, rest, steep;

  analog begin
    `WESTRIM_FREQ_LAW

    // RING
    // The sine and cosine of the ring's phase, 1 V peak, for the monitor's samplers.
    ph = idt(f, 0.0) + phase0;
    V(ps, vss) <+ sin(`M_TWO_PI*ph);
    V(pc, vss) <+ cos(`M_TWO_PI*ph);

    // DIVIDER
    // The enable gates the counted frequency, so the count holds while en is low.
    fdiv = f*0.5*(1 + tanh((V(en, vss) - 0.5*vdd0)/0.02));
    count = idt(fdiv, 0.0);
    steep = 2*atanh(0.6)*ndiv/(`M_TWO_PI*f0*trise);
    V(fb, vss) <+ 0.5*vdd0*(1 + tanh(steep*sin(`M_TWO_PI*count/ndiv))/tanh(steep));

    // STEP TO THE NEXT EDGE
    cyc = count/ndiv;
    rest = (1 - (cyc - floor(cyc)))*ndiv/max(fdiv, 1.0);
    $bound_step(rest + lead);
  end
endmodule
