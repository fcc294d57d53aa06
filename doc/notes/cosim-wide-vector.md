# d_cosim: an output vector wider than 32 bits stalls the run

## Symptom

The first adc_steps deck put all 92 controller outputs in one Verilog vector. ngspice
reached 0.5 ns of simulated time in 10 s and then crawled; nothing in the log said why.
A counter driving 32 outputs ran in 0.1 s, the same counter driving 40 outputs did not
finish in 60 s.

## Cause

The Icarus side of d_cosim (ivlng) handles a port of up to 32 bits; a wider vector makes
every time step slow. The trap noted for d_cosim is Verilator's port reordering, which is
why a single input and a single output vector were planned.

## Fix

`rtl/sar_ctrl_cosim.sv` keeps one input vector and splits the outputs into four vectors of
at most 32 bits (coarse array, fine array a, fine array b, the rest). Icarus keeps the
declaration order, and ngspice fills the ports in that order, most significant bit first,
so the node list in the deck reads as one list. A test with three output ports checked the
order before the deck was changed.
