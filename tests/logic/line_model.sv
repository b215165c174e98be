// Behavioural delay line for the logic testbench (not synthesisable)
`timescale 1ns / 1ps
package line_model_pkg;

  class line_model;
    real base_ps;
    real coarse_ps;
    real lsb_ps;
    // fine codes -8..71 are kept so that a step past an end can be priced without a handover
    real coarse_error[4][12];
    real fine_error[4][80];
    int unsigned state;

    function new(int unsigned seed, real base, real coarse, real lsb);
      base_ps   = base;
      coarse_ps = coarse;
      lsb_ps    = lsb;
      state     = seed;
      for (int s = 0; s < 4; s++) begin
        for (int c = 0; c < 12; c++) coarse_error[s][c] = 0.1 * lsb * uniform();
        for (int f = 0; f < 80; f++) fine_error[s][f] = 0.1 * lsb * uniform();
      end
    endfunction

    // LCG, the same sequence in every simulator
    function real uniform();
      state = state * 32'd1664525 + 32'd1013904223;
      return real'(state >> 8) / 8388608.0 - 1.0;
    endfunction

    function real segment(int s, int coarse, int fine);
      return base_ps + coarse * coarse_ps + coarse_error[s][coarse] + fine * lsb_ps + fine_error[s][fine + 8];
    endfunction
  endclass

endpackage
