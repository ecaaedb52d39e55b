trim steps of the sense core at 300 mA, -40, 27 and 125 C
VDDC vddc 0 3.3
VGN gn 0 3.3
VH hi 0 3.3
VT test 0 0
VAT atest 0 0.3
IB vddc ibsns 10u
IL 0 lx 0.3
XSW lx gn 0 lsw
XDUT lx gn 0 0 vddc hi test s0 s1 s2 s3 s4 s5 q0 q1 q2 q3 q4 ibsns isns atest sense_core
VM isns vs 0
XRS vs 0 0 rppd w=2u l=7.7u b=0

* trim bits, offset code 32 and gain code 16
VS0 s0 0 0
VS1 s1 0 0
VS2 s2 0 0
VS3 s3 0 0
VS4 s4 0 0
VS5 s5 0 3.3
VQ0 q0 0 0
VQ1 q1 0 0
VQ2 q2 0 0
VQ3 q3 0 0
VQ4 q4 0 3.3

.control
save v(xdut.sd) v(lx) i(vm)
compose temps values -40 27 125
let up = vector(3)
let dn = vector(3)
* Vectors made after the first op belong to its plot and are gone after the
* next, so everything the loops keep is made here.
let offsets = vector(64)
let gains = vector(32)
let n = 0
let bit = 0
let level = 0
let code = 0
let k = 0
foreach tag n40c 27c 125c
  let t = temps[k]
  option temp=$&t

  * offset codes 32, 33, 31, 47 and 17 at gain code 16
  foreach oc 32 33 31 47 17
    let code = $oc
    let bit = 0
    foreach source vs0 vs1 vs2 vs3 vs4 vs5
      let level = 3.3*(floor(code/2^bit) % 2)
      alter $source dc = $&level
      let bit = bit + 1
    end
    op
    let offsets[code] = v(xdut.sd) - v(lx)
  end
  alter vs0 dc = 0
  alter vs1 dc = 0
  alter vs2 dc = 0
  alter vs3 dc = 0
  alter vs4 dc = 0
  alter vs5 dc = 3.3
  let mid = offsets[32]*1000
  let stepup = (offsets[33] - offsets[32])*1000
  let stepdn = (offsets[31] - offsets[32])*1000
  let stephi = (offsets[47] - offsets[32])*1000/15
  let steplo = (offsets[17] - offsets[32])*1000/15
  echo "os_mid_{$tag}_mv = $&mid"
  echo "os_step_up_{$tag}_mv = $&stepup"
  echo "os_step_down_{$tag}_mv = $&stepdn"
  echo "os_step_15up_{$tag}_mv = $&stephi"
  echo "os_step_15down_{$tag}_mv = $&steplo"
  let up[k] = stephi
  let dn[k] = steplo

  * gain codes 16, 17 and 15 at offset code 32
  foreach gc 16 17 15
    let code = $gc
    let bit = 0
    foreach source vq0 vq1 vq2 vq3 vq4
      let level = 3.3*(floor(code/2^bit) % 2)
      alter $source dc = $&level
      let bit = bit + 1
    end
    op
    let gains[code] = i(vm)
  end
  let gu = (gains[17]/gains[16] - 1)*100
  let gd = (gains[15]/gains[16] - 1)*100
  echo "gain_step_up_{$tag}_pct = $&gu"
  echo "gain_step_down_{$tag}_pct = $&gd"
  let k = k + 1
end
let drift = 100*vecmax(abs(up/up[1] - 1))
let driftdn = 100*vecmax(abs(dn/dn[1] - 1))
if driftdn > drift
  let drift = driftdn
end
echo "os_step_drift_pct = $&drift"

* every code at 27 C
option temp=27
let n = 0
while n < 32
  let bit = 0
  foreach source vq0 vq1 vq2 vq3 vq4
    let level = 3.3*(floor(n/2^bit) % 2)
    alter $source dc = $&level
    let bit = bit + 1
  end
  op
  let gains[n] = i(vm)
  let n = n + 1
end
alter vq0 dc = 0
alter vq1 dc = 0
alter vq2 dc = 0
alter vq3 dc = 0
alter vq4 dc = 3.3
let gsteps = (gains[1,31]/gains[0,30] - 1)*100
let gmin = vecmin(gsteps)
let gmax = vecmax(gsteps)
let gspan = ((gains[31]/gains[0])^(1/31) - 1)*100
echo "gain_step_min_pct = $&gmin"
echo "gain_step_max_pct = $&gmax"
echo "gain_step_0to31_pct = $&gspan"

let n = 0
while n < 64
  let bit = 0
  foreach source vs0 vs1 vs2 vs3 vs4 vs5
    let level = 3.3*(floor(n/2^bit) % 2)
    alter $source dc = $&level
    let bit = bit + 1
  end
  op
  let offsets[n] = v(xdut.sd) - v(lx)
  let n = n + 1
end
let osteps = (offsets[1,63] - offsets[0,62])*1000
let omin = vecmin(osteps)
let omax = vecmax(osteps)
let ospan = (offsets[63] - offsets[0])*1000/63
echo "os_step_min_mv = $&omin"
echo "os_step_max_mv = $&omax"
echo "os_step_0to63_mv = $&ospan"
.endc
.end
