// {{ generated }}
`include "constants.vams"
`include "disciplines.vams"

module pga(vdd, vss, inp, inn, outp, outn, fbp, fbn, vcm, ibias, phi, gain0, gain1, gain2);
    inout vdd, vss, inp, inn, outp, outn, fbp, fbn, vcm, ibias, phi, gain0, gain1, gain2;
    electrical vdd, vss, inp, inn, outp, outn, fbp, fbn, vcm, ibias, phi, gain0, gain1, gain2;
    electrical plate_p, plate_n, difference, lowpass, band;

    // c_i / c_f, codes 0 (12 dB) to 4 (-12 dB)
{% for ratio in ratios %}
    parameter real ratio{{ loop.index0 }} = {{ ratio | number }} from (0:inf);
{% endfor %}

    // the solver's r_eff at tt, {{ reff_mohm | number }} MOhm, with the {{ string_pf | number }} pF of c_f of each string
    parameter real f_low = {{ f_low_hz | number }} from (0:inf);

    // upper corners measured after extraction at tt by signoff's tran and
    // gains benches in CI's run of commit 4ca67f3. The ota's loop gain holds
    // them below 1 / (2 pi r_in c_in) = {{ f_rc_hz | round(0) | int }} Hz.
    parameter real f_high0 = 7362.2 from (0:inf);
    parameter real f_high1 = 8122.6 from (0:inf);
    parameter real f_high2 = 8579.5 from (0:inf);
    parameter real f_high3 = 8882.5 from (0:inf);
    parameter real f_high4 = 8939.7 from (0:inf);

    // r_i and the whole c_i bank, on every code
    parameter real r_in = {{ r_in | number }} from (0:inf);
    parameter real c_in = {{ c_in | number }} from [0:inf);

    // supply current with the reference, measured after extraction at tt by
    // signoff's op bench in CI's run of commit 4ca67f3
    parameter real idd = 383.5e-9 from [0:inf);

    // reference current and the level of its diode
    parameter real iref = {{ iref | number }} from [0:inf);
    parameter real vref = 0.19 from (0:inf);

{% set noise_uvrms = 25.03 %}
    // input-referred, {{ noise_uvrms }} uVrms from {{ band[0] | number }} to {{ band[1] | number }} Hz at 12 dB, measured
    // after extraction at tt by signoff's noise bench in CI's run of commit
    // 4ca67f3
    parameter real vnoise = {{ (noise_uvrms * 1e-6 / (band[1] - band[0]) ** 0.5) | number }} from [0:inf);

    parameter real r_out = 100 from (0:inf);

    real threshold, ratio, f_high;
    integer code;

    analog begin
        // gain code
        threshold = V(vdd, vss) / 2;
        code = (V(gain0, vss) > threshold) + 2 * (V(gain1, vss) > threshold) + 4 * (V(gain2, vss) > threshold);

        // codes 5 to 7 select the elements of code 4, as the decoder does
        case (code)
            0: begin ratio = ratio0; f_high = f_high0; end
            1: begin ratio = ratio1; f_high = f_high1; end
            2: begin ratio = ratio2; f_high = f_high2; end
            3: begin ratio = ratio3; f_high = f_high3; end
            default: begin ratio = ratio4; f_high = f_high4; end
        endcase

        // input load
        I(inp, plate_p) <+ V(inp, plate_p) / r_in;
        I(plate_p, vcm) <+ c_in * ddt(V(plate_p, vcm));
        I(inn, plate_n) <+ V(inn, plate_n) / r_in;
        I(plate_n, vcm) <+ c_in * ddt(V(plate_n, vcm));

        // band-pass on unit conductances
        I(difference) <+ V(difference) - V(inp, inn);
        I(difference) <+ white_noise(vnoise * vnoise, "input");
        I(lowpass) <+ V(lowpass) - V(difference) + ddt(V(lowpass)) / (`M_TWO_PI * f_low);
        I(band) <+ V(band) - ratio * (V(difference) - V(lowpass)) + ddt(V(band)) / (`M_TWO_PI * f_high);

        // outputs about vcm
        I(outp, vss) <+ (V(outp, vcm) - V(band) / 2) / r_out;
        I(outn, vss) <+ (V(outn, vcm) + V(band) / 2) / r_out;

        // The vdd pin draws idd less the reference current, so that the supply
        // carries idd when the reference is fed from vdd, as in the op bench.
        I(vdd, vss) <+ idd - iref;
        I(ibias, vss) <+ V(ibias, vss) * iref / vref;
    end
endmodule
