.subckt resonator inp inn outp outn t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb
+ bal0 bal1 bal2 bal3 bal0b bal1b bal2b bal3b balh balhb clr clrb
+ p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb vcm vbj vbc vba vbl vbt dump vdd vss k=1 nff=20 nmean=10 nffd=4 nffj=4
+ nfb=41 ntrim=4 nrest=24 centre=-4 nfbm=10 nfbd=4 nfbj=9 nout=20 nom=2 nod=2 noj=10 cff=42 cfb=165

* cff and cfb: the gate capacitance in ff that the copies put on each gate pin of a1 (the feedforward
* copy) and of a2 (the feedback copy with its legs, and the output copy), read by ac at the operating
* point at tt_1p20V_27C (within 5 % at the other corners); each cell's capacitor gives up as much

* first integrator: a1 takes the input bus in phase 1, b1 returns its state in phase 1
xa1 inp inn a1op a1on g1p g1n q1p q1n q1p q1n cma1 cma1 p1 p1b p1e p1eb p2 p2b pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vdd vss memcell k={k} ccopy={cff}
xb1 a1op a1on inp inn h1p h1n s1p s1n s1p s1n cmb1 cmb1 p2 p2b p2e p2eb p1 p1b pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vdd vss memcell k={k}

* second integrator: a2 takes the feedforward copy in phase 2
xa2 bus2p bus2n a2op a2on g2p g2n q2p q2n q2p q2n cma2 cma2 p2 p2b p2e p2eb p1 p1b pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vdd vss memcell k={k} ccopy={cfb}
xb2 a2op a2on bus2p bus2n h2p h2n s2p s2n s2p s2n cmb2 cmb2 p1 p1b p1e p1eb p2 p2b pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vdd vss memcell k={k}

* feedforward copy of a1, crossed so the loop closes negative
xff g1n g1p ffp ffn vba vbc vdd vss ffcopy nff={nff} nmean={nmean} nffd={nffd} nffj={nffj}
* steering to bus 2 in phase 2, else to the dump; both sit at v_in, so nmos alone, wide because the
* copy has no cascode and the drop across its switch goes straight into its drain voltage
xffsp ffp p2 bus2p vss sg13_lv_nmos w={10u*k} l=0.13u
xffsn ffn p2 bus2n vss sg13_lv_nmos w={10u*k} l=0.13u
xffup ffp p2b dump vss sg13_lv_nmos w={10u*k} l=0.13u
xffun ffn p2b dump vss sg13_lv_nmos w={10u*k} l=0.13u

* feedback copy of a2 with the trim and balance legs
xfb g2p g2n fbp fbn t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb
+ bal0 bal1 bal2 bal3 bal0b bal1b bal2b bal3b balh balhb vba vbc vdd vss fbcopy nfb={nfb} ntrim={ntrim}
+ nrest={nrest} centre={centre} nfbm={nfbm} nfbd={nfbd} nfbj={nfbj}

* feedback into the input bus in phase 1
xfbsp fbp p1 inp vss sg13_lv_nmos w={10u*k} l=0.13u
xfbsn fbn p1 inn vss sg13_lv_nmos w={10u*k} l=0.13u
xfbup fbp p1b dump vss sg13_lv_nmos w={10u*k} l=0.13u
xfbun fbn p1b dump vss sg13_lv_nmos w={10u*k} l=0.13u

* scaled output copy of a2, valid in phase 1
xoc g2p g2n ocp ocn vba vbc vdd vss outcopy nout={nout} nom={nom} nod={nod} noj={noj}
xosp ocp p1 outp vss sg13_lv_nmos w=8u l=0.13u
xosn ocn p1 outn vss sg13_lv_nmos w=8u l=0.13u
xoup ocp p1b dump vss sg13_lv_nmos w=8u l=0.13u
xoun ocn p1b dump vss sg13_lv_nmos w=8u l=0.13u

* wire loads
cwa1p a1op vss 10f                                            $ integrator buses inside the resonator, 100 um each
cwa1n a1on vss 10f
cwa2p a2op vss 10f
cwa2n a2on vss 10f
cwb2p bus2p vss 10f
cwb2n bus2n vss 10f
cwffp ffp vss 10f                                             $ copy outputs to their switches, 100 um
cwffn ffn vss 10f
cwfbp fbp vss 20f                                             $ feedback copy and trim legs, 200 um
cwfbn fbn vss 20f
.ends
