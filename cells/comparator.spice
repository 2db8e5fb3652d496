.subckt comparator inp inn lat offset0 offset1 offset2 offset3 out outb ib vba vdd vddd vss

* bias from the reference current
xbias_in ib ib vss vss sg13_lv_nmos w=2u l=2u $ takes the 10 uA reference, long for matching
xbias_sink bias_p ib vss vss sg13_lv_nmos w=1u l=2u $ half of xbias_in, 5 uA into the pmos reference of the latch tail
xbias_p bias_p bias_p vdd vdd sg13_lv_pmos w=4u l=2u $ 5 uA at low overdrive

* current inputs
* each input node is the source of a common-gate device near the grounded-gate unit's density, so it
* sits at v_in at zero signal, and a sink below it carries the standing current. the input current
* moves the common-gate current by +-25 ua around 62.5 ua, and the low-density pmos diode above turns it
* into the voltage that the latch pair compares.
xsink_p inp ib vss vss sg13_lv_nmos w=12.5u l=2u ng=5 $ 6.25x xbias_in, 62.5 ua, so the common-gate current moves by +-40 % at the largest input and the input node by less than 40 mv
xsink_n inn ib vss vss sg13_lv_nmos w=12.5u l=2u ng=5 $ as xsink_p
xgate_p sense_p vba inp vss sg13_lv_nmos w=48u l=0.5u ng=24 $ twenty-four grounded-gate units, a little below their density, so the input node is centred on v_in over the input range
xgate_n sense_n vba inn vss sg13_lv_nmos w=48u l=0.5u ng=24 $ as xgate_p
xload_p sense_p sense_p vdd vdd sg13_lv_pmos w=125u l=0.5u ng=25 $ 2.5 ua a 5 um finger, so the diode stays above 0.6 v at 1.08 v and the common-gate device saturated
xload_n sense_n sense_n vdd vdd sg13_lv_pmos w=125u l=0.5u ng=25 $ as xload_p
cwsp sense_p vss 2f                                           $ sense node to the latch pair, 20 um
cwsn sense_n vss 2f

* regenerative latch, reset while lat is low
* the pair runs from a tail source rather than a bare switch, so it integrates in moderate
* inversion long enough that the latch offset is divided by its gain. The source has a
* line of its own, because its drain jumps at every lat edge and would kick the ib line
* that carries the offset trim.
xtail tail lat tail_source vss sg13_lv_nmos w=2u l=0.13u $ switch only, the source below sets the current
xtail_feed tail_ref bias_p vdd vdd sg13_lv_pmos w=4u l=2u $ as xbias_p, 5 uA
xtail_ref tail_ref tail_ref vss vss sg13_lv_nmos w=1u l=2u $ half of xbias_in at half its current, so the same density
xtail_source tail_source tail_ref vss vss sg13_lv_nmos w=6u l=2u $ 6x xtail_ref, 30 uA decides within 3 ns at ss_1p08V_85C
xinput_p drain_p sense_p tail vss sg13_lv_nmos w=16u l=1u ng=8 $ 16 um2 against offset, larger slows the latch and adds memory at ss_1p08V_85C
xinput_n drain_n sense_n tail vss sg13_lv_nmos w=16u l=1u ng=8 $ as xinput_p
xcross_np decide_p decide_n drain_p vss sg13_lv_nmos w=4u l=1u $ 4 um2, its offset divided by the pair's gain stays below the pair's own
xcross_nn decide_n decide_p drain_n vss sg13_lv_nmos w=4u l=1u $ as xcross_np
xcross_pp decide_p decide_n vdd vdd sg13_lv_pmos w=4u l=0.5u $ acts only after the nmos pair has decided, so its offset hardly counts
xcross_pn decide_n decide_p vdd vdd sg13_lv_pmos w=4u l=0.5u $ as xcross_pp
xreset_op decide_p lat vdd vdd sg13_lv_pmos w=1u l=0.13u $ resets every node within the low half of lat
xreset_on decide_n lat vdd vdd sg13_lv_pmos w=1u l=0.13u $ as xreset_op
xreset_dp drain_p lat vdd vdd sg13_lv_pmos w=1u l=0.13u $ as xreset_op
xreset_dn drain_n lat vdd vdd sg13_lv_pmos w=1u l=0.13u $ as xreset_op

* kickback cancellation
* each sense node also sees a small device whose channel is driven from a buffered lat, so
* the charge that the input device draws when the tail turns on is returned, and the
* reverse when lat falls
xcancel_drive cancel lat vddd vss sg13g2_buf_1 $ its delay lines the copies up with the tail
xcancel_p cancel sense_p cancel vss sg13_lv_nmos w=2u l=1u $ an eighth of xinput_p, because the pair hardly changes its channel at the edge when its tail is a source
xcancel_n cancel sense_n cancel vss sg13_lv_nmos w=2u l=1u $ as xcancel_p

* offset trim
* every leg sinks its current from one input or the other and is never switched off, so
* the inputs carry the same total at every code. A set bit takes its leg from inn, which
* lowers the threshold, so code c moves it by (15 - 2c) units of about 65 nA and codes 7
* and 8 sit half a step either side of the latch's own threshold. The legs hang on the ib
* line itself, because a diode of their own at 1 uA would take a microsecond to settle
* under their gates, longer than the start-up allows before the offset search.
xtrim_leg0 leg0 ib vss vss sg13_lv_nmos w=0.15u l=38u $ one unit of 5.7 um2, long and narrow so it carries about 65 nA from the 10 uA line
xtrim_leg1 leg1 ib vss vss sg13_lv_nmos w=0.3u l=38u ng=2 $ two units
xtrim_leg2 leg2 ib vss vss sg13_lv_nmos w=0.6u l=38u ng=4 $ four units
xtrim_leg3 leg3 ib vss vss sg13_lv_nmos w=1.2u l=38u ng=8 $ eight units
xtrim_inv0 offset_b0 offset0 vddd vss sg13g2_inv_1 $ static level, minimum cell
xtrim_inv1 offset_b1 offset1 vddd vss sg13g2_inv_1 $ as xtrim_inv0
xtrim_inv2 offset_b2 offset2 vddd vss sg13g2_inv_1 $ as xtrim_inv0
xtrim_inv3 offset_b3 offset3 vddd vss sg13g2_inv_1 $ as xtrim_inv0
xsteer_n0 inn offset0 leg0 vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, because a leg hangs its switch on one input and the common kick at the latch edge turns that into an offset, still leaving the largest leg saturated at ss_1p08V_m20C
xsteer_p0 inp offset_b0 leg0 vss sg13_lv_nmos w=0.15u l=0.13u $ as xsteer_n0
xsteer_n1 inn offset1 leg1 vss sg13_lv_nmos w=0.15u l=0.13u $ as xsteer_n0
xsteer_p1 inp offset_b1 leg1 vss sg13_lv_nmos w=0.15u l=0.13u $ as xsteer_n0
xsteer_n2 inn offset2 leg2 vss sg13_lv_nmos w=0.15u l=0.13u $ as xsteer_n0
xsteer_p2 inp offset_b2 leg2 vss sg13_lv_nmos w=0.15u l=0.13u $ as xsteer_n0
xsteer_n3 inn offset3 leg3 vss sg13_lv_nmos w=0.15u l=0.13u $ as xsteer_n0
xsteer_p3 inp offset_b3 leg3 vss sg13_lv_nmos w=0.15u l=0.13u $ as xsteer_n0

* decision held for the whole period
* the latch nodes see only an inverter each, whose state is the same at every reset,
* because a set-reset latch on them would favour the previous decision
xset set decide_p vddd vss sg13g2_inv_1 $ minimum load on the latch node
xreset reset decide_n vddd vss sg13g2_inv_1 $ as xset
xhold_out out reset outb vddd vss sg13g2_nor2_1 $ minimum cells, output load is one logic input
xhold_outb outb set out vddd vss sg13g2_nor2_1 $ as xhold_out
.ends comparator
