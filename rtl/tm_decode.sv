// Decodes the two static test-mode pins of the receive front end into one-hot enables.
// TM=01 asserts test, which routes the mixer input to ATEST for the test-tone measurement.
// TM=10 asserts mon, which connects the bias monitor node to ATEST.
// TM=00 is normal operation and the reserved code TM=11 behaves like it, so both enables are low.
module tm_decode (
    input  logic [1:0] tm,
    output logic       test,
    output logic       mon
);

    assign test = (tm == 2'b01);
    assign mon  = (tm == 2'b10);

endmodule
