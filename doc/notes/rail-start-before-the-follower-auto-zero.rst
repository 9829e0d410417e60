Rail start before the follower auto-zero
========================================

After the rail's devices went to thick oxide and the sink's reference went to 2.5 uA, the follower_loop
bench at ss_cold printed no phase margin: at 8 mV F sat 1.65 mV above its input. A run that saved VNEG and F
from time zero showed the cause. With the supplies and pump started at 0 ns, VNEG stayed near +0.7 V, lifted
by the sink, until about 450 ns and fell through -0.3 V only at about 525 ns, inside the bench's auto-zero
from 500 to 700 ns, so the follower stored the zero of an F that was still falling.

Fix: the bench's auto-zero now runs from 800 to 1000 ns, the copy from 1108 ns and the tones from 1.2 us,
with the multi-tone window from 1.3 us, so the loops are measured on a settled rail as before. The rail's own
start after a power-down release is the negrail and wake benches' figure, and wake_up is met at every corner.
