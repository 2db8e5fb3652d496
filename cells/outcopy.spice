.subckt outcopy gp gn outp outn vba vbc vdd vss nout=10 nom=1 nod=2 noj=10

* scaled copy, its drain at v_in through the steering switches as in the feedforward copy
xocp outp gp vss vss sg13_lv_nmos w={0.15u*nout} l=1u ng={nout}
xocn outn gn vss vss sg13_lv_nmos w={0.15u*nout} l=1u ng={nout}

* standing current from a mirror of a mean copy, so the next block sees no common mode of the copied cell
xoap ocxm gp vss vss sg13_lv_nmos w={0.15u*nom} l=1u ng={nom}   $ one finger on each gate, the smallest mean copy
xoan ocxm gn vss vss sg13_lv_nmos w={0.15u*nom} l=1u ng={nom}
xoam ocdm vba ocxm vss sg13_lv_nmos w={3.2u*nom} l=0.5u ng={max(1, floor(1.6*nom+0.5))}  $ the grounded-gate unit's density, so the mean copy's drain sits at v_in
xodc ocdm vbc ocdj vdd sg13_lv_pmos w={2.5u*nod} l=1u ng={nod}  $ dense and long, so it stays saturated above the diode on the bias block's vbc
xodj ocdj ocdm vdd vdd sg13_lv_pmos w={25u*nod} l=0.5u ng={5*nod}      $ low density, so the diode sits high enough for the mean copy's cascode
xojp ojp ocdm vdd vdd sg13_lv_pmos w={25u*noj} l=0.5u ng={5*noj}
xojn ojn ocdm vdd vdd sg13_lv_pmos w={25u*noj} l=0.5u ng={5*noj}
xokcp outp vbc ojp vdd sg13_lv_pmos w={2.5u*noj} l=1u ng={noj}
xokcn outn vbc ojn vdd sg13_lv_pmos w={2.5u*noj} l=1u ng={noj}

* wire loads
cwocm ocxm vss 2f                                             $ mean copy to its cascode, 20 um
cwocd ocdm vss 3f                                             $ diode gate to both source gates, 30 um
.ends
