bias testbench

* supplies and reference
vavdd avdd 0 {vdd}
ibias avdd ibias 10u

* sinks held at 0.5 V (compliance) and at 1.5 V
xlow avdd 0 ibias_lo ea_lo pwm_lo zcd_lo ramp_lo ld_lo ss_lo bias
ibias_lo avdd ibias_lo 10u
vea_lo ea_lo 0 0.5
vpwm_lo pwm_lo 0 0.5
vzcd_lo zcd_lo 0 0.5
vramp_lo ramp_lo 0 0.5
vld_lo ld_lo 0 0.5
vss_lo ss_lo 0 0.5
xhigh avdd 0 ibias ea_hi pwm_hi zcd_hi ramp_hi ld_hi ss_hi bias
vea_hi ea_hi 0 1.5
vpwm_hi pwm_hi 0 1.5
vzcd_hi zcd_hi 0 1.5
vramp_hi ramp_hi 0 1.5
vld_hi ld_hi 0 1.5
vss_hi ss_hi 0 1.5

.control
set noaskquit
op
let hi = -1e6*i(vea_hi)
let lo = -1e6*i(vea_lo)
let total_hi = -1e6*(i(vea_hi) + i(vpwm_hi) + i(vzcd_hi) + i(vramp_hi) + i(vld_hi) + i(vss_hi)) + 10
echo "ib_ua = $&hi"
echo "ib_compliance_ua = $&lo"
echo "total_ua = $&total_hi"
echo "ibias_v = $&v(ibias)"
.endc
.end
