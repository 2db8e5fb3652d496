.subckt dac d en kick kneg ph outp outn dump ib vdd vddd vss step=1 kick_size=1

* units
* a source unit carries 10/24 uA. Each leg is one instance whose fingers are whole units of
* the reference geometry, so every leg draws its own mismatch and keeps an exact ratio to
* the reference. step and kick_size are in 10 uA of differential output and must make whole
* units (step 1 and 8/3, kick_size 1 and 2).
.param main_units={floor(24*step+0.5)}
.param half_units={floor(12*step+0.5)}
.param kick_units={floor(24*kick_size+0.5)}
.param kick_half_units={floor(12*kick_size+0.5)}

* reference
* ib flows through the resistor into a cascoded stack, and the resistor drop sets
* the cascode gates, so the reference needs no second bias current and no start-up
xref_drop ib bias_n vss rppd w=0.5u l=19u $ about 10 kohm, 0.1 V at 10 uA splits what a 0.4 V output leaves between unit and cascode at ss_1p08V_85C
xref_cascode bias_n ib ref_tail vss sg13_lv_nmos w=96u l=1u ng=24 $ 24 cascode fingers of 4 um, wide so that unit, cascode and switch fit under a 0.4 V output at 1.08 V
xref_unit ref_tail bias_n vss vss sg13_lv_nmos w=12u l=4u ng=24 $ 24 units carry 10 uA, long for matching and output resistance
xpref_cascode bias_p ib pref_tail vss sg13_lv_nmos w=96u l=1u ng=24 $ same stack as the reference
xpref_unit pref_tail bias_n vss vss sg13_lv_nmos w=12u l=4u ng=24 $ same stack as the reference
xpref_diode bias_p bias_p vdd vdd sg13_lv_pmos w=96u l=8u ng=24 $ 24 pmos units of 4 um, low overdrive for 0.18 V headroom, long for output conductance

* main leg
xmain_cascode main_sink ib main_tail vss sg13_lv_nmos w={main_units*4u} l=1u ng={main_units} $ full step
xmain_unit main_tail bias_n vss vss sg13_lv_nmos w={main_units*0.5u} l=4u ng={main_units} $ full step
xhalf_p half_p bias_p vdd vdd sg13_lv_pmos w={half_units*4u} l=8u ng={half_units} $ half step, its own draw
xhalf_n half_n bias_p vdd vdd sg13_lv_pmos w={half_units*4u} l=8u ng={half_units} $ half step, its own draw

* kick leg
xkick_cascode kick_sink ib kick_tail vss sg13_lv_nmos w={kick_units*4u} l=1u ng={kick_units} $ full kick
xkick_unit kick_tail bias_n vss vss sg13_lv_nmos w={kick_units*0.5u} l=4u ng={kick_units} $ full kick, its own draw
xkick_half_p kick_half_p bias_p vdd vdd sg13_lv_pmos w={kick_half_units*4u} l=8u ng={kick_half_units} $ half kick, its own draw
xkick_half_n kick_half_n bias_p vdd vdd sg13_lv_pmos w={kick_half_units*4u} l=8u ng={kick_half_units} $ half kick, its own draw

* main steering
xmain_nand main_off ph en vddd vss sg13g2_nand2_1 $ minimum cells, each drives a few small switch gates
xmain_inv main_on main_off vddd vss sg13g2_inv_1
xdata_inv data_b d vddd vss sg13g2_inv_1
xmain_gp main_to_p main_off d vddd vss sg13g2_nor2_1
xmain_gn main_to_n main_off data_b vddd vss sg13g2_nor2_1
xsink_p outp main_to_p main_sink vss sg13_lv_nmos w=6u l=0.13u ng=3 $ 30 mV at the full step, so the cascode stays saturated under a 0.4 V output at 1.08 V
xsink_n outn main_to_n main_sink vss sg13_lv_nmos w=6u l=0.13u ng=3 $ as xsink_p
xsink_d dump main_off main_sink vss sg13_lv_nmos w=6u l=0.13u ng=3 $ as xsink_p
xhalf_po outp main_off half_p vdd sg13_lv_pmos w=2u l=0.13u $ small drop so the half source keeps its headroom
xhalf_pd dump main_on half_p vdd sg13_lv_pmos w=2u l=0.13u $ as xhalf_po
xhalf_no outn main_off half_n vdd sg13_lv_pmos w=2u l=0.13u $ as xhalf_po
xhalf_nd dump main_on half_n vdd sg13_lv_pmos w=2u l=0.13u $ as xhalf_po

* kick steering
xkick_nand kick_off ph kick vddd vss sg13g2_nand2_1 $ minimum cells, as in the main steering
xkick_inv kick_on kick_off vddd vss sg13g2_inv_1
xsign_inv kneg_b kneg vddd vss sg13g2_inv_1
xkick_gp kick_to_p kick_off kneg_b vddd vss sg13g2_nor2_1
xkick_gn kick_to_n kick_off kneg vddd vss sg13g2_nor2_1
xksink_p outp kick_to_p kick_sink vss sg13_lv_nmos w=6u l=0.13u ng=3 $ a kick of 20 uA is close to the main step, so the main switch
xksink_n outn kick_to_n kick_sink vss sg13_lv_nmos w=6u l=0.13u ng=3 $ as xksink_p
xksink_d dump kick_off kick_sink vss sg13_lv_nmos w=6u l=0.13u ng=3 $ as xksink_p
xkhalf_po outp kick_off kick_half_p vdd sg13_lv_pmos w=2u l=0.13u $ as xhalf_po
xkhalf_pd dump kick_on kick_half_p vdd sg13_lv_pmos w=2u l=0.13u $ as xhalf_po
xkhalf_no outn kick_off kick_half_n vdd sg13_lv_pmos w=2u l=0.13u $ as xhalf_po
xkhalf_nd dump kick_on kick_half_n vdd sg13_lv_pmos w=2u l=0.13u $ as xhalf_po
.ends dac
