* Crehold test-mode sequencer from its RTL

* read the clock at the IP's pin and the tester's pins
* One threshold at half of vdd: a band between two thresholds would hand Icarus an x, and
* 0 to x to 1 is two rising edges in Verilog.
aread [clk rst_n test_en bias_sel count3 count2 count1 count0]
+ [seq_clk seq_rst_n seq_test_en seq_bias_sel seq_count3 seq_count2 seq_count1 seq_count0] sequencer_input
.model sequencer_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* run the compiled RTL in Icarus
* count[3:0] takes the bits most significant first. The 400 ps stand for a flip-flop's
* clock to output.
asequencer [seq_clk seq_rst_n seq_test_en seq_bias_sel seq_count3 seq_count2 seq_count1 seq_count0]
+ [seq_hold_req seq_atest_en seq_atest_sel] crehold_sequencer
.model crehold_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/crehold_seq.vvp"] delay=400p

* drive the IP's pins as logic gates would
adrive [seq_hold_req seq_atest_en seq_atest_sel] [hold_req atest_en atest_sel] sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=300p t_fall=300p
