.subckt clkgen clk p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb lat latb vddd vss

* the 50 ohm clock line drives the core gates directly, with no input buffer
xclkb clkb clk vddd vss sg13g2_inv_1 $ minimum, the complement for the phase 1 core gate

* phase core
* an early phase starts only after the other phase has fallen at its own pin plus one sd2 delay
xe1 e1 clkb h2 vddd vss sg13g2_nor2_1 $ minimum, drives a delay cell and two inv_1
xe2 e2 clk h1 vddd vss sg13g2_nor2_1 $ as xe1
xh1 h1 p1 vddd vss sg13g2_dlygate4sd2_1 $ keeps the non-overlap above 0.4 ns at the fast corner; sd3 gave 1.4 ns at the slow corners
xh2 h2 p2 vddd vss sg13g2_dlygate4sd2_1 $ as xh1

* late phases rise with the early phase and fall one sd3 delay after it
xd1 d1 e1 vddd vss sg13g2_dlygate4sd3_1 $ the shortest cell that keeps early_ns above 0.25 ns at the fast corner
xd2 d2 e2 vddd vss sg13g2_dlygate4sd3_1 $ as xd1
xl1 l1b e1 d1 vddd vss sg13g2_nor2_1 $ minimum, low while p1 is high
xl2 l2b e2 d2 vddd vss sg13g2_nor2_1 $ as xl1
xe1b e1b e1 vddd vss sg13g2_inv_1 $ matches xl1, so p1e rises with p1
xe2b e2b e2 vddd vss sg13g2_inv_1 $ as xe1b

* output pairs: each line of a pair from the same node, one side two stages and the other three,
* with no keepers
xa1_f a1_f l1b vddd vss sg13g2_inv_2 $ p1 pair: two-stage side, the weak inv_2 slows it to the three-stage side
xa1_o p1b a1_f vddd vss sg13g2_inv_16 $ two inv_16: one gives 0.64 ns rises at ss_1p08V_85C into 0.6 pF
xa1_o2 p1b a1_f vddd vss sg13g2_inv_16 $ as xa1_o
xa1_s a1_s l1b vddd vss sg13g2_inv_1 $ three-stage side, minimum
xa1_t a1_t a1_s vddd vss sg13g2_inv_4 $ drives the two inv_16 of the three-stage side
xa1_ob p1 a1_t vddd vss sg13g2_inv_16 $ as xa1_o
xa1_ob2 p1 a1_t vddd vss sg13g2_inv_16 $ as xa1_o
xa2_f a2_f l2b vddd vss sg13g2_inv_2 $ p2 pair: two-stage side, the weak inv_2 slows it to the three-stage side
xa2_o p2b a2_f vddd vss sg13g2_inv_16 $ two inv_16: one gives 0.64 ns rises at ss_1p08V_85C into 0.6 pF
xa2_o2 p2b a2_f vddd vss sg13g2_inv_16 $ as xa2_o
xa2_s a2_s l2b vddd vss sg13g2_inv_1 $ three-stage side, minimum
xa2_t a2_t a2_s vddd vss sg13g2_inv_4 $ drives the two inv_16 of the three-stage side
xa2_ob p2 a2_t vddd vss sg13g2_inv_16 $ as xa2_o
xa2_ob2 p2 a2_t vddd vss sg13g2_inv_16 $ as xa2_o
xb1_f b1_f e1b vddd vss sg13g2_inv_2 $ p1e pair: two-stage side, the weak inv_2 slows it to the three-stage side
xb1_o p1eb b1_f vddd vss sg13g2_inv_16 $ two inv_16: one gives 0.64 ns rises at ss_1p08V_85C into 0.6 pF
xb1_o2 p1eb b1_f vddd vss sg13g2_inv_16 $ as xb1_o
xb1_s b1_s e1b vddd vss sg13g2_inv_1 $ three-stage side, minimum
xb1_t b1_t b1_s vddd vss sg13g2_inv_4 $ drives the two inv_16 of the three-stage side
xb1_ob p1e b1_t vddd vss sg13g2_inv_16 $ as xb1_o
xb1_ob2 p1e b1_t vddd vss sg13g2_inv_16 $ as xb1_o
xb2_f b2_f e2b vddd vss sg13g2_inv_2 $ p2e pair: two-stage side, the weak inv_2 slows it to the three-stage side
xb2_o p2eb b2_f vddd vss sg13g2_inv_16 $ two inv_16: one gives 0.64 ns rises at ss_1p08V_85C into 0.6 pF
xb2_o2 p2eb b2_f vddd vss sg13g2_inv_16 $ as xb2_o
xb2_s b2_s e2b vddd vss sg13g2_inv_1 $ three-stage side, minimum
xb2_t b2_t b2_s vddd vss sg13g2_inv_4 $ drives the two inv_16 of the three-stage side
xb2_ob p2e b2_t vddd vss sg13g2_inv_16 $ as xb2_o
xb2_ob2 p2e b2_t vddd vss sg13g2_inv_16 $ as xb2_o

* guard phase: high while both phases are off; it falls on the early node l of the phase that
* turns on and rises on the late node t of the phase that turns off
xgu gu l1b l2b a1_t a2_t vddd vss sg13g2_nand4_1 $ minimum
xpg pg gu vddd vss sg13g2_inv_8 $ about 0.15 pF of switch gates
xgw gw gu vddd vss sg13g2_inv_2 $ complement side, drives one inv_8
xpgb pgb gw vddd vss sg13g2_inv_8 $ as xpg

* latch pulse: an rc from the p2 pin rises about 4 ns into phase 2, and the pulse falls with clk
* a poly resistor and a mim capacitor vary less over the corners (about 1.5) than any cell delay (2 to 2.3)
xr p2 s vss rppd w=0.5e-6 l=39e-6 $ about 20 kohm, sets lat_delay_ns inside 3 to 6 ns at every corner
xc s vss cap_cmim w=14e-6 l=14e-6 $ about 0.3 pF
xsb sb s e2 vddd vss sg13g2_nand2_1 $ gated by e2, so the slow fall of s in phase 1 switches nothing
xy y sb clk vddd vss sg13g2_nor2_1 $ lat ends with the clock edge, before p2e falls
xyb yb y vddd vss sg13g2_inv_1 $ sharpens the edge before the split
xlat lat yb vddd vss sg13g2_inv_2 $ a comparator clock input and some wire
xyc yc yb vddd vss sg13g2_inv_1 $ complement side
xlatb latb yc vddd vss sg13g2_inv_2 $ as xlat
.ends clkgen
