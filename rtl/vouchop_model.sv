// Real-number model of the vouchop amplifier, for the calibration logic's benches and the long records.
// We integrate the differential half of the circuit at a fixed step: CH1 drives Cin through the source
// and switch resistance, the feedback network sums charge at the OTA input, and the OTA is a two-pole
// integrator behind CH3 whose output stage drives the load and the Cfb plates through CH2. The logic pins
// set the calibration configuration, the balance and the latch as the cells do. The ripple-reduction loop
// senses the change of outp - outn since the last chopping edge through Cs into Gm3, demodulates it in CH4
// onto Cint, samples Cint onto the hold once a period and feeds the hold through Gm4 into the fold nodes
// beside the trim. Cint is held at its null while cal is high or rrl is low, and until the release counter
// lets it go.

`timescale 1ns / 1ps

module vouchop_model #(
    // Defaults are the tt figures of the model bench (scripts/model/model_bench.py)
    parameter real A0              = 15525.5,         // V/V, OTA DC gain
    parameter real F_U             = 2.93107e+06,     // Hz, unity-gain frequency from the open-loop integration slope
    parameter real F_P2            = 1.29565e+07,     // Hz, second pole, the output stage against C_LOAD
    parameter real CIN_CFB         = 16.0043,         // effective Cin/Cfb
    parameter real BETA            = 0.0586588,       // feedback factor Cfb/(Cin + Cfb + Cp)
    parameter real C_FB            = 4.87569e-13,     // F, one feedback capacitor
    parameter real F_HP            = 25.7914,         // Hz, high-pass corner of the pseudo-resistors
    parameter real R_SOURCE        = 1000.0,          // Ohm, source resistance in each input
    parameter real R_CH1           = 10198.7,         // Ohm, CH1 quads in series with each Cin
    parameter real R_CH2           = 198195.0,        // Ohm, CH2 quads and part switch in series with each Cfb
    parameter real T_DEAD          = 9.5488e-09,      // s, from a clk_chop edge until the next phase closes
    parameter real C_LOAD          = 2.0e-12,         // F, load on each output
    parameter real TRIM_STEP       = 3.47125e-04,     // V, trim step per code, referred to the input
    parameter real TRIM_ERROR0     = -6.45161e-07,    // V, error of the weight of trim[0]
    parameter real TRIM_ERROR1     = -1.34232e-06,    // V
    parameter real TRIM_ERROR2     = -1.90665e-06,    // V
    parameter real TRIM_ERROR3     = -5.6729e-07,     // V
    parameter real TRIM_ERROR4     = 4.46142e-06,     // V
    parameter real TRIM_ERROR5     = 2.45054e-06,     // V, the MSB step error is this less the sum of the others
    parameter real TRIM_HALF       = 1.60124e-04,     // V, offset moved by trimh
    parameter real VOS2            = 0.0,             // V, second-stage offset, left at the output by the balance
    parameter real BALANCE_RESIDUE = 0.0,             // V, outp - outn left by the balance switches' release
    parameter real LATCH_OFFSET    = 0.0,             // V, added to outp - outn at the latch
    parameter real VOCM            = 0.6,             // V, output common mode
    parameter real SWING           = 0.8,             // V, largest |outp - outn|
    parameter real G_M1            = 2.5751e-4,       // A/V, fold-node current referred to the input
    parameter real G_M3            = -3.17866e-07,    // A/V, change of outp - outn through Cs to the current into CH4
    parameter real VOS3            = 0.0,             // V, Gm3's offset, referred to outp - outn
    parameter real C_INT           = 3.23755e-12,     // F, Cint and the hold capacitor, as seen by a differential current
    parameter real G_LEAK          = 3.59793e-11,     // S, net conductance across Cint, the sample switches' share included
    parameter real INT_SWING       = 0.5,             // V, largest |V_int|
    parameter real G_M4            = -1.66265e-06,    // A/V, correction current per volt of the hold
    parameter real VOS4            = 0.0,             // V, Gm4's offset, referred to the hold
    parameter real I_FULL4         = 3.82061e-07,     // A, Gm4's full-scale differential current
    parameter real TIME_STEP       = 1.0              // ns, integration step
)
(
    input  real        inp,       // V, input pins (350 mV common mode)
    input  real        inn,
    input  real        vos,       // V, first-stage offset of this part, referred to the input
    input  logic       clk_chop,  // 50 kHz
    input  logic       cal,
    input  logic       bal,
    input  logic       strobe,
    input  logic [5:0] trim,
    input  logic       trimh,
    input  logic       rrl,
    output real        outp,      // V
    output real        outn,
    output logic       cmp,
    output real        correction // V, Gm4's current referred to the input (no pin of the chip)
);

    localparam real PI = 3.14159265358979;
    localparam real DT = TIME_STEP * 1.0e-9;

    // network constants
    localparam real C_IN = CIN_CFB * C_FB;
    localparam real C_P_RAW = C_FB / BETA - C_IN - C_FB;
    localparam real C_P = C_P_RAW > 1.0e-15 ? C_P_RAW : 1.0e-15;
    localparam real G_PSEUDO = 2.0 * PI * F_HP * C_FB;
    localparam real G_INPUT = 1.0 / (R_SOURCE + R_CH1);
    localparam real G_FEEDBACK = 1.0 / R_CH2;
    localparam real G_TIE = 1.0e3;

    // OTA constants
    localparam real W_U = 2.0 * PI * F_U;
    localparam real W_P1 = W_U / A0;

    // differential state
    real vc;    // CH1 side of Cin
    real vf;    // CH2 side of Cfb, as seen by the OTA input it feeds
    real vg;    // OTA input
    real y;     // Miller integrator
    real vout;  // outp - outn
    real output_decay;

    // chopper phase
    integer request;
    integer chop;
    real    phase_change;

    real    trim_shift;

    // ripple-reduction loop
    real    vout_last;
    real    v_sense;    // Gm3's input, the change of outp - outn since the ties opened
    real    v_int;      // across Cint
    real    v_hold;     // across the hold capacitor, which Gm4 sees
    logic   armed;      // release counter: a strobe seen since the reset
    logic   counted;    // that strobe has ended
    logic   held;       // Cint at its null, the hold following it

    // trim, referred to the input, from mid-scale with the half unit on its calibration side
    function automatic real trim_offset(input logic [5:0] code, input logic half);
        real weight[6];
        real total;
        weight[0] = 1.0 * TRIM_STEP + TRIM_ERROR0;
        weight[1] = 2.0 * TRIM_STEP + TRIM_ERROR1;
        weight[2] = 4.0 * TRIM_STEP + TRIM_ERROR2;
        weight[3] = 8.0 * TRIM_STEP + TRIM_ERROR3;
        weight[4] = 16.0 * TRIM_STEP + TRIM_ERROR4;
        weight[5] = 32.0 * TRIM_STEP + TRIM_ERROR5;
        total = (half === 1'b1) ? TRIM_HALF : 0.0;
        for (int k = 0; k < 5; k++)
            if (code[k] === 1'b1) total += weight[k];
        if (code[5] !== 1'b1) total -= weight[5];
        return total;
    endfunction

    function automatic real clip(input real value, input real limit);
        return value > limit ? limit : (value < -limit ? -limit : value);
    endfunction

    initial begin
        vc = 0.0;
        vf = 0.0;
        vg = 0.0;
        y = 0.0;
        vout = 0.0;
        output_decay = $exp(-2.0 * PI * F_P2 * DT);
        request = 1;
        chop = 1;
        phase_change = -1.0e9;
        trim_shift = 0.0;
        vout_last = 0.0;
        v_sense = 0.0;
        v_int = 0.0;
        v_hold = 0.0;
        armed = 1'b0;
        counted = 1'b0;
        held = 1'b1;
        correction = I_FULL4 * $tanh(G_M4 * VOS4 / I_FULL4) / G_M1;
        cmp = 1'b0;
        outp = VOCM;
        outn = VOCM;
    end

    always @(trim or trimh)
        trim_shift = trim_offset(trim, trimh);

    // latch, fired by strobe
    always @(posedge strobe)
        cmp <= (outp - outn + LATCH_OFFSET) > 0.0;

    always #(TIME_STEP) begin : integrate
        real a, b, c;
        real g1, u1, g2, u2, gt;
        real p1, q1, p2, q2;
        real i2, x, i3;
        logic calibrating;
        logic strobe_window;

        calibrating = (cal !== 1'b0);

        // phases: straight while clk_chop or cal is high, and every switch open for T_DEAD after a change
        if ((calibrating || clk_chop === 1'b1 ? 1 : -1) != request) begin
            request = -request;
            phase_change = $realtime;
        end
        chop = ($realtime - phase_change) * 1.0e-9 < T_DEAD ? 0 : request;

        // CH1 and Cin; in calibration both plates sit at the input, so the difference goes to zero
        g1 = (calibrating || chop != 0) ? G_INPUT : 0.0;
        u1 = calibrating ? 0.0 : chop * (inp - inn);

        // CH2 and Cfb; parted to vocm in calibration
        g2 = (calibrating || chop != 0) ? G_FEEDBACK : 0.0;
        u2 = calibrating ? 0.0 : -chop * vout;

        // ties of the OTA inputs to vocm
        gt = calibrating ? G_TIE : 0.0;

        // backward-Euler step of the three network nodes, solved for vg
        a = C_IN / DT;
        b = C_FB / DT;
        c = C_P / DT;
        p1 = (g1 * u1 + a * (vc - vg)) / (a + g1);
        q1 = a / (a + g1);
        p2 = (g2 * u2 + b * (vf - vg)) / (b + g2 + G_PSEUDO);
        q2 = (b + G_PSEUDO) / (b + g2 + G_PSEUDO);
        vg = (g1 * u1 + g2 * u2 + c * vg - g1 * p1 - g2 * p2) / (c + gt + g1 * q1 + g2 * q2);
        vc = p1 + q1 * vg;
        vf = p2 + q2 * vg;
        i2 = g2 * (u2 - vf);

        // OTA: first stage and trim through CH3 into the Miller integrator
        x = (calibrating ? 1 : chop) * (vg + vos - trim_shift - correction);
        y = clip(y + DT * (W_U * x - W_P1 * y), SWING);

        // balance: outputs shorted, and the second stage's own offset waits at release
        if (bal === 1'b1) begin
            y = BALANCE_RESIDUE - VOS2;
            vout = 0.0;
        end else begin
            vout = y + (vout - y) * output_decay;
            if (!calibrating) vout += chop * i2 * DT / C_LOAD;
            vout = clip(vout, SWING);
        end

        outp = VOCM + vout / 2.0;
        outn = VOCM - vout / 2.0;

        // release counter, three latches that reset wins
        // The strobe is the dead time before a phs rise. The first latch is set by a strobe, the
        // second when it ends, and the hold is released at the next strobe, one to two periods
        // after cal falls or rrl rises.
        strobe_window = clk_chop === 1'b1 && chop == 0;
        if (calibrating || rrl !== 1'b1) begin
            armed = 1'b0;
            counted = 1'b0;
            held = 1'b1;
        end else begin
            if (strobe_window && counted) held = 1'b0;
            if (!strobe_window && armed) counted = 1'b1;
            if (strobe_window) armed = 1'b1;
        end

        // Cs and Gm3, the ties closed in both dead times and while held
        if (held || chop == 0) v_sense = 0.0;
        else v_sense += vout - vout_last;
        vout_last = vout;
        i3 = G_M3 * (v_sense + VOS3);

        // CH4 into Cint, and the hold
        // CH4 shorts its outputs in the dead times, so Cint stands still while the strobe samples it.
        // C_INT holds the hold capacitor too, since the two share their charge at every sample.
        if (held) v_int = 0.0;
        else v_int = clip(v_int + (chop * i3 - G_LEAK * v_int) * DT / C_INT, INT_SWING);
        if (held || strobe_window) v_hold = v_int;

        // Gm4 into the fold nodes, biased while held
        correction = I_FULL4 * $tanh(G_M4 * (v_hold + VOS4) / I_FULL4) / G_M1;
    end

endmodule
