lunmix start-up from a supply ramp

* SUPPLY RAMP AND MODE
* MODE follows the supply in high-linearity mode and stays low in low-power mode
vdd vdd 0 pwl(0 0 1u {vdd})
vmode mode 0 pwl(0 0 1u {vdd})
iref vdd iref 50u

* RF PORT
rrfp rfp 0 50
rrfn rfn 0 50

* LO IDLE
rlop loinp 0 50
rlon loinn 0 50

* OUTPUT LOAD
cout ifp ifn 2p
rout ifp ifn 10k

* LEAF CELLS WITH SOURCE PROBES
xcore rfp rfn lop lon ifp ifn nb nb sp sn 0 lunmix_core
xlobuf loinp loinn lop lon vdd 0 lunmix_lobuf
xload ifp ifn vbp vdd 0 lunmix_load
xbias iref mode nb vbp vdd 0 lunmix_bias
vsp sp 0 0
vsn sn 0 0

.control
save i(vsp) i(vsn) v(lop) v(lon) v(vdd)
let worst = 0
let missing = 0
let idleworst = 1
foreach level 1 0
  set mode = hl
  if $level eq 0
    set mode = lp
    alter vmode pwl = [ 0 0 1u 0 ]
  end

  * Run past the 10 us limit so that a slow start fails the row. The final value
  * is the mean of the last microsecond, because one last point can hide a
  * current that is still drifting.
  tran 20n 12u 0 20n uic
  let last = length(time) - 1
  let first = floor(length(time) + 0.5 - mean(time ge 11u)*length(time))
  let window = time[last] - time[first]
  let chargep = integ(i(vsp))
  let chargen = integ(i(vsn))
  let ipf = (chargep[last] - chargep[first])/window
  let inf = (chargen[last] - chargen[first])/window
  let nominal = 1e-3
  if $level eq 0
    let nominal = 0.5e-3
  end
  let offp = abs(ipf/nominal - 1)
  let offn = abs(inf/nominal - 1)
  let outside = (abs(i(vsp)/ipf - 1) gt 0.05) + (abs(i(vsn)/inf - 1) gt 0.05)
  let settle = 1e6*vecmax(time*(outside gt 0))
  let drifting = vecmax(outside*(time ge 11u))
  let ifinal = 1e3*(ipf + inf)/2
  echo "final_{$mode}_ma = $&ifinal"

  * idle LO: the lower of LOP and LON over the last microsecond, over the supply
  let early = 100*(time lt 11u)
  let lopmin = vecmin(v(lop) + early)
  let lonmin = vecmin(v(lon) + early)
  let idle = lopmin
  if lonmin lt lopmin
    let idle = lonmin
  end
  let idle = idle/v(vdd)[length(v(vdd)) - 1]
  echo "lo_idle_{$mode}_ratio = $&idle"
  if idle lt idleworst
    let idleworst = idle
  end
  * A current that is off nominal but still moving has not started up, so its
  * settling figure is printed and fails. Only a settled current that is off
  * nominal gives no figure.
  let offnominal = (offp gt 0.1) | (offn gt 0.1)
  if offnominal & (drifting eq 0)
    echo "{$mode}: a final device current is more than 10 % off nominal, no settling figure"
    let missing = 1
  else
    echo "settle_{$mode}_us = $&settle"
    if settle gt worst
      let worst = settle
    end
  end
end
if missing eq 0
  echo "settle_us = $&worst"
end
echo "lo_idle_ratio = $&idleworst"
.endc
.end
