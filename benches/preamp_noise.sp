floz_preamp input-referred noise, biased in auto-zero and open at signal frequencies

.param vinn = {vdd/2}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xdut gp gm op om vcm ibias vdd 0 floz_preamp
* latch input stand-in
clatchp op 0 30f
clatchm om 0 30f
* auto-zero bias through inductors that open the loop above a few Hz
lfbp gp om 1e6
lfbm gm op 1e6
* differential input through capacitors that pass everything above a few Hz
vin in 0 dc 0 ac 1
einp inp 0 in 0 0.5
einm inm 0 in 0 -0.5
cinp gp inp 1
cinm gm inm 1

.control
set num_threads=1
noise v(op,om) vin dec 10 1meg 1g
setplot noise1
* spectra are densities (V/rtHz), ten points a decade from 1 MHz
let noise_1mhz_nv = inoise_spectrum[0]*1e9
let noise_10mhz_nv = inoise_spectrum[10]*1e9
let noise_100mhz_nv = inoise_spectrum[20]*1e9
let noise_1ghz_nv = inoise_spectrum[30]*1e9
print noise_1mhz_nv noise_10mhz_nv noise_100mhz_nv noise_1ghz_nv
.endc
.end
