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
corner (phases bench):

| Event | Timing |
|---|---|
| clk rises to p1e rising (reset) | under 1 ns |
| p1e rising to p2 falling (`t_reset`) | 80 to 150 ns; 95 ns at ff_hot to 122 ns at ss_cold |
| p2 falling to p1 rising, p1e falling to p1 falling, p1 falling to p2 rising | 0.3 to 3 ns each |
| clk falling at the pin to p1e falling (sampling instant) | at most 1.5 ns; 0.61 ns at ss_cold |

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
@@PDTABLE

## Electrical characteristics

Figures come from the kit's transistors (every analog block as transistors, the OTA and bias
mirror simulated from their extracted layout), from the Python model where marked, or from the
sequencer's RTL and routed netlist. The rows and limits are those of `signoff/crehold.toml`
and `signoff/core.toml`.

<!-- characteristics: generated by doc/characteristics.py, do not edit by hand -->
The tables below come from the clean-clone CI run of 2026-12-25 at commit 4b0830a (signoff run of make test, 1,511 s wall time on 8 cores). Each cell is the worst value at that corner.

From `signoff run signoff/crehold.toml`:

| Row | Unit | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| function_tt | mV | at most 14 | 4.592 |  |  |  | whole circuit, extracted OTA and bias |
| function | mV | at most 14 | 4.592 | 3.529 | 3.822 | 5.825 | whole circuit, extracted OTA and bias |
| held_error | mV | at most 1 | 0.001 | 0.022 | 0.105 | 0.064 | whole circuit, extracted OTA and bias |
| gain_error | % | at most 0.3 | 0.1056 | 0.1208 | 0.1531 | 0.1243 | whole circuit, extracted OTA and bias |
| pm_track | deg | at least 60 | 70.38 | 73.07 | 75.4 | 66.76 | whole circuit, extracted OTA and bias |
| pm_hold | deg | at least 60 | 73.17 | 76.03 | 78.8 | 68.82 | whole circuit, extracted OTA and bias |
| psrr | dB | at least 30 | 42.33 | 43.36 | 44.28 | 41.66 | whole circuit, extracted OTA and bias |
| offset | mV | -12 to 12 | 3.96 to 4.35 (mean ± 3 sigma, 30 samples) |  |  |  | whole circuit, extracted OTA and bias |
| supply_current | uA | at most 450 | 195.5 |  |  |  | whole circuit, extracted OTA and bias |
| model_agreement | mV | at most 0.3 | 0.0138 | 0.0396 | 0.0647 | 0.0301 | model |
| noise (stretch) | uV rms | at most 150 | 124.1 | 115.3 | 142.2 | 142.5 | model |
| droop (stretch) | mV | at most 2 |  |  | 0.3654 | 0.4704 | whole circuit, extracted OTA and bias |
| seq_bench |  | at most 0 | 0 |  |  |  | RTL, Icarus |
| seq_reset |  | at most 0 | 0 |  |  |  | RTL, Icarus |
| flow_violations |  | at most 0 | 0 |  |  |  | routed, OpenROAD |
| flow_setup_slack | ns | at least 0 | 48.22 |  |  |  | routed, OpenROAD |
| flow_hold_slack | ns | at least 0 | 0.293 |  |  |  | routed, OpenROAD |
| function_stress | V | at most 1.98 | 1.883 | 1.805 | 1.698 | 2.037 | whole circuit, extracted OTA and bias |
| loop_operating_point | mV | at most 10 | 0.4635 | 0.488 | 0.6082 | 0.5427 | whole circuit, extracted OTA and bias |
| hold_settling | ns | at most 200 | 127.2 | 168.8 | 190.3 | 133.3 | whole circuit, extracted OTA and bias |
| testmode_error | mV | at most 14 | 4.56 | 4.345 | 4.003 | 5.909 | whole circuit, extracted OTA and bias |
| testmode_error_short | mV | at most 14 | 7.739 | 12.23 | 14.51 | 9.438 | whole circuit, extracted OTA and bias |
| model_agreement_150 | mV | at most 0.3 |  |  | 0.1636 |  | model |
| model_settling | ns | at most 200 | 139.1 | 169.8 | 188.7 | 156.8 | model |
| ota_gain | dB | at least 55 | 58.5 | 57.66 | 55.44 | 56.14 | extracted OTA and bias |
| ota_phase_margin | deg | at least 65 | 72.27 | 74.55 | 78.23 | 68.55 | extracted OTA and bias |
| ota_pole_nmos |  | at least 2 | 2.368 | 2.094 | 2.637 | 2.742 | extracted OTA and bias |
| ota_pole_nmos_budget (stretch) |  | at least 4 | 2.368 | 2.094 | 2.637 | 2.742 | extracted OTA and bias |
| ota_pole_pmos (stretch) |  | at least 4.5 | 1.136 | 1.048 | 1.269 | 1.245 | extracted OTA and bias |
| switch_ron_rst | Ohm | at most 300 | 138.1 | 191.7 | 258.6 | 143.7 | switches on transistors |
| switch_ron_flip | Ohm | at most 500 | 138 | 190 | 257.3 | 144.6 | switches on transistors |
| switch_ron_in | Ohm | at most 500 | 138.7 | 190.2 | 259.3 | 142.9 | switches on transistors |
| switch_stress | V | at most 1.98 | 1.848 | 1.656 | 1.662 | 2.004 | switches on transistors |
| switch_boost |  | at most 0.8 | 0.7661 | 0.7766 | 0.7727 | 0.756 | switches on transistors |
| switch_leak | pA | at most 400 | 0.9099 | 0.9 | 109.1 | 109.1 | switches on transistors |
| switch_supply | uA | at most 3 | 0.5398 | 0.5248 | 0.5424 | 1.097 | switches on transistors |
| phases_gap_min | ns | at least 0.3 | 0.491 | 0.836 | 0.69 | 0.362 | phase generator on transistors |
| phases_gap_max | ns | at most 3 | 0.757 | 1.19 | 1.176 | 0.565 | phase generator on transistors |
| phases_t_reset | ns | 80 to 150 | 106.2 | 121.5 | 119.8 | 95.2 | phase generator on transistors |
| phases_sample_delay | ns | at most 1.5 | 0.4 | 0.611 | 0.544 | 0.304 | phase generator on transistors |
| phases_stretch |  | at most 0 | 0 | 0 | 0 | 0 | phase generator on transistors |
| phases_powerup |  | at most 0 | 0 | 0 | 0 | 0 | phase generator on transistors |
| phases_edge | ns | at most 1 | 0.264 | 0.3599 | 0.3658 | 0.2403 | phase generator on transistors |
| phases_skew | ns | at most 0.3 | 0.075 | 0.145 | 0.099 | 0.046 | phase generator on transistors |
| phases_supply_current | uA | at most 6 | 4.422 |  |  |  | phase generator on transistors |
| mux_settle | ns | at most 1000 | 345.4 | 376.1 | 381.2 | 329.7 | test mux on transistors |
| mux_settle_mid | ns | at most 1000 | 279.9 | 500.7 | 308.2 | 268.6 | test mux on transistors |
| mux_ron | Ohm | at most 15000 | 2610 | 1.049e+04 | 3079 | 2319 | test mux on transistors |
| mux_pin_error | mV | at most 1.5 | 0.2291 | 0.8578 | 0.2801 | 0.2095 | test mux on transistors |
| mux_bbm_gap | ns | at least 0.1 | 0.977 | 2.005 | 1.619 | 0.524 | test mux on transistors |
| mux_kick | mV | at most 5 | 1.988 | 1.931 | 1.861 | 1.999 | test mux on transistors |
| mux_in0_capacitance | fF | at most 270 | 190.5 | 204.1 | 210.2 | 175.2 | test mux on transistors |
| cable_held_change | mV | at most 0.2 |  | 0.006 |  | 0.0004 | whole circuit, extracted OTA and bias |
| cable_pin_error | mV | at most 1.7 |  | 0.9632 |  | 0.32 | whole circuit, extracted OTA and bias |

From `signoff run signoff/core.toml`:

| Row | Unit | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| ota_pm_hold | deg | at least 60 | 73.42 | 76.29 | 79.2 | 69.58 | extracted OTA and bias |
| ota_cxv | fF | at most 1 | 0 |  |  |  | extracted OTA |
<!-- end of generated characteristics -->

The supply rejection row fits a sine to 32 held values while a 20 mV peak-to-peak, 437.5 kHz
tone rides on vdd. The plot below is the psrr bench at ff_hot, the worst corner
(`signoff sim signoff/crehold.toml psrr --corner ff_hot`, 2026-12-25).

![Supply rejection at ff_hot](plots/psrr_ff_hot.png)


## Known limits

Two of the project's own rows are not met. The largest voltage across any device oxide
reaches 2.037 V in the whole circuit and 2.004 V in the switch bench at ff_hot, and 2.080 V
at ss, 1.98 V, -40 C, against 1.98 V. Each is a 20 to 100 mV bump of 0.1 to 0.2 ns, where a
fast gate edge couples into a node that sits at a rail. Three recorded attempts each
(`doc/attempts/`) did not remove them, and they stand in `signoff/pending`. When `hold_req`
rises at ff_hot, the clock-gating NAND of the phase generator sees 2.02 V in the same way,
which no bench of the sign-off checks. The phase generator's supply current reaches 7.9 uA at
ff, high R and C, 1.98 V, 125 C, above its 6 uA share, which is set at tt. The reset delay
was not run under mismatch in sign-off. Twelve seeds at each end of its window gave 90 to
132 ns against 80 to 150 ns.

In test mode with short stretches, a tester cable that joins far from `vout` loads the held
output until it settles. With two-period stretches and 100 pF parked at 0 V, the held output
is off by up to 14.5 mV at ss_hot against the 14 mV of the test-mode row
(`testmode_error_short`, open). Stretches of four periods or more meet it.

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
the transistors' points, and a full-scale 437.5 kHz sine with its SINAD, HD2 and HD3.

![Held error over the input range](plots/model_range.png)

![Hold settling](plots/model_settling.png)

![Sine spectrum](plots/model_sine.png)

## Test mode

The sequencer stretches every other hold while `test_en` is high and `count` is above 0.

| Event | Timing |
|---|---|
| `hold_req` rises | at the falling clock edge that starts a hold |
| `atest_en` rises (vout selected, `count` of 4 or more) | at the next rising edge, 230 ns into the hold |
| `hold_req` falls | at the falling edge `count` periods after it rose |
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
to 100 pF may sit anywhere between the rails when it joins. The held value does not move,
but the pin needs most of one stretch to settle at ss_cold, so the tester discards the first
stretch (`doc/tester-procedure.md`).

With `bias_sel` high, `atest_en` follows `test_en` at rising edges and the pin shows a replica
of the bias diode, never `vbn` itself. The replica is a 4/4 um diode fed from the phase
generator's reference, a tenth of the bench current, at the bias diode's current density, and
it carries current only while it is selected. @@REPLICA

## Area

| Cell | Area (um2) | Source |
|---|---|---|
| ota (with Cc and Rz) | 35,003 | drawn, `ota.area_um2` of `signoff run signoff/core.toml` |
| bias | 2,921 | drawn, `bias.area_um2` |
| fliparound (Cs and three bootsw) | about 2,100 | estimate: 2 pF of MIM at 1,200 um2 and about 300 um2 a switch |
| phasegen | about 2,600 | estimate: about 120 small devices, ten 20/2 um units and 75 um2 of MIM |
| tmux | about 900 | estimate: two 160 um transmission gates, a 2 kOhm res_high_po and the break-before-make logic |
| whole IP | about 50,000 | the sum with 15 % for the top-level wiring, which is not drawn |
| crehold_seq | see the flow | placed and routed by the kit's stock flow, `flow/run.sh` |

![OTA layout](plots/ota_layout.png)
