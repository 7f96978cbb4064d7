// ---------------------------------------------------------------------------
// ccia.va   behavioural model of the CCIA at tt
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module ccia(VDD, VSS, INP, INN, OUTP, OUTN, REF, VC, PD, CODE0, CODE1, CODE2, CODE3);

    inout VDD, VSS, INP, INN, OUTP, OUTN, REF, VC, PD, CODE0, CODE1, CODE2, CODE3;
    electrical VDD, VSS, INP, INN, OUTP, OUTN, REF, VC, PD, CODE0, CODE1, CODE2, CODE3;

    // ------------------------------------------------------------ parameters --

    // Defaults are fitted to the extracted amplifier at tt, on the layout with
    // the distribution's cascode MNC (sign-off run of commit ed70c88), by
    // python -m potwell.analysis.model_check --fit.

    // gain by code: ISS = (1 + code) ilsb, and the X conductance of both
    // conveyors gx = (ISS/vslope) 2/(1 + sqrt(1 + 4 ISS/ispec)), so Rx = 1/gx
    parameter real ilsb        = 0.18075e-6  from (0:inf);    // A
    parameter real vslope      = 11.586e-3   from (0:inf);    // V
    parameter real ispec       = 1.5194e-6   from (0:inf);    // A

    // gain by VC: each triode device RA = 1/(beta_ra (VC - VREF - vth_ra))
    parameter real beta_ra     = 13.275e-6   from (0:inf);    // A/V2
    parameter real vth_ra      = 1.0049;                      // V

    // RA stays finite below threshold through a soft overdrive of this width
    parameter real vsoft       = 10e-3       from (0:inf);    // V

    // output pole: RA against the load and this capacitance on each output
    parameter real cout        = 16.941e-15  from [0:inf);    // F

    // X-over-Y voltage transfer of each conveyor; only K1 - K2 over their
    // mean reaches the outputs, as the common-mode gain
    parameter real k1          = 0.99257     from (0:inf);
    parameter real k2          = 0.99257     from (0:inf);

    // supply drawn from VDD (a fixed part and a multiple of ISS) and from
    // REF (the reference); in power-down the leakage alone, from VDD
    parameter real idd_base    = 1.0133e-6   from [0:inf);    // A
    parameter real idd_per_iss = 7.9685      from [0:inf);
    parameter real iref_drawn  = 1.7409e-6   from [0:inf);    // A
    parameter real ileak       = 8.943e-12   from [0:inf);    // A

    // ------------------------------------------------------------- variables --

    real half, code, iss, gx, overdrive, ga, kmean, ix, powered;

    analog begin

        // logic levels at VDD/2
        half = V(VDD, VSS) / 2;
        code = (V(CODE0, VSS) > half ? 1 : 0) + (V(CODE1, VSS) > half ? 2 : 0)
             + (V(CODE2, VSS) > half ? 4 : 0) + (V(CODE3, VSS) > half ? 8 : 0);
        powered = V(PD, VSS) > half ? 0 : 1;

        // X conductance
        iss = (1 + code) * ilsb;
        gx  = iss / vslope * 2 / (1 + sqrt(1 + 4 * iss / ispec));

        // triode pair
        overdrive = V(VC, REF) - vth_ra;
        if (overdrive > 40 * vsoft)
            ga = beta_ra * overdrive;
        else
            ga = beta_ra * vsoft * ln(1 + exp(overdrive / vsoft));

        // X current, copied to OUTP and, inverted, to OUTN
        kmean = (k1 + k2) / 2;
        ix    = powered * gx * (k1 * V(INP, REF) - k2 * V(INN, REF)) / (2 * kmean);

        I(REF, OUTP) <+ ix;
        I(REF, OUTN) <+ -ix;

        // outputs
        I(OUTP, REF) <+ ga * V(OUTP, REF);
        I(OUTN, REF) <+ ga * V(OUTN, REF);
        I(OUTP, VSS) <+ cout * ddt(V(OUTP, VSS));
        I(OUTN, VSS) <+ cout * ddt(V(OUTN, VSS));

        // supply
        I(VDD, VSS) <+ powered * (idd_base + idd_per_iss * iss) + (1 - powered) * ileak;
        I(REF, VSS) <+ powered * iref_drawn;
    end

endmodule
