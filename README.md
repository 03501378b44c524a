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
it `count` periods later, so every other hold lasts 230 ns plus `count` periods (7.73 us at
15). `hold_req` moves only on falling edges, with a reset taken there too. `atest_en` and
`atest_sel` move only on rising edges, inside the reset. With `vout` selected, `atest_en` is
`hold_req` seen at the rising edge, so the tester's cable meets `vout` only inside a stretched
hold. The testmode, droop and cable benches run the RTL in ngspice through `d_cosim` (Icarus),
compiled by `make sequencer` before sign-off. The tester's steps are in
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

The schematics hold exactly the drawn devices, one instance a finger, with the pair's
shorted dummies and the MIM units, and the drawn blocks carry no wire estimates. The
capacitance between `inn` (X) and `out` of the OTA, which adds `Cxv/Cs` to the gain error, is
read from the simulated netlist as the own row `ota_cxv`. In the sampler the same script reads
the capacitance from X to `vout` (own row `sampler_cxv`, mostly the facing stripes of S_rst)
and the sum from the six phase lines onto X (own row `sampler_phase_x`). S_rst's
on-resistance sits just under its 300 Ohm bound at ss_hot on the C-only extraction that
sign-off uses, and an RC extraction of the same switch reads about 330 Ohm (see the design
note on the boost lost to the drawn gate node).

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

The areas come from the runs of @@AREARUN. The OTA's box is half empty, and packing it in
the top floorplan is open (`signoff/pending`).

![OTA layout](doc/plots/ota_layout.png)

![Flip-around network layout](doc/plots/fliparound_layout.png)

![Phase generator layout](doc/plots/phasegen_layout.png)

![Test mux layout](doc/plots/tmux_layout.png)

## Results

The table comes from `signoff run signoff/crehold.toml` and `signoff run signoff/core.toml`
in the clean-clone CI run of 2026-12-25 at commit 4b0830a (see Using it). Every analog bench
simulates the extracted OTA and bias mirror and the schematics of the other blocks. Figures
of the model bench are the model's, and the sequencer's come from its RTL (Icarus) and its
routed netlist (OpenROAD). Each cell is the worst figure over the corners of the row, with its
corner. The limits are the specification's, and rows marked own are the project's own. The
datasheet (`doc/datasheet.md`) has every row at every corner.

| Row | Limit | Worst | Source | Status |
|---|---|---|---|---|
| function_tt: largest held error at tt (mV) | at most 14 | 4.59 (tt) | transistors | met |
| function: largest held error (mV) | at most 14 | 5.83 (ff_hot) | transistors | met |
| held_error: end of hold against 1 us later (mV) | at most 1 | 0.105 (ss_hot) | transistors | met |
| gain_error (%) | at most 0.3 | 0.153 (ss_hot) | transistors | met |
| pm_track (deg) | at least 60 | 66.8 (ff_hot) | transistors | met |
| pm_hold (deg) | at least 60 | 68.8 (ff_hot) | transistors | met |
| psrr at 437.5 kHz (dB) | at least 30 | 41.7 (ff_hot) | transistors | met |
| offset, mean plus and minus 3 sigma of 30 samples (mV) | within 12 | 3.96 to 4.35 (tt) | transistors | met |
| supply_current (uA) | at most 450 | 195 (tt) | transistors | met |
| model_agreement, end of hold (mV) | at most 0.3 | 0.065 (ss_hot) | model against transistors | met |
| noise, held (uV rms, stretch) | at most 150 | 142 (ff_hot) | model, an estimate | met |
| droop over 7.5 us at 125 C (mV, stretch) | at most 2 | 0.47 (ff_hot) | transistors, sequencer RTL | met |
| seq_bench failures | 0 | 0 | RTL | met |
| seq_reset unknown outputs | 0 | 0 | RTL | met |
| flow_violations | 0 | 0 | routed | met |
| flow_setup_slack (ns) | at least 0 | 48.2 (slow) | routed | met |
| flow_hold_slack (ns) | at least 0 | 0.293 (fast) | routed | met |
| ota_pm_hold, drawn OTA and bias in the hold loop (deg) | at least 60 | 69.6 (ff_hot) | extracted OTA | met |
| ota_cxv, inn to out (fF, own) | at most 1 | 0 | extracted OTA | met |
| model_agreement_150, 150 ns into the hold (mV, own) | at most 0.3 | 0.164 (ss_hot) | model against transistors | met |
| model_settling to 0.3 mV (ns, own) | at most 200 | 189 (ss_hot) | model | met |
| hold_settling to 0.3 mV (ns, own) | at most 200 | 190 (ss_hot) | transistors | met |
| testmode_error with a 100 pF tester, count = 4 (mV, own) | at most 14 | 5.91 (ff_hot) | transistors, sequencer RTL | met |
| testmode_error_short, the same with count = 2 (mV, own) | at most 14 | 14.51 (ss_hot) | transistors, sequencer RTL | open |
| cable_held_change, 100 pF parked at 0 V (mV, own) | at most 0.2 | 0.006 (ss_cold) | transistors, sequencer RTL | met |
| cable_pin_error at the end of the stretch (mV, own) | at most 1.7 | 0.96 (ss_cold) | transistors, sequencer RTL | met |
| phases_t_reset (ns, own) | 80 to 150 | 95.2 (ff_hot) to 121.5 (ss_cold) | transistors | met |
| ota_gain, least of three output levels (dB, own) | at least 55 | 55.4 (ss_hot) | extracted OTA | met |
| ota_pole_nmos, NMOS mirror pole over crossover (own) | at least 2 | 2.09 (ss_cold) | extracted OTA | met |
| function_stress, largest device voltage (V, own) | at most 1.98 | 2.037 (ff_hot) | transistors | open, three attempts |
| switch_stress (V, own) | at most 1.98 | 2.004 (ff_hot) | transistors | open, three attempts |

Three planted faults are caught in that run: the OTA's inputs swapped (`function_tt`), the
vout wire estimate typed in picofarads (the model's `model_settling`) and the sequencer's
test-pin registers on the falling edge (`seq_bench`). A fourth, a pair drain crossed in the
OTA's layout, is caught by LVS in `signoff/core.toml`.

An earlier comparison of the extracted core with the schematic, at commit d5eed58 before the
reset delay and the test mux changed, showed the extraction moving the rows by little. The
held error grew by 0.019 mV, the gain error by 0.006 % and the hold settling by 9 ns, and
the supply rejection fell by 0.7 dB, while the phase margins rose by 0.5 to 0.6 degrees and
the NMOS pole ratio by 0.03. The capacitance from `inn` to `out` extracts as zero, so the gain
error keeps its finite-gain part alone.

The open rows are listed in `signoff/pending`, each with its reason and best figure. The
two stress rows carry records of three attempts each (`doc/attempts/`). The short-stretch
test-mode row has had no design attempt yet.

Two make targets outside CI close the corners on the same netlists. `make mismatch` runs the
offset bench with 30 fixed seeds at ss_cold, ss_hot and ff_hot, where mean plus and minus
3 sigma stays within 2.98 to 5.41 mV, and the held and psrr benches with 10 seeds at their
worst corner, where the worst seed reads 0.108 mV of held error, 0.160 % of gain error and
41.0 dB of supply rejection. No row is missed (`doc/mismatch.md`, at commit aff044f, before the
reset delay became a current ramp and the test mux gained its series resistor, neither of
which it was run on again). `make crossings` runs every block bench and the function bench
where the supply, temperature and passive ranges cross outside the locked corners
(`doc/crossings.md`). The function row reads 4.3 to 4.9 mV there, and the reset delay
93 to 121 ns. Only the two open stress rows miss, and the phase generator's supply current,
a row set at tt, reads 7.9 uA at ff, high R and C, 1.98 V, 125 C.

The design review is `doc/design_review.rst`, the design notes are in `doc/notes/`, and the
sizing table is `doc/sizing-table.md`.

![Function bench at tt](doc/plots/function_tt.png)

## Using it

You need ngspice 45, Magic, Netgen and KLayout, the SKY130 kit under `$PDK_ROOT`, Icarus
Verilog 13 (the release of ngspice's `libvvp`), Yosys, OpenROAD with its flow scripts in
`$FLOW_HOME`, Python 3 with the venv module, and the `signoff` command, which is the project's sign-off tool and
judges every figure against the specification's limits. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open list in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | draws the core, runs the function bench at tt and draws `doc/plots/function_tt.png` (vin, vout and the phases) |
| `make test` | runs the unit tests, draws the core and the sampler, runs `signoff run` on `signoff/core.toml`, `signoff/sampler.toml` and `signoff/crehold.toml`, and prints `signoff/pending` |
| `make layout` | builds the OTA, bias, bootsw and fliparound GDS in `build/layout/` from their Magic scripts |
| `make layout-plots` | redraws `doc/plots/CELL_layout.png` for each drawn cell |
| `make mismatch` | runs the offset, held and psrr benches under mismatch at the slow and fast corners and rewrites `doc/mismatch.md` |
| `make crossings` | runs each block bench at the crossings of the supply, temperature and passive ranges and rewrites `doc/crossings.md` |
| `make sizing` | characterises the kit devices at every corner and rebuilds `doc/sizing-table.md` |
| `make sizing-report` | prints the inversion level, gm/ID, VDSsat and fT of each biased device of the OTA, the bias and the phase generator |
| `make model-records` | runs the model at the four corners and rewrites `doc/model-records.md` and its plots |
| `make sequencer` | compiles the sequencer's RTL for ngspice's d_cosim |
| `make seq` | runs the sequencer's Icarus bench and reset test |
| `make datasheet` | rewrites the datasheet's tables and the supply rejection plot from the last `make test` |
| `make flow` | takes the sequencer through the stock OpenROAD flow and prints its violations and slack |

Each command builds `.venv` from `requirements.txt` when it is missing, so a fresh clone
needs no other step. On a clean clone with an empty HOME, `make sim` built the venv, the
layouts and the sequencer and passed in 133 s on 2026-12-25 at commit 4aca4fc, and in an
earlier test it stopped with an error when its deck was broken. `bash .ci/run` installs the system packages it needs and runs `make test`, as CI
does. On a clean clone with an empty HOME it took 1,511 s of wall time on 8 cores
on 2026-12-25 at commit 4b0830a, passed 196 unit tests and ended SIGNOFF PASS for
`signoff/core.toml` and SIGNOFF OPEN for `signoff/crehold.toml`, with every failing item on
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
| layout/ | the Magic scripts that draw the OTA, the bias mirror, the bootstrapped switch and the flip-around network |
| benches/ | ngspice decks and their post scripts |
| sizing/ | the inversion-level sizing code and its characterisation decks |
| signoff/ | the sign-off configurations (crehold for the whole circuit, core for the drawn OTA and bias, sampler for the drawn switch and flip-around network), the locked limits and the open list |
| tests/ | unit tests, their cases and the planted faults |
| doc/ | datasheet, tester procedure, design review, design notes, attempt records, sizing, mismatch, crossings and model tables, and plots |
