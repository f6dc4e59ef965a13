* ----------------------------------------------------------------------
* qstatic.inc    Static threshold from a pulse that does not fire
* ----------------------------------------------------------------------
* Control lines. Before them set qsmall (fC), window, s2_node and
* vtrip_node; after them qstatic holds the charge that takes s2 from its
* rest level to vtrip at the small pulse's response, and response the s2
* swing per fC in mV, and margin s2 less vtrip at rest in mV. qstatic is
* -1 where the small pulse fired or s2 did not move.
set charge = $qsmall
.include benches/fire.inc
let rest_s2    = v($s2_node)[0]
let rest_vtrip = v($vtrip_node)[0]
let swing      = rest_s2 - vecmin(v($s2_node))
let static     = -1
if ($outmax lt $halfway) and (swing gt 0)
  let static = (rest_s2 - rest_vtrip)/swing*$qsmall
end
let per_fc = swing/$qsmall*1e3
set qstatic  = "$&static"
let rest_mv  = (rest_s2 - rest_vtrip)*1e3
set response = "$&per_fc"
set margin   = "$&rest_mv"
destroy all
