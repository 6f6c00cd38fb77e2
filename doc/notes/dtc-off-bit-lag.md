# DTC: off bits shorted through a PMOS lagged near the threshold

In the second cut an off bit shorted its MIM by a PMOS from the bottom plate to x. Near the restoring stage's threshold (about 0.9 V) that PMOS had little gate drive, so the bottom plates fell behind x by 50 mV or more, and how far they fell behind depended on the slope of x, which depends on the code. In the experiment deck at tt_27C_1v80 the delay of x per code fell by about 6 % across the range.

The fix leaves an off bottom plate floating during the timed edge, so an off unit is only its MIM in series with the bottom-plate junctions, with no resistance in the path. Two series PMOS (gates ks and pre) precharge the bottom plate to vddd while fb is low, so it never goes below ground when x falls. The precharge now runs as a pulse in the low phase of in and is off long before x moves (see DTC: precharge kick at the timed edge).
