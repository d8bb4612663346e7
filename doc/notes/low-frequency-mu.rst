Low-frequency mu is set by the output L-sections
================================================

The plan expected the bias resistors to keep some loss in the circuit near 0.1 GHz, so that mu stays clearly above 1. In the sign-off runs of the first whole circuit on the schematic (2026-12-23), mu of the input and differential output two-port is lowest at 0.1 GHz, 1.00006 at typ, and tends to 1/abs(S22). At that frequency each output port sees the series MIM capacitor (about 4 kohm) into an inductor with a few ohms of loss, so S22 is almost a full reflection, and no bias resistor lies on that path.

The row is met, because the figure is printed with six significant digits and the L-sections do have loss. No change was made. A bleed resistor from each output to ground would raise mu at 0.1 GHz to about 1.05 for 0.1 dB of gain, but ``outmatch`` has no ground port, so that is a change to the architecture and is left for its review.
