.subckt bias iref vcm vbj vbc vbl vbt dump ib1 ib2 ib3 ib4 vdd vss

* reference mirror
xmr iref iref vss vss sg13_lv_nmos w=2u l=1u                  $ 10 ua master, long for matching
xmpd pd iref vss vss sg13_lv_nmos w=2u l=1u
xmpm pd pd vdd vdd sg13_lv_pmos w=4u l=1u                     $ pmos master at 10 ua

* reference currents out
xmo1 ib1 pd vdd vdd sg13_lv_pmos w=4u l=1u
xmo2 ib2 pd vdd vdd sg13_lv_pmos w=4u l=1u
xmo3 ib3 pd vdd vdd sg13_lv_pmos w=4u l=1u
xmo4 ib4 pd vdd vdd sg13_lv_pmos w=4u l=1u

* half-size replica of a sampling memory cell, so vcm is the gate of a memory transistor at 50 ua
* with its drain held where the regulated cascode holds it
xmcs vcm pd vdd vdd sg13_lv_pmos w=10u l=1u                   $ 25 ua
xmc2 vcm rr xr vss sg13_lv_nmos w=4u l=0.2u ng=1                  $ the cell's cascode density
xmc1 xr vcm vss vss sg13_lv_nmos w=0.75u l=0.5u ng=5
xmca rr xr vss vss sg13_lv_nmos w=4u l=1u ng=1
xmcl rr vbl vdd vdd sg13_lv_pmos w=2u l=1u                  $ the cell's regulation load at half size

* bias source gate, set by a second replica at the same gate and drain voltages
xmj2 vbj rr xj vss sg13_lv_nmos w=4u l=0.2u ng=1
xmj1 xj vcm vss vss sg13_lv_nmos w=0.75u l=0.5u ng=5
xmjd jr vbj vdd vdd sg13_lv_pmos w=10u l=1u ng=2               $ half a unit bias source
xmjh vbj vbc jr vdd sg13_lv_pmos w=10u l=0.5u ng=2              $ its cascode, so the replica sees the cell's drain voltage

* regulation load and cmfb tail biases
xmbl vbl vbt vss vss sg13_lv_nmos w=2.5u l=1u                 $ 5 ua
xmbd vbl vbl vdd vdd sg13_lv_pmos w=4u l=1u
xmbs vbt pd vdd vdd sg13_lv_pmos w=6.4u l=1u ng=4            $ 16 ua, so the sink gates of every cell settle in tens of ns
xmbt vbt vbt vss vss sg13_lv_nmos w=8u l=1u ng=4               $ 4 ua a 2 um finger, the unit of every sink

* pmos cascode gate, a diode at five times the density of a bias source
xmcb vbc vbc vdd vdd sg13_lv_pmos w=6u l=2u ng=3             $ leaves each bias source 0.33 v at typical: a wider diode left it 0.16 v and 1.7 % of transfer error
xmcs2 vbc vbt vss vss sg13_lv_nmos w=20u l=1u ng=8             $ 40 ua: vbc drives about 10 pf of cascode gates and must settle within the start-up

* dump node for steered currents
xmds dump pd vdd vdd sg13_lv_pmos w=40u l=1u                  $ 100 ua standing, more than any dumped common mode
xmdd dump dump vss vss sg13_lv_nmos w=3u l=0.5u ng=20          $ a memory transistor at twice j, so the dump sits where the buses sit
.ends
