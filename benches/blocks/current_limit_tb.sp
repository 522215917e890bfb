current_limit trip point with one, two and four segments

.param vout=1.2

* supply, every node with 1 Gohm to ground as in the top level
.option rshunt=1e9
vsup sup 0 {vdd}
vavdd avdd 0 {vdd}

* IB as in the top level: the gate of the ZCD's diode, which takes 10 uA
ib ib 0 10u
xdiode ib ib avdd avdd sg13_hv_pmos w=5u l=0.5u ng=1 m=1

* HS on from 2 ns and held on: the coil current ramps at (PVIN - VOUT)/L until ILIM
vhs hs_on 0 pwl(0 0 2n 0 2.1n {vdd})
vls ls_on 0 0

* four segments, the enabled ones on EN, the limit on their LX, a coil into a held output
* Each stage has its own supply loop, damped by 1 ohm. With one shared undamped loop, the
* first time step after the operating point failed with a time step too small.
.subckt stage sup avdd hs_on ls_on ib ilim icoil en0 en1 en2 en3 wide4
lsup sup pvin 0.5n
rsup sup pvin 1
cdecap pvin pgnd 1n
lpgnd pgnd_1 0 0.5n
rpgnd pgnd pgnd_1 10m
xs0 pvin pgnd lx hs_on ls_on en0 power_segment
xs1 pvin pgnd lx hs_on ls_on en1 power_segment
xs2 pvin pgnd lx hs_on ls_on en2 power_segment
xs3 pvin pgnd lx hs_on ls_on en3 power_segment
xlimit avdd 0 pvin pgnd lx hs_on wide4 ib ilim current_limit
lcoil lx coil_r 100n
rcoil coil_r coil_m 1.34
vcoil coil_m out 0
vout out 0 {vout}
bcoil icoil 0 v=i(vcoil)
.ends

x1 sup avdd hs_on ls_on ib ilim1 icoil1 avdd 0 0 0 0 stage
x2 sup avdd hs_on ls_on ib ilim2 icoil2 avdd avdd 0 0 0 stage
x4 sup avdd hs_on ls_on ib ilim4 icoil4 avdd avdd avdd avdd avdd stage

.tran 20p 30n
.meas tran trip_1seg_ma find par('1000*v(icoil1)') when v(ilim1)='vdd/2' rise=1
.meas tran trip_2seg_ma find par('1000*v(icoil2)') when v(ilim2)='vdd/2' rise=1
.meas tran trip_4seg_ma find par('1000*v(icoil4)') when v(ilim4)='vdd/2' rise=1
.meas tran ilim_blanked_v max v(ilim4) from=0 to=4n
.end
