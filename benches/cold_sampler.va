// Output level of the behavioural oscillator a short time back, for the cold-start deck.
`include "constants.vams"
`include "disciplines.vams"

module westrim_sampler(op, on, qp, qn, vdd, vctrl, late, out);
  input op, on, qp, qn, vdd, vctrl, late;
  output out;
  electrical op, on, qp, qn, vdd, vctrl, late, out;

  parameter real fvco = 4.0e9 from (0:inf);   // Hz, locked output
  parameter real rate = 1.0e9 from (0:inf);   // V/s of the ramp behind late
  parameter real sharp = 3.0 from (0:inf);    // tanh squash of westrim_osc

  real swing, x, y, s, c, turn;

  analog begin
    // The oscillator's outputs are tanh(sharp sin) and tanh(sharp cos) of its phase over half
    // the swing, so atanh gives sin and cos back.
    swing = max(V(vdd, vctrl), 0.05);
    x = min(max(tanh(sharp)*V(op, on)/swing, -0.999999), 0.999999);
    y = min(max(tanh(sharp)*V(qp, qn)/swing, -0.999999), 0.999999);
    s = atanh(x);
    c = atanh(y);

    // LEVEL BACK
    // late is the time since the delayed edge in ramp volts; turn the phase back by it. Only the
    // sign is read, and a nanovolt scale keeps the steep atanh out of Newton's convergence test.
    turn = `M_TWO_PI*fvco*V(late)/rate;
    V(out) <+ 1e-9*(s*cos(turn) - c*sin(turn));
  end
endmodule
