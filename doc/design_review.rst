Design review
=============

This table carries the findings of the architecture's design review into the project. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose work is not done says so and names the step that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The first low-swing output stage gives almost no far-end swing at ss 125 C on 1 mm at 1 Gb/s, and wider drop devices reach only 55 mV to 76 mV behind a real front end.
     - high
     - No low-swing layout before the sizing study fixes length, bit rate and sizes. The swing rows take their limits from the study.
     - The sizing study (document Study, section Sizing of the low-swing repeaters) set drops of 64/128 um, which kept 135 mV at ss 125 C on 2 mm at 0.5 Gb/s on the schematic, and the locked row ``low_swing`` asks for 60 mV. On the extracted ``jl_rep_low_1`` link at commit 91a6793, on the repaired bench with the slow corner's worst-case wire, the row gave 179 mV at tt and -68 mV at ss 125 C, where the slowest edge narrows an isolated bit below half a bit, so it fails at ss 125 C and stands in ``signoff/pending`` (``jibeline:spec:low_swing``). The study's schematic, re-run on the same bench, keeps 51 mV there, below the row too. The document Study, section Low-swing link on extracted layout, sets both beside each other.
   * - DR2
     - The share device between lines near 0.6 V saves about what its gate charge costs, so the share gate fault would lower energy.
     - high
     - The study must show a net saving at both corners, with the pulse set by an explicit delay of at least 2.5 share time constants at ss.
     - The first round of the sizing study found no share path with a net saving at either corner: at tt the control alone cost 318 fJ to 343 fJ per bit against 64 fJ to 135 fJ recovered. The second round built the share cell on the single drop (document Study, section Charge recycling on the single drop, ``make share`` on the tree of commit 80ab6b5). At tt its share recovers 382 fJ a bit for 50 fJ of share gates and 151 fJ of control, a net 181 fJ, and the share link takes 0.822 of ``jl_rep_full_2`` against 0.961 for the cut link. At ss 125 C and ss -40 C the cut link loses 16 and 17 bits and draws 2.0% and 2.5% less than the share link, so no ``share_energy_ratio`` limit lies between them there (``plan:row:share_energy``, ``plan:fault:share_gate_cut``). The pulse reaches 1.63 and 1.52 share time constants at ss, and every longer pulse loses bits at ss 125 C (``plan:study:share_pulse``). ``tests/test_share.py`` holds the energy split against equations 7 and 9 at tt.
   * - DR3
     - The output stage drives the new value before the share pulse disables it.
     - high
     - Break before make: stages are disabled before the share device turns on and enabled after its pulse falls.
     - The first round's share-timing bench printed how long the stage is off before and after one pulse, 55 ps to 320 ps on both sides, and a 64 um share device broke the order by 13 ps to 24 ps. The second round's share bench (``jibeline.study.share``) times every pulse of the measured period in the PRBS link of the single-drop share cell, and ``tests/test_share.py`` holds its lead, lag and overlap against waveforms whose timing the test sets. The chosen schematic keeps at least 103 ps, 166 ps and 169 ps before and 141 ps, 224 ps and 225 ps after each pulse at tt, ss 125 C and ss -40 C, with no overlap. The bench on the drawn cell waits for the cell (``plan:bench:share_overlap``).
   * - DR4
     - With 10 uA tails a low-swing segment is three times slower than full swing and drops isolated bits.
     - high
     - Tails are sized in the study, and lost bits must be 0 for every link.
     - The rows ``low_lost_bits`` and ``full2_lost_bits`` on the extracted links, which count the PRBS period and both idle cases at the centre of the open sampling window, and ``low_delay_ratio``. At commit 91a6793 the ``jl_rep_low_1`` link lost no bit at tt and ss 125 C, with 1600 ps and 380 ps of open window, at 1.47 and 1.58 times the delay of ``jl_rep_full_2`` (``jibeline:spec:low_delay_ratio``). At ss 85 C it lost 15 bits (``jibeline:spec:low_lost_bits_85``). The half link's row waits for its cell (``plan:row:lost_bits``).
   * - DR5
     - The low swing collapses when cold at ss, and the kit's slow corner is hot.
     - high
     - The low-swing rows are also held at ss at the lowest datasheet temperature, with -40 C as the target.
     - The rows ``low_swing_85`` and ``low_lost_bits_85`` at ss 85 C, the lowest slow temperature of the datasheet of ``jl_rep_low_1``, and ``full2_lost_bits_cold`` at ss -40 C. On the schematic the double drop kept 73 mV at ss 85 C. On the extracted link at commit 91a6793 it gave -192 mV and lost 15 bits there, so both rows stand in ``signoff/pending`` and the datasheet's range from 85 C does not hold yet. ``jl_rep_full_2`` lost no bit at ss -40 C on the first bench, but loses 16 at commit 91a6793 with the worst-case wire capacitance (``jibeline:spec:full2_lost_bits_cold``). The single drop with a PMOS-input front end kept 428 mV or more from -40 C to 125 C in the study, and 414 mV on the repaired bench, and is added as the robust cell (``plan:cell:jl_rep_half_1``, ``plan:row:half_swing``).
   * - DR6
     - Lines with only gate loads drift after an idle run, so the first edge after it swings about 0.8 V and arrives late, unlike a running link.
     - medium
     - A DC termination or bleed in the input of every cell that receives a low-swing pair holds the levels. Benches are preconditioned with a PRBS. Characterisation starts from DC, which the termination makes the running state (DR20).
     - The idle cases of the link bench, a single bit after an idle run at each level started from ``.op``, which every lost-bits row counts. On the extracted ``jl_rep_low_1`` link, whose receiving cells carry the termination, they lost no bit at tt and ss 125 C at commit 91a6793 (``low_lost_bits``) and one bit each at ss 85 C, where the PRBS lost 15. The 10 us run of DR22 gave the same delay and swing as the start from ``.op``.
   * - DR7
     - The technology LEF understates the wire capacitance by about 2.8 times because it has no neighbour term.
     - medium
     - The ladder carries coupling capacitors, and the hand check uses a plate-plus-fringe estimate.
     - ``tests/test_wire.py`` holds the ladder's figures (Magic's resistance, the OpenRCX table's capacitance) within a factor of 1.6 of the hand estimate. Magic's own capacitances fail that comparison, 2.2 and 2.5 times out, and stay as listed misses (``plan:wire:magic_coupling``).
   * - DR8
     - A 2/4 um full-swing baseline loses bits at ss.
     - high
     - ``jl_rep_full_1`` is drawn at Wn = 4 um and Wp = 8 um per inverter.
     - The schematic and layout of ``jl_rep_full_1`` carry these sizes, and LVS in ``signoff run`` matches them. The ``full_lost_bits`` rows hold no lost bit at ss on 0.5 mm segments at 0.5 and 1 Gb/s and on 1 mm at 0.5 Gb/s. On the extracted wire 4/8 um loses bits on 1 mm at 1 Gb/s and on 2 mm, unlike the review's probe, so the drive variants take over there (``plan:cell:jl_rep_full_2``). The fault ``half_drive_baseline`` draws 2/4 um, and ``full_lost_bits`` fails on it at ss.
   * - DR9
     - The bias current falls to about half at ss, and a mirrored tail loses current at low headroom.
     - medium
     - The tail stays saturated at 50 mV from a replica bias, and the bias cell's current must hold at ss.
     - Neither front end chosen by the sizing study uses a mirrored tail or ``VBN``. The complementary amplifier biases itself, and the PMOS-input tail's gate is at ``VSS``, so its current follows the corner (about 40 uA per cell at ss, 60 uA at tt). The bias rows stay open (``plan:row:bias``).
   * - DR10
     - The drop-width fault can pass LVS, because the kit's PCell rounds W/ng down and a 1% change matches.
     - medium
     - Each finger of the faulty device is widened by about 1.5%, and the fault's build checks the drawn width. The template's finger rule (multiples of 10 nm, at least 0.3 um) is enforced by ``jibeline.template.finger_width``, which the unit tests exercise.
     - The fault ``drop_device_width`` draws every finger of ``XDPN`` of ``jl_rep_low_1`` at 1.015 um, 1.5% over its schematic width. Its build step runs ``jibeline.drawn``, which printed 129.92 um against 128 um (1.50% over), and ``signoff``'s lvs failed on it. A drawing at 1.01 um a finger measured 1.00% over and passed lvs, as the finding says. ``tests/test_drawn.py`` holds the measurement just past 1% and at exactly 1%, and ``tests/test_template.py`` the finger rule.
   * - DR11
     - jibeline fill placed after routing would drop its bias strip onto router wires on Metal3.
     - medium
     - jibeline fill is placed before global routing, and ``VBN`` is a special net.
     - The routed check on the block ``jl_lanes``, where ``VBN`` is special wiring with a strip drawn along every row before placement, and ``make blockcheck``, which fails if ``VBN`` is routed as an ordinary net or a jibeline cell lies off the strips. jibeline fill is not covered yet (``plan:cell:jl_fill_1``, ``plan:block:row_cells``).
   * - DR12
     - CI does not fit its hour with the full tables, benches and faults.
     - medium
     - Each stage has a budget, arcs loop in one ngspice process, ngspice runs one thread, and CI prints each stage's time.
     - ``.ci/run`` prints stage times, the characteriser prints its own time and the projection for 20 cells on 2 cores, and ``make signoff`` prints the link bench's run time for each corner.
   * - DR13
     - The input pair's tail has no headroom at ss for common modes near 0.55 V.
     - medium
     - The front end must hold its gain from 0.4 V to 0.75 V at both corners.
     - The study's front-end table shows that no front end of the study holds its gain from 0.4 V to 0.75 V at both corners. The complementary amplifier has none at 0.3 V and barely switches at ss -40 C, and the PMOS-input amplifier does not switch from 0.6 V up at ss. Each cell takes the front end that suits its own levels, and the requirement stays open (``plan:study:front_end_range``).
   * - DR14
     - The receiver offset of about 25 mV worst in 30 samples was judged to resolve a 100 mV pair.
     - none
     - Superseded by DR18, which shows that 30 pass/fail samples say little.
     - DR18.
   * - DR15
     - A full-swing net routed beside a low-swing line moves it by about 0.38 V, more than the static swing at tt, so the pair crosses falsely.
     - high
     - The reference wire is a pair between two ``VSS`` shields. The block draws every low-swing segment as a shielded bus, and a routed-shield check reads the final database. Low-swing benches add a full-swing aggressor beyond each shield, and the study keeps one unshielded case.
     - The shield check in ``make blockcheck``, which stands in for the row ``shields`` while ``signoff`` can't take a figure from the block's wiring (``jibeline:spec:shields``). ``block/routes.tcl`` draws the pairs of lanes 5 and 6 of ``jl_lanes`` (segments of 1002.24 um and 500.64 um, and the runs to the output pins) between two ``VSS`` shields at minimum spacing, and the shield check reads the final DEF and gives 0 um unshielded beyond the 5 um escapes on all eight low-swing nets. ``tests/test_shields.py`` holds the check on a route cut just over 5 um short of its shield, on a shield at 0.215 um and 0.216 um, on the inner side only, and on two nets of unequal length in both orders. The aggressor case of the link bench is not written yet (``plan:bench:aggressor``).
   * - DR16
     - The DC termination belongs to no cell, so a shipped cell could have none and the first bit after a long idle starts from about 0.8 V of difference.
     - high
     - The termination is part of the input of ``jl_rep_low_*``, ``jl_rep_share_*`` and ``jl_rx_*``, and no bench adds one. The link bench sends single bits after a long idle at each level.
     - ``jl_rep_low_1`` carries a ``rhigh`` termination between ``A`` and ``A_N`` in its schematic and layout (20 kohm until commit 03908ff, 3.9 kohm from commit e33bf42), and ``signoff``'s lvs matches it. The idle cases of the ``jl_rep_low_1`` link count in ``low_lost_bits``, which passes at tt and ss 125 C, and ``low_lost_bits_85``, which the resized cell passes. The 10 us run of DR22 held the levels of a long idle on the 20 kohm cell and again on the resized one.
   * - DR17
     - The flow's repair steps can put a kit buffer on one line of a low-swing pair, where it draws static current and may not switch, and DRC, LVS and timing all pass.
     - high
     - Every pair net is ``dont_touch`` before the first repair step, and a project check fails the block if a pair net reaches any cell but a jibeline repeater, receiver or split cell, or a block pin.
     - ``jl_lanes`` marks its pair nets and lane cells ``dont_touch`` before floorplanning, and ``make blockcheck`` runs the pair-net check on the final netlist (56 pair nets, no fault). ``tests/test_pairnets.py`` fails a kit buffer on one line of a pair and passes the same buffer on a logic net.
   * - DR18
     - Thirty pass/fail samples at tt can't show that receivers work, and the repeater front end has the same exposure with no row.
     - high
     - The input offset of each of 200 samples is measured for ``jl_rx_1`` and the front end of ``jl_rep_low_1`` at ss hot and cold, and the link runs with that offset at every front end in each sense with no bit lost.
     - For the front end of ``jl_rep_low_1``, the bench ``offset`` (``benches/offset.sp``) gives each of 200 samples' offset at ss 125 C and ss 85 C, and the locked row ``low_offset`` passes with mean plus and minus three standard deviations from -10.80 mV to 10.46 mV against 36 mV (document Study, section Front-end offset). ``tests/test_offset.py`` holds the search on planted offsets of 7.3 mV and -12.6 mV. The link with 10.8 mV at every front end loses 16 bits at ss 85 C in each sense and none at ss 125 C (``python -m jibeline.bench.offset link``, outside CI), so the offset lost-bits row, which comes with the receiver, would fail (``plan:row:offset_lost_bits``). ``jl_rx_1`` is not drawn (``plan:row:receiver_offset``).
   * - DR19
     - OpenROAD's global router skips a net that already carries wires, so a pre-drawn bus leaves every low-swing pin open, and later steps can move cells under it.
     - high
     - A project script draws the whole route of each low-swing net as special wiring, after the end cells are placed ``FIRM`` and ``dont_touch``. Note that ``global_connect`` skips a ``dont_touch`` instance, so the end cells must be marked after the power grid step has joined their supply and bias pins.
     - LVS of the routed block in ``signoff run``. In the clean-clone CI run of commit 25e3f3a the routed check matched 168 devices and found no DRC violation with the shielded routes drawn by ``block/routes.tcl`` as special wiring. The lane cells are ``dont_touch`` from the floorplan on, and ``block/pdn.tcl`` lifts it only around its ``global_connect``. The shield check fails a low-swing net that carries the router's wiring.
   * - DR20
     - Preconditioned low-swing arcs differ from ``signoff``'s re-simulation from DC by 36% to 109%, against an allowed 5%.
     - high
     - Low-swing arcs are characterised from DC with the receiving cell's termination as the cell's ``fixture``, and preconditioning is for benches only.
     - The arcs check on ``jl_rep_low_1`` at both corners. Its arcs are characterised from DC with the next cell's termination (``rhigh``, 3.9 kohm from commit e33bf42) as the ``fixture``, and every delay, slew, energy and leakage item passes. The input capacitance items can't be judged by ``signoff`` on a terminated input and stand as a ``tool:`` row, with ``tests/test_characterise.py`` holding the characteriser's figure on a terminated stand-in.
   * - DR21
     - A shield with no vias of its own is ``VSS`` by name only, so it floats and passes about 0.22 V of differential to the pair.
     - high
     - Each shield is tied to ``VSS`` at both ends and at most every 50 um. The shield check fails on a piece with ties further apart, and the aggressor bench models the shield as a resistive line tied at that interval.
     - The shield check in ``make blockcheck``. It traces each tie from the shield down to a ``VSS`` Metal1 rail and reports a shield piece with ties more than 50 um apart, fewer than two ties or an end more than 5 um from its tie. On ``jl_lanes`` the ties stand at most 45 um apart and none is reported. The fault ``shield_ties_removed`` keeps only the end ties of the 1 mm segment, and the check fails on it with two pieces. ``tests/test_shields.py`` holds ties 50 um and 51 um apart and a stack without its Via1. The aggressor case is not written yet (``plan:bench:aggressor``).
   * - DR22
     - An idle case simulated over 10 us takes minutes per segment, so twelve of them do not fit CI.
     - medium
     - Idle cases start from ``.op``, which the in-cell termination makes the idle state, and run a short transient. One 10 us run outside CI confirms the two agree.
     - The idle cases of the link bench start from ``.op`` and run 16 bits. ``make idle`` at commit e9dd79f held each level for 10 us before the single bit on the extracted ``jl_rep_low_1`` link on 2 mm at 0.5 Gb/s, at tt and ss 125 C. Delay, swing, the level before the bit and the lost bits agreed with the start from ``.op`` to 0.1 ps and 0.1 mV (document Study, section Long idle). ``make idle`` on the resized cell, on the tree of commit e33bf42 at the 12.5 ps step, agreed to the same 0.1 ps and 0.1 mV. ``tests/test_idle.py`` holds the idle decks, and a 0.2 us idle of ``jl_rep_full_1`` against its start from ``.op``, in CI.
   * - DR23
     - ``signoff`` can't judge the mean plus five sigma, and an offset inserted at the pins reaches the front end only in part because the termination sits between.
     - medium
     - The offset rows print each sample's offset with ``samples = 200`` and ``statistic = "3sigma"``, limited to 0.6 times the minimum swing. The offset link run searches the inserted source until the front end's own inputs show the offset.
     - The bench ``offset`` prints one offset for each sample, and the row ``low_offset`` takes ``samples = 200`` and ``statistic = "3sigma"`` against 36 mV, 0.6 times the 60 mV of ``low_swing_85``. The offset link run scales the source in series with each true input until the pins of the first measured cell move by the offset within 0.05 mV; 23.4 mV to 24.2 mV of source gave 10.8 mV at the pins, about 45%. ``tests/test_offset.py`` holds that search on a divider whose share the test sets, in each sense. The receiver's row waits for ``jl_rx_1`` (``plan:row:receiver_offset``).
   * - DR24
     - One low-swing Liberty file can't serve both level classes, because its thresholds lie above the whole swing of ``jl_rep_half_1``.
     - high
     - One Liberty file per level class, each with its thresholds inside its own swing.
     - The full-swing and double-drop classes have their own files (``jibeline_<corner>.lib`` and ``jibeline_low_<corner>.lib``). The second round of the sizing study sets the single-drop file's slew thresholds at 10% and 20% of ``VDD`` and its delay threshold at 15%. They lie at least 76 mV inside the share cell's static levels at tt and ss 125 C and at least 60 mV inside 0 V to 0.3 V (document Study, section Proposed rows and Liberty thresholds). The arcs check on ``jl_rep_half_1`` and ``jl_rep_share_1`` waits for those cells (``plan:cell:jl_rep_half_1``, ``plan:cell:jl_rep_share_1``).
   * - DR25
     - A lane of ``jl_rep_half_1`` into a double-drop receiver signs off dead, because the complementary front end never switches on the single drop's levels.
     - medium
     - Each pin has a level class, and the pair-net check fails when a receiver does not accept its driver's class.
     - ``tests/test_pairnets.py``, where a single-drop driver (``jl_rep_half_1``) into ``jl_rep_low_1`` fails and into ``jl_rx_1`` passes, and a double-drop driver into ``jl_rep_full_1`` fails. The classes are the table ``LEVELS`` of ``jibeline/library.py``.
   * - DR26
     - The bench budget does not hold the rows of the low, half and share links with their aggressor and offset cases.
     - medium
     - The bench stage gets 20 minutes on 2 cores, and the runs are counted before each row is added.
     - The document Study, section Bench runs and time, counts the link bench's runs of each condition. ``make signoff`` prints each condition's run time after the verdict, and ``.ci/run`` prints every stage's time. In the clean-clone run of ``.ci/run`` at commit c85e0c4 on 2 cores, with the resized ``jl_rep_low_1`` and at the converged steps of DR29, the bench's 63 ngspice runs took 1576 s of run time, 788 s on the two cores against the 1200 s that 20 minutes on 2 cores allow, the ``spec`` check took 924 s, and the whole run took 26 minutes against 60 (1451 s, 725 s and 26 minutes at commit e3c896d). With the row ``low_offset_lost_bits`` the stage is over its budget (DR35).
   * - DR27
     - The bias-set swing needs a termination that the plan did not give the half cell, because with no current in the drop the high level rises at ss -40 C.
     - medium
     - ``jl_rep_half_*`` carries the termination, and the replica's resistor equals it in type and value.
     - The half link with ``jl_rep_half_1`` as its receiving cell and ``VBN`` from ``jl_bias_1``. Not covered yet (``plan:cell:jl_rep_half_1``, ``plan:cell:jl_bias_1``, ``plan:row:bias``).
   * - DR28
     - The link bench's delay is wrong once a link's latency passes two bits, because it pairs each crossing with the next far-end crossing of the same sense, which then belongs to an earlier edge. ``low_delay_ratio`` at ss 125 C read about 1.28 where it is about 1.6.
     - high
     - Each edge is followed from tap to tap by its bit's index.
     - ``jibeline.bench.linkmeasure`` labels each source crossing with its bit's index and follows it through the input of every cell to the far end, and an edge that never arrives is counted in ``lost_edges``. ``tests/test_edges.py`` holds the measure on written waveforms at 1.9, 2.1 and 3.5 bits of latency, with rising and falling edges of unequal delay in both orders, with an isolated bit that vanishes at the third tap, against a hand calculation, and with a missing or garbled waveform. The rows were run again with ``signoff run --only spec`` at commit 91a6793. ``low_delay_ratio`` reads 1.47 at tt and 1.58 at ss 125 C, so it fails and stands in ``signoff/pending`` (document Study, section Low-swing link on extracted layout).
   * - DR29
     - The bench's figures have not converged at a largest step of a twentieth of a bit.
     - medium
     - The bench's step comes from a convergence run (2 mV of swing, 1% of delay and energy).
     - ``make converge`` at commit 5938212 halved the step from 100 ps to 6.25 ps on the extracted ``jl_rep_low_1`` link at the operating point at tt and ss 125 C. Every halving from 12.5 ps holds, and the bench's step is 12.5 ps (document Study, section Time step). ``tests/test_converge.py`` holds the judge just inside and just past each tolerance. The full-swing pairs run at 25 ps, the step from which their own convergence runs hold. In the clean-clone run of ``.ci/run`` at commit e3c896d on 2 cores the link bench took 1451 s of ngspice time, 725 s on the two cores, inside the 1200 s that the 20 minutes on 2 cores allow (DR26).
   * - DR30
     - A study schematic does not predict the drawn cell, because the study used about 2 um fingers, an ideal termination and no driver cell.
     - high
     - Study schematics use the template's fingers, the kit's ``rhigh`` at the corner and a driver cell, and state the output stage's source impedance beside the bit time.
     - ``study/jl_rep_low_cell.spice`` is ``jl_rep_low_1`` in its own form: the template's fingers, the kit's ``rhigh`` at the corner's ``res``, and on the link bench a driver cell and the 12.5 ps step. ``make trade`` (``jibeline/study/trade.py``, ``tests/test_trade.py``) gives each drop's source impedance beside the far-end level after runs of 1, 2, 3 and 7 bits, on the tree of commit bdb738a (document Study, section Resizing jl_rep_low_1). The resized cell (3.9 kohm, front end 3/6/6/12 um, switches 4/8 um, drops 74/148 um) has 1.24 kohm of source impedance at ss 125 C, 1.06 ns on the line against a bit of 2 ns (3.34 kohm and 2.85 ns before). Its extracted link meets ``low_swing``, ``low_swing_85``, ``low_lost_bits_85`` and ``low_delay_ratio`` in the ``signoff`` run at commit e33bf42, ``low_swing_85`` by 0.6 mV; the schematic form was 5.4% faster at ss 125 C and held 6.5 mV more at ss 85 C.
   * - DR31
     - The slow corner's wire has a worst-case resistance but the typical capacitance, while the locked slow corner names ``cap = "wcs"``.
     - medium
     - The ladder takes the corner's capacitance as well as its resistance.
     - ``make wire`` writes a worst-case capacitance, OpenRCX's figure times the ratio of Magic's ``hrhc`` style to its typical style (1.104 for coupling, 1.137 to the substrate), and the benches read the corner's ``cap``. ``tests/test_wire.py`` holds one line's load on 2 mm at ``wcs`` (853.0 fF) within 3% of the kit's own max over nom OpenRCX rules (852.6 fF). The slow rows were run again on it at commit 91a6793 (DR28).
   * - DR34
     - The offset row does not bound a repeater's offset, and no bench can hand its figure to the link. The extracted ``jl_rep_low_1`` link lost 8 bits at ss 85 C with 5.4 mV at every front end, a sixth of the 36 mV that ``low_offset`` allowed.
     - high
     - A repeater's offset limit is a tenth of its minimum swing (6 mV for ``jl_rep_low_1``), and the offset lost-bits row puts that limit at every front end, once in each sense, at every temperature of the offset row.
     - The locked rows ``low_offset`` (at most 6 mV) and ``low_offset_lost_bits``. The bench ``link`` runs the extracted ``jl_rep_low_1`` link with the offset that its command states at every front end, once in each sense, at ss 85 C and ss 125 C, and ``tests/test_link.py`` holds the stated offset equal to ``low_offset``'s limit in the locked specification and the figure as the larger count of the two senses (document Study, section Front-end offset). The ``signoff run`` on the tree of commit 2230621 gave -10.79 / +10.45 mV and 13 lost bits at ss 85 C, and -10.65 / +10.32 mV and no lost bit at ss 125 C, so both rows fail and stand in ``signoff/pending``. The front-end trade on clones of the extracted cell (``make frontend_extracted`` on the tree of commit 399452f, document Study, section Front-end trade on extracted clones) found the extracted link keeping its bits with at most 4 mV at every front end at ss 85 C, and no setting of the trade passing both rows; the cell is not resized yet.
   * - DR35
     - The bench stage is over its budget. The link bench took 1050 s and the offset bench 314 s to 329 s on 2 cores in clean-clone runs, against 1200 s, and one link command runs every link of a point in series, so a fault re-runs all of them.
     - high
     - A search stops at a tenth of its row's margin, links that rows read at one point run as separate benches, and a stage over budget is an unmet figure in ``signoff/pending`` with no row added until it fits.
     - The offset deck sweeps in steps of 0.5 mV, under a tenth of ``low_offset``'s margin, at less than half the bisection's time, and the pin search stops within 0.05 mV. The rows of ``jl_rep_full_1`` and the ``sg13g2_buf_4`` chain run in the benches ``full`` and ``kit``, so their points run beside the ``link`` bench's and the fault ``half_drive_baseline`` re-runs only its own link. The ratio rows keep ``jl_rep_full_2``, ``jl_rep_low_1`` and ``sg13g2_buf_8`` in one run, because no bench takes another bench's figure. The count also showed that the PRBS run's warm-up period was two fifths of its cost, and the bench now leads the measured period with the period's last 16 bits, which gave the same figures within 0.08% (document Study, section Bench runs and time). ``make signoff`` prints each point's runs and time. In the clean-clone run of ``.ci/run`` at commit 36c9624 on 2 cores the benches took 3319 s, 1660 s on the two cores, 1336 s of it for ``low_offset_lost_bits``, so the stage is over its budget and stands in ``signoff/pending`` (``plan:budget:bench``); that run shared the machine with five study runs. The ``link`` bench's point at ss 85 C then ran past ``signoff``'s 30 minutes a run in the CI run of commit 3add23d, and the bench now runs the links of a point side by side, each in a folder of its own (1065 s from start to end at ss 85 C in the loaded clean-clone run at commit c0b479a, where the serial run at commit 72d0a4b took 1103 s; the bench now counts its links' processor time as its run time).
