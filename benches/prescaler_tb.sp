prescaler testbench: division ratio over input frequency, power, delay to s3
* the corner header (models, temp, vdd, rscale, cscale, cwire, wscale) is copied to corner.sp in the run folder
.include corner.sp
.include ../analog/prescaler.sp

* supply ramps from zero, so every point also starts from power-up
vsup vdd 0 pwl(0 0 100p {vdd})

* ring-like drive, 0 to 0.6 V with 25 ps edges through 1 kOhm
vclk src 0 pulse(0 0.6 0 25p 25p 100p 250p)
rsrc src in 1k
cw_in in 0 {cwire*wscale}

xdut in s0 s1 s2 s3 vdd 0 prescaler
cload0 s0 0 1f
cload1 s1 0 1f
cload2 s2 0 1f
cload3 s3 0 1f

.option method=trap

.control
set num_threads=1
let settle = 1e-9
set lowest = 0
set highest = 0
set failed = 0
set simulated = 0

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

  meas tran swing_low min v(s3) from=$&ta3 to=$&tb3
  meas tran swing_high max v(s3) from=$&ta3 to=$&tb3

  * a failed measure leaves its factor undefined, so the point stays failed
  let good = 0
  let ratio3 = (tb3 - ta3)/(32*period)
  let counts = (abs(nin - 32) lt 0.5) * (abs(n3 - 2) lt 0.5) * (abs(n0 - 16) lt 0.5)
  let periods = (abs(ratio3 - 1) lt 0.002) * (abs((tb0 - ta0)/(32*period) - 1) lt 0.002)
  let periods_inner = (abs((tb1 - ta1)/(32*period) - 1) lt 0.002) * (abs((tb2 - ta2)/(32*period) - 1) lt 0.002)
  let levels = (swing_low lt 0.1*mid) * (swing_high gt 1.9*mid)
  let good = counts * periods * periods_inner * levels
  meas tran supply avg i(vsup) from=$&ta3 to=$&tb3
  let power = -supply * 2 * mid
  echo "point f_in = $f input_edges = $&nin s0_rises = $&n0 s3_rises = $&n3 ratio = $&ratio3 power = $&power pass = $&good"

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
echo "power_8g = $power_8g"
echo "delay_s3_rise = $delay_s3"
echo "delay_s3_fall = $delay_s3_fall"
echo "first_s3_rise = $first_s3"
echo "first_s3_period_ratio = $first_ratio"
echo "simulated_time = $simulated"
rusage time
.endc
.end
