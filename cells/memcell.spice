.subckt memcell inp inn outp outn gp gn rp rn cp cn cm cmg ps psb pe peb ph phb pg pgb clr clrb vcm vbj vbc vbl vbt dump vdd vss k=1

* memory pair
xm1p xp gp vss vss sg13_lv_nmos w={1.5u*k} l=0.5u ng={10*k} $ strong inversion keeps the gate above the switches' dead band at ss cold
xm1n xn gn vss vss sg13_lv_nmos w={1.5u*k} l=0.5u ng={10*k} $ 0.15 um fingers, the unit of every copy
xcgp gp vss cap_cmim w=7u l={6.2u*k}                          $ 66 ff a unit sets the kt/c floor, a quarter of its budget
xcgn gn vss cap_cmim w=7u l={6.2u*k}

* regulated cascode
xm2p dp cp xp vss sg13_lv_nmos w={8u*k} l=0.2u ng={2*k}         $ 4 um fingers at the current density of every copy cascode
xm2n dn cn xn vss sg13_lv_nmos w={8u*k} l=0.2u ng={2*k}
xmap rp xp vss vss sg13_lv_nmos w={8u*k} l=1u ng={2*k}         $ weak inversion at 5 ua holds x near 0.35 v
xman rn xn vss vss sg13_lv_nmos w={8u*k} l=1u ng={2*k}
xmlp rp vbl vdd vdd sg13_lv_pmos w={4u*k} l=1u ng={k}         $ 5 ua regulation load
xmln rn vbl vdd vdd sg13_lv_pmos w={4u*k} l=1u ng={k}
xccp rp vss cap_cmim w=6u l={6u*k}                               $ dominant pole of the regulation loop
xccn rn vss cap_cmim w=6u l={6u*k}

* bias source j, held at the current that a memory transistor carries at vcm
xmjp jp vbj vdd vdd sg13_lv_pmos w={20u*k} l=1u ng={4*k}      $ 5 um fingers, the unit of every bias copy
xmjn jn vbj vdd vdd sg13_lv_pmos w={20u*k} l=1u ng={4*k}      $ gm2 is about 1.1 gm1 at j at every corner, a noise cost of the headroom
xmhp dp vbc jp vdd sg13_lv_pmos w={20u*k} l=0.5u ng={4*k}      $ cascode, else the source's conductance costs 3 % a cell
xmhn dn vbc jn vdd sg13_lv_pmos w={20u*k} l=0.5u ng={4*k}

* memory switch with half-size dummies
xswnp dp pe gp vss sg13_lv_nmos w={0.6u*k} l=0.13u
xswpp dp peb gp vdd sg13_lv_pmos w={1.2u*k} l=0.13u
xdnp gp peb gp vss sg13_lv_nmos w={0.3u*k} l=0.13u
xdpp gp pe gp vdd sg13_lv_pmos w={0.6u*k} l=0.13u
xswnn dn pe gn vss sg13_lv_nmos w={0.6u*k} l=0.13u
xswpn dn peb gn vdd sg13_lv_pmos w={1.2u*k} l=0.13u
xdnn gn peb gn vss sg13_lv_nmos w={0.3u*k} l=0.13u
xdpn gn pe gn vdd sg13_lv_pmos w={0.6u*k} l=0.13u

* clear
xclrn gp clr gn vss sg13_lv_nmos w=1u l=0.13u
xclrp gp clrb gn vdd sg13_lv_pmos w=2u l=0.13u

* drain hold in the non-overlap gaps
* j and the memory current differ by the signal while no switch is closed, so the drains are
* shorted and the difference circulates between them instead of charging them to a rail
xsgn dp pg dn vss sg13_lv_nmos w={2u*k} l=0.13u
xsgp dp pgb dn vdd sg13_lv_pmos w={4u*k} l=0.13u

* input switches
xsinp inp ps dp vss sg13_lv_nmos w={4u*k} l=0.13u              $ wide, because the bus sits in the dead band of a cmos pair at ss cold
xsipp inp psb dp vdd sg13_lv_pmos w={8u*k} l=0.13u
xsinn inn ps dn vss sg13_lv_nmos w={4u*k} l=0.13u
xsipn inn psb dn vdd sg13_lv_pmos w={8u*k} l=0.13u

* output switches
xsonp outp ph dp vss sg13_lv_nmos w={4u*k} l=0.13u
xsopp outp phb dp vdd sg13_lv_pmos w={8u*k} l=0.13u
xsonn outn ph dn vss sg13_lv_nmos w={4u*k} l=0.13u
xsopn outn phb dn vdd sg13_lv_pmos w={8u*k} l=0.13u

* common-mode feedback on the memory gates
* the correction reaches the memory drain in every phase but hold, so a common-mode input is absorbed
* while sampling and never passed on, and the drains keep their balance through the gaps. the memory
* drain is held at the same voltage on both sides, so the correction's own conductance adds no
* differential error. in hold it is steered to the dump, so its node never slews to a rail.
xmcp sense gp tail vss sg13_lv_nmos w={2u*k} l=1u ng={k}     $ gates sensed in parallel give their mean; scaled with k, so every cell's loop crosses near 50 mhz
xmcn sense gn tail vss sg13_lv_nmos w={2u*k} l=1u ng={k}
xmcr ao vcm tail vss sg13_lv_nmos w={4u*k} l=1u ng={k}
xmct tail vbt vss vss sg13_lv_nmos w={2u*k} l=1u ng={k}     $ 4 ua a k
xmcd sense sense vdd vdd sg13_lv_pmos w={2u*k} l=1u ng={k}
xmco ao sense vdd vdd sg13_lv_pmos w={2u*k} l=1u ng={k}
* amplifier parked in hold
* a held gate cannot follow the correction, so an amplifier left on its capacitor in hold integrates
* the held error for a whole phase and overshoots in the next: the cells of a resonator then rang in
* common mode from near cut-off to twice j. in hold its output leaves the capacitor for its own diode.
* switching the tail off instead moved the sensing pair's channel charge onto the gates and gave each
* cell 5 % of gain.
xsan ao phb cm vss sg13_lv_nmos w={1u*k} l=0.13u
xsap ao ph cm vdd sg13_lv_pmos w={2u*k} l=0.13u
xspn ao ph sense vss sg13_lv_nmos w={1u*k} l=0.13u
xspp ao phb sense vdd sg13_lv_pmos w={2u*k} l=0.13u
xccm cmz vss cap_cmim w=5u l={5u*(k+1)}                      $ dominant pole of the common-mode loop
xrcm cm cmz vss rppd w=0.5u l=9.51u                          $ about 5 kohm: a zero, so the loop crosses within a phase with 69 degrees
xmqp qp cmg vdd vdd sg13_lv_pmos w={5u*k} l=0.2u ng={2*k}       $ controlled source, short: its gates load the amplifier output ten times less than at 1 um
xmqn qn cmg vdd vdd sg13_lv_pmos w={5u*k} l=0.2u ng={2*k}
xmwp ccp vbc qp vdd sg13_lv_pmos w={10u*k} l=0.3u ng={2*k}        $ cascoded, else the signal swing leaks through it
xmwn ccn vbc qn vdd sg13_lv_pmos w={10u*k} l=0.3u ng={2*k}
xmkp ccp vbt vss vss sg13_lv_nmos w={6u*k} l=1u ng={3*k}       $ fixed sink of three tail units a k, the correction range either way
xmkn ccn vbt vss vss sg13_lv_nmos w={6u*k} l=1u ng={3*k}
xsqp ccp phb xp vss sg13_lv_nmos w={1u*k} l=0.13u            $ onto the regulated memory drain, which sits near 0.35 v on both sides
xsqn ccn phb xn vss sg13_lv_nmos w={1u*k} l=0.13u
xsdp ccp ph dump vss sg13_lv_nmos w={1u*k} l=0.13u
xsdpp ccp phb dump vdd sg13_lv_pmos w={2u*k} l=0.13u
xsdn ccn ph dump vss sg13_lv_nmos w={1u*k} l=0.13u
xsdnp ccn phb dump vdd sg13_lv_pmos w={2u*k} l=0.13u

* wire loads
cwgp gp vss 4f                                                 $ memory gate to switch and copies, 40 um
cwgn gn vss 4f
cwdp dp vss 5f                                                 $ drain to the switches, 50 um
cwdn dn vss 5f
cwxp xp vss 2f                                                 $ memory drain to amplifier, 20 um
cwxn xn vss 2f
.ends
