# DTC: precharge kick at the timed edge

With one precharge pair for every unit, pre carries 1023 PMOS gates (about 0.7 pF). The first try kept pre in phase with in, behind a tapered chain of three inverters, and took the driver gate from pre so that the precharge was always off before x moved. In the dtc bench at ss_125C_1v71 the bits were right (10) and the steps at the carries were under 0.3 ps, but the INL was 2.60 ps with a bow of 2.56 ps, the range fell from 623 ps to 501 ps and the delay at code 0 grew from 588 ps to 877 ps.

When the precharge PMOS turn off, their gate overlap and channel charge lift every floating off bottom plate by about 90 mV, and x with them, and x started its fall from up to 65 mV above vddd. How far x was lifted and how much of it the driver PMOS took back before the driver gate rose both depend on the code, which bent the curve. Taking the driver gate from a instead, as before, let x fall while pre was still rising, and the range fell to 545 ps.

The fix ends the precharge with a pulse in the middle of the low phase (see the DTC design note, Precharge pulse). The kick then comes 2.5 ns or more before the timed edge, the driver PMOS has taken it out of x by then, and the timed path is the short chain of the earlier cut.
