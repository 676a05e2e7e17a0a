sspd testbench, held voltage against sampling phase, droop and kick back
.include corner.sp
.include ../analog/sspd.sp
.include ../analog/pump.sp

.param ring_period=125p
.param sweep_step=2.5p
.param samples=54

vsupply vdd 0 {vdd}

* ring-like source, 1 kOhm and 2 fF stand in for the ring node
vring ringsrc 0 PULSE(0 0.6 0 25p 25p 37.5p {ring_period})
rring ringsrc ring 1k
cring ring 0 {2f*cscale}
vsense ring ring_in 0

* sampling clocks, period one step longer than 8 ring cycles to sweep the phase
vsamp sampsrc 0 PULSE(0 {vdd} 0 20p 20p {4*ring_period-20p} {8*ring_period+sweep_step})
vsampb sampbsrc 0 PULSE({vdd} 0 0 20p 20p {4*ring_period-20p} {8*ring_period+sweep_step})
rsamp sampsrc samp 500
rsampb sampbsrc samp_b 500

xsspd ring_in samp samp_b vs vdd 0 sspd

* twin with the switch held in track shows the kick by difference
rtwin ringsrc ring_twin 1k
ctwin ring_twin 0 {2f*cscale}
vsense_twin ring_twin ring_in_twin 0
xtwin ring_in_twin vdd 0 vs_twin vdd 0 sspd
ctwin_load vs_twin 0 {0.6f*cscale}

* replica of the isolation inverter gives the sampling point
Nrefn vref vref 0 0 nmos_lvt l=20n nfin=4
Nrefp vref vref vdd vdd pmos_lvt l=20n nfin=4
Cref vref 0 {50f*cscale}

* pump as the real load, tail on during the sweep
ibias vdd ibias 5u
vpulse pulse 0 PULSE({vdd} {vdd} 0 20p 20p 1.78n 4n)
xpump vs vref pulse vdd 0 0 0 0 0 0 0 vdd ibias out vdd 0 pump
vout out 0 0.325

Cw_ring ring_in 0 {cwire*wscale}
Cw_twin ring_in_twin 0 {cwire*wscale}
Cw_vstwin vs_twin 0 {cwire*wscale}
Cw_samp samp 0 {cwire*wscale}
Cw_sampb samp_b 0 {cwire*wscale}
Cw_vs vs 0 {cwire*wscale}
Cw_vref vref 0 {cwire*wscale}

.option method=trap
.control
set num_threads=1
let ring_period = 125p
let sweep_step = 2.5p
let samples = 54
let first = 5
let hold_time = 8 * ring_period + sweep_step
let t_stop = hold_time * (samples + first)
tran 1p $&t_stop 0 1p

* held voltage 150 ps into each hold
let held = vector(samples)
let k = 0
while k < samples
  let t_hold = (k + first) * hold_time + 4 * ring_period + 160p
  meas tran vheld find v(vs) at=$&t_hold
  let held[k] = vheld
  let phase_ps = k * sweep_step / 1p
  echo "sample phase_ps $&phase_ps held $&vheld"
  let k = k + 1
end
meas tran vref_level find v(vref) at=1n

* slope at the vref crossings
let k = 1
let kpd_rise = 0
let kpd_fall = 0
let k_cross = 0
let level_steepest = 0
let slope_steepest = 0
while k < samples - 1
  let slope = (held[k+1] - held[k-1]) / (2 * sweep_step)
  if abs(slope) > slope_steepest
    let slope_steepest = abs(slope)
    let level_steepest = held[k]
  end
  if (held[k] - vref_level) * (held[k+1] - vref_level) <= 0
    let local = (held[k+1] - held[k]) / sweep_step
    if local > 0
      let kpd_rise = local
      let k_cross = k + (vref_level - held[k]) / (held[k+1] - held[k])
    else
      let kpd_fall = local
    end
  end
  let k = k + 1
end
let omega = 2 * pi / ring_period
let kpd_rise_v_per_ps = kpd_rise * 1p
let kpd_fall_v_per_ps = kpd_fall * 1p
let kpd_rise_v_per_rad = kpd_rise / omega
let kpd_fall_v_per_rad = kpd_fall / omega
let steepest_minus_vref = level_steepest - vref_level
print vref_level kpd_rise_v_per_ps kpd_fall_v_per_ps kpd_rise_v_per_rad kpd_fall_v_per_rad level_steepest steepest_minus_vref

* real 4 ns timing, hold edge placed on the rising crossing found above
let k_whole = floor(k_cross)
let t_cross = (k_whole + first) * hold_time + 4 * ring_period + 10p + (k_cross - k_whole) * sweep_step
let phase = t_cross - ring_period * floor(t_cross / ring_period)
let samp_delay = 1.99n + phase
let pulse_delay = 4.08n + phase
let vdd_level = v(vdd)[0]
set phase_saved = "$&phase"
alter @vsamp[pulse] = [ 0 $&vdd_level $&samp_delay 20e-12 20e-12 1.98e-9 4e-9 ]
alter @vsampb[pulse] = [ $&vdd_level 0 $&samp_delay 20e-12 20e-12 1.98e-9 4e-9 ]
alter @vpulse[pulse] = [ 0 $&vdd_level $&pulse_delay 20e-12 20e-12 1.78e-9 4e-9 ]
tran 0.5p 14.4n 0 0.5p

* droop over the hold
let t_start = 12.1n + $phase_saved
let t_pulse_end = 13.9n + $phase_saved
let t_end = 13.97n + $phase_saved
meas tran v_hold_start find v(vs) at=$&t_start
meas tran v_pulse_end find v(vs) at=$&t_pulse_end
meas tran v_hold_end find v(vs) at=$&t_end
let droop = v_hold_end - v_hold_start
let droop_in_pulse = v_pulse_end - v_hold_start

* net charge drawn from the ring node around each edge
let iextra = i(vsense) - i(vsense_twin)
let t_from = 11.98n + $phase_saved
let t_to = 12.15n + $phase_saved
meas tran q_kick_hold integ iextra from=$&t_from to=$&t_to
let t_from = 13.98n + $phase_saved
let t_to = 14.15n + $phase_saved
meas tran q_kick_track integ iextra from=$&t_from to=$&t_to

* the 1 kOhm source swallows the kick, so refer the charge to a ring node
* of 10 fF at 24 mV/ps to estimate the timing error
let kicks = vector(2)
let kicks[0] = abs(q_kick_hold)
let kicks[1] = abs(q_kick_track)
let kick_timing_ps = vecmax(kicks) / (10f * 24m / 1p) / 1p
let sampling_phase_ps = $phase_saved / 1p
print sampling_phase_ps droop droop_in_pulse q_kick_hold q_kick_track kick_timing_ps
rusage cputime
.endc
.end
