# Sequencer outputs silent in d_cosim

## What failed

The first deck that ran the compiled sequencer through ngspice's `d_cosim` (Icarus, `ivlng`) kept `hold_req` and `atest_en` low for the whole run, and every measure of their edges found nothing. A second build, with the `iverilog` of `/usr/bin`, stopped ngspice with `VVP input file 12.0 can not be run with run time version 13.0`.

## Cause

`rtl/crehold_seq.sv` sets no time unit, so Icarus counts in seconds. The shim between ngspice and Icarus advances the Verilog time in whole units of that scale, which never happens within a 10 us transient, so the flip-flops never see a clock edge. ngspice's `libvvp.so` is Icarus 13, and `/usr/bin` holds an Icarus 12 whose compiled files it refuses.

## Fix

The Makefile compiles the sequencer into `build/seq/crehold_seq.vvp` with a command file that sets a 1 ps time unit, before `make sim` and `make signoff`. It stops with an error when `iverilog` is missing or when its release is not the one in ngspice's `libvvp.so`. With the fix, the testmode bench at tt (`signoff sim signoff/crehold.toml testmode --corner tt,ss_cold,ss_hot,ff_hot`, 2026-12-25) sees `hold_req` rise 0.77 ns after the clock's falling edge starts and `atest_en` 0.81 ns after its rising edge. The benches set these delays themselves, 0.1 ns in the input bridge, 0.4 ns of clock to output in `d_cosim` and a 0.3 ns edge from the output bridge.
