.subckt notch_cal_io clk rst_n comp test test_sel warm stored_trim0 stored_trim1 stored_trim2 stored_trim3 stored_trim4
+ stored_balance0 stored_balance1 stored_balance2 stored_balance3 trim0 trim1 trim2 trim3 trim4 half bal0 bal1 bal2 bal3
+ bal_half off0 off1 off2 off3 dac_en mute kick kick_sel kick_neg clear1 clear2 done vddd vss

* inputs
asense [%vd(clk vss) %vd(rst_n vss) %vd(comp vss) %vd(test vss) %vd(test_sel vss) %vd(warm vss)
+ %vd(stored_trim0 vss) %vd(stored_trim1 vss) %vd(stored_trim2 vss) %vd(stored_trim3 vss) %vd(stored_trim4 vss)
+ %vd(stored_balance0 vss) %vd(stored_balance1 vss) %vd(stored_balance2 vss) %vd(stored_balance3 vss)]
+ [d_clk d_rst_n d_comp d_test d_test_sel d_warm
+ d_stored_trim0 d_stored_trim1 d_stored_trim2 d_stored_trim3 d_stored_trim4
+ d_stored_balance0 d_stored_balance1 d_stored_balance2 d_stored_balance3] sense_bridge
.model sense_bridge adc_bridge in_low={vdd_digital/2} in_high={vdd_digital/2}

* logic, vectors listed msb first
acore [d_clk d_rst_n d_comp d_test d_test_sel d_warm
+ d_stored_trim4 d_stored_trim3 d_stored_trim2 d_stored_trim1 d_stored_trim0
+ d_stored_balance3 d_stored_balance2 d_stored_balance1 d_stored_balance0]
+ [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_bal3 d_bal2 d_bal1 d_bal0 d_bal_half
+ d_off3 d_off2 d_off1 d_off0 d_dac_en d_mute d_kick d_kick_sel d_kick_neg d_clear1 d_clear2 d_done] core_model
* outputs follow the clock edge by 2 ns, longer than the largest time step, so the co-simulator never
* cuts a step short: a cut step can end a few zeptoseconds past the last one and stop the run
.model core_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/notch_cal.vvp"] delay=2n

* outputs
adrive [d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_half d_bal0 d_bal1 d_bal2 d_bal3 d_bal_half
+ d_off0 d_off1 d_off2 d_off3 d_dac_en d_mute d_kick d_kick_sel d_kick_neg d_clear1 d_clear2 d_done]
+ [a_trim0 a_trim1 a_trim2 a_trim3 a_trim4 a_half a_bal0 a_bal1 a_bal2 a_bal3 a_bal_half
+ a_off0 a_off1 a_off2 a_off3 a_dac_en a_mute a_kick a_kick_sel a_kick_neg a_clear1 a_clear2 done] drive_bridge
.model drive_bridge dac_bridge out_low=0 out_high={vdd_digital} t_rise=100p t_fall=100p

* buffers
* done reaches no pin of the circuit, so the bridge drives it directly
xtrim0 trim0 a_trim0 vddd vss sg13g2_buf_2
xtrim1 trim1 a_trim1 vddd vss sg13g2_buf_2
xtrim2 trim2 a_trim2 vddd vss sg13g2_buf_2
xtrim3 trim3 a_trim3 vddd vss sg13g2_buf_2
xtrim4 trim4 a_trim4 vddd vss sg13g2_buf_2
xhalf half a_half vddd vss sg13g2_buf_2
xbal0 bal0 a_bal0 vddd vss sg13g2_buf_2
xbal1 bal1 a_bal1 vddd vss sg13g2_buf_2
xbal2 bal2 a_bal2 vddd vss sg13g2_buf_2
xbal3 bal3 a_bal3 vddd vss sg13g2_buf_2
xbal_half bal_half a_bal_half vddd vss sg13g2_buf_2
xoff0 off0 a_off0 vddd vss sg13g2_buf_2
xoff1 off1 a_off1 vddd vss sg13g2_buf_2
xoff2 off2 a_off2 vddd vss sg13g2_buf_2
xoff3 off3 a_off3 vddd vss sg13g2_buf_2
xdac_en dac_en a_dac_en vddd vss sg13g2_buf_2
xmute mute a_mute vddd vss sg13g2_buf_2
xkick kick a_kick vddd vss sg13g2_buf_2
xkick_sel kick_sel a_kick_sel vddd vss sg13g2_buf_2
xkick_neg kick_neg a_kick_neg vddd vss sg13g2_buf_2
xclear1 clear1 a_clear1 vddd vss sg13g2_buf_2
xclear2 clear2 a_clear2 vddd vss sg13g2_buf_2

.ends
