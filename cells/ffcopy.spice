.subckt ffcopy gp gn rp rn rm outp outn vbc vdd vss nff=10 nmean=5 nffd=4 nffj=4

* copy of the state
* the standing current is returned by a pmos mirror of a copy of both gates, so a common-mode
* error of the copied cell cancels and only the state reaches the next bus. the mirror carries no differential signal.
xffcp ffxp gp vss vss sg13_lv_nmos w={0.15u*nff} l=0.5u ng={nff}
xffcn ffxn gn vss vss sg13_lv_nmos w={0.15u*nff} l=0.5u ng={nff}
xffkp outp rp ffxp vss sg13_lv_nmos w={nff*0.8u} l=0.2u ng={nff/5}    $ shares the copied cell's regulation, so the copy sees its drain voltage
xffkn outn rn ffxn vss sg13_lv_nmos w={nff*0.8u} l=0.2u ng={nff/5}

* standing current
xffap ffxm gn vss vss sg13_lv_nmos w={0.15u*nmean} l=0.5u ng={nmean}  $ mean copy, nmean fingers on each gate
xffan ffxm gp vss vss sg13_lv_nmos w={0.15u*nmean} l=0.5u ng={nmean}
xffam ffdm rm ffxm vss sg13_lv_nmos w={nmean*1.6u} l=0.2u ng={nmean*2/5}
xffdc ffdm vbc ffdj vdd sg13_lv_pmos w={5u*nffd} l=0.5u ng={nffd}
xffdj ffdj ffdm vdd vdd sg13_lv_pmos w={5u*nffd} l=1u ng={nffd}      $ cascoded diode, 5 um fingers as every bias copy
xffjp ffjp ffdm vdd vdd sg13_lv_pmos w={5u*nffj} l=1u ng={nffj}
xffjn ffjn ffdm vdd vdd sg13_lv_pmos w={5u*nffj} l=1u ng={nffj}
xffhp outp vbc ffjp vdd sg13_lv_pmos w={5u*nffj} l=0.5u ng={nffj}
xffhn outn vbc ffjn vdd sg13_lv_pmos w={5u*nffj} l=0.5u ng={nffj}
.ends
