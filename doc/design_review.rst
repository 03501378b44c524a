Design review
=============

The plan was reviewed against the specification before any design work, by reading and
hand calculation, and a second reading added two cases on test mode and on the extracted
core (T1 and T2). A review of the first circuit added C1 to C5, and runs of the reset
delay's redesign as a current ramp found D1 to D3, which no separate review recorded. Each finding below has the
failing case, its severity, the fix and the bench, row or test that covers it now. Figures
that come from a run name it or the row that prints them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A degenerated pair leaves the class-A OTA short of gain. At ss_hot with vout at 1.3 V
       the PMOS output composite has only 0.32 V across it, and the planned m = 3 to 5
       composites gave 45 to 52 dB in the first OTA bench runs at ss_hot (see the note on
       OTA gain below 55 dB).
     - Blocks the gain error row
     - No degeneration, pair near if = 1. PMOS composites of m = 9 with 0.5 um units and
       NMOS composites of m = 11 with 4/1 um units, with a res_high_po zero in series with Cc
       (the plan's fallback). The Early voltage of the PMOS composite at 0.32 V and 125 C is
       measured first by the sizing code.
     - ``ota_gain`` (OTA bench, every corner), ``gain_error``, ``sizing.early`` and
       ``doc/sizing-table.md``. ``ota_gain`` is met by 0.4 dB at ss_hot on the extracted core.
   * - R2
     - The mirror pole misses the crossover when it is budgeted from ``fT/(1+B)`` and
       compared across corners. With 0.5 um PMOS units the pole sits near 1.3 ``fc``.
     - Costs both phase-margin rows
     - Each pole is compared with the crossover at the same corner, from the mirror node's
       full capacitance. The PMOS pole is cancelled by the Rz zero, and the NMOS pole is held
       to at least twice the crossover by its own row.
     - ``pm_track``, ``pm_hold`` (loop bench), ``ota_phase_margin``, ``ota_pole_nmos``
       (OTA bench), ``ota_pm_hold`` (drawn core). With 4/1 um NMOS units of m = 11, the
       third attempt, ``ota_pole_nmos`` reads 2.09 at ss_cold on the extracted core.
   * - R3
     - In hold X has no DC path, and a closed bootstrapped switch has none to its gate, so
       an AC analysis at the operating point reads an open loop.
     - Costs ``pm_hold`` at every corner
     - The loop bench charges the bootstraps in a transient, then gives X and each boosted
       gate a 100 MOhm path to the level found there. 10 GOhm failed at 125 C against
       100 pA of leakage. Loop gain by double injection at X.
     - ``loop_operating_point`` (X within 10 mV of vcm), ``pm_track``, ``pm_hold``
   * - R4
     - A switch closing across a full-scale step overstresses its oxide, up to 2.58 V on
       S_in at ff_hot by hand calculation.
     - Costs lifetime margin
     - Track starts with a reset that ties vout, X and B before S_in closes. Boost at most
       0.8 vdd. Each device's largest ``|VGS|``, ``|VGD|`` and ``|VDS|`` is checked, gate to
       bulk not counted while the channel is on.
     - ``function_stress``, ``switch_stress``, ``switch_boost``. Both stress rows are
       pending, see ``signoff/pending``.
   * - R5
     - The first samples use empty bootstrap capacitors and a starved tail.
     - Costs ``function`` and ``offset``
     - Every deck starts with clk low and runs two full periods at final vdd before it
       counts. The vbn filter is 30 ns. The function deck's vdd ramp ends 10 ns into the
       first track and three samples are discarded.
     - Function deck (prints vbn and the boost nodes at the first counted hold), offset deck
   * - R6
     - Settling was budgeted on a single pole. An underdamped loop at 8 MHz leaves only
       1 ns of margin in the hold.
     - Costs margin on ``held_error``
     - Cc reduced to 16 pF so the crossover is near 9 MHz at ss_hot. The hold step is
       measured on the whole circuit.
     - ``hold_settling`` (at most 200 ns to 0.3 mV), ``held_error``
   * - R7
     - Test-mode outputs switched at the sampling instant disturb the sample. An
       asynchronous reset during a stretched hold gives a runt track.
     - Breaks the tester's reading of pedestal and droop
     - ``atest_en`` and ``atest_sel`` change on the rising edge, the mux breaks before it
       makes, and reset acts on ``hold_req`` only at a falling edge.
     - ``seq_bench``: the sequencer's self-checking bench asserts that ``hold_req`` never
       moves with clk high, through reset pulses in a stretched hold, and that ``atest_en``
       and ``atest_sel`` never move with clk low. The testmode deck enters and leaves test
       mode and prints the sample on each side (2.7 to 4.9 mV before, 2.9 to 5.2 mV after,
       ``signoff sim`` at the four corners). The planted fault
       ``seq_test_pin_on_falling_edge`` is caught by ``seq_bench``.
   * - R8
     - A bootstrap device at X would leak 0.2 to 0.6 nA at ff and 125 C.
     - Risks droop
     - S_rst's gate tracks vout, so only S_rst's main device and the OTA gate touch X.
     - ``droop`` (prints the current into X), ``switch_leak``
   * - T1
     - The binding rows are judged on the schematic OTA. A 4 fF coupling from X to the
       OTA output in the drawn core lies in parallel with Cs in hold and adds 0.2 % of gain
       error with the same sign as the finite-gain error.
     - Costs ``gain_error`` once drawn
     - The OTA and the bias mirror are drawn, and ``signoff/crehold.toml`` gives both
       their ``layout`` keys, so every bench of every row simulates their extracted
       netlists at every corner.
     - Every row of ``signoff/crehold.toml`` (README, Results, Extracted column)
   * - T2
     - In test mode ``atest_en`` stays high through track, so S_rst, vout and the mux tie
       X to the tester's cable at every sampling instant. With 100 pF on the pin the
       testmode deck gives errors of 171 to 190 mV over the four corners on the extracted
       core (clean-clone CI run of 2026-12-25).
     - Gives the tester a false pedestal
     - With vout selected, the sequencer registers ``hold_req`` into ``atest_en`` on the
       rising clock edge, so the load is connected only inside a stretched hold.
     - ``testmode_error``: the testmode deck runs the sequencer's RTL through d_cosim
       with 100 pF on the pin and reads 4.0 to 5.9 mV over the four corners (clean-clone CI
       run of 2026-12-25 at commit 4b0830a).
       With two-period stretches (``testmode_error_short``) a cable parked at 0 V has not
       settled when the held output is read, 14.5 mV at ss_hot, listed in
       ``signoff/pending``.
   * - C1
     - Magic's cap_mim_m3_1 generator draws at most 30 by 30 um, while Cc was one
       89.5 um plate and the bias filter one 31.5 um plate. Neither could be drawn as
       written, and an array of units would not have matched the one-device schematic.
     - Blocks the drawn core
     - Cc is nine units of 29.83 um and the bias filter two units of 22.27 um, in the
       schematic and the layout alike.
     - LVS of ``ota`` and ``bias`` in ``signoff/core.toml``
   * - C2
     - On a fresh clone ``make sim`` needed the venv that only the CI script built, and a
       leading ``-`` hid a failed simulation and plotted whatever raw file was left.
     - Costs a new user's first run
     - The Makefile builds ``.venv`` from ``requirements.txt`` when it is missing or
       older, and ``make sim`` stops when its simulation fails.
     - ``make sim`` and ``make test`` on a clean clone with an empty HOME (README, Using
       it)
   * - C3
     - A capacitance between the OTA's ``inn`` (X) and ``out`` holds no charge in track
       but lies in parallel with Cs in hold, which lowers the gain by ``Cxv/Cs``, 0.05 %
       per fF. With 0.151 % from finite gain at ss_hot on the schematic, 3 fF reaches the
       0.3 % row.
     - High, costs ``gain_error``
     - Cxv is budgeted at 1 fF. ``inn`` leaves the pair on its lower gate bar, about
       100 um from ``out`` and Cc, with the substrate rings of the pair and the tail
       between them.
     - ``ota_cxv`` in ``signoff/core.toml`` (read from the simulated netlist), and
       ``gain_error`` on the extracted core. The model bench reads Cxv and the X node's
       wiring from the simulated netlist and adds ``Cxv/Cs`` to its gain term, judged by
       ``model_agreement`` at every corner.
   * - C4
     - In the review's own decks, at ff_hot the tmux's in0 gate closes at under 0.3 kOhm
       onto a 100 pF tester cable parked at 0 V while ``vout`` holds 1.3 V. ``vout``
       shares charge toward 0.2 V, the OTA takes about 0.85 us to recover, and X follows
       through Cs to about -0.1 V, where S_rst's main device conducts into X and leaves
       0.5 to 1.4 mV on the sample. At ss_cold the 12.4 kOhm path needs about 8 us to bring
       the cable within 0.1 mV. The benches' 10 pF cable hides both.
     - Corrupts the tester's pedestal reading
     - The current into the cable is limited to what the OTA can supply, or the tester
       procedure parks the cable near mid-scale first. The datasheet states the cable
       limit and its time constant.
     - The cable bench runs the sequencer with a 100 pF cable parked at 0 V at ss_cold and
       ff_hot, at 0.9 and 1.3 V. With the first mux the held value moved 0.41 mV at ff_hot.
       A 2 kOhm res_high_po in the in0 path and a 160 um gate keep X at 0.23 V or above,
       and ``cable_held_change`` reads at most 0.006 mV, ``cable_pin_error`` at most
       0.96 mV against 1.7 mV (clean-clone CI run of 2026-12-25). The tester procedure
       discards the first stretch.
   * - C5
     - Every track starts with a reset to ``vcm``, so the locked agreement figure at the end
       of the hold sees only 0.002 to 0.073 mV of settling residue in the review's own
       decks. A model with a crossover
       30 % low at ss_hot, or with no slewing, still meets 0.3 mV while its held error
       against hold time is wrong.
     - Costs the model's long records
     - The locked figure stays. An own row compares the model with the transistors at
       150 ns into the hold at ss_hot, where about 1 mV of residue is left, against 0.3 mV,
       and prints the 100 ns figure.
     - ``model_agreement_150`` at ss_hot (0.164 mV in the clean-clone CI run of
       2026-12-25), with ``agreement_100_mv`` printed.
       A slew-then-two-pole settling model missed it by 1.31 mV, because the Rz zero on the
       PMOS mirror pole leaves a slow tail, so the model's settling uses the OTA's measured
       current curve, both mirror paths and Rz.
   * - D1
     - The reset delay's ramp current and comparator offset vary over mismatch. In 30 seeded
       runs of the phases deck at ff, low R and C, 1.62 V, -40 C the delay had a sigma of
       4.95 ns, so mean minus 3 sigma was 79 ns against the 80 ns floor.
     - Costs ``phases_t_reset`` margin
     - The PMOS mirror is 4/4 um and the comparator's pair and loads 4/1 and 2/1 um. Twelve
       seeds at each end of the window gave a sigma near 3 ns and 90 to 132 ns.
     - ``phases_t_reset`` at every corner and ``make crossings``. No CI bench runs the phases
       deck under mismatch (doc/notes/reset-delay-at-rc-crossings.md).
   * - D2
     - The ramp went on charging to the rail after it crossed ``vcm``, which put 1.99 V
       across the charging switch and the emptying nfet at ff, 1.98 V.
     - Adds to the open stress row
     - A PMOS gated by ``reset_done`` stops the ramp a few tens of millivolts above ``vcm``.
     - ``function_stress`` (the stress table of the function bench)
   * - D3
     - The 3.4 pF of the reference chain on the bias diode's node delays start-up. With the
       bench current arriving with vdd, the first reset does not end until about 0.8 us.
     - Cosmetic, safe (no sample is taken while the reset lasts)
     - The datasheet states the start-up latency from the bias current.
     - Datasheet, Start-up
   * - E1
     - With ``bias_sel`` high the tmux joined the test pin, and up to 100 pF of tester cable,
       to ``vbn``, which sits behind about 14 kOhm and 2 pF. In the review's own deck at tt
       (extracted OTA and bias, not reproduced here) a cable left at 1.3 V lifted ``vbn``
       from 0.628 V to 1.247 V and the supply current to 3.11 mA, and a cable at 0 V was
       estimated to starve the tail and the reset-delay reference until sampling stopped.
     - High, stops sampling
     - ``vbn`` never reaches the pin. The tmux's second input is a 4/4 um replica of the bias
       diode at the phase generator's reference current, a tenth of the bench current, fed
       only while the in1 path is asked for.
     - ``testmode_bias_vbn``, ``testmode_bias_t_reset`` and ``testmode_bias_next``: the
       testmode bench with ``bias_sel`` high and a 100 pF cable parked at 0 V and at 1.3 V,
       at every corner. ``mux_replica``: the mux bench takes its in1 from the replica.
       In the clean-clone CI run at commit 67f31dc ``vbn`` moves by
       at most 0.61 mV, the reset delay stays within 102.6 to 136.9 ns, the next sample is
       within 5.34 mV, and the replica sits 5.0 to 12.7 mV below the bias diode.
   * - E2
     - The model's settling was judged 150 ns into the hold at ss_hot alone, while ff_hot
       read 0.291 mV against 0.3 mV, and 100 ns into the hold the model was 5.0 to 7.5 mV
       away from the transistors at every corner (clean-clone CI run of 2026-12-25 at commit
       4b0830a).
     - Costs the datasheet's settling curve
     - Each mirror's pole follows its diode's measured transconductance, the hold starts
       from the state that the reset switch deck measures at the flip, each side of the OTA
       slews at its own limit, and the NMOS mirror's pole is split from the PMOS outputs'
       lag. Three recorded attempts (doc/attempts/model-agreement-100-1.md to -3.md).
     - ``model_agreement_150`` at every corner and ``model_agreement_100`` (at most 2 mV) at
       every corner. In the clean-clone CI run at commit 67f31dc they read at most
       0.224 mV and 1.49 mV, both at ss_hot.
   * - E3
     - The first record of each stress row described the design as first built, so only two
       real attempts stood behind each ``out_of_reach``, and no record named its commit.
     - Costs the release's trust in the records
     - The records name their commits, the first is counted as no attempt, and
       ``out_of_reach`` is removed, so ``function_stress`` and ``switch_stress`` stay pending
       with their best figures. The stress while ``hold_req`` moves has a row of its own. The
       short-stretch test-mode row got its first attempt: the sequencer keeps the pin off in
       stretches of fewer than four periods (doc/attempts/testmode-error-short-1.md).
     - ``testmode_hold_request_stress`` (testmode bench), ``testmode_error_short``,
       ``signoff/pending``. In the clean-clone CI run at commit 67f31dc
       ``testmode_error_short`` reads at most 6.24 mV (ff_hot) and the four stress rows
       2.017 to 2.051 V at ff_hot, all four pending.
   * - E4
     - Documents said less than the run: two unmet own rows counted where there were three,
       stretch rows missing from the README, a 0.4 mV pedestal spread where the run gave
       about 0.2 mV, figures without their runs, a datasheet build that dropped a row with
       no values, a constant tone amplitude in the psrr deck, and a machine's path as the
       default ``PYTHON_EXE``.
     - Costs the reader's trust
     - Each corrected. The datasheet build fails on a row with no values, the psrr deck
       measures its tone on ``vdd``, and the Makefile takes ``PYTHON_EXE`` from the
       environment and stops with a message without it.
     - ``tests/test_characteristics.py`` (a values file with a row missing fails), the
       psrr bench's log, ``make layout-plots`` with no ``PYTHON_EXE``. 224 unit tests passed in the
       clean-clone CI run at commit 67f31dc.
   * - E5
     - The OTA's 35,003 um2 box holds about 17,600 um2 of devices and Cc, and the whole IP
       was estimated at about 50,000 um2.
     - Costs area
     - Open. The top floorplan, which is not drawn yet, is to pack the OTA's box, with no
       stacked MIM (P5), aiming at 30,000 um2 for the whole IP.
     - Each drawn cell's ``area_um2`` in the README. Listed in ``signoff/pending``.
   * - E6
     - Both pair dummies sit on ``n1`` (6.2 fF to ``vss`` against 2.1 fF on ``n2``), and every
       PMOS composite's source unit sits in the left half of its row, so the 1:3 ratio sees
       a linear gradient. The figures are the review's, not reproduced here.
     - Low, becomes OTA offset, which the flip-around cancels
     - Open, for the OTA's next drawing: dummies split between the sides and source units
       mirrored about each row's centre.
     - Listed in ``signoff/pending``.
   * - E7
     - Tables from a run with only the OTA and bias extracted; "every other hold" and a cable
       "anywhere between the rails" were untrue.
     - Costs the reader's trust
     - Tables rebuilt, sentences corrected.
     - ``make datasheet`` from the CI run at 67f31dc.
   * - P2
     - signoff builds a cell's schematic only from its own file, the other listed cells and
       the kit, so an unlisted bootsw would leave fliparound without its switches and stop
       every bench that places the sampler.
     - High
     - bootsw stays listed with its own layout wherever fliparound is. fliparound's
       extraction holds its three switches flat, and the switch bench and the model's switch
       deck place the drawn bootsw alone.
     - Every bench of ``signoff/crehold.toml`` runs with ota, bias, bootsw, fliparound,
       phasegen and tmux extracted. In the clean-clone CI run at commit 67f31dc every bench ran
       and printed every figure.
   * - P4
     - Power-down that pulls ``ibias`` to ``vss`` would sink the chip's 10 uA reference,
       unseen by a row that reads ``vdd`` alone.
     - Medium
     - A 4/0.5 um switch between the ``ibias`` pin and the bias diode opens in power-down,
       behind a guard device with its gate at ``vdd`` that keeps the switch's drain a
       threshold below the pin. The diode's node and ``vbn`` are pulled to ``vss``.
     - ``powerdown_current`` adds the current into ``ibias`` to that from ``vdd`` and prints
       both (``idd_pd_ua``, ``ibias_pd_ua``). In the clean-clone CI run at commit 67f31dc the sum reads
       0.535 uA at tt, of which 0.11 nA flows into ``ibias``.
