.subckt clkgen clk p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb lat latb vddd vss

* clock input
xclkb clkb clk vddd vss sg13g2_inv_1 $ minimum load on the 50 ohm clock line

* phase core
xearly1 early1 clkb hold2 vddd vss sg13g2_nor2_2 $ drives a delay cell, the late gate and an inverter
xearly2 early2 clk hold1 vddd vss sg13g2_nor2_2 $ as xearly1, and the latch gate

* hold delay
* an early phase starts only after the other phase has fallen at its pin plus this rc; a poly
* resistor and a mim capacitor spread less over the corners than a delay cell (sd2 gave 0.36 ns
* non-overlap at ff_1p32V_m20C, sd3 1.06 ns at ss_1p08V_m20C)
xhold_r1 p1 hold1 vss rppd w=0.5e-6 l=6e-6 $ about 3.2 kohm
xhold_c1 hold1 vss cap_cmim w=6.7e-6 l=6.7e-6 $ about 70 fF, 0.42 ns non-overlap at the fast corner
xhold_r2 p2 hold2 vss rppd w=0.5e-6 l=6e-6 $ as xhold_r1
xhold_c2 hold2 vss cap_cmim w=6.7e-6 l=6.7e-6 $ as xhold_c1

* late phases
xdelay1 delay1 early1 vddd vss sg13g2_dlygate4sd3_1 $ sd2 gave early_ns 0.16 ns at the fast corner
xdelay2 delay2 early2 vddd vss sg13g2_dlygate4sd3_1 $ as xdelay1
xlate1 late1b early1 delay1 vddd vss sg13g2_nor2_2 $ nor2_1 let p1 rise 55 ps after p1e at ss_1p08V_m20C
xlate2 late2b early2 delay2 vddd vss sg13g2_nor2_2 $ as xlate1
xearly1b early1b early1 vddd vss sg13g2_inv_1 $ minimum, keeps p1e in step with p1
xearly2b early2b early2 vddd vss sg13g2_inv_1 $ as xearly1b

* p1 pair
xdrive_p1b drive_p1b late1b vddd vss sg13g2_inv_4 $ two-stage side, its fan-out of 8 slows it to the three-stage side
xp1b_out1 p1b drive_p1b vddd vss sg13g2_inv_16 $ two inv_16 for 0.6 pF edges under 0.3 ns at the slow corners
xp1b_out2 p1b drive_p1b vddd vss sg13g2_inv_16 $ as xp1b_out1
xsplit_p1 split_p1 late1b vddd vss sg13g2_inv_4 $ also drives the pgb nor; inv_2 left p1b 60 ps early at ss_1p08V_m20C
xdrive_p1 drive_p1 split_p1 vddd vss sg13g2_inv_8 $ fan-out of 4 into the drivers
xp1_out1 p1 drive_p1 vddd vss sg13g2_inv_16 $ as xp1b_out1
xp1_out2 p1 drive_p1 vddd vss sg13g2_inv_16 $ as xp1b_out1

* p2 pair
xdrive_p2b drive_p2b late2b vddd vss sg13g2_inv_4 $ as xdrive_p1b
xp2b_out1 p2b drive_p2b vddd vss sg13g2_inv_16 $ as xp1b_out1
xp2b_out2 p2b drive_p2b vddd vss sg13g2_inv_16 $ as xp1b_out1
xsplit_p2 split_p2 late2b vddd vss sg13g2_inv_4 $ as xsplit_p1
xdrive_p2 drive_p2 split_p2 vddd vss sg13g2_inv_8 $ as xdrive_p1
xp2_out1 p2 drive_p2 vddd vss sg13g2_inv_16 $ as xp1b_out1
xp2_out2 p2 drive_p2 vddd vss sg13g2_inv_16 $ as xp1b_out1

* p1e pair
xdrive_p1eb drive_p1eb early1b vddd vss sg13g2_inv_4 $ as xdrive_p1b
xp1eb_out1 p1eb drive_p1eb vddd vss sg13g2_inv_16 $ as xp1b_out1
xp1eb_out2 p1eb drive_p1eb vddd vss sg13g2_inv_16 $ as xp1b_out1
xsplit_p1e split_p1e early1b vddd vss sg13g2_inv_2 $ no guard load on this side, so inv_2 balances it
xdrive_p1e drive_p1e split_p1e vddd vss sg13g2_inv_8 $ as xdrive_p1
xp1e_out1 p1e drive_p1e vddd vss sg13g2_inv_16 $ as xp1b_out1
xp1e_out2 p1e drive_p1e vddd vss sg13g2_inv_16 $ as xp1b_out1

* p2e pair
xdrive_p2eb drive_p2eb early2b vddd vss sg13g2_inv_4 $ as xdrive_p1b
xp2eb_out1 p2eb drive_p2eb vddd vss sg13g2_inv_16 $ as xp1b_out1
xp2eb_out2 p2eb drive_p2eb vddd vss sg13g2_inv_16 $ as xp1b_out1
xsplit_p2e split_p2e early2b vddd vss sg13g2_inv_2 $ as xsplit_p1e
xdrive_p2e drive_p2e split_p2e vddd vss sg13g2_inv_8 $ as xdrive_p1
xp2e_out1 p2e drive_p2e vddd vss sg13g2_inv_16 $ as xp1b_out1
xp2e_out2 p2e drive_p2e vddd vss sg13g2_inv_16 $ as xp1b_out1

* guard phase
* pg is two stages from the late nodes like p1b, pgb three like p1; the gates before the drivers
* are kit devices because no library cell has the strength ratio (at ss_1p08V_m20C nand2_1 left
* pg rising 135 ps late, nand2_2 falling 60 ps early, nor2_2 left pgb falling 110 ps late); the
* kit computes their junction areas from w and ng
xguard_n1 guard_stack late1b vss vss sg13_lv_nmos w=1.3e-6 l=0.13e-6 ng=1 $ sets pg rising about 15 ps after the phase falls
xguard_n2 guard_nand late2b guard_stack vss sg13_lv_nmos w=1.3e-6 l=0.13e-6 ng=1 $ as xguard_n1
xguard_p1 guard_nand late1b vddd vddd sg13_lv_pmos w=1.7e-6 l=0.13e-6 ng=1 $ sets pg falling about 15 ps before the phase rises
xguard_p2 guard_nand late2b vddd vddd sg13_lv_pmos w=1.7e-6 l=0.13e-6 ng=1 $ as xguard_p1
xpg pg guard_nand vddd vss sg13g2_inv_8 $ 0.15 pF of switch gates, a quarter of a phase line's drive for a quarter of its load
xguardb_p1 guardb_stack split_p1 vddd vddd sg13_lv_pmos w=4.5e-6 l=0.13e-6 ng=4 $ series pair, sets pgb falling with pg rising
xguardb_p2 guardb_nor split_p2 guardb_stack vddd sg13_lv_pmos w=4.5e-6 l=0.13e-6 ng=4 $ as xguardb_p1
xguardb_n1 guardb_nor split_p1 vss vss sg13_lv_nmos w=2.5e-6 l=0.13e-6 ng=2 $ sets pgb rising with pg falling
xguardb_n2 guardb_nor split_p2 vss vss sg13_lv_nmos w=2.5e-6 l=0.13e-6 ng=2 $ as xguardb_n1
xpgb pgb guardb_nor vddd vss sg13g2_inv_8 $ as xpg

* latch pulse
* a poly resistor and a mim capacitor set the delay after p2 rises, because no cell delay keeps
* it inside 3 to 6 ns at every corner; the pulse ends with the clock edge, before p2e falls
xramp_r p2 ramp vss rppd w=0.5e-6 l=39e-6 $ about 20 kohm
xramp_c ramp vss cap_cmim w=13.6e-6 l=13.6e-6 $ about 0.28 pF, centres lat_delay_ns in 3 to 6 ns over the corners
xready ready_b ramp early2 vddd vss sg13g2_nand2_1 $ gated by early2, so the slow fall of ramp in phase 1 switches nothing
xpulse pulse ready_b clk vddd vss sg13g2_nor2_1 $ minimum
xpulse_b pulse_b pulse vddd vss sg13g2_inv_2 $ drives one inv_4 on each side
xlat lat pulse_b vddd vss sg13g2_inv_4 $ two-stage side, a comparator clock input and some wire
xdrive_latb drive_latb pulse_b vddd vss sg13g2_inv_4 $ three-stage side, fast enough to keep latb within 5 ps of lat
xlatb latb drive_latb vddd vss sg13g2_inv_8 $ as xlat
.ends clkgen
