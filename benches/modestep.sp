lunmix main current across MODE steps with the LO running

* SUPPLIES
vdd vdd 0 {vdd}
iref vdd iref 50u

* MODE
* low-power to high-linearity at 15 ns and back at 85 ns, 1 ns edges from 50 ohm
vmode emode 0 pwl(0 0 15n 0 16n {vdd} 85n {vdd} 86n 0)
rmode emode mode 50

* RF PORT
rrfp rfp 0 50
rrfn rfn 0 50

* LO
vlop elop 0 sin(0 0.4 2.4g)
vlon elon 0 sin(0 -0.4 2.4g)
rlop elop loinp 50
rlon elon loinn 50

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
save i(vsp) i(vsn)
tran 26.0417p 155n 0 10p
linearize

* RUNNING MEANS
* one LO period of 16 grid points, placed at the end of its period
let last = length(time) - 1
let lag = 16
let period = time[lag] - time[0]
let tm = time[lag,last]
let chargep = integ(i(vsp))
let chargen = integ(i(vsn))
let meanp = (chargep[lag,last] - chargep[0,last - lag])/period
let meann = (chargen[lag,last] - chargen[0,last - lag])/period

* STEPS
let stepup = 15e-9
let stepdown = 85e-9
let stop = 155e-9
let tail = 10e-9
let settleworst = 0
let dipworst = 10
foreach rising 1 0
  if $rising eq 1
    set direction = up
    let start = stepup
    let finish = stepdown
    let lowfrom = stepup - tail
    let lowto = stepup
  else
    set direction = down
    let start = stepdown
    let finish = stop
    let lowfrom = stop - tail
    let lowto = stop
  end
  let after = (tm ge start)*(tm le finish)
  let final = (tm ge finish - tail)*(tm le finish)
  let low = (tm ge lowfrom)*(tm le lowto)

  * final value, low-power floor and lowest running mean after the step
  * The floor is the lowest running mean of the settled low-power current, taken
  * before the rising step or at the end of the run, so that a current that
  * only rises, or settles from above, gives a dip ratio of exactly 1.
  let finalp = mean(meanp*final)/mean(final)
  let finaln = mean(meann*final)/mean(final)
  let floorp = vecmin(meanp + 1*(low eq 0))
  let floorn = vecmin(meann + 1*(low eq 0))
  let lowestp = vecmin(meanp + 1*(after eq 0))
  let lowestn = vecmin(meann + 1*(after eq 0))

  * settling to within 5 % of the new final value
  * A final value that still moves by more than 1 % over the tail is no final value,
  * so the whole window is taken as the settling time.
  let outside = (abs(meanp/finalp - 1) gt 0.05) + (abs(meann/finaln - 1) gt 0.05)
  let settle = 1e9*vecmax((tm - start)*after*(outside gt 0))
  let moving = (abs(meanp/finalp - 1) gt 0.01) + (abs(meann/finaln - 1) gt 0.01)
  if vecmax(moving*final) gt 0
    let settle = 1e9*(finish - start)
  end
  * The ratio is rounded to 0.1 %, so that the slow drift of the low-power current
  * after the LO starts does not count as a dip.
  let dip = lowestp/floorp
  if lowestn/floorn lt dip
    let dip = lowestn/floorn
  end
  let dip = floor(1000*dip + 0.5)/1000
  let ifinal = 1e3*(finalp + finaln)/2
  echo "final_{$direction}_ma = $&ifinal"
  echo "settle_{$direction}_ns = $&settle"
  echo "dip_{$direction}_ratio = $&dip"
  if settle gt settleworst
    let settleworst = settle
  end
  if dip lt dipworst
    let dipworst = dip
  end
end
echo "settle_ns = $&settleworst"
echo "dip_ratio = $&dipworst"
.endc
.end
