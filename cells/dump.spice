.subckt dump vba ib out vdd vss unit_w=2u unit_l=0.5u

* unit_w and unit_l are the memory cell amplifier's unit, which runs at 3.1 ua. xld carries eight
* units' current and xlk four units' current plus the 2.5 ua of xsrr, and both follow it

* bias
* the reference and its copy both sit under a cascode on vba, so their drains match at every corner
* and the grounded-gate current does not follow the supply
xrefc ib vba refd vss sg13_lv_nmos w=4u l=0.5u
xref refd ib vss vss sg13_lv_nmos w=1u l=4u                   $ 10 ua, narrow and long so its gate clears the cascode
xmc vbp vba mirror vss sg13_lv_nmos w=2u l=0.5u
xmp mirror ib vss vss sg13_lv_nmos w=0.5u l=4u                $ 5 ua
xpd vbp vbp vdd vdd sg13_lv_pmos w=8u l=4u                    $ long, so the loads copy it at other drain voltages

* tail bias, wide so that the tails keep saturated at 0.2 v
xpb nb vbp vdd vdd sg13_lv_pmos w=4u l=4u                     $ 2.5 ua
xnb nb nb vss vss sg13_lv_nmos w=4u l=2u

* grounded-gate sense, eight units
xcg1 sense vba out vss sg13_lv_nmos w={4*unit_w} l={unit_l} ng=4
xcg2 sense vba out vss sg13_lv_nmos w={4*unit_w} l={unit_l} ng=4
xld sense vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=5            $ 25 ua

* sense level
* the sense node alone has a gain near 15, which leaves 20 mv of static error over the load range.
* a second stage holds the sense node 0.3 v above a local unit at the dump's level, as a memory gate
* sits above its input node, so the grounded-gate devices keep their drain voltage and current
* density at every load and corner. the level is not taken from the dump itself, because a
* reference that rises with the dump has a second stable state with the sense devices off
xls local vba vdd vss sg13_lv_nmos w={4*unit_w} l={unit_l} ng=4
xlk local nb vss vss sg13_lv_nmos w=24u l=2u ng=4             $ 15 ua, four units and the resistor's 2.5 ua
xsrs sref vbp vdd vdd sg13_lv_pmos w=4u l=4u                  $ 2.5 ua
xsrr sref local vss rppd w=0.5u l=230u                         $ about 120 kohm, 0.3 v

* sense amplifier
* followers shift both inputs down, so the amplifier keeps working with the sense node at the supply
xfs shifted sense vdd vss sg13_lv_nmos w=8u l=0.5u ng=2
xfss shifted nb vss vss sg13_lv_nmos w=4u l=2u                $ 2.5 ua
xfr shiftref sref vdd vss sg13_lv_nmos w=8u l=0.5u ng=2
xfrs shiftref nb vss vss sg13_lv_nmos w=4u l=2u
xat atail vbp vdd vdd sg13_lv_pmos w=8u l=4u                  $ 5 ua
xa1 adiode shifted atail vdd sg13_lv_pmos w=8u l=0.5u ng=2     $ weak inversion, so the tail keeps its headroom at 1.08 v
xa2 drive shiftref atail vdd sg13_lv_pmos w=8u l=0.5u ng=2
xan1 adiode adiode vss vss sg13_lv_nmos w=4u l=1u
xan2 drive adiode vss vss sg13_lv_nmos w=4u l=1u
xrc drive lag vss rppd w=0.5u l=29u                            $ about 15 kohm, the second stage's gain near 0.9 above 3 mhz
xcc lag vss cap_cmim w=49u l=49u                               $ about 3.7 pf

* slew assist
* the amplifier slews its lag capacitor at under 2 v/us. with the sense devices off the sense node
* reaches the supply and this follower lifts the drive at once, so a dump pushed high by start-up
* or a long edge comes back within tens of ns. near the operating point it conducts nanoamperes
xas vdd sense drive vss sg13_lv_nmos w=0.5u l=1u

* sinking side
xsn out drive vss vss sg13_lv_nmos w=48u l=0.5u ng=8          $ 0.3 ma within 0.25 v of gate swing

* sourcing side
* a pair compares the drive with the gate of a quarter-size copy of the sinking device at 0.25 ua, so
* the sourcing device takes over as the sinking device turns off and the standing current stays
* within 30 to 50 ua over the corners
xrs vr vbp vdd vdd sg13_lv_pmos w=0.4u l=4u                   $ 0.25 ua
xrn vr vr vss vss sg13_lv_nmos w=12u l=0.5u ng=2              $ a quarter of the sinking device
xtl tail vbp vdd vdd sg13_lv_pmos w=12u l=4u                  $ 7.5 ua
xk1 kd drive tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
xk2 vss vr tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
xkd kd kd vss vss sg13_lv_nmos w=2u l=0.5u
xkm src kd vss vss sg13_lv_nmos w=2u l=0.5u
xsd src src vdd vdd sg13_lv_pmos w=1.4u l=0.35u
xsp out src vdd vdd sg13_lv_pmos w=84u l=0.35u ng=30          $ sixty times the diode, 0.45 ma at the full tail, short for a small gate

* compensation and hold capacitor
* the loop cannot follow a 1 ns edge, so the capacitor takes the charge of a switching edge: 1.5 pc
* moves 62 pf by 24 mv. the series resistor puts a zero under the loop's crossover
xrz sense zc vss rppd w=0.5u l=40u                             $ about 20 kohm
xcz zc vss cap_cmim w=55u l=55u                                $ about 4.5 pf
xch out vss cap_cmim w=200u l=200u                             $ about 62 pf

* wire loads
cwout out vss 50f                                              $ across the hold capacitor, 500 um
cwsense sense vss 5f
cwdrive drive vss 5f
cwsrc src vss 10f
cwvbp vbp vss 10f                                              $ bias line across the block, 100 um
cwnb nb vss 5f
cwsref sref vss 5f
.ends
