# Verification plan notes

## Crossings

The locked corners pair ss with 85 C and ff with -40 C. The requirements cover -40 to 85 C and 1.8 V +-10 %, so the crossings are run once outside CI before the corners count as closed: ss at 1.62 V and -40 C, ff at 1.98 V and 85 C, sf, fs, and fast devices with high R and C against slow devices with low R and C.

An operating point alone cannot show a tail or mirror in triode, because the supply current falls and the supply row passes more easily. At each crossing the biquad therefore runs `tune`, `ac`, `thd` and `startup`, and the channel `pin_thd` and `select`, against the locked limits. A failing crossing becomes a row or a listed miss. The item stays open as `study:crossings` until these runs are recorded.

## Start-up

The constant-gm reference has a stable zero-current state, while `vcm` comes from a divider that reaches 0.9 V either way. The `startup` bench therefore measures the unit tail current and IB after the supply ramp, each against its operating-point value, for a slow and a fast ramp and a brief supply dip, at every corner and at ss cold. The own rows `startup_tail` and `startup_ib` hold these figures.

## Source capacitance at `in`

The follower loop of `cfta2` is compensated for a source capacitance at `in` from 0 to 0.5 pF. A larger source (a pad with an off-chip source, for example) must be buffered before `in`. The `cfta` bench checks the loop phase margin and a 1 uA step with no capacitance and with 0.5 pF, at every corner.
