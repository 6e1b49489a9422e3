* decide: decision time of the drawn slice at 2 mV overdrive, segment at the bottom of the range, trim code 127

* supply and ladder ends through the reference source resistance
Vvdd supply 0 {vdd}
Vlow low_source 0 0.8
Rlow low_source vlo 10
Vhigh high_source 0 0.9
Rhigh high_source vhi 10

* clock driver of the core, its other seven slices as phase line loads
Vclk clk_source 0 pulse(0 {vdd} 0.275n 50p 50p 2.45n 5n)
Rclk clk_source clk 50
Xclock clk phs phsb phe ckr supply 0 nevka_clkdrv
Cckr ckr 0 150f
Cphs phs 0 430f
Cphsb phsb 0 1130f
Cphe phe 0 390f

* input through 50 ohm: level, then the overdrive at -1, +1 and -1 in the tracking phases of three clocks
Vlevel level 0 0.825
Vover over 0 0
Vshape shape 0 pwl(0 -1 3.5n -1 3.55n 1 8.5n 1 8.55n -1)
Bin in_source 0 v = v(level) + v(over) * v(shape)
Rin in_source vin 50
Cbus vin 0 3p

* test mode off; code 127 at the bottom position, 64 at the others, through the register's output resistance
Rtm tm 0 2k
Rtrim0 trim0 supply 2k
Rtrim1 trim1 supply 2k
Rtrim2 trim2 supply 2k
Rtrim3 trim3 supply 2k
Rtrim4 trim4 supply 2k
Rtrim5 trim5 supply 2k
Rtrim6 trim6 supply 2k
Rtrim7 trim7 0 2k
Rtrim8 trim8 0 2k
Rtrim9 trim9 0 2k
Rtrim10 trim10 0 2k
Rtrim11 trim11 0 2k
Rtrim12 trim12 0 2k
Rtrim13 trim13 supply 2k
Rtrim14 trim14 0 2k
Rtrim15 trim15 0 2k
Rtrim16 trim16 0 2k
Rtrim17 trim17 0 2k
Rtrim18 trim18 0 2k
Rtrim19 trim19 0 2k
Rtrim20 trim20 supply 2k
Rtrim21 trim21 0 2k
Rtrim22 trim22 0 2k
Rtrim23 trim23 0 2k
Rtrim24 trim24 0 2k
Rtrim25 trim25 0 2k
Rtrim26 trim26 0 2k
Rtrim27 trim27 supply 2k

Xslice vin vlo vhi phs phsb phe phs phsb phe tm trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22
+ trim23 trim24 trim25 trim26 trim27 t0 t1 t2 t3 supply 0 nevka_slice

* encoder inputs
Cload0 t0 0 15f
Cload1 t1 0 15f
Cload2 t2 0 15f
Cload3 t3 0 15f

.option reltol=2e-4
.control
set num_threads=1
save v(t0) v(phe) v(supply)

* transition level at code 127: bisection on the second decision, read before its evaluate phase ends
* the first clock starts from the operating point with both outputs at VDD, while every later one starts from
* the precharge that the reset phase leaves, which at ss_cold is unfinished on the heavier output
* the bounds are kept in variables, because each run starts a plot of its own
set low = 0.815
set high = 0.975
repeat 10
  let middle = ($low + $high) / 2
  alter vlevel dc = $&middle
  tran 10p 8n 0 50p
  meas tran decided find v(t0) at=8n
  let half = v(supply)[0] / 2
  if decided > half
    set high = "$&middle"
  else
    set low = "$&middle"
  end
end
let trip = ($low + $high) / 2
let trip_mv = trip * 1e3
echo "trip_mv = $&trip_mv"

* three clocks at -2, +2 and -2 mV about the level
alter vlevel dc = $&trip
alter vover dc = 0.002
tran 10p 13n 0 50p
let half = v(supply)[0] / 2
meas tran high_after find v(t0) at=8n
meas tran low_after find v(t0) at=13n
if high_after < half
  echo "error: no rising decision at +2 mV"
  quit 1
end
if low_after > half
  echo "error: no falling decision at -2 mV"
  quit 1
end
meas tran rise_start when v(phe) = $&half rise=1 td=5.3n
meas tran rise_end when v(t0) = $&half rise=1 td=5.3n
meas tran fall_start when v(phe) = $&half rise=1 td=10.3n
meas tran fall_end when v(t0) = $&half fall=1 td=10.3n
let rising = (rise_end - rise_start) * 1e9
let falling = (fall_end - fall_start) * 1e9
let worst = rising
if falling > rising
  let worst = falling
end
echo "tdec_rise_ns = $&rising"
echo "tdec_fall_ns = $&falling"
echo "tdec_ns = $&worst"
.endc
.end
