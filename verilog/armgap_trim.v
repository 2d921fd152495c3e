// Behavioural view of the armgap_trim trimmed bandgap reference for top-level simulation.
`timescale 1ns / 1ps

module armgap_trim #(
    parameter real VREF_CODE0 = 1.1932,   // V at code 0, tt and 27 C
    parameter real VREF_CODE127 = 1.2544, // V at code 127, tt and 27 C
    parameter real WAKE_NS = 6400.0,      // settling to 0.5 % after PD release, tt
    parameter real MOVE_NS = 2400.0,      // settling to 0.5 % of the change after a code change, tt
    parameter real STEP_NS = 10.0
) (
    inout wire VDD,
    inout wire VSS,
    input wire PD,
    input wire TRIM0,
    input wire TRIM1,
    input wire TRIM2,
    input wire TRIM3,
    input wire TRIM4,
    input wire TRIM5,
    input wire TRIM6,
    output real VREF
);

    // Every move is a first-order rise that reaches 0.5 % of its span at its settling time.
    localparam real LN200 = 5.298317;
    localparam [63:0] NAN_BITS = 64'h7ff8_0000_0000_0000;

    wire [6:0] code = {TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};

    real start;
    real target;
    real moved_at;
    real tau_ns;
    reg running;
    reg start_up = 1'b0;

    function real level(input [6:0] value);
        level = VREF_CODE0 + (VREF_CODE127 - VREF_CODE0) * value / 127.0;
    endfunction

    initial begin
        running = 1'b0;
        start = 0.0;
        target = 0.0;
        moved_at = 0.0;
        tau_ns = WAKE_NS / LN200;
        VREF = $bitstoreal(NAN_BITS);
        #0 start_up = 1'b1;
    end

    // PD CONTROL
    // An unknown PD gives an unknown VREF, which a real can only carry as NaN. PD is read once at
    // time 0 as well, because a PD that starts low never changes.
    always @(PD or start_up) begin
        if (PD === 1'b0) begin
            running = 1'b1;
            start = 0.0;
            moved_at = $realtime;
            tau_ns = WAKE_NS / LN200;
            target = level(code);
        end else if (PD === 1'b1) begin
            running = 1'b0;
            VREF = 0.0;
        end else begin
            running = 1'b0;
            VREF = $bitstoreal(NAN_BITS);
        end
    end

    // CODE CHANGE
    // A new code moves the output from where it is, at the buffer's pace. After an unknown
    // code the output starts again from zero, as after a release.
    always @(code) begin
        if (running && !$isunknown(code)) begin
            start = (VREF == VREF) ? VREF : 0.0;
            tau_ns = (VREF == VREF) ? MOVE_NS / LN200 : WAKE_NS / LN200;
            moved_at = $realtime;
            target = level(code);
        end
    end

    // OUTPUT
    always #(STEP_NS) begin
        if (running) begin
            if ($isunknown(code))
                VREF = $bitstoreal(NAN_BITS);
            else
                VREF = target + (start - target) * $exp(-($realtime - moved_at) / tau_ns);
        end
    end

endmodule
