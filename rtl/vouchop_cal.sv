// This block trims the offset of the vouchop first stage at start-up by a successive-approximation
// search on the 6-bit trim DAC. While en or pok is low it holds the amplifier in its calibration
// configuration with the DAC at mid-scale. Once both are high it tries each bit from the MSB down in
// 16-cycle trials, balancing the second stage first and strobing the latch near the end, and keeps the
// bit when cmp reports outp still above outn. It then drops cal, which also moves the trim DAC's half
// unit across (trimh), and raises ready eight cycles later.

module vouchop_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       pok,
    input  logic       cmp,
    output logic       cal,
    output logic       bal,
    output logic       strobe,
    output logic [5:0] trim,
    output logic       trimh,
    output logic       ready
);

    localparam logic [5:0] MID_SCALE = 6'b100000;

    // The search ends up to one step above the null, so the half unit moves down with cal
    assign trimh = ~cal;

    // Reset synchroniser
    logic       enabled;
    logic [1:0] sync;
    logic       rst_n;

    assign enabled = en & pok;

    always_ff @(posedge clk or negedge enabled)
        if (!enabled) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};

    assign rst_n = sync[1];

    // Search sequencer
    // cycle counts the trial cycles from 0. After cal falls it counts on and times ready.
    logic       running;
    logic [3:0] cycle;
    logic [5:0] trial;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running <= 1'b0;
            cycle   <= 4'd0;
            trial   <= MID_SCALE;
            cal     <= 1'b1;
            bal     <= 1'b0;
            strobe  <= 1'b0;
            trim    <= MID_SCALE;
            ready   <= 1'b0;
        end else if (!running) begin
            // The MSB trial starts here, its bit already set by reset
            running <= 1'b1;
            bal     <= 1'b1;
        end else if (cal) begin
            cycle  <= cycle + 4'd1;
            bal    <= (cycle == 4'd15) || (cycle == 4'd0);
            strobe <= (cycle == 4'd13);

            // Decision at the start of cycle 16
            if (cycle == 4'd14) begin
                trim <= cmp ? trim : trim & ~trial;
                if (trial[0]) cal <= 1'b0;
            end

            // Next trial bit
            if (cycle == 4'd15) begin
                trial <= trial >> 1;
                trim  <= trim | (trial >> 1);
            end
        end else if (!ready) begin
            cycle <= cycle + 4'd1;
            ready <= (cycle == 4'd6);
        end

endmodule
