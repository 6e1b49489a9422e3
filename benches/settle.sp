* settle: the ladder and its tap decoupling from 0 V, VREFP and VREFN applied at 10 ns through the benches' 10 ohm

* references: both at 0 V, then each reaches its level in 1 ns
Vrefp refp_source 0 pwl(0 0 10n 0 11n {vrefp})
Rrefp refp_source vrefp 10
Vrefn refn_source 0 pwl(0 0 10n 0 11n {vrefn})
Rrefn refn_source vrefn 10

* the eight ladder cells of the core, taps 1 to 31
Xladder0 vrefn tap4 tap1 tap2 tap3 0 nevka_ladder4
Xladder1 tap4 tap8 tap5 tap6 tap7 0 nevka_ladder4
Xladder2 tap8 tap12 tap9 tap10 tap11 0 nevka_ladder4
Xladder3 tap12 tap16 tap13 tap14 tap15 0 nevka_ladder4
Xladder4 tap16 tap20 tap17 tap18 tap19 0 nevka_ladder4
Xladder5 tap20 tap24 tap21 tap22 tap23 0 nevka_ladder4
Xladder6 tap24 tap28 tap25 tap26 tap27 0 nevka_ladder4
Xladder7 tap28 vrefp tap29 tap30 tap31 0 nevka_ladder4

.option reltol=2e-4
.control
set num_threads=1
* 4 us: the slowest mode of the line, about R C / pi^2 with 3.7 kohm and 31 x 9 pF, is about 0.1 us
tran 1n 4u 0 1n
* settled: every tap within a quarter LSB of its value at the end, from the moment the references are applied
let lsb = (v(vrefp)[length(time) - 1] - v(vrefn)[length(time) - 1]) / 32
let band = lsb / 4
let latest = 0
let worst_tap = 0
let k = 1
while k <= 31
  let tap = v(tap{$&k})
  let error = abs(tap - tap[length(time) - 1])
  meas tran out_last when error = $&band fall=last
  if out_last > latest
    let latest = out_last
    let worst_tap = k
  end
  let k = k + 1
end
let settle_ns = (latest - 10e-9) * 1e9
echo "settle_ns = $&settle_ns"
echo "settle_tap = $&worst_tap"
.endc
.end
