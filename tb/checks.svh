// CHECKS
// Counts every check and prints each one, so the summary line and the FAIL
// lines can be compared.

int checks = 0;
int failures = 0;

task automatic check(input string what, input logic ok);
  checks++;
  if (ok === 1'b1) begin
    $display("pass: %s", what);
  end else begin
    failures++;
    $display("FAIL: %s", what);
  end
endtask
