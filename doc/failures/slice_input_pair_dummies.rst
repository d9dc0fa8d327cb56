The input pair's dummy fingers failed LVS with their gates on VSS
=================================================================

The first LVS run of the drawn slice found 81 NMOS devices in the layout against 80 in the
schematic.

Cause. Each end of the sense latch's common-centroid input row carries a dummy finger with TAIL
on both sides. With its gate on VSS it is a device with a gate on one net and both diffusions on
another, which LVS keeps. Only a device whose gate, source and drain all lie on one net is
dropped as a shorted dummy.

Fix. The dummy gates are tied to TAIL. The dummy stays off with its gate at its source, it still
loads TAIL and not XA or XB, and LVS drops it. The extracted XA and XB capacitances match
within 0.3 %.
