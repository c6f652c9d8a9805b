// Level of the behavioural ring a short time back, for the cold-start deck.
`include "constants.vams"
`include "disciplines.vams"

module westrim_sampler(ps, pc, late, out);
  input ps, pc, late;
  output out;
  electrical ps, pc, late, out;

  parameter real fvco = 4.0e9 from (0:inf);   // Hz, locked output
  parameter real rate = 1.0e9 from (0:inf);   // V/s of the ramp behind late

  real turn;

  analog begin
    // LEVEL BACK
    // late is the time since the delayed edge in ramp volts; turn the phase back by it. The
    // output is the sine of the phase then, in volts. An output scaled to nanovolts sat under
    // vntol, so Newton never checked it and it kept wrong values for whole runs.
    turn = `M_TWO_PI*fvco*V(late)/rate;
    V(out) <+ V(ps)*cos(turn) - V(pc)*sin(turn);
  end
endmodule
