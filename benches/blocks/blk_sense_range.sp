readable switch current against controller supply, GN = ON = VDDC
* GN, ON and VDDC share one supply, as in start-up from the cell. The
* readable current is the largest forced current at which the replica,
* times 1000, is still within 5 % of it.

VSUP vddc 0 1.6
VT test 0 0
VAT atest 0 0.3
IB vddc ibsns 10u

* forced switch current, clamped at 3.3 V like the PMOS body diode
IL 0 lxf 0
VIL lxf lx 0
DP lx vout dbody
VOUT vout 0 3.3
.model dbody d is=1e-12 n=1 rs=0.1

XSW lx vddc 0 lsw
XDUT lx vddc 0 0 vddc vddc test 0 0 0 0 0 vddc 0 0 0 0 vddc ibsns isns atest sense_core
VM isns vs 0
XRS vs 0 0 rppd w=2u l=7.7u b=0

.control
save i(vil) i(vm)
compose supplies values 1.6 1.8 2.0 2.2 2.4 2.8 3.3
let k = 0
foreach tag 1v6 1v8 2v0 2v2 2v4 2v8 3v3
  let supply = supplies[k]
  alter vsup dc = $&supply
  * The sweep starts at 200 mA, the bottom of the gain range: below it the
  * offset alone passes 5 % at ff_hot, and only the upper edge is wanted.
  dc il 0.2 3 0.005
  let iswitch = i(vil)
  let error = abs(i(vm)*1000/iswitch - 1)
  let n = length(iswitch)
  let readable = iswitch[n-1]
  let j = 0
  while j < n
    if error[j] > 0.05
      if j > 0
        let readable = iswitch[j-1] + (0.05 - error[j-1])/(error[j] - error[j-1])*(iswitch[j] - iswitch[j-1])
      else
        let readable = 0
      end
      break
    end
    let j = j + 1
  end
  echo "readable_{$tag}_a = $&readable"
  let k = k + 1
end
.endc
.end
