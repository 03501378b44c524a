# Tester load on X at every sampling instant in test mode

The Crehold architecture (Blocks and ports) keeps `atest_en` high through track and hold in test mode. S_rst ties X to `vout` in track and the mux ties `vout` to the pin, so the tester's cable is on X at the sampling instant. The testmode bench (benches/testmode.sp, 100 pF on `atest`, `vout` selected) gives errors of 168 mV at tt and 188 mV at ss_hot in the signoff run of 2026-12-25, because the OTA cannot recharge the cable in the 270 ns track.

The fix belongs to the test-mode sequencer. With `vout` selected, it registers `hold_req` into `atest_en` on the rising clock edge, so the tester is connected only inside a stretched hold and is released as track starts. The testmode bench now runs the sequencer's RTL through ngspice's `d_cosim`, and the cable joins 230.8 ns into each stretched hold and leaves at the rising edge that ends it. The largest held error over the four corners is 5.91 mV at ff_hot (`signoff sim signoff/crehold.toml testmode --corner tt,ss_cold,ss_hot,ff_hot`, 2026-12-25, see the note "Test-mode error with a cable that has not settled").
