noise check: a kit poly resistor and a kit nmos must make their thermal noise in .noise

.include {{header}}

* poly resistor on an exact capacitor, whose integrated noise is kt/c
xres check_in check 0 rppd w=0.5u l=10u
cres check 0 1p
vres check_in 0 dc 0 ac 1

* nmos in saturation into a noiseless load, whose drain noise current is about (8/3) kt gm
vdd vdd 0 {vdd}
vgate gate 0 dc 0.6 ac 1
xmos drain gate 0 0 sg13_lv_nmos w=10u l=1u
rload vdd drain 1k noisy=0

.control
set num_threads=1
noise v(check) vres dec 20 1k 100g
let resistor_noise_uv = 1e6*onoise_total
print resistor_noise_uv
* density at 100 mhz from the integral over a 100 khz band, clear of flicker noise and of the drain pole
noise v(drain) vgate lin 2 100meg 100.1meg
let mos_gm_us = 1e6*@n.xmos.nsg13_lv_nmos[gm]
let mos_noise_pa = 1e12*onoise_total/sqrt(100k)/1k
print mos_gm_us mos_noise_pa
.endc
.end
