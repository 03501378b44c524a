# Tester load on X at every sampling instant in test mode

The plan kept `atest_en` high through track and hold in test mode. S_rst ties X to `vout` in track and the mux ties `vout` to the pin, so the tester's cable is on X at the sampling instant. The testmode bench (benches/testmode.sp, 100 pF on `atest`, `vout` selected) gives errors of 171 mV at tt and 195 mV at ss_hot, because the OTA cannot recharge the cable in the 270 ns track.

The fix belongs to the test-mode sequencer, which is not built yet. With `vout` selected, the sequencer registers `hold_req` into `atest_en` on the rising clock edge, so the tester is connected only inside a stretched hold and is released as track starts. Until then the testmode row stays on the open list.
