// ----------------------------------------------------------------------------
// tb_checks.svh   failure count and verdict of the logic testbenches
// ----------------------------------------------------------------------------
// Included inside a testbench module.

    localparam int REPORT_LIMIT = 10;

    int failures = 0;
    int cases    = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("  %s", message);
    endtask

    task automatic verdict(input string name);
        if (cases == 0)
            fail("no cases run");
        if (failures == 0) begin
            $display("PASS %s: %0d cases", name, cases);
            $finish(0);
        end
        $display("FAIL %s: %0d failures", name, failures);
        $fatal(1);
    endtask
