Glitch on the steered copy enables
==================================

After synthesis one register fed COPYA by two paths, so the output could glitch when that register changed.

The four steering selects are registered separately, so each live output is a plain AND-OR of DP and DN whose
other inputs move only while DP and DN are low.
