# Tester load on X at every sampling instant in test mode

The Crehold architecture (Blocks and ports) keeps `atest_en` high through track and hold in test mode. S_rst ties X to `vout` in track and the mux ties `vout` to the pin, so the tester's cable is on X at the sampling instant. The testmode bench (benches/testmode.sp, 100 pF on `atest`, `vout` selected) gives errors of 168 mV at tt and 188 mV at ss_hot in the signoff run of 2026-12-25, because the OTA cannot recharge the cable in the 270 ns track.

The fix belongs to the test-mode sequencer, which is not built yet. With `vout` selected, the sequencer registers `hold_req` into `atest_en` on the rising clock edge, so the tester is connected only inside a stretched hold and is released as track starts. Until then the testmode row stays on the open list.
