Wide copy switch charge left on the target
==========================================

Small trials came out 1 to 2 percent low at 200 mV. The wide copy switch opened 2 ns before the last switch,
which at a few kOhm could not drain the wide switch's channel charge from the target in that time.

The wide switch now carries half-size dummies, the last switch is 3 um with its own dummies, and it opens
6 ns after the wide switch. The bottom plates, the follower input and the follower reset move later in the
low half to make room.
