cdac_weights: switched capacitance of every control of cdac6 and cdac7, by charge

* Each top plate is held by a source while one control at a time moves its
* capacitors from vrefn to vrefp. The charge the source returns over that
* step is the control's capacitance times vrefp - vrefn.

.param vstep=10m

vvdd vdd 0 {vdd}
vrefp vrefp 0 1.45
vrefn vrefn 0 0.35

* plate holders; a 10 mV step at the end gives the whole plate capacitance
vtop6 top6 0 pwl(0 0.88 265n 0.88 266n {0.88+vstep})
vtop7 top7 0 pwl(0 0.64 265n 0.64 266n {0.64+vstep})

* coarse array, controls hi5..hi1 lo5..lo1 lsb sft rising one by one every 20 ns
vc6_0 c6_hi5 0 pwl(0 0 20n 0 20.1n {vdd})
vc6_1 c6_hi4 0 pwl(0 0 40n 0 40.1n {vdd})
vc6_2 c6_hi3 0 pwl(0 0 60n 0 60.1n {vdd})
vc6_3 c6_hi2 0 pwl(0 0 80n 0 80.1n {vdd})
vc6_4 c6_hi1 0 pwl(0 0 100n 0 100.1n {vdd})
vc6_5 c6_lo5 0 pwl(0 0 120n 0 120.1n {vdd})
vc6_6 c6_lo4 0 pwl(0 0 140n 0 140.1n {vdd})
vc6_7 c6_lo3 0 pwl(0 0 160n 0 160.1n {vdd})
vc6_8 c6_lo2 0 pwl(0 0 180n 0 180.1n {vdd})
vc6_9 c6_lo1 0 pwl(0 0 200n 0 200.1n {vdd})
vc6_10 c6_lsb 0 pwl(0 0 220n 0 220.1n {vdd})
vc6_11 c6_sft 0 pwl(0 0 240n 0 240.1n {vdd})
xarr6 top6 c6_hi5 c6_hi4 c6_hi3 c6_hi2 c6_hi1 c6_lo5 c6_lo4 c6_lo3 c6_lo2 c6_lo1 c6_lsb c6_sft
+ vrefp vrefn vdd 0 cdac6

* fine array, controls hi6..hi1 lo6..lo1
vc7_0 c7_hi6 0 pwl(0 0 20n 0 20.1n {vdd})
vc7_1 c7_hi5 0 pwl(0 0 40n 0 40.1n {vdd})
vc7_2 c7_hi4 0 pwl(0 0 60n 0 60.1n {vdd})
vc7_3 c7_hi3 0 pwl(0 0 80n 0 80.1n {vdd})
vc7_4 c7_hi2 0 pwl(0 0 100n 0 100.1n {vdd})
vc7_5 c7_hi1 0 pwl(0 0 120n 0 120.1n {vdd})
vc7_6 c7_lo6 0 pwl(0 0 140n 0 140.1n {vdd})
vc7_7 c7_lo5 0 pwl(0 0 160n 0 160.1n {vdd})
vc7_8 c7_lo4 0 pwl(0 0 180n 0 180.1n {vdd})
vc7_9 c7_lo3 0 pwl(0 0 200n 0 200.1n {vdd})
vc7_10 c7_lo2 0 pwl(0 0 220n 0 220.1n {vdd})
vc7_11 c7_lo1 0 pwl(0 0 240n 0 240.1n {vdd})
xarr7 top7 c7_hi6 c7_hi5 c7_hi4 c7_hi3 c7_hi2 c7_hi1 c7_lo6 c7_lo5 c7_lo4 c7_lo3 c7_lo2 c7_lo1
+ vrefp vrefn vdd 0 cdac7

.control
set num_threads=1
save i(vtop6) i(vtop7) vrefp vrefn
tran 20p 290n

let vref = v(vrefp)[0] - v(vrefn)[0]

* units of each control, as the split arrays are built
let units6 = vector(12)
let units6[0] = 16
let units6[1] = 8
let units6[2] = 4
let units6[3] = 2
let units6[4] = 1
let units6[5] = 16
let units6[6] = 8
let units6[7] = 4
let units6[8] = 2
let units6[9] = 1
let units6[10] = 1
let units6[11] = 1
let units7 = vector(12)
let units7[0] = 32
let units7[1] = 16
let units7[2] = 8
let units7[3] = 4
let units7[4] = 2
let units7[5] = 1
let units7[6] = 32
let units7[7] = 16
let units7[8] = 8
let units7[9] = 4
let units7[10] = 2
let units7[11] = 1

* charge of each step, from 2 ns before to 18 ns after it
let c6 = vector(12)
let c7 = vector(12)
let k = 0
while k < 12
  let t0 = (20 * (k + 1) - 2) * 1e-9
  let t1 = (20 * (k + 1) + 18) * 1e-9
  let q6 = 99
  let q7 = 99
  meas tran q6 integ i(vtop6) from=$&t0 to=$&t1
  meas tran q7 integ i(vtop7) from=$&t0 to=$&t1
  if q6 = 99 or q7 = 99
    echo "error: charge not measured at step $&k"
  end
  let c6[k] = q6 / vref
  let c7[k] = q7 / vref
  let k = k + 1
end

* whole plate capacitance, switches and wiring included
let q6 = 99
let q7 = 99
meas tran q6 integ i(vtop6) from=264n to=284n
meas tran q7 integ i(vtop7) from=264n to=284n
let cplate6_ff = -1e15 * q6 / 10m
let cplate7_ff = -1e15 * q7 / 10m




let cu6 = mean(c6) * 12 / 64
let cu7 = mean(c7) * 12 / 126
let err6 = c6 / cu6 - units6
let err7 = c7 / cu7 - units7
let cunit6_ff = 1e15 * cu6
let cunit7_ff = 1e15 * cu7
let weight6_err_max = vecmax(abs(err6))
let weight7_err_max = vecmax(abs(err7))
echo "cunit6_ff = $&cunit6_ff"
echo "cunit7_ff = $&cunit7_ff"
echo "cplate6_ff = $&cplate6_ff"
echo "cplate7_ff = $&cplate7_ff"
echo "weight6_err_max = $&weight6_err_max"
echo "weight7_err_max = $&weight7_err_max"
echo "weights6 $&c6"
echo "weights7 $&c7"
.endc
.end
