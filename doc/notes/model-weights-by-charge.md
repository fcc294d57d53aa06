# Model: array weights from an integral of the holder's current

## Symptom

The model's weights deck first took each control's capacitance, as `bench/cdac_weights.sp`
does, from `meas integ` of the plate holder's current over 20 ns around the step. With the
20 ps step ceiling of that deck, the six arrays and their loads took 260 s of CPU time.
With a 1 ns ceiling it took 11 s, but the small weights came out up to 13 % wrong
(cdac6 hi2 read 28.1 fF against 32.1 fF), because the integral of a current spike over a
few time points is poor.

## Cause

`meas integ` integrates the saved points by the trapezoid rule, so the charge of a 100 ps
edge needs many points around it. The simulator's own integration of the circuit conserves
charge whatever its step.

## Fix

Each holder's current now charges a 1 pF capacitor through a current-controlled source, so
the voltage on it is the plate's charge, integrated by ngspice with its own step control.
The weights are differences of that charge 2 ns before consecutive steps. With a 2 ns
ceiling the deck takes about 17 s and agrees with a 0.5 ns ceiling within 0.01 %, and with
the 20 ps current integral within 0.4 %. The charge node has a 1 Tohm resistor to ground,
because without a DC path the operating point reported a singular matrix.
