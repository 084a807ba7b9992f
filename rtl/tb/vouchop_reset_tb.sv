// Reset test of vouchop_cal in Icarus: no unknown output from the first clock edge
`timescale 1ns/1ps

module vouchop_reset_tb;

    localparam int PERIOD = 1000;
    localparam int CYCLES = 320;
    localparam int CASES  = 4;
    localparam int BITS   = 11;

    // Power-up cases
    // pok comes from the bias block and cannot be high before the supply and the bias current
    // are up, so every case starts with pok low and two of them with en high. With en and pok
    // both high from time zero the logic is never reset and Icarus keeps every output unknown.
    function automatic string case_name(input int c);
        case (c)
            0:       return "en and pok low at power-up";
            1:       return "en high, pok low at power-up";
            2:       return "en low, pok rising before en";
            default: return "en high, pok low at power-up, then pok and en dropped";
        endcase
    endfunction

    logic clk = 1'b0;
    int   cycles = 0;

    always #(PERIOD / 2) clk = ~clk;
    always @(posedge clk) cycles <= cycles + 1;

    logic [CASES-1:0] en  = 4'b1010;
    logic [CASES-1:0] pok = 4'b0000;

    // Pins in time
    always @(negedge clk)
        case (cycles)
            3:   begin pok[3] <= 1'b1; end
            4:   begin pok[0] <= 1'b1; end
            5:   begin pok[2] <= 1'b1; end
            6:   begin pok[1] <= 1'b1; end
            9:   begin en[0]  <= 1'b1; end
            11:  begin en[2]  <= 1'b1; end
            130: begin pok[3] <= 1'b0; end
            133: begin pok[3] <= 1'b1; end
            180: begin en[3]  <= 1'b0; end
            182: begin en[3]  <= 1'b1; end
            default: ;
        endcase

    logic [CASES-1:0] cal, bal, strobe, trimh, ready;
    logic [5:0]       trim [0:CASES-1];
    logic [CASES-1:0] cmp = 'x;
    logic [15:0]      lfsr [0:CASES-1];

    for (genvar c = 0; c < CASES; c++) begin : part
        vouchop_cal dut (
            .clk(clk), .en(en[c]), .pok(pok[c]), .cmp(cmp[c]),
            .cal(cal[c]), .bal(bal[c]), .strobe(strobe[c]), .trim(trim[c]),
            .trimh(trimh[c]), .ready(ready[c])
        );

        // Comparator
        // cmp stays unknown until the first strobe, like the latch at power-up, and then follows
        // a pseudo-random sequence.
        initial lfsr[c] = 16'hace1 + c;
        always @(posedge strobe[c]) begin
            lfsr[c] <= {lfsr[c][14:0], lfsr[c][15] ^ lfsr[c][13] ^ lfsr[c][12] ^ lfsr[c][10]};
            cmp[c]  <= lfsr[c][0];
        end
    end

    // Unknown outputs
    // Sampled just after every rising edge and at every falling edge from the first edge on,
    // counting each output bit of each case once.
    bit [BITS-1:0] unknown [0:CASES-1];
    int            unknown_outputs = 0;

    function automatic logic [BITS-1:0] outputs(input int c);
        return {cal[c], bal[c], strobe[c], trim[c], trimh[c], ready[c]};
    endfunction

    function automatic string bit_name(input int index);
        case (index)
            10: return "cal";
            9:  return "bal";
            8:  return "strobe";
            1:  return "trimh";
            0:  return "ready";
            default: return $sformatf("trim[%0d]", index - 2);
        endcase
    endfunction

    task automatic sample();
        logic [BITS-1:0] value;
        for (int c = 0; c < CASES; c++) begin
            value = outputs(c);
            for (int b = 0; b < BITS; b++)
                if ($isunknown(value[b]) && !unknown[c][b]) begin
                    unknown[c][b] = 1'b1;
                    unknown_outputs++;
                    $display("FAIL %s: %s unknown after edge %0d", case_name(c), bit_name(b), cycles);
                end
        end
    endtask

    initial begin
        @(posedge clk);
        repeat (CYCLES) begin
            #1 sample();
            @(negedge clk);
            sample();
            @(posedge clk);
        end

        // A case that never reached ready did not run its sequence, so the test stops with an error
        for (int c = 0; c < CASES; c++)
            if (ready[c] !== 1'b1)
                $fatal(1, "%s: ready not high after %0d cycles", case_name(c), CYCLES);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
