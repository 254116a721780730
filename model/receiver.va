// cotter-guard receiver model

`include "constants.vams"
`include "disciplines.vams"

module cotter_receiver(PADP, REF, SEL_REF, T0, T1, T2, T3, T4, T5, OUT, VDD, VSS);
    inout PADP, REF, SEL_REF, T0, T1, T2, T3, T4, T5, OUT, VDD, VSS;
    electrical PADP, REF, SEL_REF, T0, T1, T2, T3, T4, T5, OUT, VDD, VSS;
    electrical INP, STAGE;

    // input mux
    parameter real r_pad_on = 1e3 from (0:inf);
    parameter real r_ref_on = 1e3 from (0:inf);
    parameter real r_off = 1e12 from (0:inf);
    parameter real c_inp = 20e-15 from [0:inf);

    // comparator balance point: INP - REF = v_offset + v_span * (u + curve2 * u^2 + curve3 * u^3),
    // where u is the DAC's current into TRIMN less its current into TRIMP, over i_scale
    parameter real v_offset = 0;
    parameter real v_span = 45e-3 from (0:inf);
    parameter real curve2 = 0;
    parameter real curve3 = 0;
    parameter real i_scale = 14.5e-6 from (0:inf);

    // comparator first stage and output inverters
    parameter real gain = 15 from (0:inf);
    parameter real f_pole = 50e6 from (0:inf);
    parameter real v_swing = 0.3 from (0:inf);
    parameter real out_gain = 100 from (0:inf);
    parameter real r_out = 1e3 from (0:inf);

    // trim DAC bit currents and the half-step unit
    parameter real i_bit0 = 0.23e-6 from [0:inf);
    parameter real i_bit1 = 0.46e-6 from [0:inf);
    parameter real i_bit2 = 0.92e-6 from [0:inf);
    parameter real i_bit3 = 1.84e-6 from [0:inf);
    parameter real i_bit4 = 3.68e-6 from [0:inf);
    parameter real i_bit5 = 7.36e-6 from [0:inf);
    parameter real i_half = 0.23e-6 from [0:inf);

    // logic inputs switch at half the supply over this width
    parameter real v_edge = 10e-3 from (0:inf);

    real vdd, select, b0, b1, b2, b3, b4, b5, d, u, balance, error;

    analog begin
        vdd = V(VDD, VSS);

        // decode the logic inputs
        select = 0.5 * (1 + tanh((V(SEL_REF, VSS) - 0.5 * vdd) / v_edge));
        b0 = 0.5 * (1 + tanh((V(T0, VSS) - 0.5 * vdd) / v_edge));
        b1 = 0.5 * (1 + tanh((V(T1, VSS) - 0.5 * vdd) / v_edge));
        b2 = 0.5 * (1 + tanh((V(T2, VSS) - 0.5 * vdd) / v_edge));
        b3 = 0.5 * (1 + tanh((V(T3, VSS) - 0.5 * vdd) / v_edge));
        b4 = 0.5 * (1 + tanh((V(T4, VSS) - 0.5 * vdd) / v_edge));
        b5 = 0.5 * (1 + tanh((V(T5, VSS) - 0.5 * vdd) / v_edge));

        // steer the pad or REF onto INP
        I(PADP, INP) <+ V(PADP, INP) * ((1 - select) / r_pad_on + 1 / r_off);
        I(REF, INP) <+ V(REF, INP) * (select / r_ref_on + 1 / r_off);
        I(INP, VSS) <+ c_inp * ddt(V(INP, VSS));

        // a set bit sinks from TRIMP, a clear bit from TRIMN; SEL_REF adds the half unit to TRIMN
        d = i_bit0 * (1 - 2 * b0) + i_bit1 * (1 - 2 * b1) + i_bit2 * (1 - 2 * b2)
          + i_bit3 * (1 - 2 * b3) + i_bit4 * (1 - 2 * b4) + i_bit5 * (1 - 2 * b5)
          + i_half * select;
        u = d / i_scale;
        balance = v_offset + v_span * (u + curve2 * u * u + curve3 * u * u * u);

        // first stage: gain, clipped at its swing, with one pole
        error = V(INP, REF) - balance;
        I(STAGE) <+ V(STAGE) - v_swing * tanh(gain * error / v_swing);
        I(STAGE) <+ ddt(V(STAGE)) / (2 * `M_PI * f_pole);

        // output inverters, threshold at the balance point
        // The floor on the supply keeps the slope finite while the operating point ramps VDD up.
        I(OUT, VSS) <+ (V(OUT, VSS) - 0.5 * vdd * (1 + tanh(2 * out_gain * V(STAGE) / max(vdd, 0.1)))) / r_out;
    end

endmodule
