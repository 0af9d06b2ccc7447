# ZC-CFTA cells

The biquad uses two ZC-CFTAs: `cfta1` is the lossless integrator and `cfta2` the lossy one. Both are built from the sizing record `specs/biquad.json`, which the sizing tool writes from the biquad's targets (`doc/sizing.md`). The hand first cut that came before it is kept in `tests/cases/first_cut.json`. `ophel_sizer.cells` turns the record into a device list, from which the xschem schematic and the Magic layout are generated, so LVS compares two views of one list.

## Block diagram

- **Current follower.** An NMOS-lvt error amplifier compares f with `vcm` and drives the shared gate g of the cascoded NMOS input device, which sinks IB plus the input current. IB comes from cascoded PMOS sources. Feeder copies of the input device drive wide-swing cascoded PMOS diodes, whose copies source IB plus If into z and each zc, where cascoded NMOS sinks take IB back. The follower is therefore non-inverting: current into f leaves z and zc. `cfta2` has three zc copies (HP, BR, AP) on two diodes, `cfta1` none.
- **Loop compensation.** Rz (xhigh_po, 16.0 kohm at tt) in series with a MOS capacitor of 2.5 pF at its operating point at g gives the zero, and a small fixed MOS capacitor at f bounds the spread of the f-node pole. Both compensation figures come from `test_compensation_figures_of_the_note` in `tests/test_cfta_bench.py` (the capacitor at the gate voltage of the schematic netlist at tt, and the resistor alone). The loop is stable for a source capacitance at f from 0 up to the record's maximum (`levels.cin_max_pf`), which is the stated maximum at `in`.
- **Transconductor.** 31 units in groups of 1, 2, 4, 8 and 16, switched by `is_code[4:0]`. A unit is an ABBA quad of nfet_01v8_lvt fingers (W 0.42 um, L from the record), one tail source per side, and an xhigh_po degeneration resistor between the two sources, so no DC current flows in the resistor and it costs no headroom. The code switches the tail gates between `ibias` and ground, so there is no series switch in the tail. Code 0 turns every tail off and parks z at `vref` through a transmission gate.
- **Output mirrors.** The pair drains load wide-swing cascoded PMOS diodes. An x+ output is a PMOS copy of the z side less an NMOS copy of the reference side, and x- the reverse. Every ratio is made of repeated unit devices. The NMOS diodes drive two sinks at most.
- **Bias.** `ibias` (the record's `bias.ibias_ua` into the cell) sets all NMOS sources through unit devices of the record's `bias.unit_n`. The PMOS bias and the cascode gates `vcn` and `vcp` come from diodes fed by one bias unit each, which the sizing tool places inside the cascode window at every corner.

## Ports

| Port | Cell | Direction | Description |
|---|---|---|---|
| `vdd`, `vss` | both | supply | 1.8 V +-10 % |
| `ibias` | both | input | bias current into the cell (`bias.ibias_ua`) |
| `vcm` | both | input | follower reference (`levels.vcm`) |
| `vref` | both | input | pair reference and park level (`levels.vref`) |
| `f` | both | input | current input, held at `vcm` |
| `z` | both | output | follower output into the integrating capacitor |
| `zc_hp`, `zc_br`, `zc_ap` | cfta2 | output | z copies |
| `xn`, `xp_lp`, `xp_br`, `xp_ap` | cfta1 | output | x- to f2, x+ copies for LP, BR and AP |
| `xp`, `xn`, `xp_bp`, `xn_ap` | cfta2 | output | x+ to f1, x- to f2, x+ copy for BP, x- copy for AP |
| `is_code[4:0]` | both | input | IS code, static CMOS levels |

## Results

The `cfta` bench (`benches/cfta.sp`) holds z at `vref`, the outputs at `vcm` and the IS code at the 1 MHz setting, and it takes these levels, the bias current and the maximum source capacitance from the sizing record through `build/spice/cfta_levels.spice`, which `make` writes. Alpha and beta are the f to z and f to zc current gains at 10 kHz, Gm is z to the first x+ output, and the margins are the tail drain voltage and the pair drain-source voltage over their saturation voltages, at 5 uA peak output of either sign. The phase margin comes from the vcm-to-f response H as T = H/(1 - H).

The three corners come from `signoff run signoff/biquad.toml` on the extracted cells at commit 59439bd. The ss-cold column comes from `signoff sim signoff/biquad.toml cfta --corner ss --at temp=-40` on the same commit (ss models, 1.62 V, high R and C, -40 C). Both runs were repeated at commit bceecb7, where the bench takes its supply from signoff alone, and gave the same figures.

| Figure | tt | ss (85 C) | ff (-40 C) | ss, -40 C | Unit |
|---|---|---|---|---|---|
| alpha, cfta1 | 0.994 | 0.984 | 1.008 | 0.995 | |
| alpha, cfta2 | 0.994 | 0.984 | 1.008 | 0.995 | |
| beta, cfta2 (each zc) | 0.996 | 0.988 | 1.011 | 0.998 | |
| alpha phase at 1 MHz | -0.89 | -1.08 | -0.70 | -0.75 | deg |
| Gm at code 8 | 52.1 | 44.3 | 63.4 | 51.5 | uS |
| f input resistance | 831 | 981 | 682 | 775 | ohm |
| tail margin | 0.211 | 0.170 | 0.244 | 0.167 | V |
| pair drain margin | 0.681 | 0.477 | 0.878 | 0.372 | V |
| loop phase margin, cfta1, 0 / 0.5 pF | 60.6 / 57.4 | 61.1 / 57.9 | 60.0 / 57.3 | 58.6 / 63.8 | deg |
| loop phase margin, cfta2, 0 / 0.5 pF | 59.3 / 57.1 | 59.8 / 57.5 | 58.8 / 57.0 | 56.6 / 63.2 | deg |
| loop crossover, no source capacitance | 26.3 | 23.6 | 30.2 | 33.7 | MHz |
| 1 uA step overshoot at z, cfta2, 0 / 0.5 pF | 15.7 / 24.1 | 14.0 / 22.5 | 18.5 / 26.3 | 25.8 / 27.0 | % |
| supply current, cfta1 / cfta2 | 81.5 / 88.0 | 82.1 / 88.9 | 80.6 / 86.5 | 78.3 / 83.6 | uA |

The layouts measure 20,856 um2 (`cfta1`) and 22,631 um2 (`cfta2`) in the same run, with 2.18 pF and 2.34 pF of extracted wiring capacitance.

The bench also prints the signed transconductance of every x output, over the unit's Gm (the first x+ output of the cell), and the signed current gain of every z and zc copy. Own rows hold each ratio to -1 or +1 and each copy gain to 1, within 5 %, with its sign, so an output taken from the wrong side of a mirror fails sign-off. It also prints vds - vdsat of every signal-path device through replicas that `ophel_sizer.benchgen` writes from the cell netlists, and the ZC-CFTA headroom note lists every device under 50 mV at each corner and at ss cold.

At ss and -40 C the tail node sits near 0.25 V at the low peak, which keeps the 0.2 V of the plan, and the pair drains keep 0.37 V over saturation. Gm spreads from 44 to 63 uS over the corners. The bias block of the biquad is meant to make Gm track 1/R, and here `ibias` is an ideal source.

## Cross-checks

`tests/test_cfta_bench.py` runs the bench on the schematic netlists at tt and compares its figures with second simulations or hand calculations: alpha and the input resistance against a 0.2 uA DC step into f (1 % and 5 %), Gm against 8 gm/(1 + gm R/2) from the operating point of one pair finger and the degeneration resistor (10 %), the phase margin against a Middlebrook voltage injection at the amplifier input (5 degrees), and the replica saturation voltages against the devices' own (5 mV).

## Open points

- The two cells (Results) take most of the core area of the specification, so the biquad cannot meet it with the MIM capacitors until the cells are compacted. The routing channels take most of the height.
- The input resistance is 680 to 980 ohm, above the few hundred ohms of the plan, because the error amplifier has low gain. The follower's phase at 1 MHz is under 1.1 degrees.
- Step overshoot with 0.5 pF reaches 27 %, although the phase margin stays above 56 degrees. The overshoot includes the PMOS mirror after the loop.
- The pair loads drive the diode and three or four copies, which is more than the three gates of the design review (see doc/design_review.rst).
- Supply current is about 170 uA for the two cells at the 1 MHz code, before the bias block and the references.
- The follower holds f below `vcm` at tt on the schematic netlist by the error amplifier's systematic offset, more than the 5 mV that `test_follower_holds_f_at_vcm` asks. That test stands as a listed miss and prints the offset it finds.
- At ss the z-copy cascode mpoc_z (MPOC_z in the netlist) of both cells keeps less than the plan's 50 mV over saturation with z at `vref` and no signal (ZC-CFTA headroom note), so the rows `headroom1` and `headroom2` stand open. At the same corner the diode-side cascode MPDC0 sits deepest in triode while MPD0 and MPO_z keep a wide margin, which points at the PMOS cascode bias `vcp` sitting too far below `vdd`. The sizing tool re-sizes `bias.cascode_bias_p` and checks both devices again.
- Halving the width of the PMOS load cascodes moves no printed figure past a bound at ss or ss cold (`load_cascode_halved`, a listed miss of the sign-off faults). In `signoff sim` runs of the cfta bench on a copy with that patch applied, the margins of the load diodes and of the PMOS copies fell by about 45 mV at ss and 33 mV at ss cold, and no row bounds those margins yet.
- The noise budget, the crossings other than ss cold, and mismatch are not run.
