// Stimulus around vouchop_model for scripts/model/model_bench.py, written to a wrdata-style record

`timescale 1ns / 1ps

module model_tb #(
    parameter real A0              = 15525.5,
    parameter real F_U             = 2.93107e+06,
    parameter real F_P2            = 1.29565e+07,
    parameter real CIN_CFB         = 16.0043,
    parameter real BETA            = 0.0586588,
    parameter real C_FB            = 4.87569e-13,
    parameter real F_HP            = 25.7914,
    parameter real R_SOURCE        = 1000.0,
    parameter real R_CH1           = 10198.7,
    parameter real R_CH2           = 198195.0,
    parameter real T_DEAD          = 9.5488e-09,
    parameter real C_LOAD          = 2.0e-12,
    parameter real TRIM_STEP       = 3.47125e-04,
    parameter real TRIM_ERROR0     = -6.45161e-07,
    parameter real TRIM_ERROR1     = -1.34232e-06,
    parameter real TRIM_ERROR2     = -1.90665e-06,
    parameter real TRIM_ERROR3     = -5.6729e-07,
    parameter real TRIM_ERROR4     = 4.46142e-06,
    parameter real TRIM_ERROR5     = 2.45054e-06,
    parameter real TRIM_HALF       = 1.60124e-04,
    parameter real VOS2            = 0.0,
    parameter real BALANCE_RESIDUE = 0.0,
    parameter real LATCH_OFFSET    = 0.0,
    parameter real SWING           = 0.8,
    parameter real G_M1            = 2.5751e-4,
    parameter real G_M3            = -3.17866e-07,
    parameter real VOS3            = 0.0,
    parameter real C_INT           = 3.23755e-12,
    parameter real G_LEAK          = 3.59793e-11,
    parameter real INT_SWING       = 0.5,
    parameter real G_M4            = -1.66265e-06,
    parameter real VOS4            = 0.0,
    parameter real I_FULL4         = 3.82061e-07,
    parameter real TIME_STEP       = 1.0
) ();

    localparam real VDD = 1.2;

    // settings, in seconds and volts
    string  stimulus = "chip";
    string  record = "model.txt";
    real    stop = 562e-6;
    real    sample = 10e-9;
    real    enable = 5e-6;
    real    release_time = 15e-6;
    real    flip = 340e-6;
    real    input_step = 2e-3;
    real    flip_step = -2e-3;
    real    vos_value = 0.0;
    integer rrl_level = 1;
    real    rrl_toggle = -1.0;

    // pins
    real        inp, inn, outp, outn, correction;
    logic       clk_chop = 1'b1;
    logic       clk_cal = 1'b0;
    logic       en = 1'b0;
    logic       pok = 1'b1;
    logic       cal, bal, strobe, trimh, cmp, ready;
    logic       rrl = 1'b1;
    logic [5:0] trim;

    // logic in the loop, or the pins held by the bench
    logic       cal_logic, bal_logic, strobe_logic, trimh_logic;
    logic [5:0] trim_logic;
    logic       cal_fixed = 1'b1;

    vouchop_cal logic_under_test (
        .clk(clk_cal), .en(en), .pok(pok), .cmp(cmp),
        .cal(cal_logic), .bal(bal_logic), .strobe(strobe_logic), .trim(trim_logic), .trimh(trimh_logic),
        .ready(ready)
    );

    always_comb begin
        if (stimulus == "chip") begin
            cal = cal_logic;
            bal = bal_logic;
            strobe = strobe_logic;
            trim = trim_logic;
            trimh = trimh_logic;
        end else begin
            cal = cal_fixed;
            bal = 1'b0;
            strobe = 1'b0;
            trim = 6'b100000;
            trimh = ~cal_fixed;
        end
    end

    vouchop_model #(
        .A0(A0), .F_U(F_U), .F_P2(F_P2), .CIN_CFB(CIN_CFB), .BETA(BETA), .C_FB(C_FB), .F_HP(F_HP),
        .R_SOURCE(R_SOURCE), .R_CH1(R_CH1), .R_CH2(R_CH2), .T_DEAD(T_DEAD), .C_LOAD(C_LOAD),
        .TRIM_STEP(TRIM_STEP), .TRIM_ERROR0(TRIM_ERROR0), .TRIM_ERROR1(TRIM_ERROR1),
        .TRIM_ERROR2(TRIM_ERROR2), .TRIM_ERROR3(TRIM_ERROR3), .TRIM_ERROR4(TRIM_ERROR4),
        .TRIM_ERROR5(TRIM_ERROR5), .TRIM_HALF(TRIM_HALF), .VOS2(VOS2),
        .BALANCE_RESIDUE(BALANCE_RESIDUE), .LATCH_OFFSET(LATCH_OFFSET), .SWING(SWING), .G_M1(G_M1),
        .G_M3(G_M3), .VOS3(VOS3), .C_INT(C_INT), .G_LEAK(G_LEAK), .INT_SWING(INT_SWING), .G_M4(G_M4),
        .VOS4(VOS4), .I_FULL4(I_FULL4), .TIME_STEP(TIME_STEP)
    ) dut (
        .inp(inp), .inn(inn), .vos(vos_value), .clk_chop(clk_chop), .cal(cal), .bal(bal),
        .strobe(strobe), .trim(trim), .trimh(trimh), .rrl(rrl), .outp(outp), .outn(outn), .cmp(cmp),
        .correction(correction)
    );

    // input difference, applied at 350 mV common mode
    real difference;

    always @(difference) begin
        inp = 0.35 + difference / 2.0;
        inn = 0.35 - difference / 2.0;
    end

    // clocks, as the chip bench
    always #10000 clk_chop = ~clk_chop;
    initial begin
        #500;
        forever begin
            clk_cal = ~clk_cal;
            #500;
        end
    end

    function automatic real level(input logic bit_value);
        return bit_value === 1'b1 ? VDD : 0.0;
    endfunction

    integer fd;
    initial begin
        void'($value$plusargs("stimulus=%s", stimulus));
        void'($value$plusargs("record=%s", record));
        void'($value$plusargs("stop=%f", stop));
        void'($value$plusargs("sample=%f", sample));
        void'($value$plusargs("release=%f", release_time));
        void'($value$plusargs("flip=%f", flip));
        void'($value$plusargs("input=%f", input_step));
        void'($value$plusargs("flip_input=%f", flip_step));
        void'($value$plusargs("vos=%f", vos_value));
        void'($value$plusargs("rrl=%d", rrl_level));
        void'($value$plusargs("rrl_toggle=%f", rrl_toggle));
        if (stimulus != "chip" && stimulus != "short") begin
            $display("model_tb: unknown stimulus %s", stimulus);
            $fatal(1);
        end
        difference = input_step;
        rrl = rrl_level != 0;

        fd = $fopen(record, "w");
        if (fd == 0) begin
            $display("model_tb: cannot write %s", record);
            $fatal(1);
        end
        if (stimulus == "chip")
            $fwrite(fd, "time v(outp) v(outn) v(inp) v(inn) v(clk_chop) v(clk_cal) v(en) v(ready) v(cmp)",
                    " v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(rrl) correction\n");
        else
            $fwrite(fd, "time v(outp) v(outn) v(inp) v(inn) v(clk_chop) v(cal) v(rrl) correction\n");

        fork
            #(enable * 1.0e9) en = 1'b1;
            #(release_time * 1.0e9) cal_fixed = 1'b0;
            if (rrl_toggle >= 0.0) #(rrl_toggle * 1.0e9) rrl = ~rrl;

            // the flip, a 100 ns ramp
            begin
                #(flip * 1.0e9);
                for (int k = 1; k <= 100; k++)
                    #1 difference = input_step + (flip_step - input_step) * k / 100.0;
            end

            // record, sampled between the integration steps so that every column is settled
            begin
                #(TIME_STEP / 2.0);
                while ($realtime * 1.0e-9 <= stop) begin
                    if (stimulus == "chip")
                        $fwrite(fd, "%.6e %.9f %.9f %.9f %.9f %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.6e\n",
                                $realtime * 1.0e-9, outp, outn, inp, inn, level(clk_chop), level(clk_cal),
                                level(en), level(ready), level(cmp), level(trim[5]), level(trim[4]),
                                level(trim[3]), level(trim[2]), level(trim[1]), level(trim[0]), level(rrl),
                                correction);
                    else
                        $fwrite(fd, "%.6e %.9f %.9f %.9f %.9f %.3f %.3f %.3f %.6e\n", $realtime * 1.0e-9, outp,
                                outn, inp, inn, level(clk_chop), level(cal), level(rrl), correction);
                    #(sample * 1.0e9);
                end
                $fclose(fd);
                $finish;
            end
        join_none
    end

endmodule
