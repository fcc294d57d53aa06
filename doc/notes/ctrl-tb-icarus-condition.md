# ctrl_tb: Icarus gave a false array_select failure

## Symptom

With the planted shift fault, ctrl_tb reported one array_select failure in the first aligned
sample, although sel_a was 1, sel_b 0 and the previous sample was not aligned, which makes the
condition true. Printing each term of the condition showed `!$isunknown({sel_a, sel_b})` as 0
with both selects known. With the print added, the false failure also came up in later samples,
where every printed term was 1.

## Cause

Not found in full. The condition combined `$isunknown` of a concatenation with several calls
of an automatic function (the sample slot, `n % 8`) inside the argument of another function
call. Icarus 13 evaluated it wrongly, and the clean run, which took the same path, did not show
it, so the error depends on what else the block has run before.

## Fix

Each always block of ctrl_check now works out its slot indices once into plain variables, and
unknown values are tested with a reduction XOR (`(^bus) !== 1'bx`) in place of `$isunknown`.
The fault run and the clean run then agreed on every sequence check. A check that fails in
ctrl_tb should still be read against the values it prints before the controller is blamed.
