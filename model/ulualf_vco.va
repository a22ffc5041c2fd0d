// =============================================================================
//  ulualf_vco.va
//  Phase-domain oscillator fitted to the ring
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module ulualf_vco(vctrl, vband, sine, cosine, phase);
    input vctrl, vband;
    output sine, cosine, phase;
    electrical vctrl, vband, sine, cosine, phase;

    parameter real f0     = 5.0e9;     // frequency at vc0 and vb0
    parameter real vc0    = 0.35;
    parameter real kvco   = 2.3e9;     // Hz/V
    parameter real kvco2  = 0.0;       // Hz/V^2
    parameter real vb0    = 0.35;
    parameter real kband  = 0.0;       // Hz/V of VBAND
    parameter real scale  = 1.0e-3;    // volts a cycle on the phase node

    real dv, frequency;

    analog begin
        dv = V(vctrl) - vc0;
        frequency = f0 + kvco * dv + kvco2 * dv * dv + kband * (V(vband) - vb0);

        // Phase in cycles times scale. idt integrates correctly under OpenVAF,
        // unlike idtmod, so the phase grows without wrapping.
        V(phase) <+ scale * idt(frequency, 0.0);

        V(sine)   <+ sin(2 * `M_PI * V(phase) / scale);
        V(cosine) <+ cos(2 * `M_PI * V(phase) / scale);
    end
endmodule
