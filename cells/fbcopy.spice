.subckt fbcopy gp gn outp outn t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb
+ bal0 bal1 bal2 bal3 bal0b bal1b bal2b bal3b balh balhb vba vbc vdd vss nfb=41 ntrim=4 nrest=24 centre=-4
+ nfbm=10 nfbd=4 nfbj=9

* trim source and divider
* ntrim copy fingers feed a divider of legs instead of the output. the legs share the gate, the
* source and the v_in drains, so their currents divide exactly by finger count, and each leg is
* always steered to one output or the other, so the common mode never depends on the code. every
* side sinks nfb + ntrim fingers, so nfbj/nfbd must equal (nfb + ntrim)/(2 nfbm).
* a notch moves by only about 0.64 of a relative change of its copy, so the trim unit (a leg of two
* fingers from crossed to straight, 4 ntrim/(94 + nrest) fingers of output) is sized in notch: about
* a third of a percent of the copy, 0.21 % of notch a code at tt_1p20V_27C, so that 31 codes span
* 6 % at every corner. the balance legs take the same unit and the half-step legs half of it. most
* of the trim source's current cancels in the crossed legs, so a larger unit costs standing current.

* centring
* centre moves rest fingers of the divider from crossed to straight. each count raises the copy by
* half a trim unit and so the notch at the mid codes by half a trim step; the mid codes are
* re-centred by centre alone, within +-(nrest/2 - 1)
.param nstraight={nrest/2+centre}
.param ncrossed={nrest/2-centre}

* copy of the state, its drain at v_in through the steering switches
xfbcp outp gp vss vss sg13_lv_nmos w={0.15u*nfb} l=1u ng={nfb}
xfbcn outn gn vss vss sg13_lv_nmos w={0.15u*nfb} l=1u ng={nfb}
xftp fbtp gp vss vss sg13_lv_nmos w={0.15u*ntrim} l=1u ng={ntrim}
xftn fbtn gn vss vss sg13_lv_nmos w={0.15u*ntrim} l=1u ng={ntrim}

* rest legs, straight and crossed
xfrp rsp gp fbtp vss sg13_lv_nmos w={0.15u*nstraight} l=1u ng={nstraight}
xfrn rsn gn fbtn vss sg13_lv_nmos w={0.15u*nstraight} l=1u ng={nstraight}
xfxp rxp gp fbtp vss sg13_lv_nmos w={0.15u*ncrossed} l=1u ng={ncrossed}
xfxn rxn gn fbtn vss sg13_lv_nmos w={0.15u*ncrossed} l=1u ng={ncrossed}

* trim legs, binary, two divider fingers a unit
xu0p u0p gp fbtp vss sg13_lv_nmos w=0.30u l=1u ng=2
xu0n u0n gn fbtn vss sg13_lv_nmos w=0.30u l=1u ng=2
xu1p u1p gp fbtp vss sg13_lv_nmos w=0.60u l=1u ng=4
xu1n u1n gn fbtn vss sg13_lv_nmos w=0.60u l=1u ng=4
xu2p u2p gp fbtp vss sg13_lv_nmos w=1.20u l=1u ng=8
xu2n u2n gn fbtn vss sg13_lv_nmos w=1.20u l=1u ng=8
xu3p u3p gp fbtp vss sg13_lv_nmos w=2.40u l=1u ng=16
xu3n u3n gn fbtn vss sg13_lv_nmos w=2.40u l=1u ng=16
xu4p u4p gp fbtp vss sg13_lv_nmos w=4.80u l=1u ng=32
xu4n u4n gn fbtn vss sg13_lv_nmos w=4.80u l=1u ng=32

* balance legs, binary
xv0p v0p gp fbtp vss sg13_lv_nmos w=0.30u l=1u ng=2
xv0n v0n gn fbtn vss sg13_lv_nmos w=0.30u l=1u ng=2
xv1p v1p gp fbtp vss sg13_lv_nmos w=0.60u l=1u ng=4
xv1n v1n gn fbtn vss sg13_lv_nmos w=0.60u l=1u ng=4
xv2p v2p gp fbtp vss sg13_lv_nmos w=1.20u l=1u ng=8
xv2n v2n gn fbtn vss sg13_lv_nmos w=1.20u l=1u ng=8
xv3p v3p gp fbtp vss sg13_lv_nmos w=2.40u l=1u ng=16
xv3n v3n gn fbtn vss sg13_lv_nmos w=2.40u l=1u ng=16

* half-step legs, one finger each
xuhp uhp gp fbtp vss sg13_lv_nmos w=0.15u l=1u
xuhn uhn gn fbtn vss sg13_lv_nmos w=0.15u l=1u
xvhp vhp gp fbtp vss sg13_lv_nmos w=0.15u l=1u
xvhn vhn gn fbtn vss sg13_lv_nmos w=0.15u l=1u

* static steering
* a set bit sends its leg straight and a clear bit crossed. nmos alone, because every leg ends at v_in;
* a switch finger for each leg finger, so every leg sees the same drop and the division stays exact,
* the rest legs' switches held on
xsrp rsp vdd outp vss sg13_lv_nmos w={0.15u*nstraight} l=0.13u ng={nstraight}
xsrn rsn vdd outn vss sg13_lv_nmos w={0.15u*nstraight} l=0.13u ng={nstraight}
xsxp rxp vdd outn vss sg13_lv_nmos w={0.15u*ncrossed} l=0.13u ng={ncrossed}
xsxn rxn vdd outp vss sg13_lv_nmos w={0.15u*ncrossed} l=0.13u ng={ncrossed}
xsu0pa u0p t0 outp vss sg13_lv_nmos w=0.30u l=0.13u ng=2
xsu0pb u0p t0b outn vss sg13_lv_nmos w=0.30u l=0.13u ng=2
xsu0na u0n t0 outn vss sg13_lv_nmos w=0.30u l=0.13u ng=2
xsu0nb u0n t0b outp vss sg13_lv_nmos w=0.30u l=0.13u ng=2
xsu1pa u1p t1 outp vss sg13_lv_nmos w=0.60u l=0.13u ng=4
xsu1pb u1p t1b outn vss sg13_lv_nmos w=0.60u l=0.13u ng=4
xsu1na u1n t1 outn vss sg13_lv_nmos w=0.60u l=0.13u ng=4
xsu1nb u1n t1b outp vss sg13_lv_nmos w=0.60u l=0.13u ng=4
xsu2pa u2p t2 outp vss sg13_lv_nmos w=1.20u l=0.13u ng=8
xsu2pb u2p t2b outn vss sg13_lv_nmos w=1.20u l=0.13u ng=8
xsu2na u2n t2 outn vss sg13_lv_nmos w=1.20u l=0.13u ng=8
xsu2nb u2n t2b outp vss sg13_lv_nmos w=1.20u l=0.13u ng=8
xsu3pa u3p t3 outp vss sg13_lv_nmos w=2.40u l=0.13u ng=16
xsu3pb u3p t3b outn vss sg13_lv_nmos w=2.40u l=0.13u ng=16
xsu3na u3n t3 outn vss sg13_lv_nmos w=2.40u l=0.13u ng=16
xsu3nb u3n t3b outp vss sg13_lv_nmos w=2.40u l=0.13u ng=16
xsu4pa u4p t4 outp vss sg13_lv_nmos w=4.80u l=0.13u ng=32
xsu4pb u4p t4b outn vss sg13_lv_nmos w=4.80u l=0.13u ng=32
xsu4na u4n t4 outn vss sg13_lv_nmos w=4.80u l=0.13u ng=32
xsu4nb u4n t4b outp vss sg13_lv_nmos w=4.80u l=0.13u ng=32
xsv0pa v0p bal0 outp vss sg13_lv_nmos w=0.30u l=0.13u ng=2
xsv0pb v0p bal0b outn vss sg13_lv_nmos w=0.30u l=0.13u ng=2
xsv0na v0n bal0 outn vss sg13_lv_nmos w=0.30u l=0.13u ng=2
xsv0nb v0n bal0b outp vss sg13_lv_nmos w=0.30u l=0.13u ng=2
xsv1pa v1p bal1 outp vss sg13_lv_nmos w=0.60u l=0.13u ng=4
xsv1pb v1p bal1b outn vss sg13_lv_nmos w=0.60u l=0.13u ng=4
xsv1na v1n bal1 outn vss sg13_lv_nmos w=0.60u l=0.13u ng=4
xsv1nb v1n bal1b outp vss sg13_lv_nmos w=0.60u l=0.13u ng=4
xsv2pa v2p bal2 outp vss sg13_lv_nmos w=1.20u l=0.13u ng=8
xsv2pb v2p bal2b outn vss sg13_lv_nmos w=1.20u l=0.13u ng=8
xsv2na v2n bal2 outn vss sg13_lv_nmos w=1.20u l=0.13u ng=8
xsv2nb v2n bal2b outp vss sg13_lv_nmos w=1.20u l=0.13u ng=8
xsv3pa v3p bal3 outp vss sg13_lv_nmos w=2.40u l=0.13u ng=16
xsv3pb v3p bal3b outn vss sg13_lv_nmos w=2.40u l=0.13u ng=16
xsv3na v3n bal3 outn vss sg13_lv_nmos w=2.40u l=0.13u ng=16
xsv3nb v3n bal3b outp vss sg13_lv_nmos w=2.40u l=0.13u ng=16
* the half-step legs cross when set, so each lowers its notch
xsuhpa uhp halfb outp vss sg13_lv_nmos w=0.15u l=0.13u
xsuhpb uhp half outn vss sg13_lv_nmos w=0.15u l=0.13u
xsuhna uhn halfb outn vss sg13_lv_nmos w=0.15u l=0.13u
xsuhnb uhn half outp vss sg13_lv_nmos w=0.15u l=0.13u
xsvhpa vhp balhb outp vss sg13_lv_nmos w=0.15u l=0.13u
xsvhpb vhp balh outn vss sg13_lv_nmos w=0.15u l=0.13u
xsvhna vhn balhb outn vss sg13_lv_nmos w=0.15u l=0.13u
xsvhnb vhn balh outp vss sg13_lv_nmos w=0.15u l=0.13u

* standing current
* returned by a pmos mirror of a mean copy of the gates, so a common-mode error of the copied cell
* never reaches the input bus
xfbap fbxm gp vss vss sg13_lv_nmos w={0.15u*nfbm} l=1u ng={nfbm}  $ mean copy, nfbm fingers on each gate
xfban fbxm gn vss vss sg13_lv_nmos w={0.15u*nfbm} l=1u ng={nfbm}
xfbam fbdm vba fbxm vss sg13_lv_nmos w={3.2u*nfbm} l=0.5u ng={max(1, floor(1.6*nfbm+0.5))}  $ the grounded-gate unit's density, so the mean copy's drain sits at v_in
xfbdc fbdm vbc fbdj vdd sg13_lv_pmos w={2.5u*nfbd} l=1u ng={nfbd}  $ dense and long, so it stays saturated above the diode on the bias block's vbc
xfbdj fbdj fbdm vdd vdd sg13_lv_pmos w={25u*nfbd} l=0.5u ng={5*nfbd}      $ a fifth of a bias source's density, so the diode sits high enough for the mean copy's cascode at ss_1p08V_85C
xfbjp fbjp fbdm vdd vdd sg13_lv_pmos w={25u*nfbj} l=0.5u ng={5*nfbj}
xfbjn fbjn fbdm vdd vdd sg13_lv_pmos w={25u*nfbj} l=0.5u ng={5*nfbj}
xfbkp outp vbc fbjp vdd sg13_lv_pmos w={2.5u*nfbj} l=1u ng={nfbj}
xfbkn outn vbc fbjn vdd sg13_lv_pmos w={2.5u*nfbj} l=1u ng={nfbj}

* wire loads
cwftp fbtp vss 3f                                             $ divider source across the leg array, 30 um
cwftn fbtn vss 3f
cwfbm fbxm vss 2f                                             $ mean copy to its cascode, 20 um
cwfbd fbdm vss 3f                                             $ diode gate to both source gates, 30 um
.ends
