// Self-checking testbench of tm_decode against the generated mode vectors
`timescale 1ns / 1ps

module tm_decode_tb;

    localparam int DEPTH = 8;

    logic [1:0] tm;
    logic       test;
    logic       mon;
    logic [3:0] vectors [0:DEPTH-1];

    string path;
    int    file;
    int    failures = 0;
    int    checked = 0;

    tm_decode dut (.tm(tm), .test(test), .mon(mon));

    task automatic check_output(string name, logic actual, logic expected);
        if ($isunknown(actual) || actual !== expected) begin
            $display("FAIL tm %b: %s is %b, expected %b", tm, name, actual, expected);
            failures++;
        end
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path))
            path = "tests/cases/tm_decode_vectors.txt";

        // $readmemb only warns on a missing file, so open it first
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open vector file %s", path);
        $fclose(file);

        for (int index = 0; index < DEPTH; index++)
            vectors[index] = 'x;
        $readmemb(path, vectors);

        for (int index = 0; index < DEPTH; index++) begin
            if (vectors[index] === 4'bxxxx)
                continue;
            if ($isunknown(vectors[index])) begin
                $display("FAIL vector %0d holds unknown bits: %b", index, vectors[index]);
                failures++;
                continue;
            end

            tm = vectors[index][3:2];
            #10;
            check_output("test", test, vectors[index][1]);
            check_output("mon", mon, vectors[index][0]);
            checked++;
        end

        $display("summary: failures = %0d, checked = %0d", failures, checked);
        $finish;
    end

endmodule
