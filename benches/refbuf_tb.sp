refbuf testbench
* the corner header (models, temp, vdd, rscale, cscale, cwire, wscale) is copied to corner.sp in the run folder
.include corner.sp
.include ../analog/refbuf.sp

.param tref=4n

Vdd vdd 0 {vdd}
Vsrc src 0 pulse(0 {vdd} 1n 30p 30p {tref/2-30p} {tref})
Rsrc src ref 50

Xdut ref samp samp_b pulse refclk vdd 0 refbuf

* sampler gates and dummy, pump tail switch, logic clock
Csamp samp 0 2f
Csamp_b samp_b 0 2f
Cpulse pulse 0 1f
Crefclk refclk 0 1f
Cw_ref ref 0 {cwire*wscale}
Cw_samp samp 0 {cwire*wscale}
Cw_samp_b samp_b 0 {cwire*wscale}
Cw_pulse pulse 0 {cwire*wscale}
Cw_refclk refclk 0 {cwire*wscale}

.option method=trap
.control
set num_threads=1
tran 0.5p 13n

* third reference period, rising edge near 9 ns
let supply = v(vdd)[0]
let half = 0.5*supply
let lo = 0.2*supply
let hi = 0.8*supply
meas tran t_ref_rise when v(ref)=$&half rise=3
meas tran t_ref_fall when v(ref)=$&half fall=3
meas tran t_samp_fall when v(samp)=$&half fall=3
meas tran t_samp_rise when v(samp)=$&half rise=3
meas tran t_sampb_rise when v(samp_b)=$&half rise=3
meas tran t_sampb_fall when v(samp_b)=$&half fall=3
meas tran t_pulse_rise when v(pulse)=$&half rise=3
meas tran t_pulse_fall when v(pulse)=$&half fall=3
meas tran t_refclk_rise when v(refclk)=$&half rise=3
meas tran samp_fall_ps trig v(samp) val=$&hi fall=3 targ v(samp) val=$&lo fall=3
meas tran samp_rise_ps trig v(samp) val=$&lo rise=3 targ v(samp) val=$&hi rise=3
meas tran sampb_rise_ps trig v(samp_b) val=$&lo rise=3 targ v(samp_b) val=$&hi rise=3
meas tran sampb_fall_ps trig v(samp_b) val=$&hi fall=3 targ v(samp_b) val=$&lo fall=3
meas tran pulse_rise_ps trig v(pulse) val=$&lo rise=3 targ v(pulse) val=$&hi rise=3
meas tran i_avg avg i(Vdd) from=9n to=13n

let ref_to_samp_ps = (t_samp_fall - t_ref_rise)*1e12
let ref_to_refclk_ps = (t_refclk_rise - t_ref_rise)*1e12
let skew_sample_ps = (t_sampb_rise - t_samp_fall)*1e12
let skew_track_ps = (t_sampb_fall - t_samp_rise)*1e12
let hold_ns = (t_samp_rise - t_samp_fall)*1e9
let pulse_ns = (t_pulse_fall - t_pulse_rise)*1e9
let pulse_share = (t_pulse_fall - t_pulse_rise)/4e-9
let guard_start_ps = (t_pulse_rise - t_samp_fall)*1e12
let guard_end_ps = (t_samp_rise - t_pulse_fall)*1e12
let power_uw = -i_avg*supply*1e6
let samp_fall_ps = samp_fall_ps*1e12
let samp_rise_ps = samp_rise_ps*1e12
let sampb_rise_ps = sampb_rise_ps*1e12
let sampb_fall_ps = sampb_fall_ps*1e12
let pulse_rise_ps = pulse_rise_ps*1e12
print ref_to_samp_ps ref_to_refclk_ps skew_sample_ps skew_track_ps
print samp_fall_ps sampb_rise_ps samp_rise_ps sampb_fall_ps pulse_rise_ps
print hold_ns pulse_ns pulse_share guard_start_ps guard_end_ps power_uw
.endc
.end
