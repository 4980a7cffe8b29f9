// -----------------------------------------------------------------------------
// sourcewake.va  behavioural model of the power-gating macro
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module sourcewake(VSTORE, VSS, VLOAD, EN, TRIM3, TRIM2, TRIM1, TRIM0);
    inout VSTORE, VSS, VLOAD;
    input EN, TRIM3, TRIM2, TRIM1, TRIM0;
    electrical VSTORE, VSS, VLOAD, EN, TRIM3, TRIM2, TRIM1, TRIM0;

    // wake state, 0 asleep and 1 awake, held as a voltage
    electrical awake;

    // ------------------------------------------------------------- threshold
    parameter real vwake      = 1.10   from (0:inf);  // wake at code 8 (V)
    parameter real hyst       = 0.200  from [0:inf);  // wake less release (V)
    parameter real trim_step  = 0.015  from [0:inf);  // threshold per code (V)
    parameter real sharpness  = 0.1e-3 from (0:inf);  // width of the decision (V)
    parameter real tau        = 1e-6   from (0:inf);  // decision time constant (s)

    // ------------------------------------------------------------- draw
    parameter real iq         = 5e-9   from [0:inf);  // draw at viq and tnom (A)
    parameter real viq        = 1.2    from (0:inf);  // storage of iq (V)
    parameter real iq_power   = 1.0;                  // exponent against storage
    parameter real iq_tc      = 0.03;                 // log slope in temperature (1/K)

    // ------------------------------------------------------------- switch
    parameter real ron        = 40.0   from (0:inf);  // on-resistance (Ohm)
    parameter real leak       = 1e-9   from [0:inf);  // off leakage at tnom (A)
    parameter real leak_tc    = 0.05;                 // log slope in temperature (1/K)

    parameter real tnom       = 27.0;                 // temperature of iq and leak (C)

    real vstore, vt, rise;
    real enable, code, threshold, target, state;
    real level, draw, off_current;

    analog function real high;
        input level, supply, width;
        real level, supply, width;
        begin
            high = 0.5 * (1.0 + tanh((level - 0.5 * supply) / width));
        end
    endfunction

    analog begin
        vstore = V(VSTORE, VSS);
        vt     = $vt;
        rise   = $temperature - (tnom + `P_CELSIUS0);

        // Pins are CMOS levels against storage, read at half of it.
        enable = high(V(EN, VSS), vstore, 0.02);
        code   = 8.0 * high(V(TRIM3, VSS), vstore, 0.02)
               + 4.0 * high(V(TRIM2, VSS), vstore, 0.02)
               + 2.0 * high(V(TRIM1, VSS), vstore, 0.02)
               +       high(V(TRIM0, VSS), vstore, 0.02);

        // Hysteresis: the threshold falls by hyst while awake, and the state
        // relaxes towards the decision at that threshold. The loop gain at
        // the decision is hyst / (2 sharpness), so the state snaps.
        state     = min(max(V(awake), 0.0), 1.0);
        threshold = vwake + trim_step * (code - 8.0) - hyst * state;
        target    = enable * 0.5 * (1.0 + tanh((vstore - threshold) / sharpness));
        I(awake) <+ V(awake) - target;
        I(awake) <+ ddt(tau * V(awake));

        // Quiescent draw of the monitors. The storage is floored smoothly
        // near 1 mV, so that a power below 1 keeps a finite slope at 0 V.
        level = 0.5 * (vstore + sqrt(vstore * vstore + 1e-6));
        draw  = iq * pow(level / viq, iq_power) * exp(iq_tc * rise) * tanh(vstore / vt);
        I(VSTORE, VSS) <+ draw;

        // Switch: the on-conductance follows the fourth power of the state,
        // so it stays off while the state passes 0.1, where a gate would pass
        // 90% of storage, as the transistors' switch does. The off leakage
        // saturates with the drop across it.
        off_current = leak * exp(leak_tc * rise) * tanh(V(VSTORE, VLOAD) / vt);
        I(VSTORE, VLOAD) <+ V(VSTORE, VLOAD) * pow(state, 4) / ron
                          + (1.0 - state) * off_current;
    end
endmodule
