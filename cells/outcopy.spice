.subckt outcopy gp gn rp rn rm outp outn vbc vdd vss nout=10 nom=1 nod=2 noj=10

* scaled copy
xocp ocxp gp vss vss sg13_lv_nmos w={0.15u*nout} l=0.5u ng={nout}
xocn ocxn gn vss vss sg13_lv_nmos w={0.15u*nout} l=0.5u ng={nout}
xokp outp rp ocxp vss sg13_lv_nmos w={nout*0.8u} l=0.2u ng=1
xokn outn rn ocxn vss sg13_lv_nmos w={nout*0.8u} l=0.2u ng=1

* standing current from a mirror of a mean copy, so the next block sees no common mode of the copied cell
xoap ocxm gp vss vss sg13_lv_nmos w={0.15u*nom} l=0.5u ng={nom}   $ one finger on each gate, the smallest mean copy
xoan ocxm gn vss vss sg13_lv_nmos w={0.15u*nom} l=0.5u ng={nom}
xoam ocdm rm ocxm vss sg13_lv_nmos w={nom*1.6u} l=0.2u ng=1
xodc ocdm vbc ocdj vdd sg13_lv_pmos w={5u*nod} l=0.5u ng={nod}
xodj ocdj ocdm vdd vdd sg13_lv_pmos w={5u*nod} l=1u ng={nod}      $ 5 ua a finger, below a bias source's density
xojp ojp ocdm vdd vdd sg13_lv_pmos w={5u*noj} l=1u ng={noj}
xojn ojn ocdm vdd vdd sg13_lv_pmos w={5u*noj} l=1u ng={noj}
xokcp outp vbc ojp vdd sg13_lv_pmos w={5u*noj} l=0.5u ng={noj}
xokcn outn vbc ojn vdd sg13_lv_pmos w={5u*noj} l=0.5u ng={noj}
.ends
