# ctrl_tb: the controller's results come one cycle later than first checked

## Symptom

The first run of ctrl_tb, on a scratch analog stand-in before the model was merged, failed
raw_codes, output_valid and cal_retry on every conversion. Each failure showed the value that
had been expected one bit cycle earlier.

## Cause

The checks were written with the results taken on the falling edge on which the pong SAR makes
its last decision (cycle 5 of the next sample). In `fine_sar` the `done` flag is itself a
register, so `sample_done` is high for the cycle after that decision, and everything behind it
moves one cycle on. This is how the controller is meant to work, and the architecture gives no
cycle for these outputs, so the checks were moved to the controller's timing.

| Result | Falling edge of clk_bit that sets it |
|---|---|
| raw_d1, raw_dp, raw_dm of sample n | cycle 6 of sample n + 1 |
| dout and dvalid of sample n | cycle 4 of sample n + 2 (dvalid is cleared at cycle 7) |
| cal_error after the third failed attempt | cycle 8 of the sample after the attempt's sixth conversion |
| cal_busy and smp_cal low | cycle 14 |

A code is therefore ready 212.5 ns after its sampling edge, and dvalid is high for three bit
cycles (18.75 ns). The datasheet should take these figures from here.

## Fix

ctrl_check looks at the raw codes on the rising edge of cycle 7, expects dvalid high on the
rising edges of cycles 5 to 7 two samples on, and looks for cal_error at cycle 9.
