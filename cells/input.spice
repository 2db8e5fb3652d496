.subckt input inp inn outp outn mute ph dump ib vdd vddd vss

* reference and sinks
* the reference sits under a common-gate unit whose source is held at the input node's voltage, so
* the sinks copy it at their own drain voltage
xrefc ib vcgr refd vss sg13_lv_nmos w=8u l=0.5u ng=2
xref refd ib vss vss sg13_lv_nmos w=16u l=2u ng=2             $ 10 ua, weak inversion so that 0.2 v keeps it saturated
xsinkp inp ib vss vss sg13_lv_nmos w=48u l=2u ng=6            $ 30 ua, above the 20 ua peak of one side at full scale
xsinkn inn ib vss vss sg13_lv_nmos w=48u l=2u ng=6

* common-gate split
* the split is taken at the common-gate devices and each share gets its own cascode, so both
* shares see the same drain voltage whatever the bus and the dump do
xcgop yop vcgp inp vss sg13_lv_nmos w=16u l=0.5u ng=4         $ two units of 10 ua, the delivered two thirds
xcgdp ydp vcgp inp vss sg13_lv_nmos w=8u l=0.5u ng=2          $ one unit, the third that goes to the dump
xcgon yon vcgn inn vss sg13_lv_nmos w=16u l=0.5u ng=4
xcgdn ydn vcgn inn vss sg13_lv_nmos w=8u l=0.5u ng=2
xcaop oap vcc yop vss sg13_lv_nmos w=16u l=0.5u ng=4
xcadp dump vcc ydp vss sg13_lv_nmos w=8u l=0.5u ng=2
xcaon oan vcc yon vss sg13_lv_nmos w=16u l=0.5u ng=4
xcadn dump vcc ydn vss sg13_lv_nmos w=8u l=0.5u ng=2

* regulation of the input nodes
* the sinks have an early voltage near 1.6 v at 0.2 v of drain voltage and would take 4 % of the
* signal, so an amplifier on each side drives its common-gate gates and holds the input node at the
* reference voltage
xatp tp vbp vdd vdd sg13_lv_pmos w=2u l=2u                    $ 5 ua tail
xaip aip inp tp vdd sg13_lv_pmos w=8u l=0.5u                  $ pmos pair, because the input node sits below an nmos threshold
xarp arp vref tp vdd sg13_lv_pmos w=8u l=0.5u
xadip aip aip vss vss sg13_lv_nmos w=1u l=1u                  $ small mirrors, 2.5 ua each, the gate nodes carry little capacitance
xadrp arp arp vss vss sg13_lv_nmos w=1u l=1u
xamp amp aip vss vss sg13_lv_nmos w=1u l=1u
xapdp amp amp vdd vdd sg13_lv_pmos w=1u l=1u
xapp vcgp amp vdd vdd sg13_lv_pmos w=1u l=1u
xanp vcgp arp vss vss sg13_lv_nmos w=1u l=1u
xatn tn vbp vdd vdd sg13_lv_pmos w=2u l=2u
xain ain inn tn vdd sg13_lv_pmos w=8u l=0.5u
xarn arn vref tn vdd sg13_lv_pmos w=8u l=0.5u
xadin ain ain vss vss sg13_lv_nmos w=1u l=1u
xadrn arn arn vss vss sg13_lv_nmos w=1u l=1u
xamn amn ain vss vss sg13_lv_nmos w=1u l=1u
xapdn amn amn vdd vdd sg13_lv_pmos w=1u l=1u
xapn vcgn amn vdd vdd sg13_lv_pmos w=1u l=1u
xann vcgn arn vss vss sg13_lv_nmos w=1u l=1u
xccp vcgp vss cap_cmim w=5u l=5u                              $ about 40 ff, keeps the regulation loop's crossover below the input node's pole
xccn vcgn vss cap_cmim w=5u l=5u

* cascoded pmos loads, 20 ua each, so only the signal leaves the output node
xlsp lap vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xlcp oap vcp lap vdd sg13_lv_pmos w=8u l=0.5u ng=2
xlsn lan vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xlcn oan vcp lan vdd sg13_lv_pmos w=8u l=0.5u ng=2

* bias
* the copy for the loads sits under a common-gate unit like the reference, because at 0.5 v of drain
* voltage it would carry 25 % more and put 3 ua of common mode on the bus
xmbc vbp vcgr mbd vss sg13_lv_nmos w=8u l=0.5u ng=2
xmbp mbd ib vss vss sg13_lv_nmos w=16u l=2u ng=2
xpbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u                   $ a load at half size, 10 ua
xmcp vcp ib vss vss sg13_lv_nmos w=8u l=2u                    $ 5 ua
xpcp vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=2u                 $ four times the vbp diode's density, so each load keeps a saturation voltage

* start-up
* the vbp diode, vcgr and the reference's common-gate unit feed one another, so the stage has a
* stable state with no current, in which ib stands at the supply. there this device draws the vbp
* diode's current into vcgr. in the on state ib sits 0.2 v below vcgr and it is off
xstart vbp ib vcgr vss sg13_lv_nmos w=0.5u l=1u               $ 5 ua at most while starting, under 11 pa once on

* reference voltage and cascode gate
* replica units at the density of 10 ua a unit, whose sources the reference current holds on kit
* resistors. the input node sits at 0.14 to 0.16 v and the split node near 0.29 v, so the
* common-gate devices and the cascodes share the 0.4 v below the output over the current range of
* a side at full scale, 3 ua to 16 ua a unit. the resistors are centred at the slow corners, where
* the headroom is least
xpg vcgr vbp vdd vdd sg13_lv_pmos w=2u l=2u                   $ 5 ua
xdg vcgr vcgr vref vss sg13_lv_nmos w=4u l=0.5u               $ one finger of a unit at half its current
xrg vref vss vss rppd w=0.5u l=55u                             $ about 32 kohm with its heads, 0.16 v at the slow corners
xpc vcc vbp vdd vdd sg13_lv_pmos w=2u l=2u
xdc vcc vcc sc vss sg13_lv_nmos w=4u l=0.5u
xrc sc vss vss rppd w=0.5u l=106u                              $ about 58 kohm with its heads

* steering
* the output goes to the bus while ph is high unless muted, and to the dump otherwise. nmos switches
* alone, because a pmos switch at 0.4 v is below its threshold at the slow corners. while muted an
* idle node of the same capacitance takes the output's place on the bus, so the bus meets the same
* switch and load in both modes
xmuteb muteb mute vddd vss sg13g2_inv_1
xselb selb ph muteb vddd vss sg13g2_nand2_1
xsel sel selb vddd vss sg13g2_inv_1
xidleb idleb ph mute vddd vss sg13g2_nand2_1
xidle idle idleb vddd vss sg13g2_inv_1
xsbp oap sel outp vss sg13_lv_nmos w=8u l=0.13u ng=2          $ about 0.5 kohm, so the output node moves by 8 mv at most
xsdp oap selb dump vss sg13_lv_nmos w=8u l=0.13u ng=2
xsbn oan sel outn vss sg13_lv_nmos w=8u l=0.13u ng=2
xsdn oan selb dump vss sg13_lv_nmos w=8u l=0.13u ng=2
xibp idlep idle outp vss sg13_lv_nmos w=8u l=0.13u ng=2
xidp idlep idleb dump vss sg13_lv_nmos w=8u l=0.13u ng=2
xibn idlen idle outn vss sg13_lv_nmos w=8u l=0.13u ng=2
xidn idlen idleb dump vss sg13_lv_nmos w=8u l=0.13u ng=2
xcip idlep vss cap_cmim w=4.3u l=4.3u                          $ about 28 ff, the output node's cascode drains
xcin idlen vss cap_cmim w=4.3u l=4.3u

* wire loads
cwinp inp vss 20f                                              $ input pads to the stage, 200 um
cwinn inn vss 20f
cwoap oap vss 5f
cwoan oan vss 5f
cwidlep idlep vss 5f
cwidlen idlen vss 5f
cwsel sel vss 5f
cwselb selb vss 5f
cwidle idle vss 5f
cwidleb idleb vss 5f
cwvbp vbp vss 10f                                              $ bias lines across the stage, 100 um
cwvcp vcp vss 10f
cwvcc vcc vss 10f
cwvcgr vcgr vss 5f
cwvref vref vss 10f
.ends
