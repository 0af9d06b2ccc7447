# Biquad

The biquad block holds the two ZC-CFTA cells, the integrating capacitors C1 and C2, the constant-gm bias with its start-up circuit, and the resistor string that gives `vcm` and `vref`. `ophel_sizer.biquad` builds the whole block from the sizing record `specs/biquad.json`, and `ophel_sizer.blockschem` writes its xschem symbol and its schematic, which places the two cells through their symbols. The block has no layout yet.

## Topology

The cells are wired as the architecture's filter topology derives it, and the block names each loop net.

- `cfta2` (`xcf2`) is the lossy integrator on the input. Its f terminal is the port `in`, and C2 loads its z node `z2`.
- `cfta1` (`xcf1`) is the lossless integrator. Its f terminal `f1` takes the x+ output `xp` of `cfta2`, and C1 loads its z node `z1`.
- The x- outputs that close the loop (`xn` of both cells) return to `in`, so the f terminal of `cfta2` sums the input current and both feedback currents.
- Both cells share `vcm`, `vref` and `is_code[4:0]`. Each takes a bias current of its own (`ibias1`, `ibias2`).

The five responses are copies of the cells' outputs, and BR and AP are summed by wiring the copies to one port.

- `lp` is `xp_lp` of `cfta1`.
- `bp` is `xp_bp` of `cfta2`.
- `hp` is `zc_hp` of `cfta2`.
- `br` is `xp_br` of `cfta1` and `zc_br` of `cfta2` (LP plus HP).
- `ap` is `xp_ap` of `cfta1`, `zc_ap` of `cfta2` and `xn_ap` of `cfta2` (LP plus HP less BP).

An output suffix that names no biquad port is refused when the block is built, and so is a port that no cell drives.

C1 and C2 are arrays of square cap_mim_m3_1 plates in parallel (`C1_*` and `C2_*`), with the count and side of each array taken from the record (`capacitors.c1_plates`, `capacitors.c2_plates`). The top plate of every plate is on the z node, so the bottom plate's larger parasitic does not load z.

The bottom plates of each array reach `vss` through a lead resistor (`RC1`, `RC2`, res_high_po_0p35 of `capacitors.lead.resistor`), which `MLS1` and `MLS2` short unless `is_code[4]` is set. The resistor puts a zero in each integrator, which offsets the followers' lag at codes 16 to 31, the upper half of the tuning range, where the lag with the largest source capacitance at `in` would otherwise help drive the loop into a limit cycle. Below code 16 the switch keeps the zero out, because it would bend the output shapes at the 1 MHz setting. The sizing step asks for 10 degrees of lead at 2.2 MHz on the mean of C1 and C2 (9.43 pF), 1.35 kohm, and the least drawn length gives 1.47 kohm at tt, a zero at 11.5 MHz and 10.9 degrees (sizing note, Lead resistor).

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | supply and ground of the cells, the bias and the references |
| `in` | input | current input, the f terminal of `cfta2`, held at `vcm` by its follower |
| `lp`, `bp`, `hp`, `br`, `ap` | output | response currents, to be held at `vcm` by the load |
| `is_code[4:0]` | input | IS code of both cells, static CMOS levels, code 0 powers the transconductors down |

## Bias and start-up

A constant-gm core sets one current, and cascoded PMOS copies of it give each cell its `ibias`. The cells derive their bias levels from it, as the ZC-CFTA cells note describes. The core works in bias units of the record (`bias.unit_n` and `bias.unit_p`), and the record's `bias.ibias_ua` (3.5 uA, a design value) is four of them.

- **Core.** `MR1_*` is the NMOS diode on `n1`, one device per unit. `MR2_*` is the wide device, the record's `bias.reference.ratio` (4) times as many units, with its gate on `n1` and its source on `nr`. `RREF` (res_high_po_0p35, length from the record) runs from `nr` to `vss`. `MR2_*` feeds the cascoded PMOS diode `MQ2_*`/`MQ2C_*` on `pg`, and the copy `MQ1_*`/`MQ1C_*` feeds `MR1_*`. The loop settles where I R equals VGS of the diode less VGS of the wide device, so the unit gm tracks 1/R.
- **Cascode gate.** `vcpb` comes from `MQB`, a long PMOS diode (`bias.cascode_bias_p`), fed by `MRB`, one NMOS unit on `n1`.
- **Start-up.** `MSP0` to `MSP3` are long PMOS devices in series with their gates on `vss`, a weak pull-up from `vdd` to `su`. `MSS` (`bias.startup.sense`) pulls `su` to `vss` once `n1` rises. While `su` is high, `MSI` connects `pg` to `n1`, and `MSC` pulls `vcpb` to `vss` (both `bias.startup.inject`).
- **Outputs.** `MO1_*`/`MO1C_*` and `MO2_*`/`MO2C_*` are cascoded copies of `MQ2_*`/`MQ2C_*` at one device per unit, which drive `ibias1` and `ibias2` into the cells.

The resistor comes from the sizing step of the bias reference. The wide device's source sits on the resistor, so its VGS is read at VSB = I R. A first resistor sized without this body effect left the core well short of the record's current at tt.

The core has a stable state with no current, and each injector removes one way of staying in it.

- `MSI` pulls `pg` down and lifts `n1`, which turns on both sides of the core at once.
- `MSC` is needed because `vcpb` depends on the core. With the core off, `MRB` carries nothing, `MQB` holds `vcpb` near `vdd` and the PMOS cascodes are off, so `MSI` alone cannot pass current into `n1`. A probe of the core alone showed this second state at ss and -40 C before `MSC` was added.

`MSS` is far stronger than the pull-up chain. With the core running it holds `su` near `vss`, and the injectors stay off.

The cells had a start-up fault as well. The cell's `vcn` diode was fed from `pbias`, while `pbias` needs `vcn` on its cascode, and after a slow supply ramp at tt both lines stayed off. `vcn` is now fed by a copy of the `vcp` diode (`MPVN`), so it no longer waits for `pbias`.

The follower's compensation resistor `RZ` is res_high_po_0p35. With the short res_xhigh_po_0p35 that it replaced, a supply dip at ff left the block in a second state with z1 near the supply and f2 near ground. The kit's body model of res_xhigh_po turns its resistance negative when the voltage across it exceeds about 7 V per um of length, and ngspice reached that region on the compensation node during the dip. res_high_po has a linear body model.

## References

`vcm` and `vref` are taps of one string of equal res_xhigh_po_0p35 segments (`RDV0` to `RDV15`) from `vdd` to `vss`. The record's `bias.divider` gives 16 segments with `vcm` on tap 9 and `vref` on tap 10, counted from `vss` (design values), so the two levels are 0.5625 and 0.625 of the supply. The sizing step places both taps.

- `vcm` is the tap nearest the record's level (`levels.vcm`) at the lowest supply of the corners, where the follower's headroom binds.
- `vref` is the tap nearest the centre of the z1 window at ss and -40 C, where the pair's tails bind.

A ratio of matched segments holds over process, temperature and the resistor corner, and it needs no bias, so the levels follow the supply and reach their values as the supply ramps. This is also why start-up is judged on the bias currents and not on `vcm`. As the supply rises above its lowest value, both levels rise with it and the PMOS side of each cell keeps its share of the headroom. The divider step prints `vref` beside the z1 window at every corner of the predictions.

Each tap carries the record's five nfet_01v8 MOS capacitors (`bias.decoupling.cap`, `MCCM*` on `vcm` and `MCRF*` on `vref`) with source, drain and body on `vss`. The taps load only gates, the follower amplifiers on `vcm` and the pairs on `vref`. Nothing on them switches except the z parking gates at code 0, and the capacitors hold the taps against the charge that these gates and the gate coupling inject.

## Benches

Every bench includes `benches/biquad_dut.spice`, which places the block from its netlist and the two cell netlists over the common rig of `benches/biquad_rig.spice`. The rig feeds an AC current into `in`, which also carries a source capacitance of 1 aF that a control block can raise, and holds every output at `vcm` through a voltage source that reads its current. The IS code is set on one source, `vcode`, and decoded into the five bit lines, so a control block changes the code with one `alter`. Sign-off supplies the supply, the models and the netlists at each corner. `benches/biquad_f0.spice` finds f0 at one code as the geometric mean of the band-pass -3 dB points, and it stops the run with an error when a point lies outside the sweep.

`benches/biquad_search.spice` finds the code whose f0 lies nearest a target in log. It starts at the record's code and the neighbour on the side of the target, which also give the direction in which f0 moves with the code. From there it steps away in steps that double until f0 passes the target, and bisects the last step. In the sign-off run of Results the 1 MHz search took two AC runs at tt and five at ss and ff, against seven for a bisection of the whole range, and from a poor start it takes at most eleven. It stops the run with an error when the search reaches the end of the range without a crossing. `benches/biquad_reach.spice` finds the lowest code whose f0 reaches a second target (2 MHz for the supply, 0.5 MHz for THD) from the first one's code, scaled by the ratio of the targets.

| Bench | Prints | Rows |
|---|---|---|
| `tune` | `f0_low_mhz` and `f0_high_mhz`, f0 at the lowest and highest code, the latter only where code 31 powers up quiet (`pp_up31_cmax_ua`) | `tuning_low`, `tuning_high` |
| `ac` | `code_1mhz`, `f0_mhz` and `q` (f0 over the band-pass bandwidth) at the 1 MHz setting, `q_lp` from the low-pass peaking, each response at five multiples of f0, and `ap_ripple_db` up to 2 f0 | `q_1mhz`, `ap_ripple`, `biquad_code_1mhz`, `biquad_f0_1mhz`, `biquad_q_lp` |
| `supply` | `code_1mhz` and `idd_ua` at the 1 MHz setting, `code_2mhz` and `idd_2mhz_ua` at the lowest code that reaches 2 MHz | `supply_current`, `supply_current_2mhz`, `biquad_code_2mhz` |
| `thd` | `lp_thd_db` at the 1 MHz setting and `lp_thd_low_db` at the lowest code that reaches 0.5 MHz, 5 uA peak at f0 / 10 | `lp_thd`, `lp_thd_low` |
| `noise` | `in_rms_na`, the input noise from 0.1 f0 to 2 f0 at the 1 MHz setting, `in_rms_ngspice_na`, ngspice's own total, and `share_GROUP_pct` for each device group | none |
| `dr` | `level_1pct_ua`, the peak input at 1 % THD, `noise_rms_na` and `dr_db` | `dynamic_range` |
| `mc` | `code`, `f0_mhz` and `q` at the record's code, one mismatch sample a run | `f0_sigma`, `q_mismatch` |
| `quiet` | `code_1mhz`, `code_2mhz`, the low-pass swing of each case (`pp_up31_c0_ua` and so on) and `lp_pp_ua`, the largest | `quiet` |
| `startup` | `tail_ratio` and `ib_ratio`, the worst unit tail and follower IB after the supply events against the operating point, `level_shift_v`, the largest move of z1 and z2 from `vref` and of f1 and f2 from `vcm`, and `code_step_periods` | `startup_tail`, `startup_ib`, `startup_levels`, `code_step` |

The `startup` bench reads the bias through replicas. A unit tail and a follower IB unit of each cell take their gates from the cells' own lines and sit at the tail drain and f-node levels. The supply events are a slow ramp followed by a short dip to 0 V, and then a fast ramp from 0 V. `benches/startup_read.spice` reads the replicas and the z and f levels where the supply has been flat for a while, and keeps the worst. The code step goes from 15 to 16 with a DC input of the input peak, and `code_step_periods` counts the periods of f0 at code 16 until the low-pass output stays within 1 % of its final value.

The `quiet` bench looks for a limit cycle, which an AC analysis cannot show. With no input and every output held at the block's own `vcm`, it powers the block up from a supply ramp of 1 us with the code static from the start, at code 31 and at the lowest code that reaches 2 MHz. It also steps the code from the 1 MHz setting to each of these at 2 us with the supply flat. Each of the four cases runs with 1 aF at `in` and with the record's maximum source capacitance (`cin_max`). `benches/biquad_quiet.spice` runs one case with gear integration and a time step of at most 20 ns, and reads the peak-to-peak low-pass current from 50 us to 61 us after the ramp ends or the code steps. The `tune` bench runs the power-up at code 31 with `cin_max` through the same include, and prints `f0_high_mhz` only when that case stays within the bound of the `quiet` row, so that a tuning range is never claimed at a code that oscillates.

The bench is meant to run on the extracted cells. For plain ngspice runs, `make` extracts each cell with `signoff extract` into `build/extracted/`, and `python -m ophel_sizer.pexblock` writes `build/spice/biquad_pex.spice`, the block netlist renamed `biquad_pex` over the extracted cells renamed `cfta1_pex` and `cfta2_pex`, which `benches/biquad_pex_dut.spice` places on the same rig. Sign-off refuses such a deck, because it only counts a bench whose deck places one of its own cells by name. The sign-off bench is therefore a command, `python -m ophel_sizer.signoffbench benches/quiet.sp`, which replaces the deck's DUT include by sign-off's corner header and netlist and the schematic DUT without its kit and cell includes. A command bench that names `cfta1`, `cfta2` and `biquad` is given the two cells as extracted, ahead of the schematic copies that come with the block, and ngspice keeps the first definition of a subcircuit. The block's own devices stay schematic until it has a layout.

`benches/quiet_dip.sp` runs outside CI. At the 1 MHz setting it powers the block up and drops the supply to 0.9 V at 20 us for 5 us, with edges of 100 ns, and reads the same swing from 50 us to 61 us after the dip ends (`quiet_dip` in `benches/biquad_quiet.spice`), with 1 aF and with `cin_max` at `in`. It runs through `python -m ophel_sizer.signoffbench` with `SIGNOFF_DIR` set to an empty folder that holds the run folder's `.spiceinit`, and `SIGNOFF_HEADER` and `SIGNOFF_NETLIST` set to the `header.spice` and `cells.spice` of a `quiet` run's folder, whose corner it then takes.

Where a bench cannot find its figure it says so instead of printing a number (`q_lp` without low-pass peaking, `idd_2mhz_ua` and `lp_pp_ua` when no code reaches 2 MHz, `f0_high_mhz` when code 31 does not power up quiet, and a quiet case's swing, `lp_pp_ua`, `dip_pp_ua` and `f0_high_mhz` when a transient ends before its window, as an aborted one does), and the row that needs it is then reported as not measured.

`tests/test_biquad_block.py` runs `ac` and `startup` on the schematic netlists at tt. It compares the five responses with the equations at the chosen code, Q with the prediction, and the replica tail current with the record's unit current, and it checks that a biquad built without `MSI` and `MSC` fails the start-up bound.

## Distortion, noise and dynamic range

The `thd` bench drives `in` with a 5 uA peak sine at one tenth of the f0 that the search found at the code, so the stimulus period T follows the code. The run settles for one period and then records whole periods of the low-pass current at a fixed step (T/128 for two periods in the short form that CI runs, T/256 for eight in the long form, `-D form=long`). The deck writes the record with `wrdata` and the stimulus frequency beside it, and the post script `python -m ophel_sizer.spectrum thd` takes an FFT with no window. It refuses a record whose step is not fixed within 0.1 % or whose length is not a whole number of periods within 1e-4 of a period, drops the closing sample, and sums harmonics 2 to 10 against the fundamental.

The `noise` bench runs `.noise` of the low-pass current (read by a current-controlled source, 1 V per A) referred to the input current, at 200 points a decade from 0.1 f0 to 2 f0. ngspice integrates the input noise with the gain of each interval's upper end, which reads 3 % high at 50 points a decade where the low-pass rolls off. The post script therefore integrates the input density itself, taking each interval as a power law, and fails when its figure and ngspice's total differ by more than 2 %. It also groups the output noise by device from ngspice's totals (the pair, degeneration, tails, PMOS loads, the NMOS mirrors of the copies, the followers, the cells' bias lines, the code switches, the bias core and the references), and fails when a device belongs to no group or the devices do not add up to the total.

The kit's res_xhigh_po model gives its body no noise. `ophel_sizer.resnoise` flattens the block's netlists from the bench's `xdut` line, finds every res_xhigh_po (the 62 degeneration resistors and the 16 segments of the reference string), and writes `build/spice/biquad_resnoise.spice`. For each resistor a 1 ohm resistor to ground gives a voltage of density sqrt(4kT), and a behavioural source across the resistor turns it into a current of 1/sqrt(R) times that voltage. R is read from a replica of the same length at the corner's own model and temperature, and the source carries no DC current, so the operating point is unchanged. The `noise` and `dr` benches include it.

The `dr` bench finds the 1 MHz setting and its noise as the `noise` bench does, then records the low-pass output at amplitudes of 4 uA times 2^(n/4) (n = 0, 2, 4 up to 10 in the short form, every n up to 12 in the long form). It stops at the first record whose THD, from a DFT of the harmonics in the deck, lies 2 dB past 1 %. The post script takes the first crossing of -40 dB between two records, interpolated in dB against the log of the amplitude, and gives `dr_db` = 20 log10(I at 1 %, rms / noise, rms).

The `mc` bench runs at the record's code, which is the code of the 1 MHz setting at tt (Results), and sign-off runs it for 40 fixed-seed mismatch samples at tt. Each sample finds f0 and Q from the band-pass -3 dB points between 0.1 and 10 MHz. Its operating point starts from the node voltages of the operating point at tt, which `make` writes as `.nodeset` lines (`ophel_sizer.nodeset`), because gmin stepping from the default start once drove a segment of the reference string into an overflow of the kit's resistor model and voided the sample. From these guesses a sample converges in about ten Newton steps.

`tests/test_spectrum.py` checks the FFT on synthetic records (a 1 % third harmonic gives -40 dB within 0.1 dB, a record of a fractional number of periods or of an uneven step is refused, a missing or garbled column fails), the 1 % search on rising curves and on crossings given in either order, the noise integral against ngspice's total and against 4kTR through a single pole on an RC run, the dynamic range against a hand calculation from the printed level and noise, and the added noise of one res_xhigh_po of the kit against 4kT/R from its own operating point.

The short and long forms were compared at tt on the schematic. The short form's figures are those of the sign-off run of Results, and the long form's come from `signoff sim signoff/biquad.toml thd --schematic --corner tt -D form=long` and the same command for `dr`, on the tree of the same commit. The short form gave `lp_thd_db` -53.35 dB, `lp_thd_low_db` -37.52 dB and `dr_db` 50.21 dB, and the long form -53.34 dB, -37.52 dB and 50.38 dB, so the two agree within 0.2 dB. The long form of `dr` took seven records, the short form four.

### Noise by device group

The table gives the input noise and each group's share of the output noise power at the 1 MHz setting. `scripts/noise_shares.py` writes it from the `noise` bench's post logs of the sign-off run of Results, for example

    build/venv/bin/python scripts/noise_shares.py --note "RUN" --write doc/biquad.md tt=build/signoff/biquad/spec/noise/tt/post.log ss=... ff=...

<!-- noise shares begin -->
<!-- Generated by scripts/noise_shares.py from the noise bench's post logs of signoff run signoff/biquad.toml at commit a824680. Do not edit. -->
| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| input noise, 0.1 f0 to 2 f0 | 21.18 | 22.26 | 19.46 | nA rms |
| ngspice's own total | 21.34 | 22.44 | 19.61 | nA rms |
| pair | 3.5 | 4.1 | 2.8 | % |
| degeneration | 1.1 | 1.2 | 1.0 | % |
| tail | 1.7 | 1.7 | 1.5 | % |
| load | 11.3 | 12.1 | 10.2 | % |
| mirror | 44.3 | 47.0 | 40.1 | % |
| follower | 24.3 | 21.0 | 29.7 | % |
| cell bias | 12.7 | 11.7 | 13.7 | % |
| switch | 0.0 | 0.0 | 0.0 | % |
| bias core | 0.2 | 0.1 | 0.3 | % |
| references | 0.9 | 1.1 | 0.7 | % |
| sum of the groups | 100.0 | 100.0 | 100.0 | % |
<!-- noise shares end -->

## Results

The table below is written by `scripts/biquad_results.py` from the spec values and the report of one sign-off run, for example

    build/venv/bin/python scripts/biquad_results.py --run "signoff run signoff/biquad.toml at COMMIT" --write doc/biquad.md

The limit and the status of each row are those that the run judged. A row whose figures come from the schematic is held by its `/schematic` item, and a stretch row gates nothing. The corners are those of the locked limits. The second table holds the Monte Carlo rows, which are judged at tt alone.

<!-- biquad results begin -->
<!-- Generated by scripts/biquad_results.py from signoff run signoff/biquad.toml at commit c8992e0. Do not edit. -->
| Row | tt | ss | ff | Unit | Limit | Netlist | Status |
|---|---|---|---|---|---|---|---|
| `tuning_low` | 0.122 | 0.091 | 0.170 | MHz | at most 0.5 | schematic | met |
| `tuning_high` | 3.458 | 2.487 | 5.055 | MHz | at least 2 | schematic | met |
| `q_1mhz` | 1.017 | 1.017 | 1.017 | | at least 0.8, at most 1.2 | schematic | met |
| `supply_current` | 190.8 | 217.8 | 161.5 | uA | at most 200 | schematic | missed, pending |
| `startup_tail` | 0.9999 | 1.0000 | 0.9999 | | at least 0.95, at most 1.05 | schematic | met |
| `startup_ib` | 0.9999 | 1.0000 | 1.0000 | | at least 0.95, at most 1.05 | schematic | met |
| `startup_levels` | 0.00080 | 0.00010 | 0.00017 | V | at most 0.05 | schematic | met |
| `code_step` | 1.43 | 1.35 | 2.25 | | at most 10 | schematic | met |
| `quiet` | 0.0023 | 0.0046 | 0.0008 | uA | at most 0.1 | schematic | met |
| `lp_thd` | -53.4 | -56.0 | -47.9 | dB | at most -40 | schematic | met |
| `dynamic_range` | 50.2 | 51.6 | 48.2 | dB | at least 55 | schematic | missed, pending |
| `ap_ripple` | 0.623 | 0.524 | 0.699 | dB | at most 1 | schematic | met (stretch) |
| `supply_current_2mhz` | 334.4 | 434.2 | 242.5 | uA | at most 200 | schematic | missed (stretch) |
| `lp_thd_low` | -37.5 | -48.2 | -20.2 | dB | at most -40 | schematic | missed (stretch) |
| `biquad_code_1mhz` | 8 | 10 | 6 | | no limit | schematic | measured (stretch) |
| `biquad_code_2mhz` | 17 | 24 | 11 | | no limit | schematic | measured (stretch) |
| `biquad_f0_1mhz` | 1.031 | 0.9599 | 1.083 | MHz | no limit | schematic | measured (stretch) |
| `biquad_level_1pct` | 9.705 | 11.94 | 7.09 | uA | no limit | schematic | measured (stretch) |
| `biquad_noise_in` | 21.18 | 22.26 | 19.46 | nA | no limit | schematic | measured (stretch) |
| `biquad_q_lp` | 1.025 | 1.024 | 1.024 | | no limit | schematic | measured (stretch) |

| Row | Corner | Samples | Statistic | Figure | Unit | Limit | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| `f0_sigma` | tt | 40 | sigma/mean | 0.0664 | | at most 0.05 | schematic | missed (stretch) |
| `q_mismatch` | tt | 40 | every sample | 0.845 to 1.215 | | at least 0.8, at most 1.2 | schematic | missed (stretch) |

The run ended SIGNOFF OPEN.
<!-- biquad results end -->

The `ap_ripple` status holds for the schematic cells with no source capacitance at `in` only, which is how the `ac` bench drives `in`. With 0.5 pF at `in`, and on the extracted cells even with none, the row is missed: the cfta2 follower's current gain peaks above f0, and every zc copy carries the peak into the all-pass sum. Plain ngspice runs of the `ac` deck at tt on the tree of commit e1103aa, with sign-off's tt header and `alter cin` at the start of the control block, read 1.18 dB with 0.5 pF at `in` on the schematic cells and 1.72 dB with none on the extracted cells (`benches/biquad_pex_dut.spice`), against 0.62 dB with none on the schematic cells.

The `quiet` row holds on the extracted cells at tt, ss and ff in that run. Outside CI, the same bench ran at two crossings on the cells of commit a824680: `signoff sim signoff/biquad.toml quiet --corner ss --at temp=-40` (ss, 1.62 V, -40 C) gave `lp_pp_ua` 0.0040 uA at codes 10 and 23, and `signoff sim signoff/biquad.toml quiet --corner ff --at temp=85 --at vdd=1.62` gave 0.00068 uA at codes 6 and 12. `benches/quiet_dip.sp`, run with the header and cells of the first of these, read 0.00032 uA with 1 aF and 0.00033 uA with `cin_max` at `in` after the dip to 0.9 V at code 10.

## Open points

- The layout of the block is not drawn. Every biquad row is judged through its `/schematic` item, on the schematic netlists or, for `quiet`, on the block's schematic over the extracted cells, while the row itself stays pending, and `core_area` is not measured. No wiring capacitance loads z1, z2 or the taps yet.
- The supply row misses at ss (Results). Gm is lowest there, so the 1 MHz and 2 MHz settings take their highest codes and the most tails, and the current allocation of the sizing is not built yet. The followers' code tail units and floor, which keep the block out of its limit cycle, add 10.5 uA at ss by the prediction of the sizing note (Supply). At the 1 MHz setting with no signal the row is also missed at ff, 85 C: 230.4 uA at 1.98 V and 218.6 uA at 1.62 V, from `signoff sim signoff/biquad.toml supply --corner ff --at temp=85` and the same with `--at vdd=1.62` at commit f6263a3, crossings that no sign-off run covers. At ss, -40 C the same bench read 156.6 uA. ss with low R and C has no corner in the limits and has not been run.
- The biquad's HP, BR and AP outputs already miss the channel's select rows (within 0.2 of the expected peak from 0.1 f0 to 5 f0, with f0 and Q from the band-pass) at tt, ss and ff with 0.5 pF at `in`, and the AP output also with none, before the mux is added. The cause is the peaking of the cfta2 follower's current gain above f0, which every zc copy carries.
- The core current moves with temperature. Gm follows 1/R, but the unit current that sets the tails, IB and the supply follows the devices, and the cell margins of the ZC-CFTA cells note were found with an ideal `ibias`. The supply prediction also takes the core at the record's current at every corner. No row holds the core current itself, and the test at tt holds it to the record only there.
- With no input, the low-pass, band-reject and all-pass outputs carry about -1 uA in an operating-point run at tt (Design review, row 31), because the loop holds the follower copies' offsets with z1 and z2 a few mV away from `vref`. The offset is not yet measured at the other corners, and it takes part of the class-A range of the output copies.
- The dynamic range misses 55 dB at every corner, and the THD at the lowest code that reaches 0.5 MHz misses 1 % at tt and ff (Design review, rows 36 and 37). Both belong to the allocation and the dynamic-range levers of the sizing.
- Under mismatch, f0 spreads by more than the 5 % of its stretch row and Q leaves 0.8 to 1.2 in one sample of 40 (Design review, row 38).
- The `mc` bench starts from `.nodeset` guesses written from the schematic at tt. On an extracted netlist they must be written from that netlist, or they are ignored (Design review, row 39).
- The `ibias1` and `ibias2` lines carry no RC filter, so the core's noise reaches the tails unfiltered. The code switches tail gates onto these lines, and a filter would lengthen the dip in IS after every code step that the `code_step` row bounds.
