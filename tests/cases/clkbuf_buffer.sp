* ideal stand-in for floz_clkbuf, for testing the measurements of benches/clkbuf.sp

* edges of the bench's phase pins
.param az_pin_rise=0 az_pin_fall=11.5n azd_pin_rise=0 azd_pin_fall=12n
.param smp_pin_rise=13n smp_pin_fall=24n stb_pin_rise=18.75n stb_pin_fall=23.75n

* each output ramps a set time after its pin edge; "on" follows the pin's rising edge
.param az_on_start=0.20n az_on_ramp=0.30n az_off_start=0.22n az_off_ramp=0.24n az_level=1
.param az_b_on_start=0.21n az_b_on_ramp=0.26n az_b_off_start=0.19n az_b_off_ramp=0.28n az_b_level=1
.param azd_on_start=0.18n azd_on_ramp=0.32n azd_off_start=0.23n azd_off_ramp=0.22n azd_level=1
.param azd_b_on_start=0.20n azd_b_on_ramp=0.27n azd_b_off_start=0.21n azd_b_off_ramp=0.25n azd_b_level=1
.param smp_on_start=0.19n smp_on_ramp=0.29n smp_off_start=0.20n smp_off_ramp=0.23n smp_level=1
.param smp_b_on_start=0.22n smp_b_on_ramp=0.24n smp_b_off_start=0.18n smp_b_off_ramp=0.31n smp_b_level=1
.param stb_on_start=0.17n stb_on_ramp=0.33n stb_off_start=0.21n stb_off_ramp=0.26n stb_level=1

* reset: 50 % width is flat plus ramp
.param reset_start=0.25n reset_ramp=0.1n reset_flat=0.5n reset_period=25n reset_level=1

* the first period's edges move by first_shift and slow by first_stretch, to show that only the second is measured
.param first_shift=0 first_stretch=1

* supply current in the first period, the second, and after
.param supply_first=40u supply_second=90u supply_after=300u

.subckt floz_clkbuf PHI_AZ PHI_AZD PHI_SMP STROBE AZ AZ_B AZD AZD_B SMP SMP_B STB RESET RESET_B VDD VSS
xaz AZ VSS clkbuf_output low=0 high={az_level*vdd}
+ on={az_pin_rise+az_on_start} on_ramp={az_on_ramp}
+ off={az_pin_fall+az_off_start} off_ramp={az_off_ramp}
xazb AZ_B VSS clkbuf_output low={vdd} high={(1-az_b_level)*vdd}
+ on={az_pin_rise+az_b_on_start} on_ramp={az_b_on_ramp}
+ off={az_pin_fall+az_b_off_start} off_ramp={az_b_off_ramp}
xazd AZD VSS clkbuf_output low=0 high={azd_level*vdd}
+ on={azd_pin_rise+azd_on_start} on_ramp={azd_on_ramp}
+ off={azd_pin_fall+azd_off_start} off_ramp={azd_off_ramp}
xazdb AZD_B VSS clkbuf_output low={vdd} high={(1-azd_b_level)*vdd}
+ on={azd_pin_rise+azd_b_on_start} on_ramp={azd_b_on_ramp}
+ off={azd_pin_fall+azd_b_off_start} off_ramp={azd_b_off_ramp}
xsmp SMP VSS clkbuf_output low=0 high={smp_level*vdd}
+ on={smp_pin_rise+smp_on_start} on_ramp={smp_on_ramp}
+ off={smp_pin_fall+smp_off_start} off_ramp={smp_off_ramp}
xsmpb SMP_B VSS clkbuf_output low={vdd} high={(1-smp_b_level)*vdd}
+ on={smp_pin_rise+smp_b_on_start} on_ramp={smp_b_on_ramp}
+ off={smp_pin_fall+smp_b_off_start} off_ramp={smp_b_off_ramp}
xstb STB VSS clkbuf_output low=0 high={stb_level*vdd}
+ on={stb_pin_rise+stb_on_start} on_ramp={stb_on_ramp}
+ off={stb_pin_fall+stb_off_start} off_ramp={stb_off_ramp}

vreset RESET VSS pulse(0 {reset_level*vdd} {reset_start} {reset_ramp} {reset_ramp} {reset_flat} {reset_period})
vresetb RESET_B VSS pulse({vdd} {(1-reset_level)*vdd} {reset_start} {reset_ramp} {reset_ramp} {reset_flat} {reset_period})

isupply VDD VSS pwl(0 {supply_first} 25n {supply_first} 25.001n {supply_second} 50n {supply_second}
+ 50.001n {supply_after})
.ends floz_clkbuf

* one output: the first period from a single pulse, every later period from a periodic one
.subckt clkbuf_output OUT VSS low=0 high=1 on=1n on_ramp=0.1n off=5n off_ramp=0.1n
vlater OUT FIRST pulse({low} {high} {25n+on} {on_ramp} {off_ramp} {off-on-on_ramp} 25n)
vfirst FIRST VSS pulse(0 {high-low} {on+first_shift} {on_ramp*first_stretch} {off_ramp*first_stretch}
+ {off-on-on_ramp*first_stretch} 1000n)
.ends clkbuf_output
