floz_caps auto-zero capacitors from the current into the a plates

vgp gp 0 dc {vdd/2} ac 1
vgm gm 0 dc {vdd/2} ac 0
vap ap 0 dc {vdd/2}
vam am 0 dc {vdd/2}
xdut ap gp am gm 0 floz_caps

.control
set num_threads=1

* one side driven at a time, each a plate held at AC ground by its ammeter
ac lin 1 1meg 1meg
alter @vgp[acmag] = 0
alter @vgm[acmag] = 1
ac lin 1 1meg 1meg

* C comes from the reactance, which a series resistance leaves alone. A current that is zero
* or does not lead the voltage has no capacitance to print.
let ipos = ac1.i(vap)
let ineg = ac2.i(vam)
if min(real(imag(ipos)), real(imag(ineg))) > 0
  let xpos = imag(ac1.v(gp)/ipos)
  let xneg = imag(ac2.v(gm)/ineg)
  let caz_pos_pf = real(-1e12/(2*pi*ac1.frequency*xpos))
  let caz_neg_pf = real(-1e12/(2*pi*ac2.frequency*xneg))
  let caz_pf = min(caz_pos_pf, caz_neg_pf)
  print caz_pos_pf caz_neg_pf caz_pf
else
  echo caps: no capacitance between a g plate and its a plate
end
.endc
.end
