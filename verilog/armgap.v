// Behavioural view of the armgap bandgap reference for top-level simulation.
`timescale 1ns / 1ps

module armgap #(
    parameter real VREF_TYPICAL = 1.2360,  // V, tt and 27 C
    parameter real WAKE_NS = 6200.0,       // settling to 0.5 % after PD release, tt
    parameter real STEP_NS = 10.0
) (
    inout wire VDD,
    inout wire VSS,
    input wire PD,
    output real VREF
);

    // The release is a first-order rise that reaches 0.5 % of final at WAKE_NS.
    localparam real TAU_NS = WAKE_NS / 5.298317;  // ln(200)

    real released_at;
    reg running;
    reg start_up = 1'b0;

    initial begin
        running = 1'b0;
        released_at = 0.0;
        VREF = $bitstoreal(64'h7ff8_0000_0000_0000);
        #0 start_up = 1'b1;
    end

    // PD CONTROL
    // An unknown PD gives an unknown VREF, which a real can only carry as NaN. PD is read once at
    // time 0 as well, because a PD that starts low never changes.
    always @(PD or start_up) begin
        if (PD === 1'b0) begin
            running = 1'b1;
            released_at = $realtime;
        end else if (PD === 1'b1) begin
            running = 1'b0;
            VREF = 0.0;
        end else begin
            running = 1'b0;
            VREF = $bitstoreal(64'h7ff8_0000_0000_0000);
        end
    end

    // OUTPUT
    always #(STEP_NS) begin
        if (running)
            VREF = VREF_TYPICAL * (1.0 - $exp(-($realtime - released_at) / TAU_NS));
    end

endmodule
