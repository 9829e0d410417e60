Third of a unit on the wrong capacitor
======================================

Trial 5 was half an LSB high at 250 mV. The three series units that make the third were attached to
Cr_16 instead of Cr_8, so Cr_16 was 18 1/3 units and Cr_8 was 8.

The index in ``tools/draw_krelog_cell.py`` now points at Cr_8.
