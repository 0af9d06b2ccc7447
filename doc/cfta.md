# ZC-CFTA cells

The biquad uses two ZC-CFTAs: `cfta1` is the lossless integrator and `cfta2` the lossy one. Both are built from the sizing record `specs/biquad.json`, which the sizing tool writes from the biquad's targets (`doc/sizing.md`). The hand first cut that came before it is kept in `tests/cases/first_cut.json`. `ophel_sizer.cells` turns the record into a device list, from which the xschem schematic and the Magic layout are generated, so LVS compares two views of one list.

## Block diagram

- **Current follower.** An NMOS-lvt error amplifier compares f with `vcm` and drives the shared gate g of the cascoded NMOS input device, which sinks IB plus the input current. IB comes from cascoded PMOS sources. Feeder copies of the input device drive wide-swing cascoded PMOS diodes, whose copies source IB plus If into z and each zc, where cascoded NMOS sinks take IB back. The follower is therefore non-inverting: current into f leaves z and zc. `cfta2` has three zc copies (HP, BR, AP) on two diodes, `cfta1` none.
- **Large signals.** The x outputs that feed an f node can carry up to the side current of the code, far more than IB, and three parts keep the follower working when they do.
  - The amplifier's tail has four fixed bias units and the units of `follower.amp.code_tail_units` on the tail gates of the code's groups (one unit for every two code units), so its bandwidth and slew rate follow f0.
  - A floor holds g at about the gate voltage that the input device needs for a quarter of a bias unit (`MGF`, a follower from the replica stack of `MGR2` over the four parallel diodes `MGR1_*`, fed by one PMOS unit), so g never falls far below its working range. At the operating point the floor lies below g, so `MGF` carries little current and loads g little.
  - A clamp (`MCL`, nfet_01v8_lvt with its gate on `vcm` and its source on f) sources what the x outputs pull out of f beyond IB, with f about a threshold below `vcm`. NMOS copies of its current (`MCLO_*`, through `MCLP`, `MCLQ` and `MCLN`) take the same current out of z and every zc, so the follower keeps its gain and cannot starve. At the operating point the clamp is off.
- **Loop compensation.** Rz (res_high_po, 16.0 kohm at tt) in series with a MOS capacitor of 2.5 pF at its operating point at g gives the zero, and a small fixed MOS capacitor at f bounds the spread of the f-node pole. Both compensation figures come from `test_compensation_figures_of_the_note` in `tests/test_cfta_bench.py` (the capacitor at the gate voltage of the schematic netlist at tt, and the resistor alone). The loop is stable for a source capacitance at f from 0 up to the record's maximum (`levels.cin_max_pf`), which is the stated maximum at `in`.
- **Transconductor.** 31 units in groups of 1, 2, 4, 8 and 16, switched by `is_code[4:0]`. A unit is an ABBA quad of nfet_01v8_lvt fingers (W 0.42 um, L from the record), one tail source per side, and an xhigh_po degeneration resistor between the two sources, so no DC current flows in the resistor and it costs no headroom. The code switches the tail gates between `ibias` and ground, so there is no series switch in the tail. Code 0 turns every tail off and parks z at `vref` through a transmission gate.
- **Output mirrors.** The pair drains load wide-swing cascoded PMOS diodes. An x+ output is a PMOS copy of the z side less an NMOS copy of the reference side, and x- the reverse. Every ratio is made of repeated unit devices. The NMOS diodes drive two sinks at most.
- **Bias.** `ibias` (the record's `bias.ibias_ua` into the cell) sets all NMOS sources through unit devices of the record's `bias.unit_n`. The PMOS bias `pbias` and the cascode gate `vcp` come from diodes fed by one NMOS bias unit each, and `vcn` from a long NMOS diode fed by a copy of the `vcp` diode, so that no bias line waits for `pbias` to start. The sizing tool places both cascode gates inside the cascode window at every corner.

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

The three corners come from `signoff run signoff/biquad.toml` on the extracted cells, and the ss-cold column from `signoff sim signoff/biquad.toml cfta --corner ss --at temp=-40` (ss models, 1.62 V, high R and C, -40 C), both on the cells of the committed sizing record at commit a824680. `scripts/cfta_results.py` writes the table from their bench logs.

<!-- Generated by scripts/cfta_results.py from the cfta bench logs of signoff run signoff/biquad.toml at commit a824680 (tt, ss, ff) and of signoff sim signoff/biquad.toml cfta --corner ss --at temp=-40 on the cells of the same commit. Do not edit. -->
| Figure | tt | ss (85 C) | ff (-40 C) | ss, -40 C | Unit |
|---|---|---|---|---|---|
| alpha, cfta1 | 1.009 | 1.001 | 1.017 | 0.993 | |
| alpha, cfta2 | 1.009 | 1.001 | 1.017 | 0.993 | |
| beta, cfta2 (each zc) | 1.013 | 1.005 | 1.021 | 0.998 | |
| alpha phase at 1 MHz | -0.76 | -0.87 | -0.63 | -0.66 | deg |
| Gm at the 1 MHz code | 60.1 | 51.0 | 73.2 | 59.2 | uS |
| f input resistance | 1004 | 1146 | 865 | 914 | ohm |
| tail margin | 0.222 | 0.182 | 0.253 | 0.178 | V |
| pair drain margin | 0.679 | 0.475 | 0.876 | 0.370 | V |
| loop phase margin, cfta1, 0 / 0.5 pF | 50.2 / 63.4 | 50.6 / 63.6 | 49.7 / 63.4 | 46.7 / 65.6 | deg |
| loop phase margin, cfta2, 0 / 0.5 pF | 58.5 / 64.2 | 58.7 / 64.4 | 58.2 / 64.2 | 54.9 / 66.4 | deg |
| loop crossover, no source capacitance | 45.5 | 40.9 | 52.0 | 52.8 | MHz |
| 1 uA step overshoot at z, cfta2, 0 / 0.5 pF | 26.4 / 27.6 | 25.4 / 27.5 | 29.7 / 28.8 | 56.4 / 41.3 | % |
| supply current, cfta1 / cfta2 | 84.8 / 89.9 | 84.8 / 90.1 | 84.3 / 88.9 | 81.5 / 85.5 | uA |

The layouts measure 22,301 um2 (`cfta1`) and 23,377 um2 (`cfta2`) in the same sign-off run.

The bench also prints the signed transconductance of every x output, over the unit's Gm (the first x+ output of the cell), and the signed current gain of every z and zc copy. Own rows hold each ratio to -1 or +1 and each copy gain to 1, within 5 %, with its sign, so an output taken from the wrong side of a mirror fails sign-off. It also prints vds - vdsat of every signal-path device through replicas that `ophel_sizer.benchgen` writes from the cell netlists, and the ZC-CFTA headroom note lists every device under 50 mV at each corner and at ss cold. The rows `headroom1` and `headroom2` hold the least signal-path margin of each cell to 50 mV. In the runs of the table it is 67 mV at tt, 62 mV at ss, 70 mV at ff and 60 mV at ss cold, each time on the IB sources of the followers (MIB).

At ss and -40 C the tail keeps 0.18 V over its saturation voltage at the 5 uA peak, and the pair drains keep 0.37 V. Gm spreads from 51 to 73 uS over the corners. The bias block of the biquad is meant to make Gm track 1/R, and here `ibias` is an ideal source.

## Cross-checks

`tests/test_cfta_bench.py` runs the bench on the schematic netlists at tt and compares its figures with second simulations or hand calculations: alpha and the input resistance against a 0.2 uA DC step into f (1 % and 5 %), Gm against 8 gm/(1 + gm R/2) from the operating point of one pair finger and the degeneration resistor (10 %), the phase margin against a Middlebrook voltage injection at the amplifier input (5 degrees), and the replica saturation voltages against the devices' own (5 mV).

## Open points

- The two cells take 45,678 um2 (Results), and the MIM of C1 and C2 adds about 9,400 um2 (`doc/sizing.md`), so the biquad is at the specification's core area before its bias block, DAC and routing. The routing channels take most of each cell's height.
- The input resistance is 865 to 1,146 ohm (Results), above the few hundred ohms of the plan, because the error amplifier has low gain, and the tail units of the code lower it further. The follower's phase at 1 MHz is under 0.9 degrees.
- The tail units of the code raise the loop crossover to 41 to 53 MHz at the 1 MHz code (Results). With no source capacitance the cfta1 loop keeps 49.7 to 50.6 degrees of phase margin at tt, ss and ff and 46.7 degrees at ss cold, close to the 45 of its row, and a 1 uA step at f overshoots by 39 to 45 % in cfta1 at tt, ss and ff (`cfta_step1_overshoot_pct` in the same run) and by 56 % in cfta2 at ss cold. The cascode bias `vcp` sits about 0.3 V higher than in the first cut, which moves the diode-side cascode MPDC of the PMOS mirror after the loop. No row bounds the overshoot.
- The pair loads drive the diode and three or four copies, which is more than the three gates of the design review (see doc/design_review.rst).
- Supply current is 174.7 uA for the two cells at the 1 MHz code at tt (Results), before the bias block and the references.
- The follower holds f below `vcm` at tt on the schematic netlist by the error amplifier's systematic offset, more than the 5 mV that `test_follower_holds_f_at_vcm` asks. That test stands as a listed miss and prints the offset it finds.
- The noise budget, the crossings other than ss cold, and mismatch are not run on the cells alone. The sizing note predicts the biquad's noise and checks it against ngspice at tt.
