.subckt dump vba ib out vdd vss

* bias
xref ib ib vss vss sg13_lv_nmos w=4u l=2u                     $ 10 ua
xmp vbp ib vss vss sg13_lv_nmos w=4u l=2u
xpd vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u

* grounded-gate sense at the memory cell's current density
* the unit of the memory cell's amplifier is w=2u l=0.5u at 12.5 ua; two units here at 25 ua
xcg sense vba out vss sg13_lv_nmos w=4u l=0.5u ng=2
xld sense vbp vdd vdd sg13_lv_pmos w=10u l=2u ng=2            $ 25 ua, two and a half times the diode

* sinking side
* a follower shifts the sense node down to the sinking gate, so the sense node sits high enough to
* keep the grounded-gate device saturated
xfl vdd sense gate vss sg13_lv_nmos w=20u l=0.5u ng=4         $ weak inversion, a small and steady shift
xfs gate ib vss vss sg13_lv_nmos w=4u l=2u                    $ 10 ua
xsn out gate vss vss sg13_lv_nmos w=24u l=0.5u ng=4           $ 0.3 ma within 0.3 v of gate swing

* sourcing side
* a pair compares the sinking gate with the gate of a small copy of the sinking device at 2.5 ua, so
* the sourcing device takes over as the sinking device turns off and the standing current stays
* near 40 ua at every corner
xrs vr vbp vdd vdd sg13_lv_pmos w=1u l=2u                     $ 2.5 ua
xrn vr vr vss vss sg13_lv_nmos w=2.4u l=0.5u                 $ a tenth of the sinking device
xtl tail ib vss vss sg13_lv_nmos w=4u l=2u                    $ 10 ua
xk1 vdd gate tail vss sg13_lv_nmos w=8u l=0.5u
xk2 src vr tail vss sg13_lv_nmos w=8u l=0.5u
xsd src src vdd vdd sg13_lv_pmos w=2u l=0.5u
xsp out src vdd vdd sg13_lv_pmos w=120u l=0.5u ng=30          $ sixty times the diode, 0.6 ma at the full tail

* compensation and hold capacitor
* the loop cannot follow a 1 ns edge, so the capacitor takes the charge of a switching edge: 1.5 pc
* moves 62 pf by 24 mv. the series resistor puts a zero under the loop's crossover
xrz sense zc vss rppd w=0.5u l=60u                             $ about 30 kohm
xcz zc vss cap_cmim w=45u l=45u                                $ about 3 pf
xch out vss cap_cmim w=200u l=200u                             $ about 62 pf

* wire loads
cwout out vss 50f
cwsense sense vss 5f
.ends
