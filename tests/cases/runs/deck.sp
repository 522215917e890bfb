morbuck test deck

.include $ROOT/spice/morbuck.spice
.control
tran 0.2n 2.5u
wrdata out.dat v(vload)
.endc
.end
