// Self-checking bench of the armgap_trim behavioural view.
`timescale 1ns / 1ps

module armgap_trim_tb;

    parameter real CODE0 = 1.1932;    // datasheet figures, which the test passes in
    parameter real CODE64 = 1.2240;
    parameter real CODE127 = 1.2544;
    parameter real WAKE_NS = 6400.0;
    parameter real MOVE_NS = 2400.0;
    localparam real BAND = 0.005 * CODE64;
    localparam real STEP = (CODE127 - CODE0) / 127.0;

    reg pd;
    reg [6:0] trim;
    reg driven = 1'b0;
    wire vdd, vss;
    real vref;
    real previous;
    integer failures = 0;
    integer checks = 0;
    integer index;

    armgap_trim dut (.VDD(vdd), .VSS(vss), .PD(pd), .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]),
                     .TRIM3(trim[3]), .TRIM4(trim[4]), .TRIM5(trim[5]), .TRIM6(trim[6]), .VREF(vref));

    task expect_near(input real target, input real tolerance, input [8*32-1:0] what);
        begin
            checks = checks + 1;
            if (vref != vref || vref > target + tolerance || vref < target - tolerance) begin
                failures = failures + 1;
                $display("FAIL %0s at %0t: VREF %f, expected %f within %f", what, $time, vref, target, tolerance);
            end
        end
    endtask

    task expect_outside(input real target, input real tolerance, input [8*32-1:0] what);
        begin
            checks = checks + 1;
            if (vref != vref || (vref <= target + tolerance && vref >= target - tolerance)) begin
                failures = failures + 1;
                $display("FAIL %0s at %0t: VREF %f, expected outside %f within %f", what, $time, vref, target,
                         tolerance);
            end
        end
    endtask

    // UNKNOWN OUTPUT
    always #50 begin
        if (driven && vref != vref) begin
            failures = failures + 1;
            $display("FAIL unknown VREF at %0t", $time);
        end
    end

    initial begin
        // POWER-DOWN
        trim = 7'd64;
        #100 pd = 1'b1;
        #1 driven = 1'b1;
        #19999 expect_near(0.0, 1e-9, "power-down");

        // RELEASE AT THE MIDDLE CODE
        pd = 1'b0;
        #(0.8 * WAKE_NS) expect_outside(CODE64, BAND, "early in the wake");
        #(0.2 * WAKE_NS + 100) expect_near(CODE64, BAND, "wake time");
        #20000 expect_near(CODE64, 1e-3, "middle code");

        // END CODES
        trim = 7'd0;
        #(MOVE_NS + 100) expect_near(CODE0, 0.005 * (CODE64 - CODE0) + 1e-4, "move to code 0");
        #20000 expect_near(CODE0, 1e-4, "code 0");
        trim = 7'd127;
        #(MOVE_NS + 20000) expect_near(CODE127, 1e-4, "code 127");

        // EVERY CODE IN TURN
        previous = vref;
        for (index = 126; index >= 0; index = index - 1) begin
            trim = index;
            #(8 * MOVE_NS);
            checks = checks + 1;
            if (!(vref < previous) || previous - vref > 1.5 * STEP || previous - vref < 0.5 * STEP) begin
                failures = failures + 1;
                $display("FAIL step to code %0d: %f V after %f V", index, vref, previous);
            end
            previous = vref;
        end

        // POWER-DOWN WHILE TRIMMED
        pd = 1'b1;
        #50 expect_near(0.0, 1e-9, "power-down after the codes");
        trim = 7'd64;
        #2000 pd = 1'b0;
        #(WAKE_NS + 100) expect_near(CODE64, BAND, "wake at the middle code");

        $display("%0d checks, %0d failures", checks, failures);
        if (failures == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
