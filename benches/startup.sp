boost converter start-up from enable

* Settings for the converter runs, as in the steady-state testbench.
.options method=trap maxord=2 reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15 trtol=7 gmin=1e-12
.options klu

* before enable VOUT sits one body diode below the cell
.param vpre={vdd - 0.45}
.param tmax=0.5n

.include circuits/boost.sp
.include benches/parts/converter.inc

Vload vout nload 0
Iload nload 0 pwl(0 0 0.5u {iload})
Ven en_src 0 pwl(0 0 2u 0 2.002u {dvdd})
Ren en_src en 1k
Xdut vin lx vout 0 0 dvdd en clk vref tos5 tos4 tos3 tos2 tos1 tos0 tg4 tg3 tg2 tg1 tg0 test atest boost

* PMOS switch and its driver off at the start, as they are with VOUT preset. Left at 0 V, the
* driver's inner nodes turn the switch on at the first step and the run stops there.
.ic v(xdut.xcore.gp)={vpre} v(xdut.xcore.xhsdrv.n1)={vpre} v(xdut.xcore.xhsdrv.n3)={vpre}

* EN at 2 us, the 100 us limit and the 25 us that the band must hold. Into 100 mA the
* start-up takes about 150 us, which is why that case runs outside sign-off.
.param tstop={iload > 0.05 ? 177u : 127u}
.csparam tstop={tstop}
.tran 0.05n {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
save v(clk_src) v(en_src) v(vout) i(lbench) v(xdut.vddc) v(xdut.xcore.gn)

* The run goes on in 5 us chunks and ends once VOUT has held the 3 % band for 25 us, or at tstop.
* Each chunk ends 50 ns before a clock edge, where no switch moves, because a resume on the whole
* microsecond, where the maximum-duty turn-off falls, stopped with 'timestep too small'.
* A chunk that ends short of its stop time is a failed run, and no waveform is written.
let chunk = 5e-6
let hold = 25e-6
let band = 0.03*3.3
let tnext = 30.15e-6
let most = floor((tstop - tnext)/chunk) + 2
let count = 0
let done = 0
let failed = 0
stop when time gt $&tnext
run
while done eq 0
  let t = time
  let last = t[length(t) - 1]
  let count = count + 1
  let outside = abs(v(vout) - 3.3) gt band
  let held = last - vecmax(outside*t)
  if held ge hold
    let done = 1
  end
  if last ge tstop - chunk/100
    let done = 1
  end
  if done eq 0
    if last lt tnext
      let failed = 1
      let done = 1
    end
    if count gt most
      let failed = 1
      let done = 1
    end
  end
  if done eq 0
    delete all
    let tnext = tnext + chunk
    stop when time gt $&tnext
    resume
  end
end
if failed eq 1
  echo "run ended short at $&last s"
else
  let clk = v(clk_src)
  let en = v(en_src)
  let vo = v(vout)
  let vddc = v(xdut.vddc)
  let il = i(lbench)
  let gn = v(xdut.xcore.gn)
  wrdata startup.dat clk en vo vddc il gn
end
.endc
.end
