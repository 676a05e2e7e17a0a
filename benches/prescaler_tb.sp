prescaler testbench: division ratio and decoded count over input frequency, power, delays to s3 and the copies
* the corner header (models, temp, vdd, rscale, cscale, cwire, wscale) is copied to corner.sp in the run folder
.include corner.sp
.include ../analog/prescaler.sp

* supply ramps from zero, so every point also starts from power-up
vsup vdd 0 pwl(0 0 100p {vdd})

* ring-like drive, 0 to 0.6 V with 25 ps edges through 1 kOhm
vclk src 0 pulse(0 0.6 0 25p 25p 100p 250p)
rsrc src in 1k
cw_in in 0 {cwire*wscale}

xdut in s0 s1 s2 s3 sc1 sc2 sc3 vdd 0 prescaler
cload0 s0 0 1f
cload1 s1 0 1f
cload2 s2 0 1f
cload3 s3 0 1f
cloadc1 sc1 0 1f
cloadc2 sc2 0 1f
cloadc3 sc3 0 1f

.option method=trap

.control
set num_threads=1
let settle = 1e-9
set lowest = 0
set highest = 0
set failed = 0
set simulated = 0
set decode_max = -1
set raw_max = -1

foreach f 3e9 4e9 5e9 6e9 8e9 10e9 12e9 14e9 16e9 20e9
  let period = 1/$f
  let width = period/2 - 25e-12
  alter @vclk[pulse] = [ 0 0.6 0 25e-12 25e-12 $&width $&period ]
  let tstop = settle + 52*period
  let tstep = 1e-12
  if period lt 100e-12
    let tstep = period/100
  end
  tran $&tstep $&tstop
  let simulated = $simulated + tstop
  set simulated = "$&simulated"
  let mid = vecmax(v(vdd))/2

  * every stage must repeat after exactly 32 input periods
  meas tran ta0 when v(s0)=$&mid rise=1 td=$&settle
  let tb = ta0 + 32*period - period/2
  meas tran tb0 when v(s0)=$&mid rise=1 td=$&tb
  meas tran ta3 when v(s3)=$&mid rise=1 td=$&settle
  let tb = ta3 + 32*period - period/2
  meas tran tb3 when v(s3)=$&mid rise=1 td=$&tb
  meas tran ta1 when v(s1)=$&mid rise=1 td=$&settle
  let tb = ta1 + 32*period - period/2
  meas tran tb1 when v(s1)=$&mid rise=1 td=$&tb
  meas tran ta2 when v(s2)=$&mid rise=1 td=$&settle
  let tb = ta2 + 32*period - period/2
  meas tran tb2 when v(s2)=$&mid rise=1 td=$&tb

  * input and output edges between the two s3 edges
  let high0 = v(s0) gt mid
  let high3 = v(s3) gt mid
  let highin = v(in) gt 0.3
  let last = length(time) - 1
  let inside = (time[1,last] gt (ta3 + period/4)) * (time[1,last] le (tb3 + period/4))
  let rises0 = (high0[1,last] - high0[0,last-1]) gt 0.5
  let rises3 = (high3[1,last] - high3[0,last-1]) gt 0.5
  let fallsin = (highin[0,last-1] - highin[1,last]) gt 0.5
  let n0 = mean(rises0 * inside) * last
  let n3 = mean(rises3 * inside) * last
  let nin = mean(fallsin * inside) * last

  * count decoded as the logic does it, against ring cycles from the first s0 rise
  let bit0 = v(s0) gt mid
  let bit1 = v(s1) gt mid
  let bit2 = v(s2) gt mid
  let bit3 = v(s3) gt mid
  let pick1 = bit0*bit1 + (1 - bit0)*(v(sc1) gt mid)
  let pick2 = pick1*bit2 + (1 - pick1)*(v(sc2) gt mid)
  let pick3 = pick2*bit3 + (1 - pick2)*(v(sc3) gt mid)
  let decoded = bit0 + 2*pick1 + 4*pick2 + 8*pick3
  let raw = bit0 + 2*bit1 + 4*bit2 + 8*bit3
  let cycles = floor((time - ta0)/period)
  let after = time ge ta0

  * the count's offset is the one that leaves the fewest decoded samples wrong
  let offset = 0
  let fewest = 2
  let trial = 0
  while trial lt 16
    let difference = decoded - cycles - trial
    let wrong = mean(((difference - 16*floor(difference/16)) ne 0) * after)
    if wrong lt fewest
      let fewest = wrong
      let offset = trial
    end
    let trial = trial + 1
  end

  * errors in ring cycles, wrapped to -8 to 7
  let difference = decoded - cycles - offset
  let difference = difference - 16*floor(difference/16)
  let decode_error = vecmax(abs(difference - 16*(difference ge 8)) * after)
  let difference = raw - cycles - offset
  let difference = difference - 16*floor(difference/16)
  let raw_error = vecmax(abs(difference - 16*(difference ge 8)) * after)

  meas tran swing_low min v(s3) from=$&ta3 to=$&tb3
  meas tran swing_high max v(s3) from=$&ta3 to=$&tb3

  * a failed measure leaves its factor undefined, so the point stays failed
  let good = 0
  let ratio3 = (tb3 - ta3)/(32*period)
  let counts = (abs(nin - 32) lt 0.5) * (abs(n3 - 2) lt 0.5) * (abs(n0 - 16) lt 0.5)
  let periods = (abs(ratio3 - 1) lt 0.002) * (abs((tb0 - ta0)/(32*period) - 1) lt 0.002)
  let periods_inner = (abs((tb1 - ta1)/(32*period) - 1) lt 0.002) * (abs((tb2 - ta2)/(32*period) - 1) lt 0.002)
  let levels = (swing_low lt 0.1*mid) * (swing_high gt 1.9*mid)
  let divides = 0
  let divides = counts * periods * periods_inner * levels
  let good = divides * (decode_error le 1)
  meas tran supply avg i(vsup) from=$&ta3 to=$&tb3
  let power = -supply * 2 * mid
  echo "point f_in = $f input_edges = $&nin s0_rises = $&n0 s3_rises = $&n3 ratio = $&ratio3 power = $&power decode_error = $&decode_error raw_error = $&raw_error pass = $&good"

  * decode errors over every point that divides
  if divides
    if decode_error gt $decode_max
      set decode_max = "$&decode_error"
    end
    if raw_error gt $raw_max
      set raw_max = "$&raw_error"
    end
  end

  * lowest and highest of the contiguous passing run
  if good
    if $lowest eq 0
      set lowest = $f
    end
    if $failed eq 0
      set highest = $f
    end
  else
    if $lowest gt 0
      set failed = 1
    end
  end

  if $f eq 3e9
    * input edge to s3 edge, the period is long enough to be unambiguous
    meas tran tfirst when v(in)=0.3 fall=1 td=$&settle
    let edge = tfirst + floor((ta3 - tfirst)/period)*period
    let delay = ta3 - edge
    set delay_s3 = "$&delay"
    meas tran tfall3 when v(s3)=$&mid fall=1 td=$&settle
    let edge = tfirst + floor((tfall3 - tfirst)/period)*period
    let delay = tfall3 - edge
    set delay_s3_fall = "$&delay"

    * copy edge to the one s_{k-1} rise before it, which launched it, skipping the copies' first
    * edges because they can come from power-up
    let later = settle + 16*period
    meas tran tc1r when v(sc1)=$&mid rise=1 td=$&later
    let from = tc1r - 2*period
    meas tran tk1r when v(s0)=$&mid rise=1 td=$&from
    meas tran tc1f when v(sc1)=$&mid fall=1 td=$&later
    let from = tc1f - 2*period
    meas tran tk1f when v(s0)=$&mid rise=1 td=$&from
    meas tran tc2r when v(sc2)=$&mid rise=1 td=$&later
    let from = tc2r - 4*period
    meas tran tk2r when v(s1)=$&mid rise=1 td=$&from
    meas tran tc2f when v(sc2)=$&mid fall=1 td=$&later
    let from = tc2f - 4*period
    meas tran tk2f when v(s1)=$&mid rise=1 td=$&from
    meas tran tc3r when v(sc3)=$&mid rise=1 td=$&later
    let from = tc3r - 8*period
    meas tran tk3r when v(s2)=$&mid rise=1 td=$&from
    meas tran tc3f when v(sc3)=$&mid fall=1 td=$&later
    let from = tc3f - 8*period
    meas tran tk3f when v(s2)=$&mid rise=1 td=$&from
    let copy_delay_1r = tc1r - tk1r
    set delay_sc1_rise = "$&copy_delay_1r"
    let copy_delay_1f = tc1f - tk1f
    set delay_sc1_fall = "$&copy_delay_1f"
    let copy_delay_2r = tc2r - tk2r
    set delay_sc2_rise = "$&copy_delay_2r"
    let copy_delay_2f = tc2f - tk2f
    set delay_sc2_fall = "$&copy_delay_2f"
    let copy_delay_3r = tc3r - tk3r
    set delay_sc3_rise = "$&copy_delay_3r"
    let copy_delay_3f = tc3f - tk3f
    set delay_sc3_fall = "$&copy_delay_3f"
  end
  if $f eq 8e9
    set power_8g = "$&power"

    * first s3 period that starts once the supply is up
    meas tran first_s3 when v(s3)=$&mid rise=1 td=500p
    let tb = first_s3 + period/2
    meas tran second_s3 when v(s3)=$&mid rise=1 td=$&tb
    let ratio = (second_s3 - first_s3)/(16*period)
    set first_s3 = "$&first_s3"
    set first_ratio = "$&ratio"
  end
  destroy all
end

echo "lowest_pass = $lowest"
echo "highest_pass = $highest"
if $decode_max lt 0
  echo "decode_error_max = none, no point divides"
  echo "raw_error_max = none, no point divides"
else
  echo "decode_error_max = $decode_max"
  echo "raw_error_max = $raw_max"
end
echo "power_8g = $power_8g"
echo "delay_s3_rise = $delay_s3"
echo "delay_s3_fall = $delay_s3_fall"
echo "delay_sc1_rise = $delay_sc1_rise"
echo "delay_sc1_fall = $delay_sc1_fall"
echo "delay_sc2_rise = $delay_sc2_rise"
echo "delay_sc2_fall = $delay_sc2_fall"
echo "delay_sc3_rise = $delay_sc3_rise"
echo "delay_sc3_fall = $delay_sc3_fall"
echo "first_s3_rise = $first_s3"
echo "first_s3_period_ratio = $first_ratio"
echo "simulated_time = $simulated"
rusage time
.endc
.end
