// KAHTO amplifier model

`include "constants.vams"
`include "disciplines.vams"

module kahto_ota(vdd, vss, inp, inn, outp, outn, vcm, iref, trim_sign, trim4, trim3, trim2, trim1, trim0, pd);
    inout vdd, vss, inp, inn, outp, outn, vcm, iref, trim_sign, trim4, trim3, trim2, trim1, trim0, pd;
    electrical vdd, vss, inp, inn, outp, outn, vcm, iref, trim_sign, trim4, trim3, trim2, trim1, trim0, pd;

    // pole nodes of the two loops, in volts on a 1 S conductance
    electrical dm, cm;

    // differential loop
    parameter real gm_dm = 8.34e-6 from (0:inf);       // A/V, differential input to differential output current
    parameter real i_max = 0.69e-6 from (0:inf);       // A, largest differential output current, the tail current
    parameter real r_out = 2.32e9 from (0:inf);        // ohm, output resistance of each side
    parameter real c_out = 0.225e-12 from [0:inf);     // F, own capacitance of each output
    parameter real p2 = 4.31e6 from (0:inf);           // Hz, second pole

    // common-mode loop
    parameter real gm_cm = 14.0e-6 from [0:inf);       // A/V, common-mode error to current into each output
    parameter real p_cm = 2.76e6 from (0:inf);         // Hz, pole of the common-mode sense
    parameter real v_sense = 0.084 from (0:inf);       // V, width of each output's tanh sense against the target
    parameter real cm_error = 0.12e-3;                 // V, output common mode less V(vcm) at code 0
    parameter real cm_per_code = 0;                    // V per code

    // input offset and trim, around 27 C and 1.8 V
    parameter real vos = 0;                            // V, input-referred at code 0
    parameter real lsb = 0.336e-3;                     // V per code
    parameter real tc_vos = 0;                         // V/K
    parameter real sv_vos = 0;                         // V/V
    parameter real tc_lsb = 0;                         // 1/K, relative change of lsb
    parameter real sv_lsb = 0;                         // 1/V, relative change of lsb
    parameter real v_pin = 0.05 from (0:inf);          // V, width of the trim pin threshold at V(vdd)/2

    // output swing
    parameter real vout_low = 0.49;                    // V above vss, edge of the pull-down fade
    parameter real vout_high = 1.29;                   // V above vss, edge of the pull-up fade
    parameter real v_soft = 0.06 from (0:inf);         // V, width of the fade
    parameter real i_turn = 1e-9 from (0:inf);         // A, current over which the fade turns between the rails

    // supply and reference
    parameter real idd = 5.99e-6 from [0:inf);         // A, supply current without the reference
    parameter real idd_pd = 0.2e-9 from [0:inf);       // A, supply current in power-down without the reference
    parameter real v_iref = 0.552;                     // V, iref pin voltage at 1 uA
    parameter real r_iref = 44.6e3 from (0:inf);       // ohm, small-signal resistance of the iref pin

    real temperature_shift, supply_shift, half_supply, magnitude, negative, code;
    real offset, target, sensed, drive, drive_p, drive_n, awake;

    // Share of the drive left x widths inside the edge. It stays at 1 to rounding a few widths
    // inside and falls as exp(x) outside, so a clipped output rises with the log of its drive.
    // The argument is held at 40, where the share is 1 in double precision, so exp cannot overflow.
    analog function real share;
        input x;
        real x;
        begin
            share = 1 - exp(-exp(min(x, 40)));
        end
    endfunction

    // trim pin level, 0 to 1
    analog function real pin;
        input voltage, threshold, width;
        real voltage, threshold, width;
        begin
            pin = 0.5 * (1 + tanh((voltage - threshold) / width));
        end
    endfunction

    // output current faded near the rail it pushes towards
    analog function real faded;
        input current, voltage, low, high, soft, turn;
        real current, voltage, low, high, soft, turn;
        real up;
        begin
            up = 0.5 * (1 + tanh(current / turn));
            faded = current * (up * share((high - voltage) / soft) + (1 - up) * share((voltage - low) / soft));
        end
    endfunction

    analog begin
        // measure from 27 C and 1.8 V
        temperature_shift = $temperature - (`P_CELSIUS0 + 27);
        supply_shift = V(vdd, vss) - 1.8;

        // decode the sign-magnitude trim code, each pin against half the supply
        half_supply = V(vdd, vss) / 2;
        negative = pin(V(trim_sign, vss), half_supply, v_pin);
        magnitude = 16 * pin(V(trim4, vss), half_supply, v_pin) + 8 * pin(V(trim3, vss), half_supply, v_pin)
                  + 4 * pin(V(trim2, vss), half_supply, v_pin) + 2 * pin(V(trim1, vss), half_supply, v_pin)
                  + pin(V(trim0, vss), half_supply, v_pin);
        code = (1 - 2 * negative) * magnitude;

        // pd high powers down: no drive and no load on the outputs, which keep their charge
        awake = 1 - pin(V(pd, vss), half_supply, v_pin);

        // add the offset of the code
        offset = vos + tc_vos * temperature_shift + sv_vos * supply_shift
               + code * lsb * (1 + tc_lsb * temperature_shift + sv_lsb * supply_shift);

        // pass the differential input through the second pole
        I(dm, vss) <+ V(dm, vss) - (V(inp, inn) + offset);
        I(dm, vss) <+ ddt(V(dm, vss)) / (2 * `M_PI * p2);

        // sense each output against the target as a differential pair does, through the common-mode pole
        target = V(vcm, vss) + cm_error + cm_per_code * code;
        sensed = v_sense / 2 * (tanh((V(outp, vss) - target) / v_sense) + tanh((V(outn, vss) - target) / v_sense));
        I(cm, vss) <+ V(cm, vss) - sensed;
        I(cm, vss) <+ ddt(V(cm, vss)) / (2 * `M_PI * p_cm);

        // limit the drive as the input pair does and give each output half of it
        drive = i_max * tanh(gm_dm * V(dm, vss) / i_max);
        drive_p = drive / 2 - gm_cm * V(cm, vss);
        drive_n = -drive / 2 - gm_cm * V(cm, vss);
        I(vss, outp) <+ awake * faded(drive_p, V(outp, vss), vout_low, vout_high, v_soft, i_turn);
        I(vss, outn) <+ awake * faded(drive_n, V(outn, vss), vout_low, vout_high, v_soft, i_turn);

        // load each output with its resistance to the target and its own capacitance
        I(outp, vss) <+ awake * (V(outp, vss) - target) / r_out + c_out * ddt(V(outp, vss));
        I(outn, vss) <+ awake * (V(outn, vss) - target) / r_out + c_out * ddt(V(outn, vss));

        // draw the supply current, and hold iref by a conductance to the level that puts it at v_iref with 1 uA
        I(vdd, vss) <+ awake * idd + (1 - awake) * idd_pd;
        I(iref, vss) <+ (V(iref, vss) - (v_iref - 1e-6 * r_iref)) / r_iref;
    end
endmodule
