.subckt ffcopy gp gn outp outn vba vbc vdd vss nff=10 nmean=5 nffd=4 nffj=4

* copy of the state
* no cascode: the output is steered to the bus or to the dump, both held at v_in, so the copy's
* drain sits where the copied memory transistor's drain sits and the fingers' ratio is the gain
xffcp outp gp vss vss sg13_lv_nmos w={0.15u*nff} l=1u ng={nff}
xffcn outn gn vss vss sg13_lv_nmos w={0.15u*nff} l=1u ng={nff}

* standing current
* the standing current is returned by a pmos mirror of a copy of both gates, so a common-mode
* error of the copied cell cancels and only the state reaches the next bus
xffap ffxm gn vss vss sg13_lv_nmos w={0.15u*nmean} l=1u ng={nmean}  $ mean copy, nmean fingers on each gate
xffan ffxm gp vss vss sg13_lv_nmos w={0.15u*nmean} l=1u ng={nmean}
xffam ffdm vba ffxm vss sg13_lv_nmos w={3.2u*nmean} l=0.5u ng={max(1, floor(1.6*nmean+0.5))}  $ the grounded-gate unit's density, so the mean copy's drain sits at v_in
xffdc ffdm vbc ffdj vdd sg13_lv_pmos w={2.5u*nffd} l=1u ng={nffd}  $ dense and long, so it stays saturated above the diode on the bias block's vbc
xffdj ffdj ffdm vdd vdd sg13_lv_pmos w={25u*nffd} l=0.5u ng={5*nffd}      $ a fifth of a bias source's density, so the diode sits high enough for the mean copy's cascode at ss_1p08V_85C
xffjp ffjp ffdm vdd vdd sg13_lv_pmos w={25u*nffj} l=0.5u ng={5*nffj}
xffjn ffjn ffdm vdd vdd sg13_lv_pmos w={25u*nffj} l=0.5u ng={5*nffj}
xffhp outp vbc ffjp vdd sg13_lv_pmos w={2.5u*nffj} l=1u ng={nffj}
xffhn outn vbc ffjn vdd sg13_lv_pmos w={2.5u*nffj} l=1u ng={nffj}

* wire loads
cwffm ffxm vss 2f                                             $ mean copy to its cascode, 20 um
cwffd ffdm vss 3f                                             $ diode gate to both source gates, 30 um
.ends
