.subckt delay inp inn outp outn clr clrb p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb vcm vbj vbc vba vbl vbt dump vdd vss k=1

* first half samples in phase 1, second half returns the sample one period later, in phase 1
xda inp inn midp midn gap gan rap ran rap ran cma cma p1 p1b p1e p1eb p2 p2b pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vdd vss memcell k={k}
xdb midp midn outp outn gbp gbn rbp rbn rbp rbn cmb cmb p2 p2b p2e p2eb p1 p1b pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vdd vss memcell k={k}
.ends
