clkgen bench: phases, early copies, guard phase, latch pulse, supply current and cost into switch-gate loads
.param vdd=1.2 vdd_digital=1.2
.param period=25n

* the supply ramps up from zero and the run starts with uic, so that no operating point
* has to converge
vsupply vddd 0 pwl(0 0 2n {vdd_digital})
vsource clksource 0 pulse(0 {vdd_digital} 5n 100p 100p {period/2-100p} {period})
rsource clksource clk 50

xdut clk p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb lat latb vddd 0 clkgen

* switch-gate loads: 0.6 pF on each phase line (transmission-gate gates plus wire), 0.15 pF
* on the guard lines (about 15 small switches), 74 fF on the latch lines (one comparator clock)
xload_p1 p1 0 cap_cmim w=20u l=20u
xload_p1b p1b 0 cap_cmim w=20u l=20u
xload_p2 p2 0 cap_cmim w=20u l=20u
xload_p2b p2b 0 cap_cmim w=20u l=20u
xload_p1e p1e 0 cap_cmim w=20u l=20u
xload_p1eb p1eb 0 cap_cmim w=20u l=20u
xload_p2e p2e 0 cap_cmim w=20u l=20u
xload_p2eb p2eb 0 cap_cmim w=20u l=20u
xload_pg pg 0 cap_cmim w=10u l=10u
xload_pgb pgb 0 cap_cmim w=10u l=10u
xload_lat lat 0 cap_cmim w=7u l=7u
xload_latb latb 0 cap_cmim w=7u l=7u

.control
save vddd clk p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb lat latb vsupply#branch
* the time steps of the whole-circuit benches (0.1 ns, at most 0.5 ns), so that the cost
* below is the one the clock generator adds there; the cost is the difference of the two
* rusage reports, eight whole periods from 200 ns to 400 ns
stop when time=200n
tran 0.1n 400n 0 0.5n uic
rusage all
resume
rusage all

meas tran supply find v(vddd) at=354n
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply
* one clock rise at 355 ns and one fall at 367.5 ns
let start = 354n

* non-overlap, each falling phase to the other phase and its early copy rising
meas tran gap1 trig v(p1) val=half fall=1 td=start targ v(p2) val=half rise=1 td=start
meas tran gap2 trig v(p2) val=half fall=1 td=start targ v(p1) val=half rise=1 td=start
meas tran gap3 trig v(p1) val=half fall=1 td=start targ v(p2e) val=half rise=1 td=start
meas tran gap4 trig v(p2) val=half fall=1 td=start targ v(p1e) val=half rise=1 td=start
let nonoverlap_ns = 1e9*min(min(gap1, gap2), min(gap3, gap4))
let nonoverlap_max_ns = 1e9*max(max(gap1, gap2), max(gap3, gap4))

* early opening, and the early copy rising with its phase
meas tran lead1 trig v(p1e) val=half fall=1 td=start targ v(p1) val=half fall=1 td=start
meas tran lead2 trig v(p2e) val=half fall=1 td=start targ v(p2) val=half fall=1 td=start
let early_ns = 1e9*min(lead1, lead2)
meas tran with1 trig v(p1) val=half rise=1 td=start targ v(p1e) val=half rise=1 td=start
meas tran with2 trig v(p2) val=half rise=1 td=start targ v(p2e) val=half rise=1 td=start
let erise_ps = 1e12*max(abs(with1), abs(with2))

* guard phase: overlap with the phases at each end, positive where both are high
meas tran pgr2 trig v(pg) val=half rise=1 td=start targ v(p2) val=half fall=1 td=start
meas tran pgf1 trig v(p1) val=half rise=1 td=start targ v(pg) val=half fall=1 td=start
meas tran pgr1 trig v(pg) val=half rise=1 td=367n targ v(p1) val=half fall=1 td=367n
meas tran pgf2 trig v(p2) val=half rise=1 td=367n targ v(pg) val=half fall=1 td=367n
let pg_p2_start_ps = 1e12*pgr2
let pg_p1_end_ps = 1e12*pgf1
let pg_p1_start_ps = 1e12*pgr1
let pg_p2_end_ps = 1e12*pgf2
let pg_overlap_ps = max(max(pg_p2_start_ps, pg_p1_end_ps), max(pg_p1_start_ps, pg_p2_end_ps))

* latch pulse: rise after p2 rises, and fall before p2e and p2 fall
meas tran latrise trig v(p2) val=half rise=1 td=start targ v(lat) val=half rise=1 td=start
meas tran latfalle trig v(lat) val=half fall=1 td=start targ v(p2e) val=half fall=1 td=start
meas tran latfall trig v(lat) val=half fall=1 td=start targ v(p2) val=half fall=1 td=start
let lat_delay_ns = 1e9*latrise
let lat_clear_p2e_ns = 1e9*latfalle
let lat_clear_ns = 1e9*latfall

* complement skew, both edges of every pair
meas tran s1r trig v(p1) val=half rise=1 td=start targ v(p1b) val=half fall=1 td=start
meas tran s1f trig v(p1) val=half fall=1 td=start targ v(p1b) val=half rise=1 td=start
meas tran s2r trig v(p2) val=half rise=1 td=start targ v(p2b) val=half fall=1 td=start
meas tran s2f trig v(p2) val=half fall=1 td=start targ v(p2b) val=half rise=1 td=start
meas tran s3r trig v(p1e) val=half rise=1 td=start targ v(p1eb) val=half fall=1 td=start
meas tran s3f trig v(p1e) val=half fall=1 td=start targ v(p1eb) val=half rise=1 td=start
meas tran s4r trig v(p2e) val=half rise=1 td=start targ v(p2eb) val=half fall=1 td=start
meas tran s4f trig v(p2e) val=half fall=1 td=start targ v(p2eb) val=half rise=1 td=start
meas tran s5r trig v(lat) val=half rise=1 td=start targ v(latb) val=half fall=1 td=start
meas tran s5f trig v(lat) val=half fall=1 td=start targ v(latb) val=half rise=1 td=start
meas tran s6r trig v(pg) val=half rise=1 td=start targ v(pgb) val=half fall=1 td=start
meas tran s6f trig v(pg) val=half fall=1 td=start targ v(pgb) val=half rise=1 td=start
let skews = abs(vector(12))
let skews[0] = abs(s1r)
let skews[1] = abs(s1f)
let skews[2] = abs(s2r)
let skews[3] = abs(s2f)
let skews[4] = abs(s3r)
let skews[5] = abs(s3f)
let skews[6] = abs(s4r)
let skews[7] = abs(s4f)
let skews[8] = abs(s5r)
let skews[9] = abs(s5f)
let skews[10] = abs(s6r)
let skews[11] = abs(s6f)
let skew_ps = 1e12*vecmax(skews)

* edges, 10 to 90 percent, of every loaded phase line, and of the guard lines
let edges = vector(20)
let k = 0
foreach line p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb
  * a failed meas keeps the old value: clear both first, so that it prints 0
  let er = 0
  let ef = 0
  meas tran er trig v($line) val=low rise=1 td=start targ v($line) val=high rise=1 td=start
  meas tran ef trig v($line) val=high fall=1 td=start targ v($line) val=low fall=1 td=start
  let edges[k] = er
  let edges[k+1] = ef
  echo "edge_$line = $&er $&ef"
  let k = k + 2
end
let edge_max_ns = 1e9*vecmax(edges[0,15])
let edge_min_ns = 1e9*vecmin(edges[0,15])
let edge_pg_ns = 1e9*vecmax(edges[16,19])

* supply current over two whole periods
meas tran isupply avg vsupply#branch from=350n to=400n
let i_vddd_ua = -1e6*isupply

echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "early_ns = $&early_ns"
echo "erise_ps = $&erise_ps"
echo "pg_p2_start_ps = $&pg_p2_start_ps"
echo "pg_p1_end_ps = $&pg_p1_end_ps"
echo "pg_p1_start_ps = $&pg_p1_start_ps"
echo "pg_p2_end_ps = $&pg_p2_end_ps"
echo "pg_overlap_ps = $&pg_overlap_ps"
echo "lat_delay_ns = $&lat_delay_ns"
echo "lat_clear_p2e_ns = $&lat_clear_p2e_ns"
echo "lat_clear_ns = $&lat_clear_ns"
echo "skew_ps = $&skew_ps"
echo "edge_max_ns = $&edge_max_ns"
echo "edge_min_ns = $&edge_min_ns"
echo "edge_pg_ns = $&edge_pg_ns"
echo "i_vddd_ua = $&i_vddd_ua"
.endc
.end
