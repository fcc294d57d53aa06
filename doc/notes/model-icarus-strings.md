# Model: Icarus mis-compiles a case statement on strings

## Symptom

The first model read its parameter file with `case (name)` over string labels. Loading
`model/default.params` reported 128 parameters unset, and vvp printed thousands of lines of
`%cmp/u operand width mismatch` while it ran. The testbench's `case (mode)` on its `+mode`
plusarg failed the same way and ran the sine whatever mode was asked for.

## Cause

Icarus Verilog 13 compiles a `case` whose expression is a `string` into a bit-vector
comparison with an empty operand, so no item ever matches. String methods such as `getc`
are not supported either. An `if` chain with `==` on strings compiles correctly, which a
three-line test showed.

## Fix

`set_param` in `model/adc_model.sv` compares names one by one with `==`, building the array
names with `$sformatf`, and the testbench turns its mode string into an enum once. Every
name in the file must be known and every parameter must be set, or the model stops with
`$fatal`.
