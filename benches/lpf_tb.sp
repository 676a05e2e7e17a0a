loop filter force switches: on-resistance and off leakage
.include corner.sp
.include ../analog/lpf.sp

vdd vdd 0 {vdd}
vforce_en force 0 {vdd}
vdac vforce 0 0.10
vc1 vc1 0 0.09
xlpf vtune vc1 force vforce vdd 0 lpf

.control
set num_threads=1
op
let ron = 0.01/abs(i(vc1))
echo "ron_c1_010_ohm = $&ron"
alter vdac = 0.35
alter vc1 = 0.34
op
let ron = 0.01/abs(i(vc1))
echo "ron_c1_035_ohm = $&ron"
alter vdac = 0.55
alter vc1 = 0.54
op
let ron = 0.01/abs(i(vc1))
echo "ron_c1_055_ohm = $&ron"

* released: vforce held at 0 by the idle DAC, both filter nodes at mid-range
alter vforce_en = 0
alter vdac = 0
alter vc1 = 0.3
op
let leak = abs(i(vc1))*1e9
echo "leak_c1_na = $&leak"
.endc
.end
