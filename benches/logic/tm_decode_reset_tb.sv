// Power-up and pin-release test of tm_decode with the on-chip pull-downs
`timescale 1ns / 1ps

module tm_decode_reset_tb;

    // The tester drives the pins only while drive is high. Otherwise they float and
    // the pull-downs (XPD0 and XPD1 in circuits/testmode.sp) must read them as 0.
    wire  [1:0] tm;
    logic [1:0] tester = 2'b00;
    logic       drive = 1'b0;
    wire        test;
    wire        mon;

    int failures = 0;
    int checked = 0;

    assign tm = drive ? tester : 2'bzz;
    pulldown (tm[0]);
    pulldown (tm[1]);

    tm_decode dut (.tm(tm), .test(test), .mon(mon));

    // normal mode expected, and no output may be X or Z
    task automatic check_normal(string state);
        // Icarus 13 reports $isunknown of a concatenation of wires as 1 even when every
        // bit is known, so each output is tested on its own.
        if ($isunknown(test) || $isunknown(mon)) begin
            $display("FAIL %s: tm %b, test %b, mon %b, an output is unknown", state, tm, test, mon);
            failures++;
        end else if (test !== 1'b0 || mon !== 1'b0) begin
            $display("FAIL %s: tm %b, test %b, mon %b, expected normal mode", state, tm, test, mon);
            failures++;
        end
        checked++;
    endtask

    task automatic release_from(logic [1:0] code);
        tester = code;
        drive = 1'b1;
        #10;
        drive = 1'b0;
        #10;
        check_normal($sformatf("released from %b", code));
    endtask

    initial begin
        #10;
        check_normal("power-up");

        release_from(2'b01);
        release_from(2'b10);

        $display("summary: failures = %0d, checked = %0d", failures, checked);
        $finish;
    end

endmodule
