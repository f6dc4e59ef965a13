* ----------------------------------------------------------------------
* threshold.inc    Firing charge and its static part at code 5
* ----------------------------------------------------------------------
* Control lines shared by the channel's threshold bench and the copy
* without the servo. Before them set s2_node and vtrip_node.
save v(out) v(vdd) v($s2_node) v($vtrip_node)

* Near the firing charge out crossed half the supply at most 3.4 ns after
* the pulse ended, at ss_hot, so each transient stops 10 ns after it.
set window = 12n

* static threshold
set qsmall = 0.5
.include benches/qstatic.inc

* firing charge
set qlow  = 0.2
set qhigh = 3.2
set steps = 9
.include benches/bisect.inc

if $qth lt 0
  echo "threshold: no firing charge between $qlow and $qhigh fC"
else
  echo "qth_fc = $qth"
end
if ($qth gt 0) and ($qstatic gt 0)
  let dynamic = $qth - $qstatic
  echo "qstatic_fc = $qstatic"
  echo "qdyn_fc = $&dynamic"
else
  echo "threshold: no static threshold from a $qsmall fC pulse"
end
echo "s2_mv_per_fc = $response"
echo "s2_rest_mv = $margin"
