.subckt bias iref vcm vbj vbc vba vbl vbt ib1 ib2 ib3 ib4 ib5 vdd vss

* reference mirror
xmr iref iref vss vss sg13_lv_nmos w=2u l=1u                  $ 10 ua master, long for matching
xmpd pd iref vss vss sg13_lv_nmos w=2u l=1u
xmpm pd pd vdd vdd sg13_lv_pmos w=4u l=1u                     $ pmos master at 10 ua

* reference currents out
xmo1 ib1 pd vdd vdd sg13_lv_pmos w=4u l=1u
xmo2 ib2 pd vdd vdd sg13_lv_pmos w=4u l=1u
xmo3 ib3 pd vdd vdd sg13_lv_pmos w=4u l=1u
xmo4 ib4 pd vdd vdd sg13_lv_pmos w=4u l=1u
xmo5 ib5 pd vdd vdd sg13_lv_pmos w=4u l=1u

* amplifier gate: a memory transistor at the density of 0.5 j over a kit resistor
* v_in is then the lowest memory gate less the amplifier's vgs plus the resistor's drop, so the
* amplifier's drain room follows the process instead of a fixed v_in running out at the fast corners
xmas vba pd vdd vdd sg13_lv_pmos w=4u l=1u                    $ 10 ua
xmar vba vba vr vss sg13_lv_nmos w=1.2u l=1u ng=8
xrin vr vss vss rppd w=1u l=102u

* memory transistor at j with its input node held at v_in, at 0.4 scale
xmcs vin pd vdd vdd sg13_lv_pmos w=6u l=1u                     $ 15 ua, the bias source's share
xmcl vcm pd vdd vdd sg13_lv_pmos w=2u l=1u                    $ 5 ua, the amplifier load's share
xmca vcm vba vin vss sg13_lv_nmos w=3.2u l=0.5u ng=2
xmc1 vin vcm vss vss sg13_lv_nmos w=1.2u l=1u ng=8
xccm vcm vss cap_cmim w=10u l=10u                              $ dominant pole of the replica's own loop

* bias source gate, from a second replica at the same gate and input node voltages
* the amplifier load's replica takes its share first, so the source carries exactly the rest of j
xmj1 xj vcm vss vss sg13_lv_nmos w=1.2u l=1u ng=8
xmjl xj vbl vdd vdd sg13_lv_pmos w=4u l=2u
xmja vbj vba xj vss sg13_lv_nmos w=9.6u l=0.5u ng=4
xmjd jr vbj vdd vdd sg13_lv_pmos w=6u l=1u                    $ 0.4 of a unit bias source
xmjh vbj vbc jr vdd sg13_lv_pmos w=6u l=0.5u

* amplifier load and cmfb tail biases
xmbl vbl iref vss vss sg13_lv_nmos w=2u l=1u                  $ 10 ua
xmbd vbl vbl vdd vdd sg13_lv_pmos w=8u l=2u ng=2              $ 0.8 of a cell's load
xmbs vbt pd vdd vdd sg13_lv_pmos w=6.4u l=1u ng=4            $ 16 ua, so the sink gates of every cell settle in tens of ns
xmbt vbt vbt vss vss sg13_lv_nmos w=8u l=1u ng=4               $ 4 ua a 2 um finger, the unit of every sink

* pmos cascode gate, a diode at five times the density of a bias source
xmcb vbc vbc vdd vdd sg13_lv_pmos w=6u l=2u ng=3
xmcs2 vbc vbt vss vss sg13_lv_nmos w=20u l=1u ng=8             $ 40 ua: vbc drives about 10 pf of cascode gates and must settle within the start-up
.ends
