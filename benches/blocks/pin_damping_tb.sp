* control pin damping testbench, impedance of each pin loop through its bond wires

* Each control pin reaches the board through a 1 nH, 50 mohm bond wire, AGND and PGND too. A 1 A
* AC current is driven into the chip side of each loop and the voltage across it is its impedance.
* The control blocks' own capacitance is a stand-in capacitor: 20 pF on AVDD, 5 pF on DVDD and
* 3 pF on the sense node behind the pin (divider, compensation and wire), estimated from the
* schematics. Each loop is built twice, with pin_damping and bare, so the table shows what it does.

.param lb=1n rb=50m

* AVDD against AGND
lav_d 0 av_d1 {lb}
rav_d av_d1 avdd_d {rb}
lag_d 0 ag_d1 {lb}
rag_d ag_d1 agnd_d {rb}
lpg_d 0 pgnd_d {lb/2}
cav_d avdd_d agnd_d 20p
cdv_d dvdd_d agnd_d 5p
ldv_d 0 dv_d1 {lb}
rdv_d dv_d1 dvdd_d {rb}
ls_d 0 s_d1 {lb}
rs_d s_d1 vout_d {rb}
csn_d vsense_d agnd_d 3p
xdamp avdd_d agnd_d dvdd_d pgnd_d vout_d vsense_d pin_damping
iav_d agnd_d avdd_d dc 0 ac 1

lav_b 0 av_b1 {lb}
rav_b av_b1 avdd_b {rb}
lag_b 0 ag_b1 {lb}
rag_b ag_b1 agnd_b {rb}
cav_b avdd_b agnd_b 20p
iav_b agnd_b avdd_b dc 0 ac 1

* DVDD against AGND, its own copy
ldv2_d 0 dv2_d1 {lb}
rdv2_d dv2_d1 dvdd2_d {rb}
lag2_d 0 ag2_d1 {lb}
rag2_d ag2_d1 agnd2_d {rb}
lav2_d 0 av2_d1 {lb}
rav2_d av2_d1 avdd2_d {rb}
lpg2_d 0 pgnd2_d {lb/2}
cdv2_d dvdd2_d agnd2_d 5p
cav2_d avdd2_d agnd2_d 20p
ls2_d 0 s2_d1 {lb}
rs2_d s2_d1 vout2_d {rb}
csn2_d vsense2_d agnd2_d 3p
xdamp2 avdd2_d agnd2_d dvdd2_d pgnd2_d vout2_d vsense2_d pin_damping
idv_d agnd2_d dvdd2_d dc 0 ac 1

ldv_b 0 dv_b1 {lb}
rdv_b dv_b1 dvdd_b {rb}
lag2_b 0 ag2_b1 {lb}
rag2_b ag2_b1 agnd2_b {rb}
cdv_b dvdd_b agnd2_b 5p
idv_b agnd2_b dvdd_b dc 0 ac 1

* sense node against AGND, its own copy
ls3_d 0 s3_d1 {lb}
rs3_d s3_d1 vout3_d {rb}
lag3_d 0 ag3_d1 {lb}
rag3_d ag3_d1 agnd3_d {rb}
lav3_d 0 av3_d1 {lb}
rav3_d av3_d1 avdd3_d {rb}
ldv3_d 0 dv3_d1 {lb}
rdv3_d dv3_d1 dvdd3_d {rb}
lpg3_d 0 pgnd3_d {lb/2}
cav3_d avdd3_d agnd3_d 20p
cdv3_d dvdd3_d agnd3_d 5p
csn3_d vsense3_d agnd3_d 3p
xdamp3 avdd3_d agnd3_d dvdd3_d pgnd3_d vout3_d vsense3_d pin_damping
isn_d agnd3_d vsense3_d dc 0 ac 1

ls3_b 0 s3_b1 {lb}
rs3_b s3_b1 vsense3_b {rb}
lag3_b 0 ag3_b1 {lb}
rag3_b ag3_b1 agnd3_b {rb}
csn3_b vsense3_b agnd3_b 3p
isn_b agnd3_b vsense3_b dc 0 ac 1

.control
set noaskquit
ac dec 200 10meg 30g
let z_avdd = mag(v(avdd_d) - v(agnd_d))
let z_avdd_bare = mag(v(avdd_b) - v(agnd_b))
let z_dvdd = mag(v(dvdd2_d) - v(agnd2_d))
let z_dvdd_bare = mag(v(dvdd_b) - v(agnd2_b))
let z_sense = mag(v(vsense3_d) - v(agnd3_d))
let z_sense_bare = mag(v(vsense3_b) - v(agnd3_b))
meas ac avdd_peak_ohm max z_avdd
meas ac avdd_bare_peak_ohm max z_avdd_bare
meas ac dvdd_peak_ohm max z_dvdd
meas ac dvdd_bare_peak_ohm max z_dvdd_bare
meas ac sense_peak_ohm max z_sense
meas ac sense_bare_peak_ohm max z_sense_bare
.endc
.end
