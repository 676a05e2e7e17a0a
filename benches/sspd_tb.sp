sspd testbench, ring node n1 sampled by the sampler on the real ring, detector gain against ring speed
.include corner.sp
.include ../analog/ring.sp
.include ../analog/bias.sp
.include ../analog/sspd.sp
.include ../analog/pump.sp
.include ../analog/prescaler.sp
.include ../analog/outbuf.sp

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vforce force 0 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0
vf6 f6 0 0
vf7 f7 0 0
vf8 f8 0 0

* band bits, set by the control block
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 {vdd}
vtune vtune 0 0.325

xbias en vstab vring vref ibias f0 f1 f2 f3 f4 f5 f6 f7 f8 force vforce vdd 0 bias
xring vtune b0 b1 b2 b3 b4 b5 vstab n1 n2 n3 vring vdd 0 ring

* sampler on n1 through a current sense, the prescaler on n2 and the buffer on n3
vsense n1 n1_sense 0
xsspd n1_sense samp samp_b vs vdd 0 sspd
xprescaler n2 s0 s1 s2 s3 sc1 sc2 sc3 vdd 0 prescaler
xoutbuf n3 clk_p clk_n vdd 0 outbuf
cclk_p clk_p 0 20f
cclk_n clk_n 0 20f
cs0 s0 0 1f
cs1 s1 0 1f
cs2 s2 0 1f
cs3 s3 0 1f
csc1 sc1 0 1f
csc2 sc2 0 1f
csc3 sc3 0 1f

* pump at code 128 as the hold node's load
vpump_en pump_en 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 {vdd}
vout out 0 0.325
xpump vs vref pulse pump_en t0 t1 t2 t3 t4 t5 t6 t7 ibias out vdd 0 pump

* sampling clocks and pump pulse, the switch in track until the control block sets them
vsamp samp 0 PULSE({vdd} {vdd} 0 20p 20p 1n 2n)
vsamp_b samp_b 0 PULSE(0 0 0 20p 20p 1n 2n)
vpulse pulse_source 0 PULSE(0 0 0 20p 20p 1n 2n)
rpulse pulse_source pulse 1k

* ring start, a bench stimulus
ikick 0 n1 PWL(0 0 5p 50u 25p 50u 30p 0)

Cw_n1 n1 0 {cwire*wscale}
Cw_n1_sense n1_sense 0 {cwire*wscale}
Cw_n2 n2 0 {cwire*wscale}
Cw_n3 n3 0 {cwire*wscale}
Cw_vring vring 0 {cwire*wscale}
Cw_vstab vstab 0 {cwire*wscale}
Cw_vref vref 0 {cwire*wscale}
Cw_vs vs 0 {cwire*wscale}
Cw_ibias ibias 0 {cwire*wscale}
Cw_vtune vtune 0 {cwire*wscale}
Cw_vforce vforce 0 {cwire*wscale}
Cw_samp samp 0 {cwire*wscale}
Cw_samp_b samp_b 0 {cwire*wscale}
Cw_pulse pulse 0 {cwire*wscale}
Cw_s0 s0 0 {cwire*wscale}
Cw_s1 s1 0 {cwire*wscale}
Cw_s2 s2 0 {cwire*wscale}
Cw_s3 s3 0 {cwire*wscale}
Cw_sc1 sc1 0 {cwire*wscale}
Cw_sc2 sc2 0 {cwire*wscale}
Cw_sc3 sc3 0 {cwire*wscale}
Cw_clk_p clk_p 0 {cwire*wscale}
Cw_clk_n clk_n 0 {cwire*wscale}

* The hold node, the dummy's node and the pump's tail float on leakage at the operating point, and the
* prescaler's clock would leave it singular, so 1 Gohm to ground defines them and the clock starts low.
.option method=trap
.option rshunt=1e9
.nodeset v(vstab)=0.35 v(vring)=0.54 v(n1)=0.27 v(n2)=0.27 v(n3)=0.27
.ic v(xprescaler.clock)=0

.control
set num_threads=1
save v(n1) v(n2) v(vs) v(vref) v(vring) i(vsense)
set vdd_level = "$&@vsupply[dc]"
set walk_start = 1.5e-9
set points = 24
set first = 2
set spacing = 2

* Vectors live in the plot of the run that made them, so every figure kept from one run to the next is
* copied into a variable and the run's plot is destroyed before the next one.

* bands: 32 for the speed index and 0 for the fit, then the bands nearest 6, 7 and 8 GHz
let codes = vector(5)
let codes[0] = 32
let codes[1] = 0
let targets = vector(5)
let targets[2] = 6
let targets[3] = 7
let targets[4] = 8
let kpds = vector(5)
let rings = vector(5)
let gains = vector(5)
let locks = vector(5)
let i = 0
while i < 5
  let code = codes[i]
  set code = "$&code"
  let k = 0
  while k < 6
    let bit_v = (floor($code / 2^k) - 2 * floor($code / 2^(k + 1))) * $vdd_level
    set bit_name = "vb$&k"
    alter $bit_name = $&bit_v
    let k = k + 1
  end
  alter @vsamp[pulse] = [ $vdd_level $vdd_level 0 20e-12 20e-12 1e-9 2e-9 ]
  alter @vsamp_b[pulse] = [ 0 0 0 20e-12 20e-12 1e-9 2e-9 ]
  alter @vpulse[pulse] = [ 0 0 0 20e-12 20e-12 1e-9 2e-9 ]

  * ring period and edge slopes with the switch in track
  tran 1p 4n 0 1p
  meas tran vref_level find v(vref) at=1n
  meas tran vring_level find v(vring) at=1n
  meas tran t_a when v(n1)=$&vref_level fall=1 td=1.2n
  meas tran t_b when v(n1)=$&vref_level fall=9 td=1.2n
  meas tran t_c when v(n1)=$&vref_level rise=8 td=1.2n
  let t_early = t_b - 1p
  let t_late = t_b + 1p
  meas tran v_early find v(n1) at=$&t_early
  meas tran v_late find v(n1) at=$&t_late
  let slope_fall = (v_late - v_early) / 2p
  let t_early = t_c - 1p
  let t_late = t_c + 1p
  meas tran v_early find v(n1) at=$&t_early
  meas tran v_late find v(n1) at=$&t_late
  let slope_rise = (v_late - v_early) / 2p
  let ring_period = (t_b - t_a) / 8
  let ring_ghz = 1e-9 / ring_period
  let omega = 2 * pi / ring_period
  let edge_fall_v_per_rad = -slope_fall / omega
  let edge_rise_v_per_rad = slope_rise / omega
  print ring_ghz edge_fall_v_per_rad edge_rise_v_per_rad vref_level vring_level
  set ring_period = "$&ring_period"
  set ring_ghz = "$&ring_ghz"
  set vref_level = "$&vref_level"
  set vring_level = "$&vring_level"
  set slope_fall = "$&slope_fall"
  set edge_fall = "$&edge_fall_v_per_rad"
  set edge_rise = "$&edge_rise_v_per_rad"
  destroy all

  if i = 0
    set speed_period = $ring_period
    let speed_index_ghz = $ring_ghz
    print speed_index_ghz
  end
  if i = 1
    * 1/f runs near linear in the band code, so bands 32 and 0 place the targets
    let j = 2
    while j < 5
      let code_target = 32 - (1e-9 / targets[j] - $speed_period) / (($ring_period - $speed_period) / 32)
      let code_target = floor(code_target + 0.5)
      if code_target > 63
        let code_target = 63
      end
      if code_target < 0
        let code_target = 0
      end
      let codes[j] = code_target
      let j = j + 1
    end
    print codes
  end

  if i >= 2
    * held voltage with the sampling phase walking once over the ring cycle
    let step = $ring_period / $points
    let hold_period = $spacing * $ring_period + step
    let hold_width = $spacing * $ring_period / 2 - 20p
    let t_stop = $walk_start + ($points + $first + 3) * hold_period
    alter @vsamp[pulse] = [ $vdd_level 0 $walk_start 20e-12 20e-12 $&hold_width $&hold_period ]
    alter @vsamp_b[pulse] = [ 0 $vdd_level $walk_start 20e-12 20e-12 $&hold_width $&hold_period ]
    set step = "$&step"
    set hold_period = "$&hold_period"
    tran 1p $&t_stop 0 1p
    let held = vector($points + 3)
    let k = 0
    while k < $points + 3
      let t_read = $walk_start + 10p + (k + $first - 1) * $hold_period + 0.6 * $ring_period
      meas tran vheld find v(vs) at=$&t_read
      let held[k] = vheld
      let k = k + 1
    end
    meas tran vref_walk find v(vref) at=$walk_start

    * slopes where the held voltage crosses vref, against the time of the sample, from a cubic through the
    * two samples on either side, since the lock edge spans only a few samples
    let slope_lock = 0
    let slope_other = 0
    let k_lock = -1
    let k = 1
    while k < $points + 1
      if (held[k] - vref_walk) * (held[k + 1] - vref_walk) <= 0
        let u = (vref_walk - held[k]) / (held[k + 1] - held[k])
        let local = -held[k - 1] * (3 * u^2 - 6 * u + 2) / 6 + held[k] * (3 * u^2 - 4 * u - 1) / 2
        let local = (local - held[k + 1] * (3 * u^2 - 2 * u - 2) / 2 + held[k + 2] * (3 * u^2 - 1) / 6) / $step
        if local < 0
          let slope_lock = local
          let k_lock = k - 1 + u
        else
          let slope_other = local
        end
      end
      let k = k + 1
    end

    * The loop holds the crossing on which the held voltage falls as the sample comes later, which is n1's
    * falling edge, so K_PD is the slope's magnitude against the ring's phase ahead of the sample.
    let omega = 2 * pi / $ring_period
    let kpd = -slope_lock / omega
    let kpd_other = slope_other / omega
    let switch_gain = slope_lock / $slope_fall
    if k_lock < 0
      echo "error: band $code: the phase walk found no falling crossing, so K_PD is unread"
    end
    let ring_ghz = $ring_ghz
    let edge_fall_v_per_rad = $edge_fall
    let edge_rise_v_per_rad = $edge_rise
    echo "band $code"
    print ring_ghz kpd kpd_other switch_gain edge_fall_v_per_rad edge_rise_v_per_rad vref_walk k_lock
    set kpd = "$&kpd"
    set gain = "$&switch_gain"
    set k_lock = "$&k_lock"
    destroy all
    let kpds[i] = $kpd
    let rings[i] = $ring_ghz
    let gains[i] = $gain
    let locks[i] = $k_lock
  end
  let i = i + 1
end

* real reference timing on the 8 GHz band, hold edge at the lock phase
* The pump's pulse stays low here, since its falling edge stopped the run on too small a time step.
let cycles = floor(4n / $ring_period + 0.5)
let reference = cycles * $ring_period
let t_hold = $walk_start + 10p + ($k_lock + $first) * $step
let t_hold = t_hold + reference * ceil(($walk_start - t_hold) / reference)
let samp_delay = t_hold - 10p
let hold_width = 0.55 * reference
alter @vsamp[pulse] = [ $vdd_level 0 $&samp_delay 20e-12 20e-12 $&hold_width $&reference ]
alter @vsamp_b[pulse] = [ 0 $vdd_level $&samp_delay 20e-12 20e-12 $&hold_width $&reference ]
let t_stop = t_hold + 2 * reference + 0.2n
set t_second = "$&t_hold"
set reference = "$&reference"
set hold_width = "$&hold_width"
tran 1p $&t_stop 0 1p

* droop over the second hold, and the held voltage against vref at the lock phase
let t_second = $t_second + $reference
let t_from = t_second + 0.6 * $ring_period
let t_to = t_second + $hold_width - 20p
meas tran v_hold_start find v(vs) at=$&t_from
meas tran v_hold_end find v(vs) at=$&t_to
meas tran vref_lock find v(vref) at=$&t_from
let droop_mv = (v_hold_end - v_hold_start) * 1e3
let lock_error_mv = (v_hold_start - vref_lock) * 1e3

* net charge into the sampler over four whole ring periods around each switch edge
let t_from = t_second - 2 * $ring_period
let t_to = t_second + 2 * $ring_period
meas tran q_hold integ i(vsense) from=$&t_from to=$&t_to
let t_track = t_second + $hold_width
let t_from = t_track - 2 * $ring_period
let t_to = t_track + 2 * $ring_period
meas tran q_track integ i(vsense) from=$&t_from to=$&t_to
let q_hold_fc = q_hold * 1e15
let q_track_fc = q_track * 1e15

* ring phase step across each switch edge, from n2's rising edges on either side
let t_from = t_second - 6 * $ring_period
meas tran e_h0 when v(n2)=$vref_level rise=1 td=$&t_from
meas tran e_h4 when v(n2)=$vref_level rise=5 td=$&t_from
meas tran e_h7 when v(n2)=$vref_level rise=8 td=$&t_from
let step_hold = (e_h7 - e_h4) - 3 * (e_h4 - e_h0) / 4
let t_from = t_track - 6 * $ring_period
meas tran e_t0 when v(n2)=$vref_level rise=1 td=$&t_from
meas tran e_t4 when v(n2)=$vref_level rise=5 td=$&t_from
meas tran e_t7 when v(n2)=$vref_level rise=8 td=$&t_from
let step_track = (e_t7 - e_t4) - 3 * (e_t4 - e_t0) / 4
let step_hold_fs = step_hold * 1e15
let step_track_fs = step_track * 1e15

* Each reference cycle moves the ring's phase by one step at the hold edge and one at the track edge, a
* square wave of phase whose first sideband is at most the larger step over pi.
let omega = 2 * pi / $ring_period
let phase_step = omega * (abs(step_hold) + abs(step_track) + abs(abs(step_hold) - abs(step_track))) / 2
let spur_dbc = 20 * log10(phase_step / pi + 1e-12)

* without a lock crossing on the 8 GHz band the hold edge above is not at the lock phase
if $k_lock < 0
  echo "error: no lock crossing on the 8 GHz band, so the figures at the lock phase are unread"
  let unread = 1e308 * 1e308
  let unread = unread - unread
  let droop_mv = unread
  let lock_error_mv = unread
  let q_hold_fc = unread
  let q_track_fc = unread
  let step_hold_fs = unread
  let step_track_fs = unread
  let spur_dbc = unread
end
print droop_mv lock_error_mv q_hold_fc q_track_fc step_hold_fs step_track_fs spur_dbc

destroy all
let speed_index_ghz = 1e-9 / $speed_period
let vref_v = $vref_level
let vring_v = $vring_level
let ring_6g_ghz = rings[2]
let ring_7g_ghz = rings[3]
let ring_8g_ghz = rings[4]
let kpd_6g_v_per_rad = kpds[2]
let kpd_7g_v_per_rad = kpds[3]
let kpd_8g_v_per_rad = kpds[4]
let switch_gain_6g = gains[2]
let switch_gain_7g = gains[3]
let switch_gain_8g = gains[4]

* a walk that found no falling crossing has no gain, so it prints nan, never a zero
let unread = 1e308 * 1e308
let unread = unread - unread
if locks[2] < 0
  let kpd_6g_v_per_rad = unread
  let switch_gain_6g = unread
end
if locks[3] < 0
  let kpd_7g_v_per_rad = unread
  let switch_gain_7g = unread
end
if locks[4] < 0
  let kpd_8g_v_per_rad = unread
  let switch_gain_8g = unread
end
print speed_index_ghz vref_v vring_v ring_6g_ghz ring_7g_ghz ring_8g_ghz
print kpd_6g_v_per_rad kpd_7g_v_per_rad kpd_8g_v_per_rad
print switch_gain_6g switch_gain_7g switch_gain_8g
rusage cputime
.endc
.end
