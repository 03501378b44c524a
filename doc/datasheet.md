# Crehold track-and-hold

Crehold is a 2 MS/s track-and-hold for the monitoring ADC of a power-management chip on
SKY130, built from 1.8 V devices only. It samples `vin` (0.5 to 1.3 V, from a source of up to
1 kOhm) on a 2 pF MIM capacitor and drives the held value into the 2 pF capacitive DAC of a
SAR converter. It tracks for 270 ns and settles its output within 1 mV in the 230 ns hold
that follows. A test pin shows the held output or the bias voltage, and a test-mode sequencer
lets a tester stretch the hold to read droop and pedestal.

The core is a flip-around sampler around a symmetric OTA. In track the OTA is reset into unity
gain, so the top plate of Cs (node X) sits at `vcm` plus the OTA offset. The reset switch
opens first and fixes the charge on X, then the input switch opens, then the bottom plate of
Cs is turned onto `vout`. The OTA drives `vout` until X returns to `vcm` plus the same offset,
so `vout` equals the sampled input. The OTA's offset cancels and no capacitor ratio sets the
gain.

## Block diagram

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
 clk, rst_n, test_en, bias_sel, count --> crehold_seq --> hold_req, atest_en, atest_sel
```

Every switch is the same bootstrapped NMOS, whose gate follows its terminal `a` at a boost of
about 0.77 vdd. S_rst and S_flip track `vout`, so no bootstrap device touches X. The OTA's
gain devices are composite series-parallel transistors (PMOS m = 9 of 60/0.5 um units, NMOS
m = 11 of 4/1 um units) with 1:3 mirrors, and Cc sits in series with a res_high_po zero.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 2 MHz clock, high is track (270 ns), low is hold (230 ns) |
| hold_req | input | high stretches the hold; from `crehold_seq`, changes only after a falling clk edge |
| atest_en | input | connects the test pin; from `crehold_seq`, changes only after a rising clk edge |
| atest_sel | input | low selects `vout`, high selects the bias replica; from `crehold_seq` |
| pd | input | high powers the IP down, low in normal use; may change at any time |
| ibias | input | 10 uA bias current into the pin |
| vcm | input | 0.9 V common-mode level, drives gates only |
| vin | input | 0.5 to 1.3 V, from up to 1 kOhm |
| vout | output | held value, for the 2 pF DAC |
| atest | output | test pin, for a tester of at most 100 pF in parallel with 10 MOhm |

The test-mode sequencer `crehold_seq` (rtl/crehold_seq.sv) is synthesised with the chip's
logic and placed beside the IP.

| Port | Direction | Description |
|---|---|---|
| clk | input | the IP's clock |
| rst_n | input | reset, low active, taken on the falling clock edge |
| test_en | input | test mode |
| bias_sel | input | high puts the bias replica on the test pin |
| count[3:0] | input | stretch in clock periods, taken at the start of each stretch |
| hold_req, atest_en, atest_sel | output | to the IP's pins of the same names |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| clk frequency (high 270 ns, low 230 ns) | | 2 | | MHz |
| clk edges at the pin, 10 to 90 % | | 0.2 | | ns |
| ibias | | 10 | | uA |
| vcm | | 0.9 | | V |
| vin | 0.5 | | 1.3 | V |
| Source resistance at vin | | | 1 | kOhm |
| Load on vout | | 2 | | pF |
| pd, low for normal use | | 0 | | V |

## Operation

A track begins when `clk` rises. The reset switch closes while the flip switch is still
closed, so the OTA returns `vout`, X and the bottom plate B to `vcm`. After `t_reset` the flip
switch opens and the input switch closes, and Cs follows `vin` for the rest of the track. When
`clk` falls the reset switch opens first (the sampling instant), then the input switch, then
the flip switch closes and the hold begins. Every switch closes with its two terminals within
0.4 V of each other, and no charge of one sample survives into the next.

`t_reset` is timed by a copy of the bench current that charges a MIM up to `vcm`, so it
follows neither vdd nor the resistor corner. The phase generator keeps these times at every
corner (phases bench, clean-clone CI run at commit 67f31dc):

| Event | Timing |
|---|---|
| clk rises to p1e rising (reset) | under 1 ns |
| p1e rising to p2 falling (`t_reset`) | 80 to 150 ns; 101.8 ns at ff_hot to 136.7 ns at ss_cold |
| p2 falling to p1 rising, p1e falling to p1 falling, p1 falling to p2 rising | 0.3 to 3 ns each |
| clk falling at the pin to p1e falling (sampling instant) | at most 1.5 ns; 0.89 ns at ss_cold |

### Start-up

The bootstrap capacitors charge only on clock phases, and the reset delay's reference
charges about 4 pF from the bias current, which takes about 0.8 us after `ibias` arrives. A
track that starts before then stays in its reset, so no sample is taken early, and the output
sits at `vcm`. With vdd and the bias current present, the first two samples after vdd is final
are not valid. The function bench ramps vdd to end 10 ns into a track and judges the samples
from the third full period after vdd is final, taken 1.76 us after it, so that is the start-up
latency to count on at every corner.

### Power-down

Raise `pd` to turn the IP off for the chip's standby. The bias opens its input, so the
chip's reference current has no path, and pulls the bias diode and `vbn` to `vss`, which
leaves the OTA, the reset-delay reference and its comparator without current. The phase
generator holds track low whatever `clk` does, so S_rst and S_in stay open, S_flip stays
closed and no bootstrap capacitor sees an edge. The test mux opens both paths and its bias
replica is off. `pd` may move at any time, in track or in hold, with `clk` running.

Lower `pd` to wake the IP. The bias returns through its filter and the reset delay's
reference settles within about a microsecond, and the next track resets X, `vout` and B as
any track does. Count on the first sample whose track starts at least 1 us after `pd` falls.
Discard a sample whose track `pd` cut short or whose track began while `pd` was high.

| Figure | tt | ss_cold | ss_hot | ff_hot | Row |
|---|---|---|---|---|---|
| Current in power-down with clk running, from vdd and into ibias (uA) | 0.535 | 0.496 | 0.681 | 4.01 | `powerdown_current`, at most 1 at tt |
| of which into ibias (nA) | 0.11 | 0.10 | 0.27 | 0.29 | printed as `ibias_pd_ua` |
| First sample whose track starts 1 us after pd falls, against the same input 5 us later (mV) | 0 | 0 | 0 | 0.001 | `powerdown_wake`, at most 1, printed to 1 uV |
| Largest device voltage within 1.5 us of an edge of pd (V) | 1.903 | 1.713 | 1.718 | 2.051 | `powerdown_stress`, at most 1.98, open |

Each figure is the worse of power-down entered in track and entered in hold, from the
power-down bench of the clean-clone CI run at commit 67f31dc. The current at ss_hot and ff_hot
is leakage at 125 C, printed there, while the row is set at tt.

## Electrical characteristics

Figures come from the kit's transistors, from the Python model where marked, or from the
sequencer's RTL and routed netlist. Every analog block is simulated from its extracted layout:
the OTA, the bias mirror, the bootstrapped switch, the flip-around network, the phase
generator and the test mux. Only the wiring between blocks is an estimate, because the top
cell is not drawn. The rows and limits are those of `signoff/crehold.toml`,
`signoff/core.toml`, `signoff/sampler.toml` and `signoff/blocks.toml`.

<!-- characteristics: generated by doc/characteristics.py, do not edit by hand -->
The tables below come from the clean-clone CI run of 2026-12-26 at commit 67f31dc (make test, 5,199 s wall time on 8 cores). Each cell is the worst value at that corner.

From `signoff run signoff/crehold.toml`:

| Row | Unit | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| function_tt | mV | at most 14 | 4.85 |  |  |  | whole circuit, drawn blocks extracted |
| function | mV | at most 14 | 4.85 | 3.679 | 4.005 | 6.228 | whole circuit, drawn blocks extracted |
| held_error | mV | at most 1 | 0.002 | 0.024 | 0.108 | 0.069 | whole circuit, drawn blocks extracted |
| gain_error | % | at most 0.3 | 0.1507 | 0.1615 | 0.1955 | 0.1765 | whole circuit, drawn blocks extracted |
| pm_track | deg | at least 60 | 70.29 | 72.95 | 75.11 | 66.75 | whole circuit, drawn blocks extracted |
| pm_hold | deg | at least 60 | 73.04 | 75.87 | 78.64 | 68.54 | whole circuit, drawn blocks extracted |
| psrr | dB | at least 30 | 42.42 | 64.69 | 44.6 | 42.22 | whole circuit, drawn blocks extracted |
| offset | mV | -12 to 12 | 4.02 to 4.39 (mean ± 3 sigma, 30 samples) |  |  |  | whole circuit, drawn blocks extracted |
| supply_current | uA | at most 450 | 196.2 |  |  |  | whole circuit, drawn blocks extracted |
| model_agreement | mV | at most 0.3 | 0.0478 | 0.0275 | 0.0648 | 0.0277 | model |
| noise (stretch) | uV rms | at most 150 | 123.1 | 114.3 | 141 | 141.2 | model |
| droop (stretch) | mV | at most 2 |  |  | 0.3858 | 0.5004 | whole circuit, drawn blocks extracted |
| seq_bench |  | at most 0 | 0 |  |  |  | RTL, Icarus |
| seq_reset |  | at most 0 | 0 |  |  |  | RTL, Icarus |
| flow_violations |  | at most 0 | 0 |  |  |  | routed, OpenROAD |
| flow_setup_slack | ns | at least 0 | 48.19 |  |  |  | routed, OpenROAD |
| flow_hold_slack | ns | at least 0 | 0.291 |  |  |  | routed, OpenROAD |
| function_stress | V | at most 1.98 | 1.903 | 1.715 | 1.719 | 2.046 | whole circuit, drawn blocks extracted |
| loop_operating_point | mV | at most 10 | 0.4639 | 0.4884 | 0.6116 | 0.5487 | whole circuit, drawn blocks extracted |
| hold_settling | ns | at most 200 | 127.9 | 170.2 | 191.2 | 133.7 | whole circuit, drawn blocks extracted |
| testmode_error | mV | at most 14 | 4.734 | 4.176 | 4.161 | 6.228 | whole circuit, drawn blocks extracted |
| testmode_error_short | mV | at most 14 | 4.766 | 3.623 | 3.958 | 6.24 | whole circuit, drawn blocks extracted |
| testmode_bias_vbn | mV | at most 1 | 0.4924 | 0.6107 | 0.5568 | 0.4208 | whole circuit, drawn blocks extracted |
| testmode_bias_t_reset | ns | 80 to 150 | 116.6 | 136.9 | 131.2 | 102.6 | whole circuit, drawn blocks extracted |
| testmode_bias_next | mV | at most 14 | 4.056 | 2.901 | 3.042 | 5.338 | whole circuit, drawn blocks extracted |
| testmode_hold_request_stress | V | at most 1.98 | 1.88 | 1.698 | 1.693 | 2.049 | whole circuit, drawn blocks extracted |
| model_agreement_150 | mV | at most 0.3 | 0.0472 | 0.1306 | 0.2237 | 0.0174 | model |
| model_agreement_100 | mV | at most 2 | 0.689 | 0.555 | 1.492 | 1.198 | model |
| model_settling | ns | at most 200 | 131.5 | 173 | 190.5 | 129.4 | model |
| ota_gain | dB | at least 55 | 58.5 | 57.66 | 55.44 | 56.14 | OTA and bias, extracted |
| ota_phase_margin | deg | at least 65 | 72.27 | 74.55 | 78.23 | 68.55 | OTA and bias, extracted |
| ota_pole_nmos |  | at least 2 | 2.368 | 2.094 | 2.637 | 2.742 | OTA and bias, extracted |
| ota_pole_nmos_budget (stretch) |  | at least 4 | 2.368 | 2.094 | 2.637 | 2.742 | OTA and bias, extracted |
| ota_pole_pmos (stretch) |  | at least 4.5 | 1.136 | 1.048 | 1.269 | 1.245 | OTA and bias, extracted |
| switch_ron_rst | Ohm | at most 300 | 153.3 | 229.9 | 299.9 | 139.5 | bootsw and fliparound, extracted |
| switch_ron_flip | Ohm | at most 500 | 151.8 | 230.2 | 299.9 | 139.8 | bootsw and fliparound, extracted |
| switch_ron_in | Ohm | at most 500 | 152.1 | 229.7 | 299.1 | 136.2 | bootsw and fliparound, extracted |
| switch_stress | V | at most 1.98 | 1.85 | 1.714 | 1.684 | 2.017 | bootsw and fliparound, extracted |
| switch_boost |  | at most 0.8 | 0.7629 | 0.7674 | 0.7647 | 0.7506 | bootsw and fliparound, extracted |
| switch_leak | pA | at most 400 | 3.611 | 3.6 | 119.6 | 119.6 | bootsw and fliparound, extracted |
| switch_supply | uA | at most 3 | 0.6231 | 0.5979 | 0.6134 | 1.19 | bootsw and fliparound, extracted |
| phases_gap_min | ns | at least 0.3 | 0.699 | 1.219 | 0.973 | 0.508 | phasegen with bias and bootsw loads, extracted |
| phases_gap_max | ns | at most 3 | 0.986 | 1.549 | 1.514 | 0.729 | phasegen with bias and bootsw loads, extracted |
| phases_t_reset | ns | 80 to 150 | 116.2 | 136.7 | 130.8 | 101.8 | phasegen with bias and bootsw loads, extracted |
| phases_sample_delay | ns | at most 1.5 | 0.572 | 0.892 | 0.786 | 0.432 | phasegen with bias and bootsw loads, extracted |
| phases_stretch |  | at most 0 | 0 | 0 | 0 | 0 | phasegen with bias and bootsw loads, extracted |
| phases_powerup |  | at most 0 | 0 | 0 | 0 | 0 | phasegen with bias and bootsw loads, extracted |
| phases_edge | ns | at most 1 | 0.3727 | 0.5323 | 0.5065 | 0.3302 | phasegen with bias and bootsw loads, extracted |
| phases_skew | ns | at most 0.3 | 0.1 | 0.201 | 0.13 | 0.077 | phasegen with bias and bootsw loads, extracted |
| phases_supply_current | uA | at most 6 | 5.1 |  |  |  | phasegen with bias and bootsw loads, extracted |
| mux_settle | ns | at most 1000 | 344.7 | 375.5 | 380.5 | 329.2 | tmux with bias and phasegen, extracted |
| mux_settle_mid | ns | at most 1000 | 279.5 | 633.5 | 308.3 | 268 | tmux with bias and phasegen, extracted |
| mux_ron | Ohm | at most 15000 | 2618 | 1.214e+04 | 3092 | 2321 | tmux with bias and phasegen, extracted |
| mux_pin_error | mV | at most 1.5 | 0.2299 | 1.098 | 0.2811 | 0.2097 | tmux with bias and phasegen, extracted |
| mux_bbm_gap | ns | at least 0.1 | 1.432 | 2.899 | 2.356 | 0.798 | tmux with bias and phasegen, extracted |
| mux_kick | mV | at most 5 | 2.252 | 2.135 | 2.106 | 2.359 | tmux with bias and phasegen, extracted |
| mux_in0_capacitance | fF | at most 270 | 220.6 | 229.6 | 232.9 | 210.7 | tmux with bias and phasegen, extracted |
| powerdown_current | uA | at most 1 | 0.5348 |  |  |  | whole circuit, drawn blocks extracted |
| powerdown_wake | mV | at most 1 | 0 | 0 | 0 | 0.001 | whole circuit, drawn blocks extracted |
| powerdown_stress | V | at most 1.98 | 1.903 | 1.713 | 1.718 | 2.051 | whole circuit, drawn blocks extracted |
| mux_replica | mV | at most 20 | 12.33 | 12.73 | 5.029 | 7.118 | tmux with bias and phasegen, extracted |
| cable_held_change | mV | at most 0.2 |  | 0.0195 |  | 0.025 | whole circuit, drawn blocks extracted |
| cable_pin_error | mV | at most 1.7 |  | 1.446 |  | 0.32 | whole circuit, drawn blocks extracted |

From `signoff run signoff/core.toml`:

| Row | Unit | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| ota_pm_hold | deg | at least 60 | 73.42 | 76.29 | 79.2 | 69.57 | OTA and bias, extracted |
| ota_cxv | fF | at most 1 | 0 |  |  |  | OTA, extracted |

From `signoff run signoff/sampler.toml`:

| Row | Unit | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| switch_ron_rst | Ohm | at most 300 | 153.3 | 229.9 | 299.9 | 139.5 | bootsw and fliparound, extracted |
| sampler_cxv | fF | at most 1 | 0.957 |  |  |  | fliparound, extracted |
| sampler_phase_x | fF | at most 1 | 0 |  |  |  | fliparound, extracted |

From `signoff run signoff/blocks.toml`:

| Row | Unit | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| phases_t_reset | ns | 80 to 150 | 116.4 | 136.8 | 131 | 102.4 | phasegen with bias and bootsw loads, extracted |
| phases_gap_min | ns | at least 0.3 | 0.664 | 1.168 | 0.925 | 0.48 | phasegen with bias and bootsw loads, extracted |
| mux_ron | Ohm | at most 15000 | 2618 | 1.214e+04 | 3092 | 2321 | tmux with bias and phasegen, extracted |
| mux_bbm_gap | ns | at least 0.1 | 1.432 | 2.899 | 2.356 | 0.798 | tmux with bias and phasegen, extracted |
<!-- end of generated characteristics -->

The supply rejection row fits a sine to 32 held values while a 20 mV peak-to-peak, 437.5 kHz
tone rides on vdd. The plot below is the psrr bench at ff_hot, the worst corner, from the same
CI run. At ss_cold the held values scatter by 29 uV rms about the fit, more than the 5.8 uV
tone that the fit finds there, so that corner's 64.7 dB says only that the rejection there is
far above 30 dB (a fit of the 32 values of that run's log, outside sign-off).

![Supply rejection at ff_hot](plots/psrr_ff_hot.png)


## Known limits

Four of the project's own rows are not met. The largest voltage across any device oxide
reaches 2.046 V in the function bench, 2.017 V in the switch bench, 2.049 V in the test-mode
bench while `hold_req` moves and 2.051 V in the power-down bench, all at ff_hot (clean-clone
CI run at commit 67f31dc), against 1.98 V. Each is a bump of 0.1 to 0.2 ns, where a fast gate
edge couples into a node that sits at a rail: at the sampling instant's phase edges in the
function and switch benches, and at the same edges in the first tracks after `hold_req` or
`pd` moves. `make crossings` (commit 96ffc85, with the sampler, the phase generator and the
test mux as schematics) gave 2.080 V in the function bench and 2.039 V in the switch bench
at ss, 1.98 V, -40 C. The function and switch rows carry two recorded attempts each
(`doc/attempts/`), and all four stand in `signoff/pending`. The same crossing run gave the
phase generator's supply current as 7.9 uA at ff, high R and C, 1.98 V, 125 C, above its
6 uA share, which is set at tt.

S_rst's on-resistance reads 299.9 Ohm at ss_hot against its 300 Ohm bound on the C-only
extraction that sign-off uses (clean-clone CI run at commit 67f31dc). The switch bench on an
RC extraction of the same layout read 328 Ohm at ss_hot, from the resistance of the stripes,
vias and straps (commit 8e09313, outside sign-off, `doc/notes/bootsw-drawn-gate-load.md`).

The reset delay was not run under mismatch in sign-off. Twelve seeds at each end of its
window gave 90 to 132 ns against 80 to 150 ns, on the phase generator's schematic before it
was drawn.

## Model and long records

A Python model (`model/`) predicts the held output from block figures that the model bench
takes, at each corner, from decks of the OTA, the bias and one bootstrapped switch: the OTA's
output current curve for slewing, its gain at three output levels, its mirror poles, Cc and
Rz for settling, S_rst's charge into X for the pedestal, the coupling from X to `vout` read
from the extracted OTA for the gain, and the OTA's noise density from `.noise`. None is fitted
to a whole-circuit run. The same bench runs two samples (1.3 V after 0.5 V and the reverse)
on the transistors, and its rows compare them: `model_agreement` at the end of the hold and
`model_agreement_150` 150 ns into it, where about 1 mV of settling is left. The held-noise
figure is an estimate, because ngspice has no periodic noise analysis.

Records too long for sign-off use the model, in `doc/model-records.md` (`make
model-records`): the held error over the input range, the held error against hold time beside
the transistors' points, and a full-scale 437.5 kHz sine with its SINAD, HD2 and HD3. They
were made at commit d7247dc, on the extracted OTA and bias with the other blocks as
schematics and before the model's settling changed (design review, E2), and have not been
made again since.

![Held error over the input range](plots/model_range.png)

![Hold settling](plots/model_settling.png)

![Sine spectrum](plots/model_sine.png)

## Test mode

While `test_en` is high and `count` is above 0, the sequencer stretches every hold, with one
270 ns track between stretches, so no normal sample is taken while test mode lasts.

| Event | Timing |
|---|---|
| `hold_req` rises | at the falling clock edge that starts a hold |
| `atest_en` rises (vout selected, `count` of 4 or more) | at the next rising edge, 230 ns into the hold |
| `hold_req` falls | at the falling edge `count` periods after it rose |
| `hold_req` rises again | at the falling edge after the 270 ns track that follows |
| `atest_en` falls | at the rising edge that ends the stretch, inside the reset |
| stretched hold | 230 ns plus `count` periods, 7.73 us at `count` = 15 |
| `atest_sel` | `bias_sel` seen at each rising edge |

The sequencer puts `vout` on the pin only in stretches of four periods or more (`count` of 4
to 15). A 100 pF cable parked far from `vout` needs about 2 us on the pin before the held
value is back within the function limit, so with `count` of 1 to 3 the holds are stretched
but the pin stays off. Reset (`rst_n` low) acts on `hold_req` at a falling edge only, so a
reset inside a stretched hold never makes a short track. Lowering `test_en` inside a stretch
ends it in the same way: `hold_req` falls at the next falling clock edge, the hold ends at
the rising edge after it, and `atest_en` falls there, inside the reset. A tester cable of up
to 100 pF parked at 0 V when it joins, the only parking that the cable bench runs, moves the
held value by at most 0.025 mV (row `cable_held_change`). A cable parked near vdd at
125 C does move the held value of the first stretch: it lifts `vout` while it discharges, X
follows through Cs, and X loses charge to leakage at that temperature. The pin also needs
most of one stretch to settle at ss_cold, so the tester discards the first stretch for both
reasons (`doc/tester-procedure.md`).

With `bias_sel` high, `atest_en` follows `test_en` at rising edges and the pin shows a replica
of the bias diode, never `vbn` itself. The replica is a 4/4 um diode fed from the phase
generator's reference, a tenth of the bench current, at the bias diode's current density, and
it carries current only while it is selected. The replica sits 5.0 to 12.7 mV
below the bias diode (row `mux_replica`), and the pin reads it at 0.551 V at ff_hot to
0.673 V at ss_cold into the tester's 10 pF and 10 MOhm. A 100 pF cable parked at 0 V or at
1.3 V on the pin moves `vbn` by at most 0.61 mV (row `testmode_bias_vbn`), keeps the reset
delay within 102.6 to 136.9 ns (row `testmode_bias_t_reset`), and leaves the next sample
within 5.34 mV (row `testmode_bias_next`). These figures come from the clean-clone CI run at
commit 67f31dc.

## Area

| Cell | Area (um2) | Source |
|---|---|---|
| ota (with Cc and Rz) | 35,003 | drawn, `ota.area_um2` of `signoff run signoff/core.toml` |
| bias | 3,273 | drawn, `bias.area_um2` of `signoff run signoff/core.toml` |
| bootsw | 468 | drawn, `bootsw.area_um2` of `signoff run signoff/sampler.toml`, three of them inside fliparound |
| fliparound (Cs and three bootsw) | 3,151 | drawn, `fliparound.area_um2` of `signoff run signoff/sampler.toml` |
| phasegen | 2,294 | drawn, `phasegen.area_um2` of `signoff run signoff/blocks.toml` |
| tmux | 880 | drawn, `tmux.area_um2` of `signoff run signoff/blocks.toml` |
| whole IP | about 51,300 | estimate: the five top-level cells (44,601) with 15 % for the top-level wiring, which is not drawn |
| crehold_seq | see the flow | placed and routed by the kit's stock flow, `flow/run.sh` |

The drawn areas are each cell's `area_um2` in the sign-off runs of the clean-clone CI run at
commit 67f31dc.

![OTA layout](plots/ota_layout.png)
