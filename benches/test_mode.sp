converter with TEST high: trim mode with EN low, normal operation with EN high, then trim mode with VOUT free

* Settings of the converter runs at reltol 1e-4, with which this testbench has run; the
* sign-off testbenches use reltol 3e-4.
.options method=trap maxord=2 reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15 trtol=7 gmin=1e-12

* The first two cases start from the steady state at 100 mA, VOUT at 3.3 V as the tester holds it
* in trim. The third is trim mode at 10 mA with nothing holding VOUT, which only the overvoltage
* comparator stops.
.param iload=0.1
.param iset={iload}
.param tclk0=0.201u
.param vout0=3.3
.include benches/parts/steady_state.inc
.param vpre={vout0}
* the inductor starts at 0 A, with the PMOS switch off
.param il0=0
.param enable=0
.param rtest=1m

.include circuits/boost.sp
.include benches/parts/converter.inc
.include benches/parts/trim_mid.inc

Vload vout nload 0
Iload nload 0 {iload}
Ven en_src 0 {enable*dvdd}
Ren en_src en 1k

* TEST driven hard in the first two cases and through 1 kOhm in the third, ATEST held as on
* the tester. Through 1 kOhm the pin needs its pad capacitance, because without it the runs
* stop at clock edges ('timestep too small').
Vtest test_src 0 {dvdd}
Rtest test_src test {rtest}
Ctest test 0 1p
Vatest atest 0 0.3
Xdut vin lx vout 0 0 dvdd en clk vref tos5 tos4 tos3 tos2 tos1 tos0 tg4 tg3 tg2 tg1 tg0 test atest boost

.ic v(xdut.xcore.gp)={vpre} v(xdut.xcore.xhsdrv.n1)={vpre} v(xdut.xcore.xhsdrv.n3)={vpre}
.ic v(xdut.xcore.vc)={vc0} v(xdut.xcore.xea.xcp.1)={vc0}
.ic v(xdut.xcore.xea.ccn)={vc0} v(xdut.xcore.xea.xcc.1)={vc0}
.ic v(xdut.xcore.xea.ss)=1.4 v(xdut.xcore.xea.xcss.1)=1.4

.control
set f_on = ( trim_on_max_ns run_on_max_ns )
set f_pulses = ( trim_pulses run_pulses )
set f_il = ( trim_il_peak_a run_il_peak_a )
set f_iin = ( trim_iin_max_a run_iin_max_a )
set f_atest = ( trim_atest_peak_ma run_atest_peak_ma )
set f_sense = ( trim_vsense_peak_v run_vsense_peak_v )
set f_vout = ( trim_vout_end_v run_vout_end_v )
set f_data = ( test_mode_trim.dat test_mode_run.dat )
let index = 0

foreach en 0 1
  alterparam enable=$en
  reset
  save v(xdut.xcore.gn) v(xdut.vddc) v(xdut.sns) v(vout) i(lbench) i(vvin) i(vatest) v(clk_src) v(xdut.xcore.vcmd)
  tran 0.05n 8u 0 0.5n uic
  let index = index + 1

  * longest low-side on-time, GN above half of VDDC, crossings interpolated
  * Pulses that end in the first clock cycle are left out, because the ramp and comparator
  * nodes are not preset and the first run cycle can end at the maximum duty. A pulse that is
  * still high at the end of the run counts up to the end, so a switch that stays on is never missed.
  let gate = v(xdut.xcore.gn) - v(xdut.vddc) / 2
  let t = time
  let n = length(t)
  let start = t[0]
  let longest = 0
  let pulses = 0
  let k = 1
  while k < n
    if (gate[k] > 0) & (gate[k-1] <= 0)
      let start = t[k-1] + (t[k] - t[k-1]) * gate[k-1] / (gate[k-1] - gate[k])
    end
    if (gate[k] <= 0) & (gate[k-1] > 0)
      let stop = t[k-1] + (t[k] - t[k-1]) * gate[k-1] / (gate[k-1] - gate[k])
      if stop > 1.2e-6
        let longest = max(longest, stop - start)
        let pulses = pulses + 1
      end
    end
    let k = k + 1
  end
  if gate[n-1] > 0
    let longest = max(longest, t[n-1] - start)
  end

  meas tran il_max max i(lbench) from=0.1u to=8u
  meas tran iin_min min i(vvin) from=0.1u to=8u
  meas tran atest_max max i(vatest) from=0.1u to=8u
  meas tran sense_max max v(xdut.sns) from=0.1u to=8u
  meas tran vout_end avg v(vout) from=7u to=8u

  set wr_singlescale
  set wr_vecnames
  let clk = v(clk_src)
  let gn = v(xdut.xcore.gn)
  let vddc = v(xdut.vddc)
  let il = i(lbench)
  let vsense = v(xdut.sns)
  let vcmd = v(xdut.xcore.vcmd)
  wrdata $f_data[$&index] clk gn vddc il vsense vcmd

  let a = longest * 1e9
  echo "$f_on[$&index] = $&a"
  echo "$f_pulses[$&index] = $&pulses"
  echo "$f_il[$&index] = $&il_max"
  let a = -iin_min
  echo "$f_iin[$&index] = $&a"
  let a = atest_max * 1e3
  echo "$f_atest[$&index] = $&a"
  echo "$f_sense[$&index] = $&sense_max"
  echo "$f_vout[$&index] = $&vout_end"
end

* trim mode at 10 mA with VOUT free
* VOUT climbs about 15 mV/us at tt, so the run goes on in 2 us steps until OV has held the
* switch off for 5 us, and ends at 70 us if OV never rises.
alterparam enable=0
alterparam iload=0.01
alterparam rtest=1k
reset
save v(vout) v(xdut.xcore.ov) v(xdut.xcore.gn) v(xdut.vddc)
stop when time > 12u
tran 0.05n 70u 0 0.5n uic
let tend = 12u
while tend < 70u
  let ttrip = 0
  meas tran ttrip when v(xdut.xcore.ov)=1.7 rise=1
  if (ttrip > 0) & (tend > ttrip + 5u)
    break
  end
  let tend = tend + 2u
  delete all
  stop when time > $&tend
  resume
end
let t = time
let tlast = t[length(t) - 1]

meas tran vout_pk max v(vout) from=0.1u to=$&tlast
echo "vout_peak_v = $&vout_pk"
let a = ttrip * 1e6
echo "free_ov_trip_us = $&a"
if ttrip > 0
  meas tran vout_trip find v(vout) at=$&ttrip
  let tafter = ttrip + 0.2u
  meas tran gn_after max v(xdut.xcore.gn) from=$&tafter to=$&tlast
  echo "free_vout_trip_v = $&vout_trip"
  echo "free_gn_after_trip_max_v = $&gn_after"
  let a = (tlast - ttrip) * 1e6
  echo "free_ov_held_us = $&a"
end

set wr_singlescale
set wr_vecnames
let vo = v(vout)
let ovp = v(xdut.xcore.ov)
let gn = v(xdut.xcore.gn)
wrdata test_mode_free.dat vo ovp gn
.endc
.end
