lunmix LO buffer over its input amplitude

* SUPPLIES AND MODE
vdd vdd 0 {vdd}
vmode mode 0 {vdd}
iref vdd iref 50u

* RF PORT
rrfp rfp 0 50
rrfn rfn 0 50

* LO, per-pin EMF set in the loop below
vlop elop 0 sin(0 0.4 2.4g)
vlon elon 0 sin(0 -0.4 2.4g)
rlop elop loinp 50
rlon elon loinn 50

* OUTPUT LOAD
cout ifp ifn 2p
rout ifp ifn 10k

* LEAF CELLS, the quad gates load the buffer
xcore rfp rfn lop lon ifp ifn nb nb 0 0 0 lunmix_core
xlobuf loinp loinn lop lon vdd 0 lunmix_lobuf
xload ifp ifn vbp vdd 0 lunmix_load
xbias iref mode nb vbp vdd 0 lunmix_bias

.control
save v(lop) v(lon) v(xlobuf.g1) v(xlobuf.g2) v(vdd)
let vsupply = @vdd[dc]
let half = 0.5*vsupply
let low = 0.1*vsupply
let high = 0.9*vsupply

* SOUND WINDOWS
* Duty of each phase 50 to 56 %: the overlap of the two phases then costs at most
* 0.16 dB of gain, since the switching fundamental falls as cos(pi*(duty - 0.5)).
* LOP and LON cross at or above mid-rail, no 10-90 % edge is more than 10 % slower
* than at the nominal amplitude, and the input gates stay within the rails, so no
* device of the input inverters sees more than the supply.
let dutymin = 50
let dutymax = 56
let edgegrowth = 1.1
let crossmin = 0.5
let nominalemf = 0.4

* A failed meas leaves its vector as it was, so the loop's vectors live in the
* const plot and are reset before every run.
let emf = 0
let emfneg = 0
let lorisep = 1
let hirisep = 0
let hifallp = 1
let lofallp = 0
let lorisen = 1
let hirisen = 0
let hifalln = 1
let lofalln = 0
let vx1 = -1
let vx2 = -1
compose emfs values 0.1 0.15 0.2 0.25 0.3 0.325 0.35 0.375 0.4 0.45 0.5 0.6 0.7 0.75 0.8 0.85 0.9 1.0
let sound = 0*emfs
let edgeat = 0*emfs
let n = length(emfs)
let k = 0
* 20 LO periods for the AC coupling (2 ns) to settle, then four more
while k lt n
  setplot const
  let emf = emfs[k]
  let emfneg = -emf
  let lorisep = 1
  let hirisep = 0
  let hifallp = 1
  let lofallp = 0
  let lorisen = 1
  let hirisen = 0
  let hifalln = 1
  let lofalln = 0
  let vx1 = -1
  let vx2 = -1
  alter @vlop[sin] = [ 0 $&emf 2.4g ]
  alter @vlon[sin] = [ 0 $&emfneg 2.4g ]
  tran 0.5p 10n 8.3333333n 0.5p
  linearize
  let dutyp = 100*mean(v(lop) gt half)
  let dutyn = 100*mean(v(lon) gt half)
  * each edge's far threshold is searched from its near one, so a window that
  * opens inside an edge gives no mixed pair
  meas tran lorisep when v(lop)=low rise=1
  meas tran hirisep when v(lop)=high rise=1 td=$&lorisep
  meas tran hifallp when v(lop)=high fall=1
  meas tran lofallp when v(lop)=low fall=1 td=$&hifallp
  meas tran lorisen when v(lon)=low rise=1
  meas tran hirisen when v(lon)=high rise=1 td=$&lorisen
  meas tran hifalln when v(lon)=high fall=1
  meas tran lofalln when v(lon)=low fall=1 td=$&hifalln
  let risep = hirisep - lorisep
  let fallp = lofallp - hifallp
  let risen = hirisen - lorisen
  let falln = lofalln - hifalln
  meas tran tx1 when v(lop)=v(lon) cross=1
  meas tran tx2 when v(lop)=v(lon) cross=2
  meas tran vx1 find v(lop) at=tx1
  meas tran vx2 find v(lop) at=tx2
  let edges = vector(4)
  let edges[0] = risep
  let edges[1] = fallp
  let edges[2] = risen
  let edges[3] = falln
  let edge = 1e12*vecmax(edges)
  let edgeleast = 1e12*vecmin(edges)
  let cross = vx1
  if vx2 lt vx1
    let cross = vx2
  end
  let crossratio = cross/vsupply
  let gatemax = vecmax(v(xlobuf.g1))
  let gatemin = vecmin(v(xlobuf.g1))
  if vecmax(v(xlobuf.g2)) gt gatemax
    let gatemax = vecmax(v(xlobuf.g2))
  end
  if vecmin(v(xlobuf.g2)) lt gatemin
    let gatemin = vecmin(v(xlobuf.g2))
  end
  let ok = (dutyp ge dutymin) & (dutyp le dutymax) & (dutyn ge dutymin) & (dutyn le dutymax)
  let ok = ok & (edgeleast gt 0) & (crossratio ge crossmin)
  let ok = ok & (gatemax le vsupply) & (gatemin ge 0)
  let sound[k] = ok
  let edgeat[k] = edge
  let mv = 1000*emf
  echo "emf $&mv mV: duty $&dutyp $&dutyn %, edges $&edgeleast to $&edge ps, crossing $&crossratio of vdd, gate $&gatemin to $&gatemax V"
  if abs(emf - nominalemf) lt 1e-6
    echo "duty_p_pct = $&dutyp"
    echo "duty_n_pct = $&dutyn"
    echo "edge_ps = $&edge"
    echo "crossing_ratio = $&crossratio"
  end
  destroy all
  let k = k + 1
end

* the sound run of amplitudes around the nominal
let nominal = 0
let j = 0
while j lt n
  if abs(emfs[j] - nominalemf) lt 1e-6
    let nominal = j
  end
  let j = j + 1
end
let j = 0
while j lt n
  if edgeat[j] gt edgegrowth*edgeat[nominal]
    let sound[j] = 0
  end
  let j = j + 1
end
let j = 0
while j lt n
  let mv = 1000*emfs[j]
  let ok = sound[j]
  echo "emf $&mv mV sound $&ok"
  let j = j + 1
end
let lo = nominal
let hi = nominal
if sound[nominal] eq 1
  while (lo gt 0)
    if sound[lo - 1] eq 0
      break
    end
    let lo = lo - 1
  end
  while (hi lt n - 1)
    if sound[hi + 1] eq 0
      break
    end
    let hi = hi + 1
  end
  let emfmin = emfs[lo]
  let emfmax = emfs[hi]
  echo "emf_min_v = $&emfmin"
  echo "emf_max_v = $&emfmax"
  if lo eq 0
    echo "the smallest swept amplitude is still sound"
  end
  if hi eq n - 1
    echo "the largest swept amplitude is still sound"
  end
else
  echo "the nominal 0.4 V LO is not sound, no range"
end
.endc
.end
