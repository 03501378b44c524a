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
 clk, hold_req, pd --> phasegen --> p1e, p1, p2 and complements, pbias
 ibias, pd --> bias --> vbn --> OTA tail      vout, bias replica on pbias --> tmux --> atest
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 2 MHz, high is track (270 ns), low is hold (230 ns) |
| hold_req | input | high stretches the hold; change it only on a falling clk edge |
| pd | input | high powers the IP down, low in normal use |
| atest_en, atest_sel | input | test pin enable and select (low selects vout, high selects the bias replica) |
| ibias | input | 10 uA into the pin |
| vcm | input | 0.9 V common-mode level |
| vin | input | 0.5 to 1.3 V, from up to 1 kOhm |
| vout | output | held value, for a 2 pF load |
| atest | output | test pin |

## Test mode

A tester stretches the hold through the test-mode sequencer `crehold_seq`
(`rtl/crehold_seq.sv`), which drives `hold_req`, `atest_en` and `atest_sel`. With `test_en`
high and `count` above 0 it raises `hold_req` at the falling edge that starts a hold and drops
it `count` periods later, and raises it again at the falling edge after the next track. So
every hold is stretched to 230 ns plus `count` periods (7.73 us at 15), with one 270 ns track
between stretches, and no normal sample is taken while test mode lasts. `hold_req` moves only
on falling edges, with a reset taken there too. `atest_en` and `atest_sel` move only on rising
edges, inside the reset. With `vout` selected, `atest_en` is `hold_req` seen at the rising
edge, in stretches of `count` 4 or more, so the tester's cable meets `vout` only inside a
stretched hold. The testmode, droop and cable benches run the RTL in ngspice through
`d_cosim` (Icarus), compiled by `make sequencer` before sign-off. The tester's steps are in
`doc/tester-procedure.md`.

The sequencer has a self-checking Icarus bench around a reference model (`tb/`), a reset test
that fails on any unknown output, and a script that takes it through the kit's stock OpenROAD
flow on sky130hd at the slow and fast corners with a 5 % derate (`flow/run.sh`).

## Drawn blocks

Every analog block is drawn in Magic by one script under `layout/`, which places the kit's
device generators and wires them by coordinates: the OTA (with Cc and Rz), the bias mirror,
the bootstrapped switch, the flip-around network, the phase generator (with its driver cell)
and the test mux. `make layout` builds them into `build/layout/`. fliparound places the one
drawn bootsw three times, and phasegen its one driver cell three times. Three analog
configurations check them with Magic's and KLayout's DRC, netgen LVS and C-only extraction,
each with a row on its own blocks: `signoff/core.toml` (ota, bias), `signoff/sampler.toml`
(bootsw, fliparound) and `signoff/blocks.toml` (phasegen, tmux). Every bench of
`signoff/crehold.toml` simulates all six extracted netlists in place of the schematics. Only
the wiring between blocks is still the estimate in `spice/crehold.spice`, because the top
cell is not drawn yet.

| Block | Group | Arrangement |
|---|---|---|
| ota | input pair | one row of ten 15/0.5 um fingers, dummy A B B A A B B A dummy, common centroid, in its own substrate ring |
| ota | PMOS mirrors | one row a side, the diode composite and its three output composites split into halves and placed A B C D D C B A, in a well ring with a well tap down the middle |
| ota | NMOS mirror | one row of twelve halves, A B C D E F F E D C B A, in its own substrate ring |
| ota | tail | five 20/2 um fingers in one row, in its own substrate ring |
| ota | Cc and Rz | nine 29.83 um MIM units left of the mirrors, bottom plate on the Rz node, nothing of the pair or the mirror nodes under it |
| bias | diode and filter | the 20/2 um diode and the filter resistor in one substrate ring, two 22.27 um MIM units on `vbn` |
| bias | power-down | inverter, guard, series switch and the two pull-downs in one row under the diode's ring, with its own n-well |
| bootsw | main switch | four single 2.5/0.15 um fingers mirrored in pairs (b a a b b a a b), one gate bar fed from its middle, metal1 on 40 % of each stripe |
| bootsw | bootstrap | one row, the devices on the boosted gate around one short gate column, Cboot over the row, the divider over the straps beside the gate strap |
| fliparound | Cs | two 22.27 um MIM units, the left one mirrored, top plates (X) joined by one metal4 bridge, bottom plates (B) joined on metal3 |
| fliparound | switches | one bootsw placed three times above Cs, S_rst over the bridge, S_in and S_flip over the bottom plates, their substrate taps joined into one vss line between Cs and every phase line |
| phasegen | logic | rows of pfets over nfets with shared rails, the driver cell placed three times in line |
| phasegen | reset delay | the ten 20/2 um reference units in one row in a substrate ring, the three 4/4 um mirror devices together, the comparator pair interleaved (c1 c2 c2 c1) under mirrored loads, the delay MIM away from the drivers |
| tmux | pass band | each 160 um gate as 32 fingers of 5 um, the series resistor at the `in0` end, the two 10 um in1 gates in the same row, the replica's 4/4 um devices facing each other |
| tmux | logic | decode, break-before-make and drivers as one row of columns, the two small MIMs under their NAND stacks |

The schematics hold exactly the drawn devices, one instance a finger, with the pair's shorted
dummies and the MIM units, and the drawn blocks carry no wire estimates. The capacitance
between `inn` (X) and `out` of the OTA, which adds `Cxv/Cs` to the gain error, is read from the
simulated netlist as the own row `ota_cxv`, and it reads zero. In the sampler the same script
reads the capacitance from X to `vout` (own row `sampler_cxv`), 0.957 fF, mostly the facing
stripes of S_rst, which adds about 0.048 % of gain error over the 2 pF of Cs, and the sum from
the six phase lines onto X (own row `sampler_phase_x`), which reads zero (both in the CI run at
commit 67f31dc). S_rst's on-resistance reads 299.9 Ohm at ss_hot against its 300 Ohm bound on
the C-only extraction that sign-off uses (CI run at commit 67f31dc). The switch bench on an RC
extraction of the same layout read 328 Ohm at ss_hot, from the resistance of its stripes, vias
and straps (commit 8e09313, outside sign-off; `doc/notes/bootsw-drawn-gate-load.md`).

The function and offset decks probe the sampler's inner nets through `xdut`, a level that
signoff does not rename when it extracts fliparound (`xsin.g` becomes `xsin_g`), so each probe
reaches its net under both names.

| Cell | Area (um2) | Source |
|---|---|---|
| ota | 35,003 | `ota.area_um2` of `signoff run signoff/core.toml` |
| bias | 3,273 | `bias.area_um2` of `signoff run signoff/core.toml` |
| bootsw | 468 | `bootsw.area_um2` of `signoff run signoff/sampler.toml`, three of them inside fliparound |
| fliparound (Cs and three bootsw) | 3,151 | `fliparound.area_um2` of `signoff run signoff/sampler.toml` |
| phasegen | 2,294 | `phasegen.area_um2` of `signoff run signoff/blocks.toml` |
| tmux | 880 | `tmux.area_um2` of `signoff run signoff/blocks.toml` |
| whole IP | about 51,300 | estimate: the sum of the five top-level cells (44,601) with 15 % for the top-level wiring, which is not drawn |

The areas come from the clean-clone CI run at commit 67f31dc (see Using it). The OTA's box is
half empty, and packing it in the top floorplan is open (`signoff/pending`).

![OTA layout](doc/plots/ota_layout.png)

![Flip-around network layout](doc/plots/fliparound_layout.png)

![Phase generator layout](doc/plots/phasegen_layout.png)

![Test mux layout](doc/plots/tmux_layout.png)

## Results

The table comes from the four `signoff run`s of `make test` (`signoff/crehold.toml`,
`signoff/core.toml`, `signoff/sampler.toml` and `signoff/blocks.toml`) in the clean-clone CI
run of 2026-12-26 at commit 67f31dc (see Using it). Every analog bench simulates the drawn
blocks from their extracted layouts, in place of their schematics: the OTA, the bias mirror,
the bootstrapped switch, the flip-around network, the phase generator and the test mux. Only
the wiring between blocks is the estimate in `spice/crehold.spice`. Figures of the model bench
are the model's, and the sequencer's come from its RTL (Icarus) and its routed netlist
(OpenROAD). Each cell is the worst figure over the corners of the row, with its corner. The
limits are the specification's, and rows marked own are the project's own. Stretch rows are
printed and judged, but a miss of one fails nothing. The datasheet (`doc/datasheet.md`) has
every row at every corner.

| Row | Limit | Worst | Source | Status |
|---|---|---|---|---|
| function_tt: largest held error at tt (mV) | at most 14 | 4.85 | whole circuit, drawn blocks extracted | met |
| function: largest held error (mV) | at most 14 | 6.228 (ff_hot) | whole circuit, drawn blocks extracted | met |
| held_error: end of hold against 1 us later (mV) | at most 1 | 0.108 (ss_hot) | whole circuit, drawn blocks extracted | met |
| gain_error: gain error after offset removal (%) | at most 0.3 | 0.1955 (ss_hot) | whole circuit, drawn blocks extracted | met |
| pm_track: phase margin in track (deg) | at least 60 | 66.75 (ff_hot) | whole circuit, drawn blocks extracted | met |
| pm_hold: phase margin in hold (deg) | at least 60 | 68.54 (ff_hot) | whole circuit, drawn blocks extracted | met |
| psrr: supply rejection at 437.5 kHz (dB) | at least 30 | 42.22 (ff_hot) | whole circuit, drawn blocks extracted | met |
| offset: offset, mean plus and minus 3 sigma of 30 samples (mV) | -12 to 12 | 4.02 to 4.39 (tt) | whole circuit, drawn blocks extracted | met |
| supply_current: supply current (uA) | at most 450 | 196.2 | whole circuit, drawn blocks extracted | met |
| model_agreement: model against transistors, end of hold (mV) | at most 0.3 | 0.0648 (ss_hot) | model | met |
| noise: held noise (uV rms), stretch | at most 150 | 141.2 (ff_hot) | model | met |
| droop: droop over 7.5 us (mV), stretch | at most 2 | 0.5004 (ff_hot) | whole circuit, drawn blocks extracted | met |
| seq_bench: sequencer bench failures | at most 0 | 0 | RTL, Icarus | met |
| seq_reset: sequencer unknown outputs after reset | at most 0 | 0 | RTL, Icarus | met |
| flow_violations: routed violations | at most 0 | 0 | routed, OpenROAD | met |
| flow_setup_slack: setup slack (ns) | at least 0 | 48.19 | routed, OpenROAD | met |
| flow_hold_slack: hold slack (ns) | at least 0 | 0.291 | routed, OpenROAD | met |
| function_stress: largest device voltage, function bench (V, own) | at most 1.98 | 2.046 (ff_hot) | whole circuit, drawn blocks extracted | open |
| loop_operating_point: X against vcm in the hold loop (mV, own) | at most 10 | 0.6116 (ss_hot) | whole circuit, drawn blocks extracted | met |
| hold_settling: hold settling to 0.3 mV (ns, own) | at most 200 | 191.2 (ss_hot) | whole circuit, drawn blocks extracted | met |
| testmode_error: held error with a 100 pF tester, count = 4 (mV, own) | at most 14 | 6.228 (ff_hot) | whole circuit, drawn blocks extracted | met |
| testmode_error_short: the same with count = 2, pin kept off (mV, own) | at most 14 | 6.24 (ff_hot) | whole circuit, drawn blocks extracted | met |
| testmode_bias_vbn: vbn moved by a cable on the bias replica (mV, own) | at most 1 | 0.6107 (ss_cold) | whole circuit, drawn blocks extracted | met |
| testmode_bias_t_reset: reset delay with a cable on the bias replica (ns, own) | 80 to 150 | 136.9 (ss_cold) | whole circuit, drawn blocks extracted | met |
| testmode_bias_next: held error of the sample after a bias reading (mV, own) | at most 14 | 5.338 (ff_hot) | whole circuit, drawn blocks extracted | met |
| testmode_hold_request_stress: largest device voltage while hold_req moves (V, own) | at most 1.98 | 2.049 (ff_hot) | whole circuit, drawn blocks extracted | open |
| model_agreement_150: model against transistors, 150 ns into the hold (mV, own) | at most 0.3 | 0.2237 (ss_hot) | model | met |
| model_agreement_100: model against transistors, 100 ns into the hold (mV, own) | at most 2 | 1.492 (ss_hot) | model | met |
| model_settling: model's settling to 0.3 mV (ns, own) | at most 200 | 190.5 (ss_hot) | model | met |
| ota_gain: OTA gain, least of three output levels (dB, own) | at least 55 | 55.44 (ss_hot) | OTA and bias, extracted | met |
| ota_phase_margin: OTA phase margin (deg, own) | at least 65 | 68.55 (ff_hot) | OTA and bias, extracted | met |
| ota_pole_nmos: NMOS mirror pole over crossover (own) | at least 2 | 2.094 (ss_cold) | OTA and bias, extracted | met |
| ota_pole_nmos_budget: the same against the plan's budget (own), stretch | at least 4 | 2.094 (ss_cold) | OTA and bias, extracted | missed, stretch |
| ota_pole_pmos: PMOS mirror pole over crossover (own), stretch | at least 4.5 | 1.048 (ss_cold) | OTA and bias, extracted | missed, stretch |
| switch_ron_rst: S_rst on-resistance (Ohm, own) | at most 300 | 299.9 (ss_hot) | bootsw and fliparound, extracted | met |
| switch_ron_flip: S_flip on-resistance (Ohm, own) | at most 500 | 299.9 (ss_hot) | bootsw and fliparound, extracted | met |
| switch_ron_in: S_in on-resistance (Ohm, own) | at most 500 | 299.1 (ss_hot) | bootsw and fliparound, extracted | met |
| switch_stress: largest device voltage, switch bench (V, own) | at most 1.98 | 2.017 (ff_hot) | bootsw and fliparound, extracted | open |
| switch_boost: boost over vdd (own) | at most 0.8 | 0.7674 (ss_cold) | bootsw and fliparound, extracted | met |
| switch_leak: leakage into X (pA, own) | at most 400 | 119.6 (ff_hot) | bootsw and fliparound, extracted | met |
| switch_supply: switches' supply current (uA, own) | at most 3 | 1.19 (ff_hot) | bootsw and fliparound, extracted | met |
| phases_gap_min: least phase gap (ns, own) | at least 0.3 | 0.508 (ff_hot) | phasegen with bias and bootsw loads, extracted | met |
| phases_gap_max: largest phase gap (ns, own) | at most 3 | 1.549 (ss_cold) | phasegen with bias and bootsw loads, extracted | met |
| phases_t_reset: reset delay (ns, own) | 80 to 150 | 136.7 (ss_cold) | phasegen with bias and bootsw loads, extracted | met |
| phases_sample_delay: clk falling to p1e falling (ns, own) | at most 1.5 | 0.892 (ss_cold) | phasegen with bias and bootsw loads, extracted | met |
| phases_stretch: glitches in a stretched hold (own) | at most 0 | 0 | phasegen with bias and bootsw loads, extracted | met |
| phases_powerup: phase errors at power-up (own) | at most 0 | 0 | phasegen with bias and bootsw loads, extracted | met |
| phases_edge: slowest phase edge (ns, own) | at most 1 | 0.5323 (ss_cold) | phasegen with bias and bootsw loads, extracted | met |
| phases_skew: largest skew of a phase and its complement (ns, own) | at most 0.3 | 0.201 (ss_cold) | phasegen with bias and bootsw loads, extracted | met |
| phases_supply_current: phase generator supply current (uA, own) | at most 6 | 5.1 | phasegen with bias and bootsw loads, extracted | met |
| mux_settle: pin settling (ns, own) | at most 1000 | 380.5 (ss_hot) | tmux with bias and phasegen, extracted | met |
| mux_settle_mid: pin settling at mid-scale (ns, own) | at most 1000 | 633.5 (ss_cold) | tmux with bias and phasegen, extracted | met |
| mux_ron: mux on-resistance (Ohm, own) | at most 15000 | 1.214e+04 (ss_cold) | tmux with bias and phasegen, extracted | met |
| mux_pin_error: pin against vout into 10 MOhm (mV, own) | at most 1.5 | 1.098 (ss_cold) | tmux with bias and phasegen, extracted | met |
| mux_bbm_gap: break-before-make gap (ns, own) | at least 0.1 | 0.798 (ff_hot) | tmux with bias and phasegen, extracted | met |
| mux_kick: kick onto vout (mV, own) | at most 5 | 2.359 (ff_hot) | tmux with bias and phasegen, extracted | met |
| mux_in0_capacitance: disabled mux on vout (fF, own) | at most 270 | 232.9 (ss_hot) | tmux with bias and phasegen, extracted | met |
| powerdown_current: current in power-down (uA, own) | at most 1 | 0.5348 (tt) | whole circuit, drawn blocks extracted | met |
| powerdown_wake: first valid sample after power-down (mV, own) | at most 1 | 0.001 (ff_hot) | whole circuit, drawn blocks extracted | met |
| powerdown_stress: largest device voltage around pd edges (V, own) | at most 1.98 | 2.051 (ff_hot) | whole circuit, drawn blocks extracted | open |
| mux_replica: bias replica against the bias diode (mV, own) | at most 20 | 12.73 (ss_cold) | tmux with bias and phasegen, extracted | met |
| cable_held_change: held change with 100 pF parked at 0 V (mV, own) | at most 0.2 | 0.025 (ff_hot) | whole circuit, drawn blocks extracted | met |
| cable_pin_error: pin error at the end of the first stretch (mV, own) | at most 1.7 | 1.446 (ss_cold) | whole circuit, drawn blocks extracted | met |
| ota_pm_hold: hold-loop phase margin, OTA and bias (deg) | at least 60 | 69.57 (ff_hot) | OTA and bias, extracted | met |
| ota_cxv: OTA inn to out (fF, own) | at most 1 | 0 | OTA, extracted | met |
| sampler_cxv: sampler X to vout (fF, own) | at most 1 | 0.957 | fliparound, extracted | met |
| sampler_phase_x: six phase lines onto X (fF, own) | at most 1 | 0 | fliparound, extracted | met |

Five planted faults are caught in that run: the OTA's inputs swapped (`function_tt`), the
vout wire estimate typed in picofarads (the model's `model_settling`) and the sequencer's
test-pin registers on the falling edge (`seq_bench`) in `signoff/crehold.toml`, a pair drain
crossed in the OTA's layout in `signoff/core.toml` and S_rst wired to the bottom plate in the
flip-around network's layout in `signoff/sampler.toml`, both caught by LVS.
`signoff/blocks.toml` has no planted fault.

The open rows are listed in `signoff/pending`, each with its reason and best figure. They
are the four stress rows, one bump of the phase edges seen in four benches. `function_stress`
and `switch_stress` carry two recorded attempts each (`doc/attempts/`), and
`testmode_hold_request_stress` and `powerdown_stress` none of their own. The short-stretch
row `testmode_error_short` is met since its first recorded attempt
(`doc/attempts/testmode-error-short-1.md`).

Two make targets outside CI close the corners. `make mismatch` runs the offset bench with 30
fixed seeds at ss_cold, ss_hot and ff_hot, where mean plus and minus 3 sigma stays within
2.945 to 5.637 mV, and the held and psrr benches with 10 seeds at their worst corner, where
the worst seed reads 0.113 mV of held error, 0.197 % of gain error and 41.7 dB of supply
rejection. No row is missed (`doc/mismatch.md`, at commit f558ef4, with ota, bias,
fliparound, phasegen and tmux extracted). `make crossings` runs every block bench and the
function bench where the supply, temperature and passive ranges cross outside the locked corners
(`doc/crossings.md`, at commit 96ffc85, with the OTA and bias extracted and the sampler,
phase generator and test mux as schematics; it was not run on them drawn). The
function row reads 4.3 to 4.9 mV there, and the reset delay 93 to 121 ns. The two stress
rows and the OTA's stretch rows miss there as at the corners, and the phase generator's
supply current, a row set at tt, reads 7.9 uA at ff, high R and C, 1.98 V, 125 C. No other
row misses.

The design review is `doc/design_review.rst`, the design notes are in `doc/notes/`, and the
sizing table is `doc/sizing-table.md`.

The function bench at tt, drawn from the same CI run's waves (`benches/plot_function.py`):

![Function bench at tt](doc/plots/function_tt.png)

## Using it

You need ngspice 45, Magic, Netgen and KLayout, the SKY130 kit under `$PDK_ROOT`, Icarus
Verilog 13 (the release of ngspice's `libvvp`), Yosys, OpenROAD with its flow scripts in
`$FLOW_HOME`, Python 3 with the venv module, and the `signoff` command, which is the project's
sign-off tool and judges every figure against the specification's limits. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open
list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | draws every block, compiles the sequencer, runs the function bench at tt and draws `doc/plots/function_tt.png` (vin, vout and the phases) |
| `make test` | runs the unit tests, draws every block, compiles the sequencer, runs `signoff run` on `signoff/core.toml`, `signoff/sampler.toml`, `signoff/blocks.toml` and `signoff/crehold.toml` (it stops if `signoff/` holds another configuration), and prints `signoff/pending` |
| `make layout` | builds the ota, bias, bootsw, fliparound, phasegen (with its driver cell) and tmux GDS in `build/layout/` from their Magic scripts |
| `make layout-plots` | redraws `doc/plots/CELL_layout.png` for each of the six drawn cells, with the Python in `PYTHON_EXE`, which needs the klayout module |
| `make mismatch` | runs the offset, held and psrr benches under mismatch at the slow and fast corners and rewrites `doc/mismatch.md` |
| `make crossings` | runs each block bench at the crossings of the supply, temperature and passive ranges and rewrites `doc/crossings.md` |
| `make sizing` | characterises the kit devices at every corner and rebuilds `doc/sizing-table.md` |
| `make sizing-report` | prints the inversion level, gm/ID, VDSsat and fT of each biased device of the OTA, the bias and the phase generator |
| `make model-records` | runs the model at the four corners and rewrites `doc/model-records.md` and its plots |
| `make sequencer` | compiles the sequencer's RTL for ngspice's d_cosim |
| `make seq` | runs the sequencer's Icarus bench and reset test |
| `make datasheet` | rewrites the datasheet's tables from the four sign-off runs of the last `make test`, and the supply rejection plot (`RUN="..."` names the run) |
| `make flow` | takes the sequencer through the stock OpenROAD flow and prints its violations and slack |

Each command builds `.venv` from `requirements.txt` when it is missing, so a fresh clone
needs no other step. `make sim` was last run on a clean clone with an empty HOME at commit
4aca4fc, when only the OTA and bias were drawn: it built the venv, the layouts and the
sequencer and passed in 133 s. It has not been run on a clean clone since. `bash .ci/run`
installs the system packages it needs and runs `make test`, as CI does. On a clean clone with
an empty HOME it took 5,199 s of wall time on 8 cores on 2026-12-26 at commit 67f31dc, passed
224 unit tests, and ended SIGNOFF PASS for `signoff/core.toml`, `signoff/sampler.toml` and
`signoff/blocks.toml` and SIGNOFF OPEN for `signoff/crehold.toml`, with every failing item on
the open list. Signoff runs the benches in parallel, so a machine with fewer cores takes
longer.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: bias, ota, bootsw, fliparound, phasegen, tmux, crehold |
| rtl/ | the test-mode sequencer in SystemVerilog |
| tb/ | the sequencer's Icarus bench, reset test and their script |
| flow/ | the sequencer's stock-flow script, constraints and figure reader |
| model/ | the Python model, its block decks, its command bench and the long records |
| layout/ | the Magic scripts that draw the OTA, the bias mirror, the bootstrapped switch, the flip-around network, the phase generator and its driver cell, and the test mux, with their shared procedures |
| benches/ | ngspice decks and their post scripts |
| sizing/ | the inversion-level sizing code and its characterisation decks |
| signoff/ | the sign-off configurations (crehold for the whole circuit, core for the drawn OTA and bias, sampler for the drawn switch and flip-around network, blocks for the drawn phase generator and test mux), the locked limits and the open list |
| tests/ | unit tests, their cases and the planted faults |
| doc/ | datasheet, tester procedure, design review, design notes, attempt records, sizing, mismatch, crossings and model tables, and plots |
