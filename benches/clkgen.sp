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
set num_threads=1
save vddd p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb lat latb vsupply#branch

* cost
* the time steps of the whole-circuit benches (0.1 ns, at most 0.5 ns), so that the cost is the
* one the clock generator adds there: the difference of the two rusage reports, eight periods
stop when time=200n
tran 0.1n 400n 0 0.5n uic
rusage all
resume
rusage all

* timing
* a second run at a 10 ps maximum step; at trtol=20 and 0.5 ns steps an edge spans two or three
* time points, and edges and skews read from the first run are off by up to 150 ps either way
tran 1p 150n 0 10p uic

* every figure is cleared first, because a failed meas keeps the value of an earlier one
foreach name supply p2_fall1 p2e_fall1 p2b_rise1 p2eb_rise1 pg_rise1 pgb_fall1 p1_rise1 p1e_rise1 p1b_fall1 p1eb_fall1 pg_fall1 pgb_rise1 p1_fall2 p1e_fall2 p1b_rise2 p1eb_rise2 pg_rise2 pgb_fall2 p2_rise2 p2e_rise2 p2b_fall2 p2eb_fall2 pg_fall2 pgb_rise2 lat_rise2 latb_fall2 lat_fall3 latb_rise3 p2e_fall3 p2_fall3 pg_peak1 pg_peak2 pgb_dip1 pgb_dip2 pg_high1 pg_high2 pgb_low1 pgb_low2 isupply
  let $name = -1
end

meas tran supply find v(vddd) at=104n
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply

* crossings at half supply
* the clock rises at 105 ns (phase 2 ends, phase 1 starts), falls at 117.5 ns (phase 1 ends,
* phase 2 and the latch pulse start) and rises at 130 ns
let start1 = 104n
let start2 = 116.5n
let start3 = 129n

meas tran p2_fall1 when v(p2)=half fall=1 td=start1
meas tran p2e_fall1 when v(p2e)=half fall=1 td=start1
meas tran p2b_rise1 when v(p2b)=half rise=1 td=start1
meas tran p2eb_rise1 when v(p2eb)=half rise=1 td=start1
meas tran pg_rise1 when v(pg)=half rise=1 td=start1
meas tran pgb_fall1 when v(pgb)=half fall=1 td=start1
meas tran p1_rise1 when v(p1)=half rise=1 td=start1
meas tran p1e_rise1 when v(p1e)=half rise=1 td=start1
meas tran p1b_fall1 when v(p1b)=half fall=1 td=start1
meas tran p1eb_fall1 when v(p1eb)=half fall=1 td=start1
meas tran pg_fall1 when v(pg)=half fall=1 td=start1
meas tran pgb_rise1 when v(pgb)=half rise=1 td=start1

meas tran p1_fall2 when v(p1)=half fall=1 td=start2
meas tran p1e_fall2 when v(p1e)=half fall=1 td=start2
meas tran p1b_rise2 when v(p1b)=half rise=1 td=start2
meas tran p1eb_rise2 when v(p1eb)=half rise=1 td=start2
meas tran pg_rise2 when v(pg)=half rise=1 td=start2
meas tran pgb_fall2 when v(pgb)=half fall=1 td=start2
meas tran p2_rise2 when v(p2)=half rise=1 td=start2
meas tran p2e_rise2 when v(p2e)=half rise=1 td=start2
meas tran p2b_fall2 when v(p2b)=half fall=1 td=start2
meas tran p2eb_fall2 when v(p2eb)=half fall=1 td=start2
meas tran pg_fall2 when v(pg)=half fall=1 td=start2
meas tran pgb_rise2 when v(pgb)=half rise=1 td=start2
meas tran lat_rise2 when v(lat)=half rise=1 td=start2
meas tran latb_fall2 when v(latb)=half fall=1 td=start2

meas tran lat_fall3 when v(lat)=half fall=1 td=start3
meas tran latb_rise3 when v(latb)=half rise=1 td=start3
meas tran p2e_fall3 when v(p2e)=half fall=1 td=start3
meas tran p2_fall3 when v(p2)=half fall=1 td=start3

* non-overlap
* each falling phase to the other phase and its early copy rising
let nonoverlap = vector(4)
let nonoverlap[0] = p1_rise1 - p2_fall1
let nonoverlap[1] = p1e_rise1 - p2_fall1
let nonoverlap[2] = p2_rise2 - p1_fall2
let nonoverlap[3] = p2e_rise2 - p1_fall2
let nonoverlap_min_ns = 1e9*vecmin(nonoverlap)
let nonoverlap_max_ns = 1e9*vecmax(nonoverlap)

* early copies
let early_ns = 1e9*min(p2_fall1 - p2e_fall1, p1_fall2 - p1e_fall2)
let early_rise_ps = 1e12*max(abs(p1e_rise1 - p1_rise1), abs(p2e_rise2 - p2_rise2))

* guard phase
* opening after the falling phase and closing before the rising one are positive inside the gap
let pg_rise_after_ps = 1e12*min(pg_rise1 - p2_fall1, pg_rise2 - p1_fall2)
let pg_rise_after_max_ps = 1e12*max(pg_rise1 - p2_fall1, pg_rise2 - p1_fall2)
let pg_fall_before_ps = 1e12*min(p1_rise1 - pg_fall1, p2_rise2 - pg_fall2)
let pg_fall_before_max_ps = 1e12*max(p1_rise1 - pg_fall1, p2_rise2 - pg_fall2)
let pgb_fall_after_ps = 1e12*min(pgb_fall1 - p2_fall1, pgb_fall2 - p1_fall2)
let pgb_fall_after_max_ps = 1e12*max(pgb_fall1 - p2_fall1, pgb_fall2 - p1_fall2)
let pgb_rise_before_ps = 1e12*min(p1_rise1 - pgb_rise1, p2_rise2 - pgb_rise2)
let pgb_rise_before_max_ps = 1e12*max(p1_rise1 - pgb_rise1, p2_rise2 - pgb_rise2)

* guard swing
* peak of pg and dip of pgb in each gap, highest pg and lowest pgb while a phase is high
meas tran pg_peak1 max v(pg) from=$&pg_rise1 to=$&pg_fall1
meas tran pg_peak2 max v(pg) from=$&pg_rise2 to=$&pg_fall2
meas tran pgb_dip1 min v(pgb) from=$&pgb_fall1 to=$&pgb_rise1
meas tran pgb_dip2 min v(pgb) from=$&pgb_fall2 to=$&pgb_rise2
let pg_swing_pct = 100*min(pg_peak1, pg_peak2)/supply
let pgb_swing_pct = 100*(1 - max(pgb_dip1, pgb_dip2)/supply)
let phase1_from = p1_rise1 + 0.5n
let phase1_to = p1_fall2 - 0.5n
let phase2_from = p2_rise2 + 0.5n
let phase2_to = p2_fall3 - 0.5n
meas tran pg_high1 max v(pg) from=$&phase1_from to=$&phase1_to
meas tran pg_high2 max v(pg) from=$&phase2_from to=$&phase2_to
meas tran pgb_low1 min v(pgb) from=$&phase1_from to=$&phase1_to
meas tran pgb_low2 min v(pgb) from=$&phase2_from to=$&phase2_to
let pg_idle_pct = 100*max(pg_high1, pg_high2)/supply
let pgb_idle_pct = 100*(1 - min(pgb_low1, pgb_low2)/supply)

* complement skew
let skew_p1_ps = 1e12*max(abs(p1b_fall1 - p1_rise1), abs(p1b_rise2 - p1_fall2))
let skew_p2_ps = 1e12*max(abs(p2b_rise1 - p2_fall1), abs(p2b_fall2 - p2_rise2))
let skew_p1e_ps = 1e12*max(abs(p1eb_fall1 - p1e_rise1), abs(p1eb_rise2 - p1e_fall2))
let skew_p2e_ps = 1e12*max(abs(p2eb_rise1 - p2e_fall1), abs(p2eb_fall2 - p2e_rise2))
let skew_pg_ps = 1e12*max(max(abs(pgb_fall1 - pg_rise1), abs(pgb_rise1 - pg_fall1)), max(abs(pgb_fall2 - pg_rise2), abs(pgb_rise2 - pg_fall2)))
let skew_lat_ps = 1e12*max(abs(latb_fall2 - lat_rise2), abs(latb_rise3 - lat_fall3))

* latch pulse
let lat_delay_ns = 1e9*(lat_rise2 - p2_rise2)
let lat_clear_p2e_ns = 1e9*(p2e_fall3 - lat_fall3)

* edges, 10 to 90 percent
let edges = vector(24)
let k = 0
foreach line p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb lat latb
  let er = -1
  let ef = -1
  meas tran er trig v($line) val=low rise=1 td=start1 targ v($line) val=high rise=1 td=start1
  meas tran ef trig v($line) val=high fall=1 td=start1 targ v($line) val=low fall=1 td=start1
  * an edge taken from another pulse, or one that never reached 90 percent, prints -1
  if (er < 0) | (er > 2n)
    let er = -1e-12
  end
  if (ef < 0) | (ef > 2n)
    let ef = -1e-12
  end
  let rise_ps = 1e12*er
  let fall_ps = 1e12*ef
  let edges[k] = rise_ps
  let edges[k+1] = fall_ps
  echo "edge_$line = $&rise_ps $&fall_ps"
  let k = k + 2
end
let edge_phase_max_ps = vecmax(edges[0,15])
let edge_phase_min_ps = vecmin(edges[0,15])
let edge_pg_max_ps = vecmax(edges[16,19])
let edge_pg_min_ps = vecmin(edges[16,19])
let edge_lat_max_ps = vecmax(edges[20,23])
let edge_lat_min_ps = vecmin(edges[20,23])

* supply current over two periods
meas tran isupply avg vsupply#branch from=100n to=150n
let i_vddd_ua = -1e6*isupply

echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "early_ns = $&early_ns"
echo "early_rise_ps = $&early_rise_ps"
echo "pg_rise_after_ps = $&pg_rise_after_ps"
echo "pg_rise_after_max_ps = $&pg_rise_after_max_ps"
echo "pg_fall_before_ps = $&pg_fall_before_ps"
echo "pg_fall_before_max_ps = $&pg_fall_before_max_ps"
echo "pgb_fall_after_ps = $&pgb_fall_after_ps"
echo "pgb_fall_after_max_ps = $&pgb_fall_after_max_ps"
echo "pgb_rise_before_ps = $&pgb_rise_before_ps"
echo "pgb_rise_before_max_ps = $&pgb_rise_before_max_ps"
echo "pg_swing_pct = $&pg_swing_pct"
echo "pgb_swing_pct = $&pgb_swing_pct"
echo "pg_idle_pct = $&pg_idle_pct"
echo "pgb_idle_pct = $&pgb_idle_pct"
echo "skew_p1_ps = $&skew_p1_ps"
echo "skew_p2_ps = $&skew_p2_ps"
echo "skew_p1e_ps = $&skew_p1e_ps"
echo "skew_p2e_ps = $&skew_p2e_ps"
echo "skew_pg_ps = $&skew_pg_ps"
echo "skew_lat_ps = $&skew_lat_ps"
echo "lat_delay_ns = $&lat_delay_ns"
echo "lat_clear_p2e_ns = $&lat_clear_p2e_ns"
echo "edge_phase_max_ps = $&edge_phase_max_ps"
echo "edge_phase_min_ps = $&edge_phase_min_ps"
echo "edge_pg_max_ps = $&edge_pg_max_ps"
echo "edge_pg_min_ps = $&edge_pg_min_ps"
echo "edge_lat_max_ps = $&edge_lat_max_ps"
echo "edge_lat_min_ps = $&edge_lat_min_ps"
echo "i_vddd_ua = $&i_vddd_ua"
.endc
.end
