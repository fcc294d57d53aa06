# Model: tie forces of the fine latches reached the wrong bits

## Symptom

`make ctrl-tb` gave 1607 fine_latches failures, all in the case whose comparators never
decide: after the first tie the fine array showed its down latch set at bit 5 where the
decisions put it at bit 6 ("up 000000 down 010000, decisions give 000000 100000").

## Cause

Bit k takes the tie force tie[k % 2]. The model spread the two force lines over the
latches with `{3{tie}}`, which is right for the coarse vector [5:0] (bit 5 gets tie[1]) but
puts tie[1] on bit 6 of a fine vector [6:1].

## Fix

The fine latches take `{3{tie[0], tie[1]}}`. ctrl_tb then passed; its fine_latches check
compares the model's latches before every strobe with the decisions the controller read.
