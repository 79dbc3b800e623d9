// Testbench case tasks

// The including module declares the counters passed, failed and case_errors.

task automatic begin_case(input string name);
    case_errors = 0;
    $display("case: %s", name);
endtask

task automatic end_case();
    if (case_errors == 0) begin
        passed++;
        $display("  pass");
    end else begin
        failed++;
        $display("  FAIL (%0d mismatches)", case_errors);
    end
endtask

task automatic expect_value(input string what, input longint got, input longint want);
    if (got != want) begin
        case_errors++;
        $display("  mismatch at %0t ps: %s = %0d (0x%0h), expected %0d (0x%0h)", $time, what, got, got, want, want);
    end
endtask

task automatic expect_true(input string what, input bit condition);
    if (!condition) begin
        case_errors++;
        $display("  failed at %0t ps: %s", $time, what);
    end
endtask
