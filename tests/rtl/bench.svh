// CHECK HELPERS
int failures = 0;

task automatic check(input bit ok, input string what);
  if (ok) $display("PASS %s", what);
  else begin
    $display("FAIL %s", what);
    failures++;
  end
endtask

task automatic finish_bench(input string name);
  if (failures != 0) $fatal(1, "FAIL %s: %0d failed", name, failures);
  $display("PASS %s", name);
  $finish;
endtask
