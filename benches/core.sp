lunmix core gate divider and bias gate coupling

.include spice/lunmix_lobuf.spice
.include spice/lunmix_load.spice
.include spice/lunmix_bias.spice

* SUPPLIES AND MODE
vdd vdd 0 {vdd}
vmode mode 0 {vdd}
iref vdd iref 50u

* RF PORT
* 100 ohm differential source as two 50 ohm halves to ground
vrfp erfp 0 dc 0 ac 1
vrfn erfn 0 dc 0 ac 1 180
rrfp erfp rfp 50
rrfn erfn rfn 50

* LO IDLE
rlop loinp 0 50
rlon loinn 0 50

* OUTPUT LOAD
cout ifp ifn 2p
rout ifp ifn 10k

* The top ties NR to NB and both sources to ground.
xcore rfp rfn lop lon ifp ifn nb nb 0 0 0 lunmix_core
xlobuf loinp loinn lop lon vdd 0 lunmix_lobuf
xload ifp ifn vbp vdd 0 lunmix_load
xbias iref mode nb vbp vdd 0 lunmix_bias

.control
* worst is the kappa farthest from 1 on either side, so a loose gate (kappa far above 1) shows
let kworst = 1
foreach level 1 0
  set mode = hl
  if $level eq 0
    set mode = lp
    alter vmode dc = 0
  end
  ac lin 3 2.425g 2.435g
  let kap = mag(v(xcore.xgm.gb1)/v(xcore.xgm.g1))
  let kapn = mag(v(xcore.xgm.gb2)/v(xcore.xgm.g2))
  let div = mag(v(xcore.xgm.g1)/v(rfp))
  let kappa = kap[1]
  let kappan = kapn[1]
  let divider = div[1]
  if abs(kappan - 1) gt abs(kappa - 1)
    let kappa = kappan
  end
  echo "kappa_{$mode} = $&kappa"
  echo "divider_{$mode} = $&divider"
  if abs(kappa - 1) gt abs(kworst - 1)
    let kworst = kappa
  end
end
echo "kappa = $&kworst"
.endc
.end
