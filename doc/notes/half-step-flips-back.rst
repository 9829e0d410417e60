Half step undone in the low half
================================

Capacitor A returned to VREF in the low half of the half-step cycle and shared again at the next edge. The
decoder opened the half-step element's bottom switch with a term that used the register of LOAD's previous
value and a delay tap without the clock, so the tap's fall in the low half reopened the element to VREF.

Each edge-relative window in the decoder is now qualified with the clock level of its own half.
