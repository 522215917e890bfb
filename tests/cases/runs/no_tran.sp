morbuck test deck without a transient

.include $ROOT/spice/morbuck.spice
.end
