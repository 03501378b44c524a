# Crehold

Crehold is a 2 MS/s track-and-hold for the monitoring ADC of a power-management chip on
SKY130. It samples `vin` (0.5 to 1.3 V) on a 2 pF MIM capacitor, tracks for 270 ns and
holds for 230 ns, and drives the held value into the 2 pF SAR-DAC load. The clock, a 10 uA
bias current and the 0.9 V common-mode level `vcm` come from the chip. A test pin `atest`
shows `vout` or the bias voltage, and `hold_req` stretches the hold for a tester.

The core is a flip-around sampler around a symmetric OTA. In track the OTA is reset into
unity gain, so X sits at `vcm` plus the OTA offset. S_rst opens first and fixes the charge
on X, then S_in opens, then S_flip turns the bottom plate of Cs onto `vout`. The OTA offset
cancels and no capacitor ratio sets the gain. Every device is sized by its inversion level
with the charge-based model, and the OTA's loads and outputs are composite series-parallel
transistors.

```
                      +---------- S_rst (bootsw, p1e, tracks vout) ----------+
                      |                                                      |
 vin --[1k]-- S_in (bootsw, p1) -- B --|Cs 2 pF|-- X --(-)                   |
                                  |                    OTA ---+--------------o-- vout --> 2 pF DAC
                                  |             vcm --(+)     |              |
                                  +---- S_flip (bootsw, p2, tracks vout) ----+
                                                              Cc 16 pF + Rz
 clk, hold_req --> phasegen --> p1e, p1, p2 and complements
 ibias --> bias --> vbn --> OTA tail          vout, vbn --> tmux --> atest
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 2 MHz, high is track (270 ns), low is hold (230 ns) |
| hold_req | input | high stretches the hold; change it only on a falling clk edge |
| atest_en, atest_sel | input | test pin enable and select (low selects vout, high selects vbn) |
| ibias | input | 10 uA into the pin |
| vcm | input | 0.9 V common-mode level |
| vin | input | 0.5 to 1.3 V, from up to 1 kOhm |
| vout | output | held value, for a 2 pF load |
| atest | output | test pin |

## Test mode

A tester stretches the hold through `hold_req` to read droop and pedestal on `atest`. The
test-mode sequencer that drives `hold_req`, `atest_en` and `atest_sel` is not built yet, and
the benches drive these pins as it will. It must keep these rules.

- `hold_req` changes only on a falling clock edge, and reset acts on it only there.
- `atest_en` and `atest_sel` change only on a rising clock edge, inside the reset.
- With `vout` selected, `atest_en` is `hold_req` registered on the rising edge, so the tester's
  load is connected only inside a stretched hold. A 100 pF tester left on the pin through
  track shifts the sample by up to 188 mV (testmode bench).

## Results

All figures below come from the schematic with estimated wire loads (no block is drawn
yet), in a `signoff run signoff/crehold.toml` of 2026-12-25, as the CI script runs it. The
limits are the specification's, and the worst corner is named. The full table, with every
own row of the blocks, is `build/signoff/crehold/spec/table.md` after `make test`.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_tt, function: largest held error (mV) | at most 14 | 4.67 | 3.55 | 3.80 | 5.88 | met |
| held_error: end of hold against 1 us later (mV) | at most 1 | 0.002 | 0.010 | 0.073 | 0.064 | met |
| gain_error (%) | at most 0.3 | 0.114 | 0.128 | 0.151 | 0.129 | met |
| pm_track (deg) | at least 60 | 68.2 | 71.1 | 73.3 | 64.5 | met |
| pm_hold (deg) | at least 60 | 70.8 | 73.8 | 76.4 | 66.4 | met |
| psrr at 437.5 kHz (dB) | at least 30 | 43.1 | 44.3 | 45.2 | 42.9 | met |
| offset, mean plus 3 sigma of 30 samples (mV) | within 12 | 4.35 | | | | met |
| supply_current (uA) | at most 450 | 194 | | | | met |
| droop over 7.5 us at 125 C (mV, stretch) | at most 2 | | | 0.39 | 0.47 | met |
| hold settling to 0.3 mV (ns, own row) | at most 200 | 118 | 157 | 172 | 153 | met |
| OTA gain, least of three output levels (dB, own row) | at least 55 | 58.2 | 56.9 | 55.1 | 56.1 | met |
| largest device voltage, whole circuit (V, own row) | at most 1.98 | 1.95 | 1.81 | 1.70 | 2.05 | open |
| model_agreement, noise, sequencer and flow rows | | | | | | not built |

The open rows and every part not built yet are listed in `signoff/pending`, each with its
reason. The design review of the plan is `doc/design_review.rst`, the design notes are in
`doc/notes/`, and the sizing table is `doc/sizing-table.md`.

![Function bench at tt](doc/plots/function_tt.png)

## Using it

You need ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with the venv module, and
the `signoff` command, which is the project's sign-off tool and judges every figure against
the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the open list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | runs the function bench at tt and draws `doc/plots/function_tt.png` (vin, vout and the phases) |
| `make test` | runs the unit tests, the whole `signoff run` and prints `signoff/pending` |
| `make sizing` | characterises the kit devices at every corner and rebuilds `doc/sizing-table.md` |
| `make sizing-report` | prints each device's inversion level, gm/ID, VDSsat and fT |

`make sim` and `make test` expect the Python packages of `requirements.txt` in `.venv`.
`bash .ci/run` creates it and runs `make test`, as CI does. On a clean clone with an empty
HOME it took 766 s of wall time on 8 cores (83 CPU-minutes) and ended SIGNOFF OPEN, on
2026-12-25. signoff runs the benches in parallel, so a machine with fewer cores takes
longer.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: bias, ota, bootsw, fliparound, phasegen, tmux, crehold |
| benches/ | ngspice decks and their post scripts |
| sizing/ | the inversion-level sizing code and its characterisation decks |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| tests/ | unit tests, their cases and the planted faults |
| doc/ | design review, design notes, sizing table and plots |
