copy bus: the input voltage of a resonator 1 cell and of a quarter-scale cell at the end of sampling, at zero signal

.include {{header}}
.include {{netlist}}
.param period=25n at={{at}}

vdd vdd 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vdd_digital})
iref vdd ref pwl(0 0 100n 10u)
vclk clks 0 pulse(0 {vdd_digital} 0 100p 100p 12.4n 25n)
rclk clks clk 50
vclr clr 0 0
vclrb clrb 0 {vdd_digital}
xclk clk p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb lat latb vddd 0 clkgen
xbias ref vcm vbj vbc vba vbl vbt ib1 ib2 ib3 ib4 ib5 vdd 0 bias
xdump vba ib5 dump vdd 0 dump

* phase-line loads of the converting circuit
xlp1 p1 0 cap_cmim w=20u l=20u
xlp1b p1b 0 cap_cmim w=20u l=20u
xlp2 p2 0 cap_cmim w=20u l=20u
xlp2b p2b 0 cap_cmim w=20u l=20u
xlp1e p1e 0 cap_cmim w=20u l=20u
xlp1eb p1eb 0 cap_cmim w=20u l=20u
xlp2e p2e 0 cap_cmim w=20u l=20u
xlp2eb p2eb 0 cap_cmim w=20u l=20u
xlpg pg 0 cap_cmim w=10u l=10u
xlpgb pgb 0 cap_cmim w=10u l=10u

* each cell samples its bus in phase 1 with nothing else on it, as a copy finds it at zero signal,
* and holds into the dump node in phase 2
cb4p bus4p 0 20f
cb4n bus4n 0 20f
x4 bus4p bus4n dump dump g4p g4n r4p r4n r4p r4n cm4 cm4 p1 p1b p1e p1eb p2 p2b pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=4
cb1p bus1p 0 20f
cb1n bus1n 0 20f
x1 bus1p bus1n dump dump g1p g1n r1p r1n r1p r1n cm1 cm1 p1 p1b p1e p1eb p2 p2b pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=1

.save v(bus4p) v(bus4n) v(bus1p) v(bus1n)
.tran 0.1n {(at+2)*period} 0 0.5n uic

.control
set num_threads=1
run
let period = 25n
let missing = -1e30
let sum4 = v(bus4p)+v(bus4n)
let sum1 = v(bus1p)+v(bus1n)

* the last nanosecond before the end of phase 1, in two successive periods
let early_from = {{at}}*period + 10.5n
let early_to = {{at}}*period + 11.5n
let late_from = early_from + period
let late_to = early_to + period
let m_bus4 = missing
let m_bus1 = missing
let m_bus4_late = missing
let m_bus1_late = missing
meas tran m_bus4 avg sum4 from=early_from to=early_to
meas tran m_bus1 avg sum1 from=early_from to=early_to
meas tran m_bus4_late avg sum4 from=late_from to=late_to
meas tran m_bus1_late avg sum1 from=late_from to=late_to
foreach name m_bus4 m_bus1 m_bus4_late m_bus1_late
  if $name < -1e29
    echo "measure $name failed"
    quit 1
  end
end
let bus_k4_v = m_bus4_late/2
let bus_k1_v = m_bus1_late/2
let bus_drift_mv = 1e3*max(abs(m_bus4_late - m_bus4), abs(m_bus1_late - m_bus1))/2
print bus_k4_v bus_k1_v bus_drift_mv

rusage all
inventory
.endc
.end
