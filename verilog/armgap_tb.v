// Self-checking bench of the armgap behavioural view.
`timescale 1ns / 1ps

module armgap_tb;

    parameter real TYPICAL = 1.2360;  // datasheet figures, which the test passes in
    parameter real WAKE_NS = 6200.0;
    localparam real BAND = 0.005 * TYPICAL;

    reg pd;
    wire vdd, vss;
    real vref;
    integer failures = 0;
    integer checks = 0;

    armgap dut (.VDD(vdd), .VSS(vss), .PD(pd), .VREF(vref));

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
                $display("FAIL %0s at %0t: VREF %f, expected outside %f within %f", what, $time, vref, target, tolerance);
            end
        end
    endtask

    // Every sample after PD is first driven must be a number.
    reg driven = 1'b0;
    always #50 begin
        if (driven && vref != vref) begin
            failures = failures + 1;
            $display("FAIL unknown VREF at %0t", $time);
        end
    end

    initial begin
        // POWER-DOWN
        #100 pd = 1'b1;
        #1 driven = 1'b1;
        #19999 expect_near(0.0, 1e-9, "power-down");

        // FIRST RELEASE
        pd = 1'b0;
        #(0.8 * WAKE_NS) expect_outside(TYPICAL, BAND, "early in the wake");
        #(0.2 * WAKE_NS + 100) expect_near(TYPICAL, BAND, "wake time");
        #20000 expect_near(TYPICAL, 1e-4, "final value");

        // SHORT PULSE DURING A WAKE
        pd = 1'b1;
        #20000 pd = 1'b0;
        #2000 pd = 1'b1;
        #50 expect_near(0.0, 1e-9, "pulse");
        #450 pd = 1'b0;
        #(0.8 * WAKE_NS) expect_outside(TYPICAL, BAND, "early after the pulse");
        #(0.2 * WAKE_NS + 100) expect_near(TYPICAL, BAND, "wake after the pulse");
        #20000 expect_near(TYPICAL, 1e-4, "final after the pulse");

        $display("%0d checks, %0d failures", checks, failures);
        if (failures == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
