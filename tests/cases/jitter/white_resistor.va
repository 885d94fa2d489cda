// Resistor with thermal noise and no flicker noise
`include "constants.vams"
`include "disciplines.vams"

module white_resistor(p, n);
    inout p, n;
    electrical p, n;
    parameter real r = 10k;

    analog begin
        I(p, n) <+ V(p, n) / r;
        I(p, n) <+ white_noise(4 * `P_K * $temperature / r, "thermal");
    end
endmodule
