Design review
=============

A design review of the plan came before any design work, and a second reading of the plan and the specification added four cases. Each row gives the failing case, its severity, the fix (or the reason for none) and the test, run or step of the plan that covers it. Rows 1 to 8 are the first review, rows 9 to 12 the second. Rows 13 and 14 are places where the device tables disagreed with the plan, row 15 is a weakness of the first look-up, rows 16 to 20 come from the first review of the CFTA cells, rows 21 to 24 are places where the simulations of the sizing tool's work disagreed with the plan or with the tool's first predictions, rows 25 to 33 come from the biquad block, whose bias and references change the plan's ``vref`` and ``vcm``, rows 34 to 41 come from its THD, noise, dynamic-range and Monte Carlo benches, and row 42 from its ``quiet`` bench.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 33 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The pair at gm/ID 5 with its gates at 0.9 V leaves no tail headroom (the tail node falls to -0.23 V at ss, -40 C).
     - serious
     - Pair of nfet_01v8_lvt at L = 2 um and gm/ID near 13, gates at ``vref`` (1.0 V), one tail per side and unit with the degeneration resistor between the two sources, so no DC current flows in it.
     - ``cfta`` bench, ``tail*_margin_v`` and ``drain*_margin_v`` at 5 uA peak output on the extracted cells at tt, ss and ff; one run at ss, 1.62 V, -40 C in doc/cfta.md. The tool's headroom check comes with the sizing tool.
   * - 2
     - A regulated common-gate follower cannot be biased at f = 0.9 V.
     - serious
     - Amplifier-regulated NMOS input mirror: f at the cascoded input drain, IB from cascoded PMOS sources, an NMOS-lvt error amplifier drives the shared gate. A second PMOS mirror makes the follower non-inverting, so z and zc give +If.
     - ``cfta`` bench: ``alpha*``, ``beta2*`` and ``rin*_ohm`` at three corners, the loop phase margin from the vcm-to-f response, and a 1 uA step into f.
   * - 3
     - Excess phase of the mirror poles raises Q.
     - serious
     - Mirror L of 0.5 um, every current ratio made of repeated unit devices. The follower diodes and the NMOS diodes drive three gates at most. The pair loads drive the diode and three or four copies (five unit gates in ``cfta1``), because a second mirror level would add more phase than the extra gate load. The follower's own phase at 1 MHz is recorded as ``alpha*_ph_1mhz``.
     - ``q_1mhz`` after the biquad is laid out; the Q prediction test with the sizing tool.
   * - 4
     - Input noise is about 3.4 times the budget.
     - serious
     - Degenerated transconductor units (factor near 1.5 at the 1 MHz code) in the first cut. The noise budget per device comes with the sizing tool.
     - ``dynamic_range`` row and the noise prediction test, both pending.
   * - 5
     - Dumped outputs load the pair reference.
     - serious
     - ``vref`` feeds only pair gates and the code-0 park switch, ``vcm`` only the follower amplifiers. The dump driver belongs to the mux.
     - ``pin_lp_thd`` and ``select_off`` with the channel, pending.
   * - 6
     - The top of the tuning range has no margin, and code 0 is undefined.
     - moderate
     - 31 units in groups of 1, 2, 4, 8 and 16 switched by ``is_code[4:0]``. Code 0 turns every tail off and parks z at ``vref`` through a transmission gate.
     - ``tuning_high`` at ss and the code 0 to 1 step in the ``startup`` bench, both pending.
   * - 7
     - The tables have no body-bias axis.
     - moderate
     - VSB axis from 0 to 0.9 V in the tables (0, 0.15, 0.35, 0.6 and 0.9 V), interpolated on the logarithm of each current, conductance, capacitance and noise density.
     - Look-up at gm/ID = 10, L = 1 um, VDS = 0.5 V and VSB = 0.2 V against a direct run of each device, within 3 % for current and gm, at tt and ff (``tests/test_tables.py``).
   * - 8
     - Swapped select bits cannot be caught as planned.
     - moderate
     - Two named fault entries against ``select_bp`` and ``select_hp``, select figures relative to the expected peak.
     - ``signoff/channel.toml``, pending.
   * - 9
     - The ESD clamps sit on the pin side of the series resistor, so a 2 kV HBM strike (about 1.3 A) flows in the small diodes instead of the pad's primary device.
     - serious
     - The mux path is ordered pin, series resistor, clamp node, transmission gates (doc/outmux.md). The resistor is sized from the primary clamp voltage and the diodes' current rating.
     - A pulse transient with the channel; open in ``signoff/pending`` as ``channel:spec:esd_clamp_current``.
   * - 10
     - The start-up bench measures ``vcm``, which a divider holds at 0.9 V while the bias is dead.
     - serious
     - The start-up figures are the unit tail current and IB after the ramp, each against its operating-point value, for slow and fast ramps and a supply dip, at every corner and at ss cold.
     - Own rows ``startup_tail``, ``startup_ib`` and ``startup_levels`` of the ``startup`` bench on the biquad schematic at tt, ss and ff, and one run of the bench at ss, -40 C outside CI (closing note).
   * - 11
     - The crossings are closed with the shortest bench only, which cannot see triode tails or mirrors at ss, 1.62 V, -40 C.
     - moderate
     - At each crossing the biquad runs ``tune``, ``ac``, ``thd`` and ``startup``, and the channel ``pin_thd`` and ``select``, against the locked limits (doc/verification.md).
     - ``study:crossings``, pending. The cells' own ss-cold run is in doc/cfta.md.
   * - 12
     - The follower loop ignores the source capacitance at ``in``. With two high-impedance nodes a loop tuned for an ideal source rings with a real one.
     - serious
     - The maximum source capacitance at ``in`` is 0.5 pF. An RC zero at the amplifier output (Rz and the MOS capacitor of the ZC-CFTA cells note, Block diagram) and a small fixed capacitor at f keep the loop stable from 0 to 0.5 pF. A larger source must be buffered before ``in``.
     - Own rows ``follower1_pm``, ``follower1_pm_cmax``, ``follower2_pm`` and ``follower2_pm_cmax`` (at least 45 degrees at every corner on the extracted cells) and the step overshoot figures of the ``cfta`` bench.
   * - 13
     - The plan sizes every device from current density at a given gm/ID, with no width in the tables. The kit's models are binned in W, so at gm/ID = 10, L = 1 um, VDS = 0.6 V, VSB = 0 and tt the current density of nfet_01v8_lvt at W = 0.42 um (the pair finger of the first cut) is about 20 % below the W = 5 um table, and the VGS of pfet_01v8 at W = 0.42 um is about 0.1 V lower (width study of ``make tables-doc`` on the tables of commit 47b714e).
     - moderate
     - The tables hold W = 5 um, and the device-tables note gives the spread over W = 0.42, 1, 2 and 5 um for every device, generated with the tables. A sizing step that draws narrower fingers checks the device in a direct run, or the tables gain a width axis for their DC quantities with the sizing tool.
     - Width section of the device-tables note (``make tables-doc``); the sizing tool's prediction tests, pending.
   * - 14
     - gm/ID of pfet_01v8 at ff (-40 C) does not fall steadily with VSG: it rises by about 0.6 /V near 1 V, so a gm/ID between 20.7 and 21.4 /V is met at three gate voltages at L = 1 um, VDS = 0.6 V and VSB = 0 (tables of commit 47b714e).
     - minor
     - The look-up takes the crossing nearest strong inversion and accepts every gm/ID between the least and the greatest value of the curve.
     - ``tests/test_tables.py``: crossings in either order, the hump case, and the direct run at ff.
   * - 15
     - The first look-up interpolated in log L between the table's lengths. Near minimum length the current does not scale as 1/L, so a length between two table lengths missed the drain current of a direct run by several percent, while the only direct-run check sat at a table length.
     - moderate
     - The look-up takes L only at the table's own lengths and refuses any other, and the sizing picks its lengths from that list. VDS and VSB are still interpolated.
     - ``tests/test_tables.py``: a length between two table lengths is refused, and a direct run at the shortest table length of each device, at VDS and VSB between grid values.
   * - 16
     - The cell netlist check took a poly resistor of l 0.50 um that the kit generator draws with a body 0.16 um shorter, 0.34 um, below the 0.35 um poly rule (P+ poly.1a), so a record could pass every netlist check and fail DRC.
     - moderate
     - One device file (``layout/devices.json``) gives every model's least size and size step to the netlist check and to the layout generator. The resistors start at l 0.51 um on a 0.01 um step, because an odd 5 nm length is drawn 5 nm long and would fail LVS.
     - ``tests/test_device_limits.py``: both checks refuse l 0.50 um and every off-grid size with the same message, and one Magic run draws both resistors at their least length with no DRC error.
   * - 17
     - The follower holds f below ``vcm`` at tt on the schematic netlist by the systematic offset of its error amplifier, more than 5 mV.
     - minor
     - None yet, because no row of the specification bounds it and f is a current input. The sizing tool sizes the error amplifier and will take the offset into its budget.
     - ``test_follower_holds_f_at_vcm`` in ``tests/test_cfta_bench.py``, a listed miss.
   * - 18
     - Nothing looked for the end dummies or the ABBA order of the pair rows, so cells without the right-hand dummy of every pair row passed pytest, DRC and LVS.
     - moderate
     - The guard ring check also reads each pair row from the GDS (A and B fingers by their gate nets, dummies on the ring net) and requires a dummy at each end and whole ABBA units.
     - Fault ``dummy_dropped`` in ``signoff/biquad.toml`` and the row cases of ``tests/test_guard_ring.py``. The check reads gate nets only, so two A fingers of different groups swapped would still pass.
   * - 19
     - The cfta bench read only the first x+ current of each cell, so cfta1's ``xn`` taken with the wrong sign (which inverts a feedback path of the biquad) passed pytest, DRC, LVS and sign-off.
     - serious
     - The bench prints the signed transconductance of every x output and the signed gain of every z and zc copy, and own rows hold each to its sign and to within 5 % of the unit's Gm or of 1 at every corner.
     - Fault ``xn_sign_flipped`` (caught by ``gm1_xn_ratio``) and ``tests/test_cfta_bench.py``.
   * - 20
     - Halving the PMOS load cascodes (8 to 4 um) changes Gm little and moves no bounded figure, although it lowers the margins of the load diodes and of the PMOS copies (ZC-CFTA cells note, Open points).
     - minor
     - The bench prints vds - vdsat of every signal-path device at every corner and at ss cold, and the rows ``headroom1`` and ``headroom2`` bound the least of them. On the first cut the fault moved no bounded figure. Once the sizing tool placed the cascode bias (row 24), the cells keep 62 mV at ss, and the fault takes ``headroom1`` to 46 mV there.
     - Fault ``load_cascode_halved``, caught by ``headroom1``.
   * - 21
     - The tables hold one width (5 um), and the record draws narrow devices. A pfet_01v8_lvt diode of W 0.42 um, L 1.5 um at 0.875 uA shows 0.743 V of VSG at ff in a direct run against 0.820 V from the table, and the pair finger (nfet_01v8_lvt, W 0.42 um, L 2 um) 9 % less gm, so the first predictions put Gm 6.6 % high at tt and 10.4 % high at ss, and a cascode bias sized from them left the IB source under 50 mV.
     - serious
     - The tables repeat their DC sweeps at W 0.42, 1 and 2 um, and the look-up interpolates the DC quantities in log W. Gate capacitance and noise are scaled from the table's width.
     - ``tests/test_tables.py``: the narrow look-up against direct runs at W 0.42 and 1 um. The prediction check puts Gm within 1 % of ngspice at two codes.
   * - 22
     - The unit's Gm was first predicted as gm / (1 + gm R / 2), 6 % above a direct run of one unit (6.60 uS), because the pair's sources move against a body held at ``vss``.
     - moderate
     - Gm_unit = gm / (1 + (gm + gmbs) R / 2), with gmbs from the tables' VSB axis at the unit's source level.
     - ``tests/test_check.py``: Gm at code 1 and at the 1 MHz code against ngspice, 10 % bounds.
   * - 23
     - The plan takes the 1 % level from the transconductor's linear range. On the first cut, one unit alone reaches 1 % THD at 7.4 uA of output, while the first cut's biquad probe reached 10.3 uA, because the loop suppresses the transconductor's distortion at f0/10.
     - moderate
     - The tool steps the biquad's two integrators in time with the unit's large-signal transfer from the tables and finds 10.8 uA for the first cut. The z1 window bounds it from the other side.
     - ``tests/test_predict.py``: the first cut's 1 % level (15 %), THD at 5 uA (3 dB) and noise (30 %) against its biquad probe. The ``dr`` bench is not built.
   * - 24
     - All PMOS cascodes share ``vcp``. At ss the IB sources bound it from above and the z-copy cascode at the top of the z swing from below, and the window between them is under 10 mV wide at the input peak, so the first cut's ``vcp`` left MPOC_z 10 mV over saturation at ss and a longer degeneration (more z swing) closes the window.
     - serious
     - The tool places both cascode bias diodes where their level keeps the most room to the window's edges at ss, ss cold, tt and ff, and limits the degeneration to what leaves that room. The headroom rows now pass at every corner, with 62 mV at ss on the IB source as the least.
     - Rows ``headroom1`` and ``headroom2`` of the ``cfta`` bench at tt, ss and ff on the extracted cells.
   * - 25
     - The constant-gm resistor was sized from VGS(diode) - VGS(wide device) with both sources at ``vss``. The wide device's source sits on the resistor, and a direct run of the core gave 2.96 uA at tt against the record's 3.5 uA.
     - moderate
     - The sizing step reads the wide device at VSB = I R and its drain one PMOS VSG below the supply, and the resistor went from L 19 um to L 15.98 um.
     - ``tests/test_biquad_block.py``: the unit tail current of the biquad at tt against the record's unit current, 5 %.
   * - 26
     - The core's PMOS cascode gate comes from a long diode fed by an NMOS copy of the core. With the core off the cascodes are off too, and a run of the core alone after a supply ramp at ss, -40 C stayed at 5 nA.
     - serious
     - A second start-up injector pulls the cascode gate to ``vss`` while the core is off.
     - Row ``startup_tail`` at tt, ss and ff on the biquad schematic; one run of the ``startup`` bench at ss, -40 C outside CI (closing note). ``tests/test_biquad_block.py`` shows the row failing without the injectors at tt.
   * - 27
     - In each cell the vcn diode was fed from ``pbias``, and ``pbias`` needs vcn on its cascode MNPC. After a 100 us supply ramp at tt both lines stayed off in both cells, with f1 and f2 near the supply, which the bias currents of the block alone did not show.
     - serious
     - vcn is fed by a copy of the vcp diode (MPVN on ``vcp``), which depends on ``ibias`` only.
     - Rows ``startup_ib`` and ``startup_levels`` at tt, ss and ff on the biquad schematic.
   * - 28
     - The plan makes ``vref`` a VGS replica. The top of the z1 window follows the supply (the CF1 z copy's PMOS stack) and its bottom the pair's VGS, and a replica with an I R part placed at the window centre at ss, -40 C would sit about 0.18 V above the centre at ss, 85 C (scaled from runs of a replica with a shorter resistor at both corners).
     - moderate
     - ``vref`` and ``vcm`` are taps of one res_xhigh_po string (10 and 9 of 16). The sizing step puts the ``vref`` tap at the window centre at ss, -40 C and the ``vcm`` tap at the record's 0.9 V at 1.62 V. At the other corners ``vref`` sits 0.07 to 0.08 V above the window centre that the tool predicts.
     - The sizing step's report of ``vref`` in its window at tt, ss and ff. The ``thd`` and ``dr`` benches judge the swing that ``vref`` leaves at tt, ss and ff on the biquad schematic, but no run has moved the tap to see its effect.
   * - 29
     - With ``vcm`` and ``vref`` taken from the supply, the cells in the biquad run with f at 1.01 V and z near 1.13 V at tt (1.11 V and 1.24 V at ff), while the ``cfta`` bench holds 0.9 V and 1.0 V at every corner, so its headroom rows do not see the levels of the block.
     - moderate
     - None yet. The biquad rows judge the whole block at each corner's own levels, and the ``cfta`` bench keeps the record's levels.
     - Open: the ``cfta`` bench at the biquad's levels.
   * - 30
     - A code step from 15 to 16 connects 16 more tail pairs to the unfiltered ``ibias`` lines, and in a run at tt with 5 uA of DC input the low-pass output left its final value by three times that value before it settled within 5.7 periods.
     - moderate
     - The ``ibias`` lines stay unfiltered, and the row ``code_step`` holds the settling to 10 periods of f0.
     - Row ``code_step`` at tt, ss and ff on the biquad schematic.
   * - 31
     - With no input the low-pass output of the biquad carries -1.06 uA at tt (band-reject -1.03 uA, all-pass -1.55 uA), because z1 settles 16 mV below ``vref``. The loop holds the follower copies' offsets at f1 and f2 with z1 and z2 away from ``vref``.
     - moderate
     - None yet. The offset takes about a fifth of the 5 uA input peak from the class-A range of the low-pass copy.
     - Rows ``lp_thd`` and ``dynamic_range`` include the offset's effect on the swing at tt, ss and ff. The offset itself is not measured at ss and ff.
   * - 32
     - After a supply dip at ff (1.98 V, -40 C) the biquad stayed in a second state with z1 at 1.95 V, z2 at 1.96 V and f2 at 4 mV, the state of row 14, and with a coarser time step in another one with f1 at the supply. In both, a follower's compensation node sat at tens of kV. The kit's res_xhigh_po body model multiplies its resistance by 1.12 - 0.12 sqrt(1 + (1.3 V / L)^2), with V across the body and L in um, which turns negative above about 7 V per um of length, and the 2.2 um compensation resistor RZ was driven there during the dip.
     - serious
     - RZ is res_high_po_0p35 of L 15.12 um, the same 16 kohm, whose body model is linear. The degeneration resistors (L 10.5 um) and the reference string (L 30.5 um) keep res_xhigh_po, whose negative region lies above 70 V.
     - Row ``startup_levels`` at tt, ss and ff on the biquad schematic. A run of the ``startup`` bench at ff with the new RZ recovered from the dip with z1 within 0.3 mV of its operating point.
   * - 33
     - The followers are class A with a fixed IB of 3.5 uA, while the x outputs that feed the f nodes reach the side current of the code (7 uA at code 8, 27 uA at code 31). The loop then has a second DC state with a starved follower: at ss and code 21 an operating point found z2 at 0 V, f2 at 0.14 V, z1 at 1.57 V and 638 uA of supply.
     - serious
     - The error amplifier of each follower takes one more tail unit for every two code units, a clamp from ``vcm`` sources what the x outputs pull out of f beyond IB while its NMOS copies take the same out of z and every zc, and a floor keeps g near the gate voltage of a quarter bias unit (ZC-CFTA cells note, Block diagram). The benches still give the operating point the block's own ``vcm`` and ``vref`` levels as starting guesses.
     - Rows ``startup_levels`` and ``code_step`` at tt, ss and ff on the biquad schematic, and row ``quiet`` on the extracted cells (row 42). In the sign-off run of the biquad note's Results the step from 15 to 16 settles within 2.3 periods at every corner and ``quiet`` reads at most 0.005 uA; the runs at two crossings and after a supply dip are listed there.
   * - 34
     - ngspice integrates the input-referred noise with the gain of each interval's upper end. Where the low-pass rolls off, its total at 50 points a decade reads 3 % above the exact integral.
     - minor
     - The ``noise`` and ``dr`` benches sweep 200 points a decade, and their post script integrates the input density itself, taking each interval as a power law. It fails when its figure and ngspice's total differ by more than 2 %.
     - The post script of every ``noise`` and ``dr`` run. ``tests/test_spectrum.py`` holds the integral to ngspice's total and to 4kTR through a single pole on an RC run.
   * - 35
     - The kit's res_xhigh_po model gives its body no noise, and the block holds 78 of them (62 degeneration resistors and 16 segments of the reference string).
     - moderate
     - ``ophel_sizer.resnoise`` adds a 4kT/R current across every one of them, with R read from a replica of the same length at the corner's model and temperature. In the sign-off run of Results they give 1.1 % (degeneration) and 0.9 % (references) of the output noise at tt.
     - ``tests/test_spectrum.py`` compares the added noise of one resistor with 4kT/R from its own operating point within 2 %.
   * - 36
     - The dynamic range is 50.2 dB at tt, 51.6 dB at ss and 48.2 dB at ff against 55 dB. The 1 % level grows with the code of the 1 MHz setting (1.18 to 1.21 uA peak for each code at the three corners), because the z1 swing that an input current needs falls as 1/Gm. The output noise comes mostly from the NMOS mirrors of the copies (44 %) and the followers (24 %) at tt.
     - serious
     - None in this change. The levers (the low-pass scale k, cheaper copies, quieter bias lines) belong to the allocation of sizing part 4.
     - Row ``dynamic_range`` on the biquad schematic at tt, ss and ff, pending with its figures.
   * - 37
     - At the lowest code that reaches 0.5 MHz, Gm is about half that of the 1 MHz setting, so the 5 uA input needs about twice the z1 swing. THD is -37.5 dB at tt (code 4) and -20.2 dB at ff (code 3), and -48.2 dB only at ss (code 6).
     - moderate
     - None in this change. It falls to the same levers as row 36.
     - Stretch row ``lp_thd_low`` at tt, ss and ff on the biquad schematic.
   * - 38
     - Over 40 mismatch samples at tt, f0 spreads by 6.5 % (sigma over mean) against 5 %, and Q runs from 0.909 to 1.202, one sample above 1.2. The bench runs at the record's code, which is the code that the search finds at tt (Results). A record whose code differs would put the samples at another setting.
     - serious
     - None in this change. The bias core and the mirrors that copy its current to ``ibias1`` and ``ibias2`` are not sized for matching yet. Which devices dominate the spread has not been measured.
     - Stretch rows ``f0_sigma`` and ``q_mismatch`` from the ``mc`` bench.
   * - 39
     - Without a starting guess, the operating point of every mismatch sample needs gmin stepping. In one of 40 samples a trial point drove one segment of the reference string so far that the kit's res_xhigh_po model overflowed (``out of range for ^``), and ngspice's error voided the sample.
     - moderate
     - ``make`` writes the node voltages of the operating point at tt and the record's code as ``.nodeset`` lines (``build/spice/biquad_nodeset.spice``), and the ``mc`` bench starts from them. Every sample then converges without gmin stepping. ngspice ignores a guess for a node that a netlist lacks, so on an extracted netlist the guesses will be lost until they are written from it.
     - ``tests/test_nodeset.py`` holds that the guesses change neither f0 nor Q and remove the gmin stepping. Rows ``f0_sigma`` and ``q_mismatch`` measure all 40 samples.
   * - 40
     - The 1 MHz search bisected the whole code range in every bench at every corner, which took seven AC runs. Each run starts with an operating point of about 2,000 Newton iterations that takes about 6 s, and the new benches would have taken CI past its time.
     - minor
     - The search starts at the record's code and its neighbour on the side of the target, and then steps away in doubling steps and bisects. In the sign-off run of the biquad note it took two AC runs at tt and five at ss and ff, and from a poor start it takes at most eleven.
     - The search tests of ``tests/test_biquad_benches.py``, with f0 rising and falling, the crossing near and far from the start, and no code in reach.
   * - 41
     - The ``thd`` and ``dr`` benches run a short form in CI, with a coarser time step, fewer periods and coarser amplitude steps, which could read a different figure from the datasheet's long form.
     - minor
     - The short form records two periods at T/128 and steps the amplitude by 3 dB. The long form records eight periods at T/256 and steps by 1.5 dB. At tt the two agree within 0.2 dB (Distortion, noise and dynamic range in the biquad note).
     - The runs of both forms named in the biquad note.
   * - 42
     - Codes reaching 2 MHz powered up, or stepped from the 1 MHz code, into a limit cycle near 1 MHz that AC cannot see.
     - serious
     - Row 33's fix, and lead resistors under C1 and C2 from code 16.
     - Row ``quiet``.
