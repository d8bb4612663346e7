Bias headroom from a supply step
================================

The first ``bias`` bench read the saturation margin of each current source from device probes. Extraction renames every device inside a drawn core, so those probes fail once a core is drawn. The bench now steps the supply down by 0.1 V after power-up and reads how far ``vb``, ``vbal`` and the branch currents move. The currents come from the loss resistors of ``Ld`` and the two output inductors, which stay schematic.

Each bound was set on the schematic against the old probes. The supply was swept down from its corner value in 30 mV steps at every corner, with the probes left in a scratch copy of the deck, and each bound is the least move that any corner shows once its tightest source is within 0.1 V of saturation.

================== ===================== ========== ==============================
Figure             Sources it watches    Bound      Least move at 0.1 V margin
================== ===================== ========== ==============================
``dlna_pct``       M1, MP2               12.4 %     12.5 % (MP2, slow_hot)
``dvb_mv``         MP2, MN1              8.4 mV     8.5 mV (MP2, slow_hot)
``dvbal_mv``       MP1, MN1              7.3 mV     7.4 mV (MN1, typ)
================== ===================== ========== ==============================

Failure
-------

The step cannot see MB1 and MB2. In the same sweep their margins stayed above 0.44 V while everything else had left saturation, so a drop resistor was added in series with each output inductor of a scratch copy until MB1 and MB2 were 0.11 to 0.17 V from saturation. Their current moves then grew by only 0.3 to 0.9 percentage points, less than they differ between corners (5.3 % at fast_cold to 7.6 % at slow_cold with full margin). The PSP model leaves saturation gradually, and for a 0.3 um channel the step moves the current mainly through ``vbal``. No single bound on the current move separates a balun device at 0.1 V from a healthy one.

Fix
---

The balun devices are judged on their drain-source voltage after the step, read from the nets ``dp``, ``dm`` and ``vbin``, which are ports of the drawn balun. The bound is their largest saturation voltage on the schematic over the corners, 0.216 V for MB1 at slow_hot, plus 0.1 V. The cascode M2 is not watched by the new bench, since neither its drain-source voltage nor its saturation voltage moves with the supply and its inner net ``mid`` is not a port. Its margin was 0.43 to 0.52 V over the corners with the old probes.
