// =============================================================================
// pentatrim.va   behavioural model of the 1.200 V trimmed reference
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module pentatrim(vdd, vss, vref, en, trim4, trim3, trim2, trim1, trim0);
    inout vdd, vss, vref, en, trim4, trim3, trim2, trim1, trim0;
    electrical vdd, vss, vref, en, trim4, trim3, trim2, trim1, trim0;
    electrical lag;

    // -------------------------------------------------------------------------
    // Parameters, set per corner by model/fit.py
    // -------------------------------------------------------------------------
    // Unit Vbe law
    parameter real vg0        = 1.17    from (0:inf);
    parameter real vbe0       = 0.60    from (0:inf);
    parameter real eta        = 3.0;
    parameter real t0         = 300.15  from (0:inf);
    // PTAT term and gain
    parameter real n0         = 1.0     from (0:inf);
    parameter real tnf        = 0.0;
    parameter real leak0      = 0.0;
    parameter real leak_ea    = 1.12;
    parameter real leak_xti   = 3.3;
    parameter real alpha      = 8.5;
    parameter real alpha_step = 0.0;
    parameter real mid_code   = 16;
    parameter real gain       = 1.15    from (0:inf);
    // Supply path
    parameter real vdd0       = 3.3;
    parameter real psr_dc     = 0.0;
    parameter real psr_band   = 0.0;
    parameter real psr_pole   = 1e3     from (0:inf);
    // Output and pins
    parameter real rout       = 1e3     from (0:inf);
    parameter real vswitch    = 10e-3   from (0:inf);

    real temp, vt, vbe, n, leak, code, half, ptat, core, ripple, on;

    analog begin
        temp = $temperature;
        vt   = $vt(temp);

        // Core equations
        vbe  = vg0 - (vg0 - vbe0) * temp / t0 - (eta - 1) * vt * ln(temp / t0);
        n    = n0 * (1 + tnf * (temp - t0));
        // Collector-substrate leakage of the units as a share of their
        // current, with the temperature law of the kit's card
        leak = leak0 * pow(temp / t0, leak_xti) * exp(leak_ea / $vt(t0) - leak_ea / vt);

        // Trim code and enable, each pin reads 1 above half the supply
        half = V(vdd, vss) / 2;
        code = 16 * 0.5 * (1 + tanh((V(trim4, vss) - half) / vswitch))
             +  8 * 0.5 * (1 + tanh((V(trim3, vss) - half) / vswitch))
             +  4 * 0.5 * (1 + tanh((V(trim2, vss) - half) / vswitch))
             +  2 * 0.5 * (1 + tanh((V(trim1, vss) - half) / vswitch))
             +      0.5 * (1 + tanh((V(trim0, vss) - half) / vswitch));

        ptat = (alpha + (code - mid_code) * alpha_step) * (n * vt * ln(8.0) + vt * leak);
        core = gain * (vbe + ptat);

        // First-order supply path. lag follows the ripple below the pole, so
        // the ripple less lag passes psr_band above it.
        ripple = V(vdd, vss) - vdd0;
        I(lag) <+ V(lag) - ripple;
        I(lag) <+ ddt(V(lag)) / (`M_TWO_PI * psr_pole);

        // Output through rout, held at vss while en is low
        on = 0.5 * (1 + tanh((V(en, vss) - half) / vswitch));
        I(vref, vss) <+ (V(vref, vss) - on * (core + psr_dc * ripple + psr_band * (ripple - V(lag)))) / rout;
    end
endmodule
