// Cross-coupled pump, behavioural model

`include "disciplines.vams"

// Pump of equation (13), as model/xcmodel.tcl solves it for a trapezoidal clock
//   The defaults are the tt entry of model/params.tcl for the drawn switch, 80 um NMOS and
//   40 um PMOS. Alpha is taken as it is: unlike pump_model of model/xcmodel.tcl, the model does
//   not scale the node capacitance with the switch width, so a caller that changes wn or wp
//   must pass the alpha that pump_model gives for those widths.
//   OpenVAF keeps no state between time steps, so the two implicit equations are solved by the
//   simulator's Newton iteration on two internal nodes. The node output_current holds Ipp in
//   uA, and nmos_drop holds the drain voltage of the NMOS at the peak of the cycle.
//   The clock terminals carry no current and the clock is not read: they are there so that
//   the model stands in for the pump's subcircuit. Only the trapezoidal clock is modelled.
module xc_pump(clk, clkb, vpp, vss);
    inout clk, clkb, vpp, vss;
    electrical clk, clkb, vpp, vss;
    electrical output_current, nmos_drop;

    // Clock and chain
    parameter real vdd = 0.4 from (0:inf);
    parameter real frequency = 1e6 from (0:inf);
    parameter integer steps = 6 from [1:inf);
    parameter real tedge = 20e-9 from [0:inf);
    parameter real cbranch = 5.12808e-12 from (0:inf);
    parameter real alpha = 0.944317 from (0:1];

    // NMOS switch
    //   Is0 is in A per um of width, and the width in um.
    parameter real nmos_is0 = 5.720729343674068e-13 from (0:inf);
    parameter real nmos_vt = 0.03591374465464173 from (0:inf);
    parameter real nmos_inv_eta = 0.0074011522096224655;
    parameter real wn = 80.0 from (0:inf);

    // PMOS switch
    parameter real pmos_is0 = 2.72280481432472e-10 from (0:inf);
    parameter real pmos_vt = 0.0514756012205039 from (0:inf);
    parameter real pmos_inv_eta = 0.1202086617555354;
    parameter real wp = 40.0 from (0:inf);

    real output_amps, swing, ripple, drive, drop, gamma_factor;
    real nmos_volts, pmos_volts, nmos_shape, pmos_shape, log_ratio;
    real nmos_share, pmos_share, nmos_scale, nmos_amps;

    // Exponential that continues as its tangent above exp(80)
    analog function real guarded_exp;
        input x;
        real x;
        begin
            if (x > 80.0)
                guarded_exp = exp(80.0) * (1.0 + x - 80.0);
            else
                guarded_exp = exp(x);
        end
    endfunction

    // Logistic 1 / (1 + exp(x)) without overflow
    analog function real logistic;
        input x;
        real x;
        begin
            if (x > 0.0)
                logistic = guarded_exp(-x) / (1.0 + guarded_exp(-x));
            else
                logistic = 1.0 / (1.0 + guarded_exp(x));
        end
    endfunction

    analog begin
        // Read the unknowns
        output_amps = 1e-6 * V(output_current);
        nmos_volts = V(nmos_drop);

        // Set gate drive and peak drop
        ripple = 2.0 * output_amps / (frequency * 2.0 * cbranch);
        swing = alpha * vdd;
        drive = swing - ripple;
        drop = swing - ripple - V(vpp, vss) / steps;
        pmos_volts = drop - nmos_volts;

        // Take 2 gamma / pi of the trapezoid
        gamma_factor = 2.0 * (1.0 - 2.0 * tedge * frequency);

        // Shape the drain factor of each device
        //   The formula runs on below a drop of zero, where it gives reverse current, so that
        //   the split stays smooth while Newton passes through it. Where Vd > 0 the split
        //   lies between 0 and Vd, where the formula is that of device_current.
        nmos_shape = guarded_exp(nmos_volts * nmos_inv_eta / nmos_vt)
            * (1.0 - guarded_exp(-nmos_volts / nmos_vt));
        pmos_shape = guarded_exp(pmos_volts * pmos_inv_eta / pmos_vt)
            * (1.0 - guarded_exp(-pmos_volts / pmos_vt));

        // Weigh the two devices' prefactors
        //   The split residual is (In - Ip) / (kn + kp), with k = Is0 W exp(Vg/VT), which is of
        //   order one whatever the currents, and never singular.
        log_ratio = ln((pmos_is0 * wp) / (nmos_is0 * wn)) + drive / pmos_vt - drive / nmos_vt;
        nmos_share = logistic(log_ratio);
        pmos_share = logistic(-log_ratio);

        // Take the NMOS current, zero at no drop
        //   Where Vd <= 0 the split puts the NMOS drop at or below zero, so that Ipp is zero
        //   there as in model_current. The current is continuous at zero drop, and only its
        //   slope jumps.
        nmos_scale = nmos_is0 * wn * guarded_exp(drive / nmos_vt);
        if (nmos_volts > 0.0)
            nmos_amps = nmos_scale * nmos_shape;
        else
            nmos_amps = 0.0;

        // Drive the residuals of equation (13) and of the split to zero
        //   Each residual becomes a current of 1 mA per uA of Ipp or per unit of the split,
        //   so that ngspice's absolute tolerance of 1 pA stands for a negligible error in either.
        I(output_current) <+ 1e-3 * (V(output_current) - 1e6 * gamma_factor * nmos_amps);
        I(nmos_drop) <+ 1e-3 * (nmos_share * nmos_shape - pmos_share * pmos_shape);

        // Source Ipp into vpp from vss
        I(vpp, vss) <+ -output_amps;
    end
endmodule
