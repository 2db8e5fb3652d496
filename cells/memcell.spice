.subckt memcell inp inn outp outn gp gn ap an bp bn cm cmg ps psb pe peb ph phb pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vdd vss k=1 ccopy=0

* memory pair
* the pins gp and gn are the memory capacitors' nodes, behind the gate resistors: the copies hang
* there, so their gates add to the capacitor alone and never load the regulation loop's fast gate
* node, whatever the cell drives. ccopy is the copies' gate capacitance on each pin in ff, and the
* capacitor gives up as much, so every cell holds on the same total whatever it carries: the slow
* closed-loop pole is at c(r + 1/gm1), and resonator 2's second integrator carries 165 ff of copy
* gates against the 174 ff of its unit capacitor
.param cunit=174                                              $ ff of a 14 x 8.2 um capacitor at tt_1p20V_27C
.param carea={114.8*(k - ccopy/cunit)}                        $ um2 left for the capacitor
.param capw={min(14, sqrt(carea))*1u}                         $ square once under 14 um a side
.param capl={carea/min(14, sqrt(carea))*1u}
xm1p dp gtp vss vss sg13_lv_nmos w={3u*k} l=1u ng={20*k}      $ 0.15 um fingers, 1 um long: at 0.5 um its gds took 2 % through the switches' drop
xm1n dn gtn vss vss sg13_lv_nmos w={3u*k} l=1u ng={20*k}
xrgp gtp gp vss rppd w={0.5u*k} l=10.5u                       $ about 5.6 kohm a unit: a zero below the crossing, which the bus pole alone left at 50 degrees, and low enough that the slow pole c(r + 1/gm1) lets the first sample after a full-scale step settle within 0.3 % at every corner
xcgp gp vss cap_cmim w={capw} l={capl}                         $ 0.18 pf a unit with the copies' gates: the slow closed-loop pole is at c(r + 1/gm1), so more leaves a tail in the held sample
xrgn gtn gn vss rppd w={0.5u*k} l=10.5u
xcgn gn vss cap_cmim w={capw} l={capl}

* bias source, three quarters of j
xmjp jp vbj vdd vdd sg13_lv_pmos w={15u*k} l=1u ng={3*k}      $ 5 um fingers, the unit of every bias copy
xmjn jn vbj vdd vdd sg13_lv_pmos w={15u*k} l=1u ng={3*k}
xmhp dp vbc jp vdd sg13_lv_pmos w={15u*k} l=0.5u ng={3*k}
xmhn dn vbc jn vdd sg13_lv_pmos w={15u*k} l=0.5u ng={3*k}

* grounded-gate amplifier, the last quarter of j
xmap lp vba dp vss sg13_lv_nmos w={8u*k} l=0.5u ng={4*k}       $ 3.1 ua a 2 um unit: weak inversion leaves the most vds at 0.5 j
xman ln vba dn vss sg13_lv_nmos w={8u*k} l=0.5u ng={4*k}
xmlp lp vbl vdd vdd sg13_lv_pmos w={10u*k} l=2u ng={2*k}       $ no room for a cascode under the peak gate, so long for its output conductance
xmln ln vbl vdd vdd sg13_lv_pmos w={10u*k} l=2u ng={2*k}

* load onto the output in sampling and straight onto the input node in hold
* in hold the switch to the input node shorts the device's drain to its source, so it carries no current
* and its gm never loads the bus, while its gate stays at vba and draws no charge from it
xslap lp ph ap vdd sg13_lv_pmos w={2u*k} l=0.13u
xslan lp phb ap vss sg13_lv_nmos w={1u*k} l=0.13u
xsldp lp phb dp vdd sg13_lv_pmos w={1u*k} l=0.13u
xsldn lp ph dp vss sg13_lv_nmos w={1u*k} l=0.13u
xslbp ln ph an vdd sg13_lv_pmos w={2u*k} l=0.13u
xslbn ln phb an vss sg13_lv_nmos w={1u*k} l=0.13u
xsdbp ln phb dn vdd sg13_lv_pmos w={1u*k} l=0.13u
xsdbn ln ph dn vss sg13_lv_nmos w={1u*k} l=0.13u

* output parked at vcm in hold
xspkp ap ph vcm vss sg13_lv_nmos w=0.5u l=0.13u
xspkpp ap phb vcm vdd sg13_lv_pmos w=1u l=0.13u
xspkn an ph vcm vss sg13_lv_nmos w=0.5u l=0.13u
xspknp an phb vcm vdd sg13_lv_pmos w=1u l=0.13u

* memory switch with half-size dummies
* the pmos half and its dummy sit in an n-well of their own, tied to the memory gate. with the well
* at vdd the switch reached 37 kohm a unit at the low-current gate at ss_1p08V_m20C, so after a
* full-scale step the amplifier output swung far enough below the gate to leave its device in
* triode, and the input node stayed tens of mv off for most of the phase
xswnp bp pe gtp vss sg13_lv_nmos w={0.6u*k} l=0.13u
xswpp bp peb gtp gtp sg13_lv_pmos w={1.6u*k} l=0.13u             $ 2.3 times a 2.4 um switch in a vdd well at the low gate at ss cold, and wider left the first k = 4 sample short at ss hot
xdnp gtp peb gtp vss sg13_lv_nmos w={0.3u*k} l=0.13u
xdpp gtp pe gtp gtp sg13_lv_pmos w={0.8u*k} l=0.13u              $ half the switch, in its well
xswnn bn pe gtn vss sg13_lv_nmos w={0.6u*k} l=0.13u
xswpn bn peb gtn gtn sg13_lv_pmos w={1.6u*k} l=0.13u
xdnn gtn peb gtn vss sg13_lv_nmos w={0.3u*k} l=0.13u
xdpn gtn pe gtn gtn sg13_lv_pmos w={0.8u*k} l=0.13u

* cross junctions in the gate wells
* the switch's drain junction couples the amplifier output into the held gate when the output is
* parked, a kick that follows the signal. an off device of the switch's size takes the other
* output into the same well and cancels it
xjxp bn vdd gtp gtp sg13_lv_pmos w={1.6u*k} l=0.13u              $ the switch's size, so the two junctions match
xjxn bp vdd gtn gtn sg13_lv_pmos w={1.6u*k} l=0.13u

* clear
xclrn gtp clr gtn vss sg13_lv_nmos w=1u l=0.13u
xclrp gtp clrb gtn vdd sg13_lv_pmos w=2u l=0.13u

* drain hold in the non-overlap gaps
* j and the memory current differ by the signal while no switch is closed, so the drains are
* shorted and the difference circulates between them instead of charging them to a rail
xsgn dp pg dn vss sg13_lv_nmos w={2u*k} l=0.13u
xsgp dp pgb dn vdd sg13_lv_pmos w={4u*k} l=0.13u

* input switches
xsinp inp ps dp vss sg13_lv_nmos w={12u*k} l=0.13u              $ the bus sits at v_in, where only the nmos conducts at ss cold
xsipp inp psb dp vdd sg13_lv_pmos w={2u*k} l=0.13u
xsinn inn ps dn vss sg13_lv_nmos w={12u*k} l=0.13u
xsipn inn psb dn vdd sg13_lv_pmos w={2u*k} l=0.13u

* output switches
xsonp2 outp ph dp vss sg13_lv_nmos w={12u*k} l=0.13u
xsopp2 outp phb dp vdd sg13_lv_pmos w={2u*k} l=0.13u
xsonn2 outn ph dn vss sg13_lv_nmos w={12u*k} l=0.13u
xsopn2 outn phb dn vdd sg13_lv_pmos w={2u*k} l=0.13u

* common-mode feedback on the memory gates
* the correction reaches the input node in every phase but hold, so a common-mode input is absorbed
* while sampling and never passed on. in hold it is steered to the dump.
* each gate has a pair of its own against vcm, so the two pairs balance at the mean of the gates
* at any difference between them. gates sensed in parallel in weak inversion balance nearer the
* higher gate, which moves the sensed common mode with every differential step
xmcp sense gtp tailp vss sg13_lv_nmos w={2u*k} l=1u ng={k}
xmrp ao vcm tailp vss sg13_lv_nmos w={2u*k} l=1u ng={k}
xmtp tailp vbt vss vss sg13_lv_nmos w={2u*k} l=1u ng={k}       $ 4 ua a k for each pair
xmcn sense gtn tailn vss sg13_lv_nmos w={2u*k} l=1u ng={k}
xmrn ao vcm tailn vss sg13_lv_nmos w={2u*k} l=1u ng={k}
xmtn tailn vbt vss vss sg13_lv_nmos w={2u*k} l=1u ng={k}
xmcd sense sense vdd vdd sg13_lv_pmos w={4u*k} l=1u ng={2*k}
xmco ao sense vdd vdd sg13_lv_pmos w={4u*k} l=1u ng={2*k}

* amplifier parked in hold
* a held gate cannot follow the correction, so an amplifier left on its capacitor in hold integrates
* the held error for a whole phase and overshoots in the next. in hold its output leaves the capacitor
* for its own diode.
xsan ao phb cm vss sg13_lv_nmos w={1u*k} l=0.13u
xsap ao ph cm vdd sg13_lv_pmos w={2u*k} l=0.13u
xspn ao ph sense vss sg13_lv_nmos w={1u*k} l=0.13u
xspp ao phb sense vdd sg13_lv_pmos w={2u*k} l=0.13u
xccm cmz vss cap_cmim w=5u l={5u*(k+1)}                        $ dominant pole of the common-mode loop
xrcm cm cmz vss rppd w=0.5u l=9.51u                            $ about 5 kohm, a zero near the crossing

* correction current, one sink unit a k either way
xmqp qp cmg vdd vdd sg13_lv_pmos w={4u*k} l=1u ng={k}       $ the density of the amplifier's diode, so its output stays saturated
xmqn qn cmg vdd vdd sg13_lv_pmos w={4u*k} l=1u ng={k}
xmwp ccp vbc qp vdd sg13_lv_pmos w={4u*k} l=0.3u ng={k}        $ cascoded, else the gate swing leaks through it
xmwn ccn vbc qn vdd sg13_lv_pmos w={4u*k} l=0.3u ng={k}
xmkp ccp vbt vss vss sg13_lv_nmos w={2u*k} l=1u ng={k}
xmkn ccn vbt vss vss sg13_lv_nmos w={2u*k} l=1u ng={k}
xsqp ccp phb dp vss sg13_lv_nmos w={1u*k} l=0.13u
xsqn ccn phb dn vss sg13_lv_nmos w={1u*k} l=0.13u
xsdp ccp ph dump vss sg13_lv_nmos w={1u*k} l=0.13u
xsdn ccn ph dump vss sg13_lv_nmos w={1u*k} l=0.13u

* amplifier gate decoupled in every cell
* both amplifiers' sources kick vba through their gate capacitance in common mode, which halved the
* crossing of the common-mode regulation loop and left the input node drifting through each sample
xcba vba vss cap_cmim w=10u l={5u*k}

* wire loads
cwgp gtp vss 4f                                                 $ memory gate to its switch, resistor and clear, 40 um
cwgn gtn vss 4f
cwwp gtp vss {5f+2f*k}                                          $ gate well to substrate, 4 um a k of pmos in one well
cwwn gtn vss {5f+2f*k}
cwdp dp vss 5f                                                 $ input node to the switches, 50 um
cwdn dn vss 5f
cwap ap vss 2f                                                 $ amplifier output to its switches, 20 um
cwan an vss 2f
.ends
