.subckt memcell inp inn outp outn gp gn rp rn cp cn cm cmg ps psb pe peb ph phb pg pgb clr clrb vcm vbj vbc vbl vbt vdd vss k=1

* memory pair
xm1p xp gp vss vss sg13_lv_nmos w={12u*k} l=0.5u ng={80*k} $ moderate inversion, so the peak gate stays near 0.5 v at ss cold
xm1n xn gn vss vss sg13_lv_nmos w={12u*k} l=0.5u ng={80*k} $ 0.15 um fingers, the unit of every copy
xcgp gp vss cap_cmim w=7u l={6.2u*k}                          $ 0.3 pf per unit sets the kt/c floor
xcgn gn vss cap_cmim w=7u l={6.2u*k}

* regulated cascode
xm2p dp cp xp vss sg13_lv_nmos w={40u*k} l=0.2u ng={8*k}        $ low vdsat, the drain sits only a vth above x
xm2n dn cn xn vss sg13_lv_nmos w={40u*k} l=0.2u ng={8*k}
xmap rp xp vss vss sg13_lv_nmos w={16u*k} l=1u ng={4*k}        $ weak inversion holds x near 0.25 v
xman rn xn vss vss sg13_lv_nmos w={16u*k} l=1u ng={4*k}
xmlp rp vbl vdd vdd sg13_lv_pmos w={4u*k} l=1u ng={k}         $ 5 ua regulation load
xmln rn vbl vdd vdd sg13_lv_pmos w={4u*k} l=1u ng={k}
xccp rp vss cap_cmim w=6u l={6u*k}                               $ dominant pole of the regulation loop
xccn rn vss cap_cmim w=6u l={6u*k}

* bias source j, held at the current that a memory transistor carries at vcm
xmjp jp vbj vdd vdd sg13_lv_pmos w={20u*k} l=1u ng={4*k}      $ 5 um fingers, the unit of every bias copy
xmjn jn vbj vdd vdd sg13_lv_pmos w={20u*k} l=1u ng={4*k}      $ gm2 is 0.43 to 0.47 of gm1 at the peak current at the slow corners
xmhp dp vbc jp vdd sg13_lv_pmos w={40u*k} l=0.3u ng={8*k}      $ cascode, else the source's conductance costs 3 % a cell
xmhn dn vbc jn vdd sg13_lv_pmos w={40u*k} l=0.3u ng={8*k}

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
xclrn gp clr gn vss sg13_lv_nmos w=0.5u l=0.13u
xclrp gp clrb gn vdd sg13_lv_pmos w=1u l=0.13u

* drain hold in the non-overlap gaps
* j and the memory current differ by the signal while no switch is closed, so the drains are
* shorted and the difference circulates between them instead of charging them to a rail
xsgn dp pg dn vss sg13_lv_nmos w={1u*k} l=0.13u
xsgp dp pgb dn vdd sg13_lv_pmos w={2u*k} l=0.13u

* input switches
xsinp inp ps dp vss sg13_lv_nmos w={2u*k} l=0.13u              $ wide, so a held output sees the next cell's node
xsipp inp psb dp vdd sg13_lv_pmos w={4u*k} l=0.13u
xsinn inn ps dn vss sg13_lv_nmos w={2u*k} l=0.13u
xsipn inn psb dn vdd sg13_lv_pmos w={4u*k} l=0.13u

* output switches
xsonp outp ph dp vss sg13_lv_nmos w={2u*k} l=0.13u
xsopp outp phb dp vdd sg13_lv_pmos w={4u*k} l=0.13u
xsonn outn ph dn vss sg13_lv_nmos w={2u*k} l=0.13u
xsopn outn phb dn vdd sg13_lv_pmos w={4u*k} l=0.13u

* common-mode feedback on the memory gates
* the correction is switched onto the signal node only while sampling, so a common-mode input is
* absorbed there and never stored or passed on, which an integrator loop would otherwise hold forever
xmcp sense gp tail vss sg13_lv_nmos w=8u l=1u                 $ gates sensed in parallel give their mean
xmcn sense gn tail vss sg13_lv_nmos w=8u l=1u
xmcr cm vcm tail vss sg13_lv_nmos w=16u l=1u
xmct tail vbt vss vss sg13_lv_nmos w=2u l=1u                  $ 4 ua tail
xmcd sense sense vdd vdd sg13_lv_pmos w=2u l=1u
xmco cm sense vdd vdd sg13_lv_pmos w=2u l=1u
xccm cm vss cap_cmim w=5u l=5u                                $ dominant pole of the common-mode loop
xmqp qp vbj vdd vdd sg13_lv_pmos w={5u*k} l=1u ng={k}         $ 12.5 ua standing, the correction range either way
xmqn qn vbj vdd vdd sg13_lv_pmos w={5u*k} l=1u ng={k}
xmwp ccp vbc qp vdd sg13_lv_pmos w={10u*k} l=0.3u ng={2*k}        $ cascoded, else the signal swing leaks through it
xmwn ccn vbc qn vdd sg13_lv_pmos w={10u*k} l=0.3u ng={2*k}
xmkp kp cmg vss vss sg13_lv_nmos w={8u*k} l=1u ng={2*k}
xmkn kn cmg vss vss sg13_lv_nmos w={8u*k} l=1u ng={2*k}
xmvp ccp vcm kp vss sg13_lv_nmos w={16u*k} l=0.5u ng={4*k}        $ cascode at vcm, as for the pmos side
xmvn ccn vcm kn vss sg13_lv_nmos w={16u*k} l=0.5u ng={4*k}
xsqp ccp psb dp vdd sg13_lv_pmos w={2u*k} l=0.13u            $ scaled with the correction range
xsqpt ccp ps dp vss sg13_lv_nmos w={1u*k} l=0.13u
xsqn ccn psb dn vdd sg13_lv_pmos w={2u*k} l=0.13u
xsqnt ccn ps dn vss sg13_lv_nmos w={1u*k} l=0.13u

* wire loads
xwgp gp vss cap_cmim w=2u l=2u                                $ memory gate to switch and copies, 40 um
xwgn gn vss cap_cmim w=2u l=2u
xwdp dp vss cap_cmim w=2u l=2.5u                              $ drain to the five switches, 50 um
xwdn dn vss cap_cmim w=2u l=2.5u
xwxp xp vss cap_cmim w=1.5u l=1.5u                            $ memory drain to amplifier, 20 um
xwxn xn vss cap_cmim w=1.5u l=1.5u
xwps ps vss cap_cmim w=2u l=2u                                $ phase lines across the cell, 40 um each
xwpsb psb vss cap_cmim w=2u l=2u
xwpe pe vss cap_cmim w=2u l=2u
xwpeb peb vss cap_cmim w=2u l=2u
xwph ph vss cap_cmim w=2u l=2u
xwphb phb vss cap_cmim w=2u l=2u
xwpg pg vss cap_cmim w=2u l=2u
xwpgb pgb vss cap_cmim w=2u l=2u
.ends
