Starved folded cascode
======================

The first follower copied slowly, stayed near 0.41 V after its output reset and rang. Each fold sink carried
20 uA, less than the 30 uA tail plus the 5 uA auxiliary pair, so the cascode branches were left with about
2.5 uA and the first-stage output slewed at about 5 V/us.

The fold sinks now carry 40 uA each. A gate clamp also keeps the output stage's gate near its operating level
while the output is forced to VSSA, because without it the follower overshot by about 0.3 V after release.
