# Output mux (plan, not built)

The mux steers one of the five biquad outputs to the pin `out` and the other four to a dump node held at `vcm` by its own class-AB driver. Each path is a transmission gate and a res_high_po series resistor.

## Secondary ESD

The path is ordered pin, series resistor, clamp node, transmission gates. The diode clamps to `vdd` and `vss` sit on the core side of the resistor, so a strike at the pin flows in the pad's primary device, and the clamps see only the current that the resistor lets through. With the clamps at the pin they would be in parallel with the primary device and take most of a 2 kV HBM pulse (about 1.3 A).

The resistor is sized from the primary clamp voltage and the diodes' current rating, and the diodes from their leakage at 85 C against the smallest signal. A pulse transient at the pin checks the clamp current. Until the channel exists, this check is the pending row `channel:spec:esd_clamp_current`.
