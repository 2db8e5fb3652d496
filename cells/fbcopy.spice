.subckt fbcopy gp gn rm outp outn ap an cp cn t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb
+ bal0 bal1 bal2 bal3 bal0b bal1b bal2b bal3b balh balhb vbl vbc vdd vss nfb=22 nfbm=5 nfbd=4 nfbj=8

* the cascodes share one source and 0.15 um fingers, so their currents divide by finger count: a unit is
* 0.3 % of kfb. their fingers are far narrower than the memory cell's cascode, so its regulation cannot bias them:
* at the same gate their common source sat 56 mv above the memory drain and the copy ran 7 % high.
* they have a regulation amplifier of their own, the same device at the same current as the cell's.
xfbcp fbxp gp vss vss sg13_lv_nmos w={0.15u*nfb} l=0.5u ng={nfb}   $ kfb at the mid codes is 0.931 nfb over 10 k
xfbcn fbxn gn vss vss sg13_lv_nmos w={0.15u*nfb} l=0.5u ng={nfb}
xfbmp outp cp fbxp vss sg13_lv_nmos w=42.9u l=1u ng=286            $ 1 um: a short cascode's conductance leaked the bus voltage into the copy
xfbmn outn cn fbxn vss sg13_lv_nmos w=42.9u l=1u ng=286
xfap ap fbxp vss vss sg13_lv_nmos w=8u l=1u ng=2                   $ the cell's regulation amplifier, so the copy's drain sits at its memory drain
xfan an fbxn vss vss sg13_lv_nmos w=8u l=1u ng=2
xflp ap vbl vdd vdd sg13_lv_pmos w=4u l=1u                         $ 5 ua, the load of every regulation amplifier
xfln an vbl vdd vdd sg13_lv_pmos w=4u l=1u
xfcp ap vss cap_cmim w=6u l=6u                                     $ dominant pole, as in a memory cell
xfcn an vss cap_cmim w=6u l=6u

* the standing current is returned by a pmos mirror of a mean copy of the gates, as in the
* feedforward copy, so a common-mode error of the copied cell never reaches the input bus: a fixed bias here
* turned a2's common mode into input current and latched resonator 1 in common mode
xfbap fbxm gp vss vss sg13_lv_nmos w={0.15u*nfbm} l=0.5u ng={nfbm}  $ mean copy, nfbm fingers on each gate
xfban fbxm gn vss vss sg13_lv_nmos w={0.15u*nfbm} l=0.5u ng={nfbm}
xfbam fbdm rm fbxm vss sg13_lv_nmos w={nfbm*1.6u} l=0.2u ng={nfbm*2/5}
xfbdc fbdm vbc fbdj vdd sg13_lv_pmos w={5u*nfbd} l=0.5u ng={nfbd}
xfbdj fbdj fbdm vdd vdd sg13_lv_pmos w={5u*nfbd} l=1u ng={nfbd}      $ cascoded diode at the density of a bias source
xfbjp fbjp fbdm vdd vdd sg13_lv_pmos w={5u*nfbj} l=1u ng={nfbj}   $ nfbj/nfbd of the mean copy, the copy's current at the mid codes
xfbjn fbjn fbdm vdd vdd sg13_lv_pmos w={5u*nfbj} l=1u ng={nfbj}
xfbkp outp vbc fbjp vdd sg13_lv_pmos w={5u*nfbj} l=0.5u ng={nfbj}
xfbkn outn vbc fbjn vdd sg13_lv_pmos w={5u*nfbj} l=0.5u ng={nfbj}

* trim legs, binary, and the half-step leg
xu0p u0p cp fbxp vss sg13_lv_nmos w=0.15u l=1u
xu0n u0n cn fbxn vss sg13_lv_nmos w=0.15u l=1u
xu1p u1p cp fbxp vss sg13_lv_nmos w=0.3u l=1u ng=2
xu1n u1n cn fbxn vss sg13_lv_nmos w=0.3u l=1u ng=2
xu2p u2p cp fbxp vss sg13_lv_nmos w=0.6u l=1u ng=4
xu2n u2n cn fbxn vss sg13_lv_nmos w=0.6u l=1u ng=4
xu3p u3p cp fbxp vss sg13_lv_nmos w=1.2u l=1u ng=8
xu3n u3n cn fbxn vss sg13_lv_nmos w=1.2u l=1u ng=8
xu4p u4p cp fbxp vss sg13_lv_nmos w=2.4u l=1u ng=16
xu4n u4n cn fbxn vss sg13_lv_nmos w=2.4u l=1u ng=16
xuhp uhp cp fbxp vss sg13_lv_nmos w=0.15u l=2u          $ half a unit by its length
xuhn uhn cn fbxn vss sg13_lv_nmos w=0.15u l=2u

* balance legs, binary, and their half-step leg
xv0p v0p cp fbxp vss sg13_lv_nmos w=0.15u l=1u
xv0n v0n cn fbxn vss sg13_lv_nmos w=0.15u l=1u
xv1p v1p cp fbxp vss sg13_lv_nmos w=0.3u l=1u ng=2
xv1n v1n cn fbxn vss sg13_lv_nmos w=0.3u l=1u ng=2
xv2p v2p cp fbxp vss sg13_lv_nmos w=0.6u l=1u ng=4
xv2n v2n cn fbxn vss sg13_lv_nmos w=0.6u l=1u ng=4
xv3p v3p cp fbxp vss sg13_lv_nmos w=1.2u l=1u ng=8
xv3n v3n cn fbxn vss sg13_lv_nmos w=1.2u l=1u ng=8
xvhp vhp cp fbxp vss sg13_lv_nmos w=0.15u l=2u
xvhn vhn cn fbxn vss sg13_lv_nmos w=0.15u l=2u

* static steering
* a leg that is off is held at the supply, where its cascode stays saturated, so the dump
* never sinks the legs' current
xsu0p u0p t0b outp vdd sg13_lv_pmos w=0.5u l=0.13u
xsu0pt u0p t0 outp vss sg13_lv_nmos w=0.25u l=0.13u
xdu0p u0p t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsu0n u0n t0b outn vdd sg13_lv_pmos w=0.5u l=0.13u
xsu0nt u0n t0 outn vss sg13_lv_nmos w=0.25u l=0.13u
xdu0n u0n t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsu1p u1p t1b outp vdd sg13_lv_pmos w=0.5u l=0.13u
xsu1pt u1p t1 outp vss sg13_lv_nmos w=0.25u l=0.13u
xdu1p u1p t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsu1n u1n t1b outn vdd sg13_lv_pmos w=0.5u l=0.13u
xsu1nt u1n t1 outn vss sg13_lv_nmos w=0.25u l=0.13u
xdu1n u1n t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsu2p u2p t2b outp vdd sg13_lv_pmos w=0.5u l=0.13u
xsu2pt u2p t2 outp vss sg13_lv_nmos w=0.25u l=0.13u
xdu2p u2p t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsu2n u2n t2b outn vdd sg13_lv_pmos w=0.5u l=0.13u
xsu2nt u2n t2 outn vss sg13_lv_nmos w=0.25u l=0.13u
xdu2n u2n t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsu3p u3p t3b outp vdd sg13_lv_pmos w=0.5u l=0.13u
xsu3pt u3p t3 outp vss sg13_lv_nmos w=0.25u l=0.13u
xdu3p u3p t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsu3n u3n t3b outn vdd sg13_lv_pmos w=0.5u l=0.13u
xsu3nt u3n t3 outn vss sg13_lv_nmos w=0.25u l=0.13u
xdu3n u3n t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsu4p u4p t4b outp vdd sg13_lv_pmos w=0.5u l=0.13u
xsu4pt u4p t4 outp vss sg13_lv_nmos w=0.25u l=0.13u
xdu4p u4p t4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsu4n u4n t4b outn vdd sg13_lv_pmos w=0.5u l=0.13u
xsu4nt u4n t4 outn vss sg13_lv_nmos w=0.25u l=0.13u
xdu4n u4n t4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsv0p v0p bal0b outp vdd sg13_lv_pmos w=0.5u l=0.13u
xsv0pt v0p bal0 outp vss sg13_lv_nmos w=0.25u l=0.13u
xdv0p v0p bal0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsv0n v0n bal0b outn vdd sg13_lv_pmos w=0.5u l=0.13u
xsv0nt v0n bal0 outn vss sg13_lv_nmos w=0.25u l=0.13u
xdv0n v0n bal0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsv1p v1p bal1b outp vdd sg13_lv_pmos w=0.5u l=0.13u
xsv1pt v1p bal1 outp vss sg13_lv_nmos w=0.25u l=0.13u
xdv1p v1p bal1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsv1n v1n bal1b outn vdd sg13_lv_pmos w=0.5u l=0.13u
xsv1nt v1n bal1 outn vss sg13_lv_nmos w=0.25u l=0.13u
xdv1n v1n bal1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsv2p v2p bal2b outp vdd sg13_lv_pmos w=0.5u l=0.13u
xsv2pt v2p bal2 outp vss sg13_lv_nmos w=0.25u l=0.13u
xdv2p v2p bal2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsv2n v2n bal2b outn vdd sg13_lv_pmos w=0.5u l=0.13u
xsv2nt v2n bal2 outn vss sg13_lv_nmos w=0.25u l=0.13u
xdv2n v2n bal2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsv3p v3p bal3b outp vdd sg13_lv_pmos w=0.5u l=0.13u
xsv3pt v3p bal3 outp vss sg13_lv_nmos w=0.25u l=0.13u
xdv3p v3p bal3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsv3n v3n bal3b outn vdd sg13_lv_pmos w=0.5u l=0.13u
xsv3nt v3n bal3 outn vss sg13_lv_nmos w=0.25u l=0.13u
xdv3n v3n bal3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* the half-step legs are crossed, so each lowers its notch
xsuhp uhp halfb outn vdd sg13_lv_pmos w=0.5u l=0.13u
xsuhpt uhp half outn vss sg13_lv_nmos w=0.25u l=0.13u
xduhp uhp half vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsuhn uhn halfb outp vdd sg13_lv_pmos w=0.5u l=0.13u
xsuhnt uhn half outp vss sg13_lv_nmos w=0.25u l=0.13u
xduhn uhn half vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsvhp vhp balhb outn vdd sg13_lv_pmos w=0.5u l=0.13u
xsvhpt vhp balh outn vss sg13_lv_nmos w=0.25u l=0.13u
xdvhp vhp balh vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsvhn vhn balhb outp vdd sg13_lv_pmos w=0.5u l=0.13u
xsvhnt vhn balh outp vss sg13_lv_nmos w=0.25u l=0.13u
xdvhn vhn balh vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends
