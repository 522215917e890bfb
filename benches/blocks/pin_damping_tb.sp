* control pin damping testbench, impedance of each pin loop through its bond wires

* Each control pin reaches the board through a 1 nH, 50 mohm bond wire, AGND too, and PGND through
* its two. A 1 A AC current is driven into the chip side of a loop and the voltage across it is
* its impedance. The control blocks' own capacitance is a stand-in capacitor: 20 pF on AVDD, 5 pF
* on DVDD and 3 pF on the sense node behind the pin (divider, compensation and wire), estimated
* from the schematics. Each loop is driven twice, with pin_damping and bare.

* chip-side pins behind their bond wires, with the stand-in loads
.subckt pins avdd agnd dvdd pgnd vout vsense
lav 0 av_1 1n
rav av_1 avdd 50m
lag 0 ag_1 1n
rag ag_1 agnd 50m
ldv 0 dv_1 1n
rdv dv_1 dvdd 50m
lpg 0 pgnd 0.5n
ls 0 s_1 1n
rs s_1 vout 50m
cav avdd agnd 20p
cdv dvdd agnd 5p
csn vsense agnd 3p
.ends pins

* with pin_damping, one copy a driven loop
xa avdd_a agnd_a dvdd_a pgnd_a vout_a vsense_a pins
xdamp_a avdd_a agnd_a dvdd_a pgnd_a vout_a vsense_a pin_damping
ia agnd_a avdd_a dc 0 ac 1
xd avdd_d agnd_d dvdd_d pgnd_d vout_d vsense_d pins
xdamp_d avdd_d agnd_d dvdd_d pgnd_d vout_d vsense_d pin_damping
id agnd_d dvdd_d dc 0 ac 1
xs avdd_s agnd_s dvdd_s pgnd_s vout_s vsense_s pins
xdamp_s avdd_s agnd_s dvdd_s pgnd_s vout_s vsense_s pin_damping
is agnd_s vsense_s dc 0 ac 1

* bare: the sense node is the pin itself
xb avdd_b agnd_b dvdd_b pgnd_b vsense_b vsense_b pins
iab agnd_b avdd_b dc 0 ac 1
xbd avdd_bd agnd_bd dvdd_bd pgnd_bd vsense_bd vsense_bd pins
idb agnd_bd dvdd_bd dc 0 ac 1
xbs avdd_bs agnd_bs dvdd_bs pgnd_bs vsense_bs vsense_bs pins
isb agnd_bs vsense_bs dc 0 ac 1

.control
set noaskquit
ac dec 200 10meg 30g
let z_avdd = mag(v(avdd_a) - v(agnd_a))
let z_avdd_bare = mag(v(avdd_b) - v(agnd_b))
let z_dvdd = mag(v(dvdd_d) - v(agnd_d))
let z_dvdd_bare = mag(v(dvdd_bd) - v(agnd_bd))
let z_sense = mag(v(vsense_s) - v(agnd_s))
let z_sense_bare = mag(v(vsense_bs) - v(agnd_bs))
meas ac avdd_peak_ohm max z_avdd
meas ac avdd_bare_peak_ohm max z_avdd_bare
meas ac dvdd_peak_ohm max z_dvdd
meas ac dvdd_bare_peak_ohm max z_dvdd_bare
meas ac sense_peak_ohm max z_sense
meas ac sense_bare_peak_ohm max z_sense_bare
.endc
.end
