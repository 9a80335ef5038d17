Study
=====

Every figure of the library's low-swing claims is a ratio to a link that you can build from ``jl_rep_full_1`` or from the kit's own buffers. This document gives the reference wire that every bench uses and the full-swing baseline beside the kit's nearest buffer chain. The sizing of the low-swing and charge-recycling repeaters follows in later sections.

Reference wire
--------------

The reference wire is a shielded pair on Metal5. From bottom to top it holds a ``VSS`` shield, the true line, the complement line and a second ``VSS`` shield, all 0.20 um wide at 0.21 um spacing, which are the minimum width and the first spacing of the technology LEF. Nothing is drawn under the pair.

``make wire`` runs ``python -m jibeline.bench.wire``, which draws the four lines at 100 um and 200 um, extracts both with the kit's Magic set-up and takes the difference, so the end effects cancel. It then writes ``build/wire/m5_pair.toml``. Magic was chosen because ``signoff extract`` uses the same set-up for the cells, so the wire and the cells are extracted alike. klayout-pex would not add an independent figure here, because its engines are a wrapper around Magic, FasterCap (which this machine does not have) and a 2.5D engine that its authors describe as under development.

The hand estimate takes the resistance from the LEF's 0.103 ohm per square. Coupling is a sidewall plate over 0.21 um plus a half-circle fringe from each face, with a relative permittivity of 4.1 around Metal5. Capacitance to the substrate uses Sakurai's formula for the four lines taken together as one strip, 5.49 um above the substrate, and shares it out by the charge on a thin strip. The stack comes from the kit's ITF file. The OpenRCX pattern table of the platform (``Metal 5 OVER 0``, width 0.2 um, distance 0.21 um) gives the second method for the coupling.

The figures below are per micrometre of one line, from ``make wire`` at commit a194c30.

.. list-table:: Reference wire, one line of the pair
   :header-rows: 1

   * - Figure
     - Magic
     - Hand estimate
     - OpenRCX table
     - Ladder
   * - Resistance, typical (ohm/um)
     - 0.440
     - 0.515
     -
     - 0.440 (Magic)
   * - Resistance, ``wcs`` (ohm/um)
     - 0.515
     - 0.515
     -
     - 0.515 (Magic)
   * - Capacitance to the substrate (fF/um)
     - 0.0025
     - 0.0140
     - 0.0321
     - 0.0321 (OpenRCX)
   * - Capacitance to the shield (fF/um)
     - 0.231
     - 0.093
     - 0.118
     - 0.118 (OpenRCX)
   * - Capacitance to the partner (fF/um)
     - 0.231
     - 0.093
     - 0.118
     - 0.118 (OpenRCX)

Magic's resistance is the kit's sheet value over the drawn width, 0.088 ohm per square in its typical style and 0.103 ohm per square in its high-resistance style (``ngspice(hrhc)``), which equals the LEF. The ladder takes the high value at the corners whose ``res`` is ``wcs``.

At the corners whose ``cap`` is ``wcs``, the ladder takes the OpenRCX capacitances times the ratio of Magic's high-capacitance style (``ngspice(hrhc)``) to its typical style for the same component. The ratio is 1.104 for the shield and the partner, which is the kit's Metal5 sidewall coefficient ratio (58.661 over 53.129 aF/um), and 1.137 for the substrate. The substrate ratio is above the kit's area and perimeter coefficient ratios (1.091 and 1.100), because Magic leaves a line between neighbours only about 2% of its fringe. It is kept as extracted, because it agrees within 1% with the kit's own max over nom OpenRCX fringe ratio (1.130) and the substrate carries only about 9% of the load. Each line of the pair then sees 0.427 pF per millimetre at ``wcs``, 1.107 times the typical load. The table ``[wide]`` takes the same ratios.

A second method scales the platform's OpenRCX row by the kit's max over nom OpenRCX rules at the same width and distance, the coupling by 1.104 and the fringe by 1.130. On a 2 mm segment, one line with its partner switching the other way sees 853.0 fF in the ladder at ``wcs`` and 852.6 fF by the second method. ``tests/test_wire.py`` holds the two within 3%.

Note that the kit's max and nom OpenRCX rules carry the same sidewall coefficients as its Magic styles, so the second method holds the arithmetic of the ratio, not the size of the corner. The process specification (SG13G2 Process Specification, section Parasitic Capacitances and the Metal5 line width delta) spreads more widely: its Metal4 to Metal5 area capacitance runs from 54 to 82 aF/um2 about 68, and its Metal5 line width from 50 nm under to 34 nm over the drawn width about a target of 20 nm under. The hand estimate's coupling at the widest line, 0.234 um wide at 0.176 um spacing, is 1.33 times that at the target width, against the 1.104 that the ladder takes. The ladder follows the kit's extraction corner, and this wider spread is not modelled.

Magic's capacitances do not agree with either of the other methods. Magic 8.3.629 applies the kit's sidewall coefficient for Metal5 (53.129 aF/um over the spacing plus 0.021 um) in full, which gives 0.231 fF/um, 1.96 times the OpenRCX table and 2.48 times the hand estimate. Its fringe model then leaves the inner lines almost no capacitance to the substrate. The OpenRCX table and the hand estimate agree within a factor of 1.26 on coupling and 1.40 on the total to ``VSS``. The ladder therefore takes its capacitances from the OpenRCX table and its resistance from Magic. The comparisons of Magic's capacitances stay in ``tests/test_wire.py`` as listed misses, and the disagreement is open in ``signoff/pending`` (``plan:wire:magic_coupling``). Note that ``signoff`` extracts the cells with the same Magic set-up, so the cells' own wiring capacitance at minimum spacing may be high by a similar factor.

Because the two lines of the pair switch in opposite senses, each line sees 0.150 fF/um to ``VSS`` and twice 0.118 fF/um to its partner, 0.385 pF per millimetre in all. A single line between two shields, as the kit's buffer chain uses it, sees 0.268 pF per millimetre, so each line of the pair is 1.44 times as heavy.

The sizing study also uses the pair at twice the minimum spacing, with all three gaps at 0.42 um. The OpenRCX table gives no coupling at that distance, only a total of 0.0840 fF/um for each edge, so ``make wire`` splits that total between the neighbour and ground in the proportion of the hand estimate at 0.42 um (0.048 fF/um of coupling against 0.008 fF/um of ground for each edge). The result is 0.0238 fF/um to the substrate and 0.0720 fF/um each to the shield and the partner, written to the table ``[wide]`` of ``build/wire/m5_pair.toml``. Each line of the wide pair then sees 0.240 pF per millimetre with its partner switching the other way, 0.62 times the load at minimum spacing. The split is an estimate, but the load hardly depends on it, because the partner's share counts twice and the shield's once. A neighbour share of 81% instead of 86% would give 0.236 pF per millimetre.

Ladder and link bench
---------------------

``jibeline.bench.ladder`` writes a segment as 20 pi sections per millimetre, with the coupling capacitor between the two lines in every section. The single-line ladder of the kit chain puts the partner's capacitance to ``VSS``, because in its place lies a third shield.

``jibeline.bench.link`` builds a link of four segments. An ideal source with 50 ps edges drives a driver cell of the link's own kind on its own supply, which drives the first measured cell through a segment of its own, so every measured cell sees the link's levels and edges. Each measured cell drives one segment, and a fifth cell on its own supply loads the last segment. The source sends three periods of a PRBS7 (127 bits). The first period warms the link up, the second is measured and the third carries the last measured bits to the far end.

.. list-table:: Figures of the link bench
   :header-rows: 1

   * - Figure
     - Measured as
   * - Energy per bit
     - charge drawn from the measured ``VDD`` over the second period, times ``VDD``, divided by 127. The first four cells are on that supply.
   * - Wire, cells and static parts
     - the wire part is the charge into each segment's capacitance, taken from ammeters at both ends of every line, times ``VDD``. The static part is the supply current at the DC operating point. The cells' part is the rest.
   * - Delay per segment
     - the time from an edge's pair crossing at the far end of the first segment to the same edge's crossing at the far end of the fourth, divided by three, averaged over the edges of the measured period; the slowest edge is reported beside it
   * - Edges lost
     - edges of the measured period that never reach the far end
   * - Worst swing
     - the least far-end difference half a bit after each crossing, in the sense of the new bit
   * - Sampling window
     - the widest run of sampling phases, in steps of a hundredth of a bit within one bit either side of the median latency from the source, at which no case of the link loses a bit
   * - Bits lost
     - far-end samples whose sign differs from the bit sent, once a bit at the centre of the sampling window (at the phase with the fewest lost bits where no phase loses none), counted in the PRBS period and in each idle case
   * - Idle cases
     - a single bit after three bits at each level, started from the DC operating point, with its own lost bits, the delay of its slower edge and its worst swing

A single line is compared with an ideal complement, so its difference is twice its voltage less ``VDD`` and full swing reads as ``VDD`` for either kind of link.

Each edge is followed by its bit's index. The source's crossings are labelled with the index of the bit that each one starts, and the edge is then followed from the source to the input of cell 0 and on to the far end of each segment in turn. At each tap the edges keep their order, and an edge takes only a crossing of its own sense that comes after it passed the previous tap. Of the matchings that follow the most edges, the one with the least total delay is taken, so a pulse that vanishes loses its own two edges and no later edge is moved onto an earlier edge's crossing. A hop between two taps is one segment and a cell, and while it takes less than two bits no edge can take a later edge's crossing, whatever the link's whole latency. A hop of two bits or more (over 4 ns a segment at 0.5 Gb/s, where a link already loses bits) can shift its last edges onto the crossings of edges two earlier where the waveform ends before they arrive, which ``tests/test_edges.py`` lists as a miss (``plan:bench:long_hop``). The delay therefore holds at any latency. The first bench paired each crossing after the first segment with the next far-end crossing of the same sense, which belongs to an earlier edge once the three segments take more than two bits (review finding DR28). ``tests/test_edges.py`` holds the measure on written waveforms with 1.9, 2.1 and 3.5 bits between the first tap and the far end, with rising and falling edges of unequal delay in both orders, with an isolated bit that vanishes at the third tap, and against a hand calculation (3.5 bits of 2 ns over three segments give 2333.3 ps a segment). The worst swing is sampled half a bit after each edge's own far-end crossing, or after the median latency where an edge never arrived.

Time step
~~~~~~~~~

The bench's largest time step is 12.5 ps for the low-swing link and the kit chains and 25 ps for the full-swing pairs. ``make converge`` runs the extracted ``jl_rep_low_1`` link at the operating point (2 mm, 0.5 Gb/s) at tt and ss 125 C with every case of the bench, at largest steps from 100 ps down to 6.25 ps, and takes the largest step from which every further halving moves no figure by more than 2 mV of swing or 1% of delay and energy, and changes no count of lost bits or edges (review finding DR29). The tables below come from ``make converge`` at commit 5938212 on four workers, which took 1578 s, while the link sweep ran on four other cores. The first bench ran at 100 ps, a twentieth of a bit. From there the worst swing at ss 125 C moves 2.7 mV in the first halving, and the swing of the single bit after an idle at one moves 3.1 mV and 3.4 mV in the next two. At tt the mean delay moves by exactly 1.0% in the first halving and grows by 1.6% down to 6.25 ps. A step of 12.5 ps takes 2.4 to 2.6 times the ngspice time of 100 ps in that run.

.. include:: study/convergence.rst

The full-swing pairs were run the same way from 100 ps down to 12.5 ps at commit 2692ac4, while the link sweep ran: ``jl_rep_full_1`` on 0.5 mm at 1 Gb/s, the bench's fastest edges, and ``jl_rep_full_2`` at the operating point. Every halving from 25 ps holds for ``jl_rep_full_1`` and every halving from 50 ps for ``jl_rep_full_2``, so the full-swing pairs run at 25 ps. ``make converge`` repeats both runs. The ``sg13g2_buf_4`` chain on 0.5 mm at 1 Gb/s did not converge by 12.5 ps in the same run. Its delay and energy move by less than 1% from 25 ps, but its worst swing at ss 125 C moves 18 mV in the last halving (981.9 mV to 1000.2 mV), because the single line is still rising half a bit after its crossing. No row holds that swing, the kit chains run at 12.5 ps, and the figure stays open in ``signoff/pending`` (``plan:bench:kit_swing_step``). The ``sg13g2_buf_8`` chain at the operating point converged from 50 ps.

.. include:: study/convergence_full.rst

.. include:: study/convergence_full2.rst

``signoff run`` runs the bench as ``[[bench]] link`` on the extracted netlists. On 0.5 mm and 1 mm segments it runs ``jl_rep_full_1`` at the three points at which x1 loses no bit at ss (0.5 mm at 0.5 and 1 Gb/s, 1 mm at 0.5 Gb/s), at both corners and at ss at -40 C as an extra temperature, and the ``sg13g2_buf_4`` chain on 0.5 mm at the two corners. The rows ``full_lost_bits`` hold the lost bits of the full-swing link at 0 there, and the energy, delay and swing of the full-swing link and the kit chain's energy and delay are stretch rows. The kit chain ran at 1 mm and at -40 C too until commit 2692ac4, where no row took its figures. At the operating point, 2 mm at 0.5 Gb/s, it runs ``jl_rep_full_2``, ``jl_rep_low_1`` and the ``sg13g2_buf_8`` chain at both corners, ``jl_rep_low_1`` alone at ss 85 C and ``jl_rep_full_2`` alone at ss -40 C, as the locked rows ask. Section Low-swing link on extracted layout gives their figures and the bench's runs. After the verdict, ``make signoff`` prints the bench's run time for each corner and temperature.

``make linkstudy`` runs the whole sweep outside ``signoff``: the links of ``jl_rep_full_1``, ``jl_rep_full_2`` and ``jl_rep_low_1`` and chains of ``sg13g2_buf_2``, ``_4``, ``_8`` and ``_16`` at 0.5 mm, 1 mm and 2 mm and at 0.5 Gb/s and 1 Gb/s, at tt, ss 125 C, ss 85 C and ss -40 C. It writes ``doc/study/link_sweep.csv``, the tables below and the table of equations 6, 7 and 9. The tables come from ``make linkstudy`` with six workers at commit 2692ac4, which took 6169 s for 504 runs on six cores while a CI run held the other two. Every link of that sweep ran at a largest step of 12.5 ps. Since commit 908e281 the bench runs the full-swing pairs at 25 ps, which their convergence runs show moves none of their figures beyond the tolerances. After ``jl_rep_low_1`` was resized, its 72 runs were run again with ``python -m jibeline.bench.link sweep --link low --merge`` on the tree of commit e33bf42, which took 1797 s on four workers and replaced only that cell's rows of the table, and the tables were written again from it.

.. include:: study/link_tables.rst

Full-swing baseline
-------------------

At ss, ``jl_rep_full_1`` loses no bit on 0.5 mm segments at either rate and on 1 mm segments at 0.5 Gb/s, at 125 C and at -40 C. On 1 mm at 1 Gb/s it loses 21 of the PRBS's 127 bits and one bit in each idle case, and on 2 mm it loses 21 at 0.5 Gb/s and 35 to 40 at 1 Gb/s. The lost bits start as short bits. Each stage passes an isolated bit a little narrower, because its first edge starts from the rail and its second from a partial swing, and by the fourth segment the bit is gone. At tt the link works up to 2 mm at 0.5 Gb/s and loses 21 bits on 2 mm at 1 Gb/s. The first bench counted 37 to 54 lost bits at these points, because it sampled at a latency taken from crossings of other edges.

x1 is therefore meant for segments up to 0.5 mm at 1 Gb/s and up to 1 mm at 0.5 Gb/s. The drive variants ``jl_rep_full_2`` and ``jl_rep_full_4`` must take over on 1 mm at 1 Gb/s and on 2 mm. Note that this differs from the architecture's review, which found 4/8 um working on 1 mm at 1 Gb/s at ss. That probe did not use this extracted wire, and the ratios of the sizing study at 1 mm and 1 Gb/s need the x2 baseline.

The energy follows the wire. At 0.5 mm and 1 Gb/s the wire takes 86% of the link's 659 fJ per bit at tt, and the static part is below 0.01 fJ. The hand figure for the wire is 64 transitions in 127 bits, each charging one line of each of the four segments by 0.193 pF to ``VDD``, which gives 559 fJ per bit at tt against 565 fJ measured. ``tests/test_link.py`` holds this within 5% at tt on 0.5 mm, and holds the delay per segment within 5% of ngspice's own measure of a single step.

Kit buffer chain
----------------

The kit's nearest buffer is chosen by the sweep. Of the points at which the full-swing link loses no bit, a buffer is left out if its chain loses a bit at any of them, and the others are ranked by the mean magnitude of the log of their delay per segment over that of the full-swing link. ``sg13g2_buf_2`` loses bits at those points. ``sg13g2_buf_4`` is nearest, with its delay off by a factor of 1.12 on average (slower at 0.5 mm, faster at 1 mm), against 1.49 for ``sg13g2_buf_8`` and 1.96 for ``sg13g2_buf_16``. Its output stage (2.96 um NMOS, 4.48 um PMOS) is smaller than each inverter of ``jl_rep_full_1`` (4 um and 8 um), because one line between shields is 1.44 times lighter than a line of the pair. ``python -m jibeline.bench.link nearest doc/study/link_sweep.csv`` prints the ranking.

On one line of the same ladder, the ``sg13g2_buf_4`` chain takes 234 fJ per bit at tt and 205 fJ at ss 125 C on 0.5 mm at 1 Gb/s, against 659 fJ and 577 fJ for the full-swing pair, a ratio of 2.8. The pair pays for two lines and for a coupling capacitance that its partner doubles, which is the charge that a low-swing link must save.

Sizing of the low-swing repeaters
---------------------------------

No low-swing cell is drawn before its operating point and sizes are fixed. The sizing study runs schematics of the repeaters on the link bench and the reference ladder, at tt, at ss 125 C and at ss -40 C, over segment length (0.5 mm, 1 mm and 2 mm), bit rate (0.5 Gb/s and 1 Gb/s) and the pair's spacing (minimum and twice minimum). The schematics are kept with the study in ``study/`` and are not yet the cells' schematics.

``make sizing`` runs the whole study from the plan ``study/sizing.toml``. The plan gives each variant's nominal sizes and the sweeps that change one group of them. Nothing in it is random, because the PRBS7 is fixed. The figures below come from these runs on 7 or 8 workers:

* the sweep of 788 runs at commit a737299, which took 2165 s, with 7 rows that ngspice had not finished run again with ``--retry`` at commit b17dcc7;
* the sweeps of the single drop with a PMOS-input front end (``--only half_p`` and its tail and temperature sweeps, 130 runs on one worker) at commit d846b5e;
* the temperature sweeps at 2 mm and 0.5 Gb/s at commit 09702c1;
* the stage benches (``jibeline.study.sizing stages``, 192 runs) at commit da86cdf.

Every run of a study schematic starts its operating point with gmin stepping and has a conductance of 1 pS from each node to ground, because the first Newton step of the share cell meets a singular matrix. A run that ngspice does not finish stops the sweep. A link that is too slow for its far-end crossings to be matched is kept in the table as "not measured" and counts as losing every bit. The study counts each case's lost bits on its own, at the middle of each bit delayed by the case's median latency, without the link bench's search for an open window.

Schematics
~~~~~~~~~~

Every study cell has the pins ``A A_N Z Z_N VBN VDD VSS`` of ``jl_rep_full_1`` and the same sense (``Z`` follows ``A``). None of them uses ``VBN``.

.. list-table:: Study schematics
   :header-rows: 1

   * - Schematic
     - Front end
     - Output stage
   * - ``jl_rep_low_1``
     - two self-biased complementary amplifiers (NMOS and PMOS input pairs, both tails driven from the amplifier's own bias node) with swapped inputs, then a restoring inverter per line
     - the DesignCon paper's low-voltage inverter, with the NMOS drop (gate at ``VDD``) and the PMOS drop (gate at ``VSS``) between the switching devices and the output
   * - ``jl_rep_half_1``
     - as ``jl_rep_low_1``
     - NMOS drop on the pull-up only
   * - ``jl_rep_half_p_1``
     - two PMOS-input amplifiers with an NMOS mirror load and a tail whose gate is at ``VSS``
     - NMOS drop on the pull-up only
   * - ``jl_rep_share_1``
     - as ``jl_rep_low_1``
     - as ``jl_rep_low_1``, each stage gated by an enable through a NAND and a NOR, with two NMOS share devices between ``Z`` and ``Z_N``
   * - ``jl_rep_share_tg_1``
     - as ``jl_rep_low_1``
     - as ``jl_rep_share_1`` with transmission gates (PMOS twice the NMOS) as share devices
   * - ``jl_rep_share_cut_1``
     - as ``jl_rep_low_1``
     - as ``jl_rep_share_1`` with the share devices' gates tied to ``VSS``, which gives the energy of the control alone
   * - ``jl_rep_full``
     - none
     - the full-swing baseline at any drive, two crossed inverters as in ``jl_rep_full_1``

Every receiving cell carries a resistor between ``A`` and ``A_N`` as its DC termination. In the study it is an ideal resistor with the temperature coefficients of the kit's ``rhigh``, because the ``rhigh`` model's internal nodes stopped the operating point of the share cell. The cell will draw it in ``rhigh``, whose corner spread the study does not include.

In the share cell, the data of each line passes a guard delay, a share delay and a second guard delay, each a chain of four inverters. The share delay uses a channel length ``ldly`` to set the pulse. The enable falls on the first data edge and rises only after the second guard delay has passed the delayed data, so each output stage is off before a share device opens and stays off until after it closes. The two NOR gates of the DesignCon paper make the pulses, one for each sense. The data that the stages drive changes while they are off.

Full-swing baseline
~~~~~~~~~~~~~~~~~~~

For each point the study takes the smallest full-swing drive of x1 (4/8 um), x2 (8/16 um) and x4 (16/32 um) that loses no bit in any case at any of the three conditions. The schematic x1 matches the extracted ``jl_rep_full_1`` (1192 fJ against 1200 fJ per bit at tt on 1 mm at 1 Gb/s, and 59 bits lost at ss on the same point in both). x1 serves 0.5 mm at both rates and 1 mm at 0.5 Gb/s. x2 is needed on 1 mm at 1 Gb/s and on 2 mm at 0.5 Gb/s. No drive up to x4 serves 2 mm at 1 Gb/s on the pair at minimum spacing, so that point has no ratios. On the wide pair x1 serves every point but 2 mm at 1 Gb/s, where x4 is needed.

Front end
~~~~~~~~~

The front-end bench drives one amplifier and its restoring inverter from a pair at a given common mode. It reports the DC gain at zero difference, the delay from a 100 mV step of the difference to the restoring inverter's output, and the supply current.

The self-biased complementary amplifier holds a gain of 14 to 16 for common modes from 0.45 V to 0.6 V at tt and at ss 125 C, with step delays of 290 ps to 710 ps. At 0.3 V it has no gain at any condition. Its NMOS pair is off there, so the bias node rises to ``VDD`` and turns its own PMOS tail off. At ss -40 C its step does not pass at most common modes, because ``VT,n`` plus ``abs(VT,p)`` (1.17 V at the operating point) exceeds 1.08 V and every device of the amplifier sits below threshold at mid-rail. The PMOS-input amplifier has a gain of 6.6 to 11 from 0.3 V to 0.5 V at all three conditions, with step delays of 650 ps to 1.7 ns. It does not switch at 0.75 V at tt or from 0.6 V up at ss.

No front end of the study holds its gain for common modes from 0.4 V to 0.75 V at both corners, so the requirement is not met. Each cell therefore takes the front end that suits its own levels. The double drop sits near 0.54 V at ss 125 C and takes the complementary amplifier, and the single drop sits near 0.3 V and takes the PMOS-input amplifier. A replica-biased NMOS pair was not built. At a 0.4 V common mode its input pair would sit below threshold, because ``VT,n`` at the operating point is 0.52 V to 0.57 V at ss.

Output stage and equation 6
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The operating-point bench holds one cell at one level on a 1 mm segment into a second cell and reads the far-end levels and the drop devices' threshold voltages at that operating point. Equation 6 of the DesignCon paper, recomputed with those thresholds, gives 157 mV at tt, 45 mV at ss 125 C and no swing at ss below about 75 C. The static swing that the cell holds is larger (312 mV, 248 mV and 85 mV at tt, ss 125 C and ss -40 C), because the 64 um and 128 um drop devices carry the termination's 4 uA to 16 uA below threshold. The worst swing half a bit after a crossing is smaller again, because the last part of each transition runs through a drop device near cut-off.

The drop devices set the swing at ss. On 1 mm at 1 Gb/s at ss 125 C, drops of 16/32 um lose 16 bits, 32/64 um keep 34 mV, 64/128 um keep 126 mV and 128/256 um keep 159 mV for 40% more energy. The review's finding that the drops must be about 8 times the first estimate (DR1) holds. The switching devices matter less. 4/8 um keep 105 mV and 16/32 um keep 132 mV for 17% more energy than 8/16 um. A smaller front end (2/4/4/8 um) keeps 139 mV with 22% less static current, but it is slower and the margin at other points is not known beyond this sweep, so the nominal front end stays at 4/8/8/16 um.

Most of a low-swing cell's energy is its own. At tt on 2 mm at 0.5 Gb/s, the wire takes 514 fJ of the link's 1584 fJ per bit, the cells' switching 730 fJ and the static current 340 fJ. The node between each switching device and its drop device swings almost rail to rail on each edge with the diffusion of a 64 um or 128 um device on it, and each restoring inverter drives 24 um of switch gates.

Termination
~~~~~~~~~~~

Without a termination (10 Mohm in the table) the first bit after an idle run is lost at ss 125 C on every length and at tt on 2 mm, because the lines creep apart and the first edge starts from a larger difference. With 20 kohm (about 16 uA per cell at tt) no idle bit is lost wherever the PRBS loses none. 40 kohm and 80 kohm hold the idle bit up to 1 mm too, but the swing at ss 125 C on 1 mm falls to 90 mV and 50 mV. 10 kohm keeps about the same swing for 53% more static current. The termination stays at 20 kohm.

Temperature and the single drop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss the double drop holds its swing only when hot. On 2 mm at 0.5 Gb/s its worst swing is 135 mV at 125 C and 73 mV at 85 C, and it loses bits from 50 C down. On 1 mm at 1 Gb/s it keeps 20 mV at 85 C and loses bits from 50 C down. The review's probe saw the same collapse (DR5).

The single drop with the complementary front end loses bits from 50 C down too, although its static swing stays above 530 mV, because that front end fails at its 0.3 V common mode when cold. With the PMOS-input front end the single drop loses no bit in any case from -40 C to 125 C, on every point but 2 mm at 1 Gb/s at ss, and its worst swing stays at 428 mV or more on 2 mm at 0.5 Gb/s. A single-drop variant is therefore needed as the robust cell, and it takes the PMOS-input front end.

Charge recycling
~~~~~~~~~~~~~~~~

The share-timing bench drives one share cell on one segment into a low-swing cell and sends one edge after the DC state. It reports the pulse width, the share time constant (the pulse width over the log of the near-end difference's fall across the pulse), how much of the difference was equalised, and how long the stage is off before the pulse opens and after it closes.

With a 16 um NMOS share device and ``ldly`` of 0.5 um, the time constant at ss 125 C is 0.80 ns on 0.5 mm and 1.0 ns on 1 mm, and the 1.1 ns pulse covers only 1.1 to 1.4 time constants. A pulse of 2.5 time constants would take 2 ns to 2.5 ns, a whole bit at 0.5 Gb/s. The transmission gate does a little better (0.63 ns to 0.78 ns at ss 125 C). At ss -40 C no share device conducts (6% equalised for the NMOS, 15% to 18% for the transmission gate), because the lines sit near 0.55 V and the devices are below threshold. Widening the NMOS to 64 um loads the NOR gates so much that the stage's enable returns 13 ps to 24 ps before the pulse closes, which breaks the order of disable, pulse and enable. Every other setting keeps the stage off for 55 ps to 320 ps on both sides of the pulse.

The share energy table compares each share cell with the low-swing cell and with the same share cell with its share gates tied off. The energy recovered is what the cut cell draws beyond the share cell, plus the share gates' own charge from the gate bench (17 fJ to 23 fJ per 16 um pulse). The wire part of the bench can't give it, because it counts the charge that the share device moves between the lines as charge into the wire. At tt the share devices recover 64 fJ to 135 fJ per bit, close to half the low-swing wire energy (143 fJ on 1 mm), and their gates cost 46 fJ to 90 fJ. The control gates and delay chains cost 318 fJ to 343 fJ per bit, so every share cell takes 1.18 to 1.30 times the low-swing link's energy. At ss 125 C every share cell loses bits on 1 mm at 0.5 Gb/s, and at ss -40 C every one loses more than 60 bits. At 1 Gb/s the share cell loses 64 bits at tt.

No share path of the study saves energy at either corner. Its pulse can't reach 2.5 time constants inside a bit at ss, and its control costs more than the wire energy that a perfect share would recover. The second round builds the share cell on the single drop (section Charge recycling on the single drop).

Equations 7 and 9
~~~~~~~~~~~~~~~~~

Equation 7 charges the lines from a supply equal to the swing. Here the charge comes from ``VDD``, so each transition draws C Vswing VDD, and equation 9 halves it. C is one line of the pair with its partner switching the other way (0.385 pF per millimetre of the ladder), and the swing is the static swing from the operating-point bench. With 64 transitions in 127 bits over four segments, C Vswing VDD gives 146 fJ and 291 fJ per bit at tt on 0.5 mm and 1 mm at 0.5 Gb/s, against 149 fJ and 285 fJ measured in the low-swing link's wire part. At ss 125 C it gives 104 fJ and 208 fJ against 105 fJ and 200 fJ. The table below gives both equations per transition beside the measured wire energy.

Against the baseline and the kit chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The low-swing link saves energy only where the wire dominates. On 0.5 mm it takes 1.27 to 1.75 times the baseline's energy. On 2 mm at 0.5 Gb/s it takes 0.66 times the baseline's energy at tt and 0.56 times at ss 125 C, at 1.32 and 1.37 times its delay. The single drop with the PMOS-input front end takes 0.96, 0.88 and 0.83 times the baseline's energy at tt, ss 125 C and ss -40 C on that point, at 1.04 to 1.18 times its delay, because its 0.6 V swing charges the wire with about half the full-swing charge while its front end draws 40 uA to 60 uA per cell.

No low-swing link of the study breaks even with the ``sg13g2_buf_4`` chain on one line of the same ladder. The low-swing link's switching energy without any static current already exceeds the kit chain's whole energy at every point where it loses no bit (1244 fJ against 800 fJ per bit at tt on 2 mm at 0.5 Gb/s), so there is no static current per repeater at which it breaks even. The low-swing link's own static current is 28 uA to 35 uA per repeater. The break-even table takes the kit chain from the link sweep at commit e9dd79f, whose links have a driver cell, and there the ``sg13g2_buf_4`` chain loses 16 bits on 2 mm at ss. Against the kit chain of the earlier link sweep at commit a194c30, driven by the ideal source, the kit energy ratio of the low-swing link was 1.96 at tt and 1.77 at ss 125 C on 2 mm at 0.5 Gb/s. Section Low-swing link on extracted layout gives the figures of the drawn cells.

Operating point
~~~~~~~~~~~~~~~

The library's operating point is a 2 mm segment at 0.5 Gb/s on the shielded pair at minimum spacing, with ``jl_rep_full_2`` as the full-swing baseline. It is the point at which the low-swing link saves most against the baseline (0.56 to 0.66 times its energy) at the least delay penalty (1.32 to 1.37 times), and the double drop keeps its swing at ss from 85 C to 125 C there. On 1 mm at 1 Gb/s it saves less (0.71 to 0.83) at a larger delay penalty (1.77 to 1.99), on 0.5 mm it saves nothing, and no link of the study serves 2 mm at 1 Gb/s at ss. The wide pair lowers the wire's share of the energy, so its ratios are worse at every point but 2 mm at 1 Gb/s, and it takes about 44% more routing width. The minimum spacing stays.

``jl_rep_low_1`` keeps the DesignCon paper's double drop. Its datasheet states ss only from 85 C to 125 C. The robust cell is the single drop with the PMOS-input front end, built as ``jl_rep_half_1`` (``jl_rep_half_p_1`` in the study), which holds more than 400 mV of swing from -40 C to 125 C. Charge recycling is not built.

.. list-table:: Sizes at the operating point (W/L in um), after Table II of the DesignCon paper
   :header-rows: 1

   * - Cell
     - Section
     - Transistor
     - Size
   * - ``jl_rep_full_2``
     - inverter
     - NMOS, PMOS
     - 8/0.13, 16/0.13
   * - ``jl_rep_low_1``
     - termination
     - resistor ``A`` to ``A_N``
     - 20 kohm
   * -
     - amplifier (two)
     - NMOS pair, PMOS pair
     - 4/0.13, 8/0.13
   * -
     -
     - NMOS tail, PMOS tail
     - 8/0.13, 16/0.13
   * -
     - restoring inverter
     - NMOS, PMOS
     - 1/0.13, 2/0.13
   * -
     - switching devices
     - NMOS, PMOS
     - 8/0.13, 16/0.13
   * -
     - drop devices
     - NMOS, PMOS
     - 64/0.13, 128/0.13
   * - ``jl_rep_half_1``
     - termination
     - resistor ``A`` to ``A_N``
     - 40 kohm
   * -
     - amplifier (two)
     - PMOS pair, NMOS mirror
     - 4/0.13, 2/0.13
   * -
     -
     - PMOS tail, gate at ``VSS``
     - 2/1
   * -
     - restoring inverter
     - NMOS, PMOS
     - 1/0.13, 2/0.13
   * -
     - switching devices
     - NMOS, PMOS
     - 8/0.13, 16/0.13
   * -
     - drop device
     - NMOS
     - 32/0.13

Proposed specification
~~~~~~~~~~~~~~~~~~~~~~

Each number below is proposed for the architecture's sign-off table at the operating point (2 mm, 0.5 Gb/s, minimum spacing) and is locked into the specification afterwards. Each limit leaves a margin below the worst figure measured by the study, because the cells' extracted layout will add wiring capacitance. The runs are those listed at the top of this section.

.. list-table:: Proposed rows
   :header-rows: 1

   * - Row
     - Proposed limit
     - Measured in the study
   * - low swing, ``link.low_swing_mv``
     - at least 60 mV at tt, at ss 125 C and at ss 85 C, the lowest temperature of ``jl_rep_low_1``'s datasheet
     - 201 mV, 135 mV and 73 mV
   * - half swing, ``link.half_swing_mv`` (a new row for ``jl_rep_half_1``)
     - at least 350 mV at tt, at ss 125 C and at ss -40 C
     - 608 mV, 486 mV and 428 mV
   * - share swing, ``link.share_swing_mv``
     - no row, because the share cell is not built
     - every share cell loses bits at ss
   * - low energy, ``link.low_energy_ratio``
     - at most 0.75 over ``jl_rep_full_2``
     - 0.66 at tt, 0.56 at ss 125 C
   * - half energy, ``link.half_energy_ratio``
     - at most 1.05 over ``jl_rep_full_2``
     - 0.96 at tt, 0.88 at ss 125 C, 0.83 at ss -40 C
   * - share energy, ``link.share_energy_ratio``
     - no row
     - 1.18 to 1.30 over the low-swing link at tt
   * - low delay, ``link.low_delay_ratio``
     - at most 1.5 over ``jl_rep_full_2``
     - 1.32 at tt, 1.37 at ss 125 C
   * - half delay, ``link.half_delay_ratio``
     - at most 1.3 over ``jl_rep_full_2``
     - 1.15 at tt, 1.18 at ss 125 C, 1.04 at ss -40 C
   * - share delay, ``link.share_delay_ratio``
     - no row
     - 2.2 to 3.0 times the low-swing link's delay at tt
   * - lost bits, ``link.lost_bits``
     - 0 for each link in the PRBS and both idle cases
     - 0 for ``jl_rep_full_2``, ``jl_rep_low_1`` (tt, ss 125 C, ss 85 C) and ``jl_rep_half_1`` (tt, ss 125 C to -40 C)
   * - kit energy, ``link.low_kit_energy_ratio``
     - stretch, no limit
     - 1.96 at tt, 1.77 at ss 125 C
   * - receiver offset, ``rx.offset_mv`` and ``rep.offset_mv``
     - mean plus and minus three standard deviations within 36 mV for the front end of ``jl_rep_low_1`` and within 210 mV for ``jl_rx_1`` and the front end of ``jl_rep_half_1``, at ss 125 C and at each cell's lowest datasheet temperature
     - not measured, the 200-sample bench does not exist yet
   * - offset lost bits, ``link.offset_lost_bits``
     - 0
     - not measured
   * - shields, ``block.unshielded_um``
     - 0
     - not measured, no block draws shielded routes yet
   * - bias, ``bias.vbn_v`` and ``bias.tail_ua``
     - no number, because neither chosen front end uses ``VBN``
     - the complementary amplifier biases itself, and the PMOS-input tail's gate is at ``VSS``

The offset limits are 0.6 times the proposed minimum swings. Note that the front end of ``jl_rep_low_1`` then has only 36 mV for its offset, which the 200-sample bench must show before the cell is used.

Re-run at the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sweeps above ran on the first link bench, which paired each crossing with the next far-end crossing of the same sense, at a largest step of 100 ps and with the typical wire capacitance at every corner. The sweeps ``baseline``, ``low``, ``half``, ``half_p``, ``temperature_point`` and ``half_p_temperature_point`` were run again at the operating point (2 mm, 0.5 Gb/s, minimum spacing) with the edge-followed delay, the 12.5 ps step and the worst-case capacitance at the slow corner. The run was ``python -m jibeline.study.sizing sweep --at min:2:0.5`` with those sweeps on the tree of commit 8ce46e0, 78 runs in 1664 s on four workers, into ``doc/study/sizing_operating.csv``. The table below gives each figure of the re-run with the earlier figure in parentheses where the two differ. The other sweeps, the stage benches and the tables under Sweep tables were not run again, so they keep the first bench's figures.

Three results of the first round do not hold on the new bench.

* The double drop keeps 201 mV at tt but only 51 mV at ss 125 C and -25 mV at ss 85 C (135 mV and 73 mV before), so even its schematic now falls below the 60 mV of the row ``low_swing`` at both slow temperatures. At ss 50 C it loses 15 bits of the PRBS and one in each idle case.
* ``jl_rep_full_2`` (8/16 um) loses 16 bits of the PRBS and one in each idle case at ss -40 C, and its worst swing at ss 125 C falls from 899 mV to 495 mV. Only x4 (16/32 um) of the three drives now loses no bit at every condition on 2 mm.
* Delays above about 4 ns a segment at ss -40 C were the pairing error. The slowest edge of the double drop at ss -40 C is 4866 ps, not 16644 ps.

The single drop with the PMOS-input front end still loses no bit from -40 C to 125 C, with at least 414 mV of worst swing (428 mV before), and its proposed rows keep their margins. At ss its energy rises by about 6% with the wire's capacitance. Where a delay ratio of the first round was near its limit, note that the delay at ss 125 C rose by 8% for the double drop and by 4% for the single drop against 8% for ``jl_rep_full_2``.

.. include:: study/sizing_operating.rst

Sweep tables
~~~~~~~~~~~~

.. include:: study/sizing_tables.rst

Resizing jl_rep_low_1
---------------------

The cell as drawn until commit 03908ff failed its slow rows on extracted layout (section Low-swing link on extracted layout): at ss 125 C its worst far-end swing was -68 mV and its delay 1.58 times that of ``jl_rep_full_2``, and at ss 85 C it lost 15 bits. Its drops carried only the 20 kohm termination's 12 uA at ss 125 C and sat below threshold, so each line's source impedance was about 3 kohm against some 850 fF of line, and a line was still settling several bits into a run (review finding DR30). This section sizes the cell again on its own schematic form and holds each choice on extracted layout.

Schematic form and trade bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``study/jl_rep_low_cell.spice`` is the cell's schematic with its sizes as parameters. Each pair of NMOS and PMOS columns takes one finger count, with fingers up to 0.5 um (NMOS) and 1.0 um (PMOS) wide as the template draws them, and the termination is the kit's ``rhigh``, 0.5 um wide and ``lt`` long, so it follows the corner's ``res``. A second subcircuit puts each PMOS drop in an NWell of its own, tied to its output, for the one lever that the template can't draw (below). The link bench runs it as it runs the extracted cells: a driver cell of the same kind between the ideal source and the first measured cell, the 12.5 ps step and the worst-case wire capacitance at the slow corner.

``make trade`` (``python -m jibeline.study.trade``) runs each setting of ``study/trade.toml`` at tt, ss 125 C and ss 85 C on the operating point. A DC bench drives the cell under test from a cell of its own kind through a 2 mm segment into a third cell, so its inputs sit at the running levels. It gives the termination's resistance and current, and each drop's source impedance: 2 uA pushed into each line in turn gives the lines' impedance matrix, and the load's admittance, from the measured current over the lines' difference, is taken from its inverse. The PRBS case of the link bench then gives the far-end level after runs of 1, 2, 3 and 7 equal bits (the least, over the measured period's runs of that length, of the greatest far-end difference in the run's sense while its bits are at the far end), the slowest edge, the worst swing and the energy. ``tests/test_trade.py`` holds the impedances against the closed-form solution of two Thevenin lines and against a stand-in cell of resistors in ngspice, and the run levels against waveforms whose levels the test sets.

The run of ``make trade`` on the tree of commit bdb738a took 950 s on eight workers (7044 s of run time) for 15 settings at three conditions. The first six settings change only the termination of the cell as drawn until commit 03908ff. The others are the steps to the resized cell, the resized cell at three terminations, and the cell with its PMOS drops in wells of their own.

.. include:: study/trade.rst

Findings
~~~~~~~~

* The termination sets the drops' current and so their source impedance. From 20 kohm to 3.9 kohm the current at ss 125 C rises from 11.9 uA to 31.4 uA and each line's source impedance falls from 3.3 kohm and 3.0 kohm to 1.3 kohm. The far end then reaches 94 mV after a single bit against 120 mV after seven (53 mV against 235 mV before), the slowest edge falls from 1557 ps to 1377 ps a segment, and the worst swing rises from -32 mV to 85 mV. Against the bit of 2 ns, the source impedance times the line's 853 fF at the slow corner is 2.85 ns for the cell as drawn and 1.06 ns for the resized cell (1.24 kohm).
* Below about 4 kohm the static swing falls faster than the single bit gains: at 2 kohm the far end holds only 78 mV after seven bits at ss 125 C, and the worst swing falls to 62 mV at ss 125 C and 47 mV at ss 85 C. At ss 85 C the worst swing of the cell as drawn peaks near 4 kohm (58 mV at 4.7 kohm, 62 mV at 3.9 kohm, 60 mV at 3.4 kohm).
* The termination's current costs static energy. At 3.9 kohm with the drawn front end the link takes 1851 fJ per bit at tt, 0.76 times ``jl_rep_full_2``'s 2424 fJ, over the 0.75 of ``low_energy_ratio``. A front end of 3/6/6/12 um draws 87 uA a cell at tt against 102 uA and brings the link to 1701 fJ, at 11 ps more delay a segment at ss 125 C (with drops of 70/140 um).
* Smaller output switches are faster, because the restoring inverter of 1/2 um drives their gates. With the 3/6/6/12 um front end, switches of 8/16, 6/12 and 4/8 um (with drops of 70/140, 72/144 and 74/148 um) give 1367 ps, 1337 ps and 1312 ps a segment at ss 125 C, with the worst swing from 88.6 mV to 89.8 mV. The lines' source impedance hardly changes with the switches (1.25 kohm with 8/16 um and 1.24 kohm with 4/8 um on the high line at ss 125 C).
* The area freed by the shorter termination (6.05 um to 1.1 um), the front end and the switches goes into the drops, 74/148 um on 148 fingers. The cell is 204.96 um by 3.78 um (774.75 um2), against 205.92 um (778.38 um2) before and 47.2 um2 for a pair of ``sg13g2_buf_8`` (6.24 um by 3.78 um each).
* The PMOS drop's body effect costs about 40 mV of worst swing at ss. With each PMOS drop in an NWell tied to its output, the cell as drawn at 4.7 kohm keeps 129 mV at ss 125 C and 101 mV at ss 85 C against 90 mV and 58 mV, and its far end reaches 45 mV more after seven bits. The template can't draw it: an NWell on another net needs 1.8 um of PWell to any other NWell (rule NW.b1), and the row above shares the row's NWell across the ``VDD`` rail, so no such well fits in one row of 3.78 um.
* Of the resized cell's terminations, 3.9 kohm, 4.2 kohm and 4.7 kohm give 67.1 mV, 68.7 mV and 68.2 mV at ss 85 C on the schematic and 1312 ps, 1317 ps and 1324 ps a segment at ss 125 C.

Candidates on extracted layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each candidate was drawn by ``python -m jibeline.build`` from a clone of commit 03908ff with its sizes put in ``jibeline/cells/rep_low.py`` and ``cells/jl_rep_low_1.spice``, extracted by ``make netlist``, and run by ``python -m jibeline.bench.link sweep --link low`` at the three conditions on the operating point, with the PRBS case only for A to C and with every case for D and E, whose worst swing is the least over the cases. Only D is kept in the repository. Two candidates with a front end of 2.5/5/5/10 um were not run: their five fingers a pair do not fit the amplifier's wiring in ``jibeline/cells/rep_low.py``, and ``signoff extract`` found the layout's devices wired differently from the schematic.

.. list-table:: Candidates for jl_rep_low_1 on extracted layout, 2 mm at 0.5 Gb/s (front end, switches and drops in um; ratios over jl_rep_full_2's 2424 fJ and 648 ps at tt and 965 ps at ss 125 C)
   :header-rows: 1

   * - Candidate
     - Termination
     - Front end
     - Switches
     - Drops
     - Width (um)
     - Energy ratio, tt
     - Delay ratio, tt
     - Delay ratio, ss 125 C
     - Worst swing, ss 125 C (mV)
     - Worst swing, ss 85 C (mV)
   * - A
     - 3.9 kohm
     - 2/4/4/8
     - 8/16
     - 74/148
     - 208.80
     - 0.65
     - 1.35
     - 1.54
     - 89.7
     - 66.0
   * - B
     - 3.9 kohm
     - 3/6/6/12
     - 8/16
     - 70/140
     - 204.96
     - 0.71
     - 1.33
     - 1.50
     - 86.3
     - 59.5
   * - C
     - 3.9 kohm
     - 3/6/6/12
     - 6/12
     - 72/144
     - 204.96
     - 0.70
     - 1.31
     - 1.46
     - 87.2
     - 60.7
   * - D, drawn
     - 3.9 kohm
     - 3/6/6/12
     - 4/8
     - 74/148
     - 204.96
     - 0.69
     - 1.29
     - 1.43
     - 86.5
     - 60.6
   * - E
     - 4.2 kohm
     - 3/6/6/12
     - 4/8
     - 74/148
     - 204.96
     - 0.68
     - 1.29
     - 1.44
     - 88.9
     - 56.7

None of them holds ``low_swing_85`` with a margin: the best keeps 66.0 mV but is 1.54 times as slow as ``jl_rep_full_2`` at ss 125 C and wider than the cell it replaces. D meets every row of the operating point with the least margin at ss 85 C, where its worst swing is 0.6 mV above the 60 mV of ``low_swing_85``. The PMOS drops' body effect is the lever that would give that row a margin (about 40 mV on the schematic), and the template's rows can't draw it.

Schematic against extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: The resized jl_rep_low_1 link on 2 mm at 0.5 Gb/s, schematic form (make trade on the tree of commit bdb738a, PRBS case) against extracted (candidate D, every case)
   :header-rows: 1

   * - Figure
     - tt, schematic
     - tt, extracted
     - ss 125 C, schematic
     - ss 125 C, extracted
     - ss 85 C, schematic
     - ss 85 C, extracted
   * - Energy per bit (fJ)
     - 1649
     - 1670
     - 1014
     - 1038
     - 801
     - 825
   * - Delay per segment (ps)
     - 805
     - 834
     - 1312
     - 1383
     - 1596
     - 1690
   * - Slowest edge per segment (ps)
     - 810
     - 839
     - 1332
     - 1406
     - 1629
     - 1732
   * - Worst swing, PRBS case (mV)
     - 142.9
     - 141.7
     - 89.8
     - 87.8
     - 67.1
     - 60.6
   * - Bits lost
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The extracted link is 3.5% slower than the schematic at tt, 5.4% at ss 125 C and 5.9% at ss 85 C, and takes 1.3% to 3.0% more energy. Its worst swing in the PRBS case is 1.2 mV lower at tt, 2.1 mV at ss 125 C and 6.5 mV at ss 85 C. The gap at ss 85 C does not follow the schematic from one candidate to the next: from D to E the schematic gained 1.6 mV there and the extracted link lost 3.9 mV. The drawn cell's figures of record are those of ``signoff``, below.

Rows of the resized cell
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/jibeline.toml`` at commit e33bf42 measured the rows of the operating point on its extracted link as below, the same figures as candidate D above. Each margin is to the row's limit.

.. list-table:: Locked rows of jl_rep_low_1 at the operating point, resized cell on extracted layout
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss 125 C
     - ss 85 C
     - Margin
   * - ``low_lost_bits``, ``low_lost_bits_85``
     - at most 0 bits
     - 0
     - 0
     - 0
     - met, with 1920 ps, 1740 ps and 1520 ps of open sampling window
   * - ``low_swing``, ``low_swing_85``
     - at least 60 mV
     - 141.7
     - 87.7
     - 60.6
     - 0.6 mV at ss 85 C, 27.7 mV at ss 125 C
   * - ``low_energy_ratio``
     - at most 0.75
     - 0.689 (1670 fJ)
     - 0.534 (1038 fJ)
     - not a row
     - 0.061 at tt
   * - ``low_delay_ratio``
     - at most 1.5
     - 1.286 (834 ps)
     - 1.433 (1383 ps)
     - not a row
     - 0.067 at ss 125 C

Against the kit chain of ``sg13g2_buf_8`` the resized link takes 1.94 times its energy at tt and 1.38 times at ss 125 C, at 1.73 and 1.85 times its delay (stretch rows). On the trade's DC bench the resized cell draws 87 uA at tt and 57 uA at ss 125 C at the running levels, against 40 uA and 27 uA for the cell as drawn before, and the extracted link's static part is half of its energy at tt (837 fJ of 1670 fJ).

Charge recycling on the single drop
-----------------------------------

The first round found no share path that saved energy, because its share devices sat between lines near mid-rail, where they hardly conduct when cold, and its control cost more than a perfect share could recover (section Charge recycling). ``jl_rep_share_1`` is therefore built on the single-drop stage, whose lines sit from about 0.03 V to 0.6 V, so a share NMOS with its gate pulsed to ``VDD`` has its source near ground and a full gate drive. This section sizes that cell on its own schematic form at the operating point and on 1 mm at 1 Gb/s, at tt, ss 125 C and ss -40 C.

Schematic
~~~~~~~~~

``study/jl_rep_share_cell.spice`` is the cell's schematic with the template's fingers (NMOS up to 0.5 um, PMOS up to 1.0 um, every finger at least 0.3 um) and the kit's ``rhigh`` at the corner's ``res``. The link bench runs it as it runs the extracted cells, with a driver cell of its own kind, the 12.5 ps step and the worst-case wire capacitance at the slow corner.

.. list-table:: Devices of the share cell (W/L in um); the sizes of the chosen setting
   :header-rows: 1

   * - Section
     - Devices
   * - termination
     - ``rhigh`` 0.5 by 6.05, about 20 kohm at tt
   * - front end, one for both lines
     - PMOS-input amplifier, input pair PMOS 4/0.13, NMOS mirror 2/0.13, tail PMOS 2/0.5 with its gate at ``VSS``
   * - restoring inverter ``R1`` and data inverter ``D``
     - NMOS 1/0.13 and PMOS 2/0.13, then NMOS 0.3/0.13 and PMOS 0.6/0.13
   * - delay chain ``T1`` to ``T8``, ``L1``, ``L2``
     - ten inverters of NMOS 0.3 and PMOS 0.6, the two of ``L1`` and ``L2`` with the channel length ``ldly``
   * - pulse gates ``P1``, ``P2``
     - NOR2, NMOS 1.2/0.13 and PMOS 4/0.13 on four fingers
   * - stage gates, two NOR2 and two NAND2
     - NMOS 1/0.13 and PMOS 2/0.13
   * - output stage, each line
     - PMOS switch 16/0.13, NMOS drop 32/0.13 with its gate at ``VDD``, NMOS pull-down 8/0.13
   * - share devices
     - two NMOS ``wsh``/0.13 between ``Z`` and ``Z_N``, gates on ``P1`` and ``P2``

One amplifier serves both lines. ``D`` follows ``A``, and the complement side of the control takes ``R1``, so the complement needs no second front end, and the cell draws the static current of one amplifier. Each stage's switches are driven by a NOR2 and a NAND2 of the data and the chain's end: ``Z``'s pull-down by NOR(``D``, ``T8``) and its pull-up by NAND(``D``, ``T8``), ``Z_N``'s by NOR(``R1``, ``T7``) and NAND(``R1``, ``T7``). The switch that held the old value turns off as soon as ``D`` changes, and the new one turns on only when the chain's end agrees with ``D``. The paper's two NOR gates make the pulses, ``P1`` = NOR(``T1``, ``T4``) after a rising ``D`` and ``P2`` = NOR(``T2``, ``T5``) after a falling one, so each pulse opens one or two inverters after the edge and closes when the delayed data arrives, two to four inverters before the stages turn on (break before make). Both pulses are equally wide. When ``P1`` opened after ``T3`` and was two inverters shorter than ``P2``, every rising edge left the near end less equalised, and an isolated one after a run of zeros lost about 0.2 ns a segment and vanished within four segments at ss 125 C (exploratory runs outside the table).

Every gate after the restoring inverter is an inverter, NOR2 or NAND2 of the kit's shapes, 17 gates in all. Only ``L1`` and ``L2`` take a longer channel, as the delay element that sets the pulse. The template allows a longer channel only for a bias device, so the drawn cell needs either a review of that rule or a delay of several short inverters.

The bench gives the output stages and their gates the supply ``VDDO`` and the delay chain and pulse gates ``VDDC``, and the rest of the cell keeps ``VDD``. The link bench (``jibeline.bench.link``) measures the energy of each supply of the measured cells apart, while the driver and the receiving cell keep their own supplies. The energy that the share recovers is what the stages of the cut cell (the same cell with its share gates on ``VSS``) draw from ``VDDO`` beyond the share cell's. The share gates cost what the share cell's ``VDDC`` draws beyond the cut cell's, and the control costs the cut cell's ``VDDC``. ``tests/test_share.py`` holds the supplies' split against a stand-in cell with a known load on each supply.

``make share`` (``python -m jibeline.study.share``) runs each setting of ``study/share.toml`` and its cut cell at each condition and point, beside the extracted ``jl_rep_full_2`` link. For cell 1 of the link it also times every share of the measured period. A pulse lasts while either share gate is above ``VDD``/2, and the stage drives while any switch conducts (an NMOS with its gate above ``VDD``/2, a PMOS with its gate below). It gives the least pulse, the least lead (from the last switch turning off to the pulse opening) and lag (from the pulse closing to the first switch turning on), the longest overlap of pulse and drive within one pulse, and the share time constant, the pulse width over the log of the near-end difference's fall across the pulse, as in the first round. The static levels are read at the far end at the start of the run, from the DC state. ``tests/test_share.py`` holds these figures against waveforms whose timing and decay the test sets, with unequal pulses in both orders.

The runs of ``make share`` (``python -m jibeline.study.share run``) on the tree of commit 80ab6b5 took 1186 s on eight workers (9109 s of run time) for 48 runs. A share or cut link's PRBS case took 117 s to 276 s of wall time with eight runs at once, against 15 s to 32 s for the extracted ``jl_rep_full_2`` link at its 25 ps step.

.. include:: study/share.rst

Findings
~~~~~~~~

* With 16 um share devices and 0.3 um delay inverters (setting ``s16``) the share link loses no bit at tt, ss 125 C or ss -40 C on 2 mm at 0.5 Gb/s. Its worst far-end swing is 550 mV, 23 mV and 93 mV, and its delay 1320 ps, 2008 ps and 1987 ps a segment, 2.04, 2.08 and 1.90 times that of ``jl_rep_full_2`` (which itself loses 16 bits at ss -40 C, spec row ``full2_lost_bits_cold``). With 8 um share devices the link loses 8 bits at ss 125 C, and with longer delay inverters it loses 4 (0.35 um), 8 (0.45 um) and 16 (0.6 um) there.
* The order of disable, pulse and enable holds at every condition and point, with no overlap. In ``s16`` each pulse opens at least 103 ps, 166 ps and 169 ps after the last switch turns off, and the first switch turns on at least 141 ps, 224 ps and 225 ps after it closes (tt, ss 125 C, ss -40 C). At ss 125 C the stage is off for about 0.9 ns of each 2 ns bit.
* At tt the share recovers 382 fJ a bit, its gates cost 50 fJ and the control 151 fJ, so it nets 181 fJ. The share link takes 1992 fJ a bit, 0.822 of ``jl_rep_full_2``'s 2424 fJ, and the cut link 2329 fJ (0.961). Of the share link's energy 494 fJ is static, 51 uA a repeater of which the 20 kohm termination takes 32 uA, and 1197 fJ goes into the wire.
* At ss the cut link loses 16 bits (ss 125 C) and 17 bits (ss -40 C). Held off for 0.9 ns a transition and not shared, its stage can't swing an isolated bit's line from the far level in the rest of the bit. Its lost edges draw no charge, so it takes 1278 fJ and 1205 fJ against the share link's 1304 fJ and 1236 fJ, and the share's saving can't be read there (26 fJ and 23 fJ recovered against 57 fJ and 54 fJ of share gates).
* The share time constant is 198 ps at tt and 319 ps and 317 ps at ss 125 C and ss -40 C, and the pulse covers 1.68, 1.63 and 1.52 of them, removing 83%, 83% and 81% of the near-end difference. On 2 mm the lines' own resistance, about 1 kohm each, sets the time constant. 8 um devices give 377 ps at ss 125 C against 319 ps with 16 um, and exploratory runs with 24 um gave 322 ps. A pulse of 2.5 time constants at ss takes about 800 ps. The longest pulse of the study, 836 ps at ss 125 C with 0.6 um delay inverters, reaches 2.35 time constants and loses 16 bits. No setting keeps its bits with a pulse of 2.5 time constants at ss, and the chosen one stays 0.87 (ss 125 C) and 0.98 (ss -40 C) time constants short of it.
* Recomputed from equations 7 and 9 at tt, C Vswing VDD on the ladder's 771 fF a line at the cut cell's static swing of 640 mV gives 1193 fJ a bit, against 1167 fJ in the cut link's wire, and equation 9's half of it, for the 83% of the difference that the pulses remove, 497 fJ against the 382 fJ recovered (``tests/test_share.py``). The far end is less equalised than the near end at the close of a pulse, so the share recovers less than the near end suggests.
* On 1 mm at 1 Gb/s no setting keeps its bits at ss. The front end, the guards of the chain and the pulse leave too little of a 1 ns bit to drive the line. ``s16`` loses 16 bits even at tt, with a pulse of 2.9 time constants. ``fast`` (8 um share devices, the delay inverters at 0.13 um) keeps them at tt, at 0.834 of ``jl_rep_full_2``'s energy, and loses 21 and 22 at ss 125 C and ss -40 C. A share cell for that point (``jl_rep_share_2``) needs a control whose dead time is well under half a bit at ss.

Proposed rows and Liberty thresholds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The proposals above take the figures of ``s16`` on the operating point over tt, ss 125 C and ss -40 C. The swing's limit is 0.8 times the least worst swing, rounded down to 10 mV, the delay ratio's 1.1 times the greatest, rounded up to 0.05, and the energy ratio's must lie between the share link and the cut link at every corner that its row holds (``jibeline.study.share.propose``).

* ``share_swing``: at least 10 mV, 12.5 mV below the 22.5 mV of ss 125 C.
* ``share_delay_ratio``: at most 2.30, 0.22 above the 2.08 of ss 125 C.
* ``lost_bits`` of the share link: 0, with none lost at any condition.
* ``share_energy_ratio``: no limit. One row holds at every corner, and the share link's 0.822 at tt lies above the cut link's 0.657 at ss 125 C. A row held at tt alone could take 0.89, 0.068 above the share link and 0.071 below the cut link. At ss 125 C and ss -40 C the cut link loses bits and draws 2.0% and 2.5% less than the share link, so the share gate fault can't be caught by energy there, and the limit fails by that much.

The single-drop Liberty file takes its slew thresholds at 10% and 20% of ``VDD`` and its delay threshold at 15% (0.12 V, 0.24 V and 0.18 V at tt, 0.108 V, 0.216 V and 0.162 V at ss). They lie inside the share cell's static levels at the far end, 0.031 V to 0.670 V at tt and 0.032 V to 0.571 V at ss 125 C, by at least 76 mV (the lower slew threshold at ss 125 C), and inside the 0 V to 0.3 V of ``jl_rep_half_1`` by at least 60 mV (the upper slew threshold at tt), as review finding DR24 asks.

``jl_rep_share_1`` is not drawn in this round. Its pulse stays short of 2.5 share time constants at ss, its worst swing at ss 125 C is 22.5 mV, and no ``share_energy_ratio`` limit catches the share gate fault at ss. Each stays open in ``signoff/pending``.

The bias-set drop
-----------------

``jl_rep_half_1`` is the robust single drop. Its NMOS drop has its gate on ``VBN``, so the bias sets the high level, and ``jl_bias_1`` sets ``VBN`` from a copy of the drop that carries the swing over a resistor equal to the cell's termination (review findings DR9 and DR27). This section holds the first runs of both on their own schematic form. It is not finished: the row of repeaters on one ``VBN`` line with the tap cells' decoupling, a front end whose static current falls without a lost bit, the source-follower stage and the proposed rows are still to come.

``study/jl_rep_half_cell.spice`` draws both cells with the template's fingers, on the gates of ``study/jl_cell_blocks.spice``, which the share cell's form takes too. The half cell has a 20 kohm ``rhigh`` termination (0.5 um by 6.05 um), the share cell's PMOS-input amplifier for both lines, a restoring inverter and two inverters of 2/4 um, and per line a PMOS switch of 16 um, an NMOS drop of 32 um with its gate on ``VBN`` and an NMOS pull-down of 8 um. The bias cell divides ``VDD`` by four with two ``rhigh`` resistors (0.5 um by 24 um and 8 um), feeds a diode-connected copy of the drop (32 um) from a PMOS source of 2/0.5 um, puts the copy's source on an ``rhigh`` of 0.5 um by 6.05 um like the termination, and holds that source at the divider's tap with the same PMOS-input amplifier driving the source's gate. An NMOS of 20/4 um decouples ``VBN``.

The link bench takes a bias cell on ``VBN`` (``Link.bias``) on a supply of its own, whose energy it gives apart, because one bias cell serves a whole row. ``make half`` (``python -m jibeline.study.half``) runs each setting of ``study/half.toml`` at tt, ss 125 C and ss -40 C, on 2 mm at 0.5 Gb/s and on 1 mm at 1 Gb/s, with the PRBS and idle cases, beside the extracted ``jl_rep_full_2`` link. It reads ``VBN``, the bias cell's current and the far-end levels from the DC state at the start of the run. A second run ramps ``VDD`` from 0 V in 10 ns with five half cells on ``VBN`` and gives the time after the ramp from which ``VBN`` stays within 5 mV of its value at 3 us. ``tests/test_half.py`` holds these readings on waveforms that the test sets, and ``tests/test_share.py`` holds the bias cell's energy apart on a stand-in divider of known current.

The runs of ``make half`` on the tree of commit 1727658 took 495 s on six workers (2859 s of run time) for 24 runs.

.. include:: study/half.rst

Findings so far:

* With the replica on ``VBN`` the half link loses no bit at tt, ss 125 C and ss -40 C, on 2 mm at 0.5 Gb/s and on 1 mm at 1 Gb/s. ``VBN`` is 0.725 V, 0.659 V and 0.764 V, the high level at the far end 0.301 V, 0.257 V and 0.247 V, and the worst swing on 2 mm 228 mV, 167 mV and 53 mV. ``VBN`` settles within 5 mV 5.6 ns, 10.4 ns and 6.9 ns after the ramp.
* On 2 mm at 0.5 Gb/s the half link takes 0.697, 0.574 and 0.647 of the ``jl_rep_full_2`` link's energy at 1.22, 1.21 and 1.10 times its delay. The bias cell draws 95 uA, 63 uA and 57 uA, 228 fJ, 137 fJ and 123 fJ a bit in this link, shared in a row by every lane.
* The cells' static current is the largest part at tt, 806 fJ of the link's 1689 fJ, against 532 fJ in the wire. A longer tail (1 um and 2 um in place of 0.5 um) cuts it to 533 fJ and 366 fJ, but the link then loses 4 and 32 bits at ss 125 C on 2 mm, and the 2 um tail loses 16 at tt. The front end's current can't be cut this way.

Low-swing link on extracted layout
----------------------------------

This section repeats the operating point of the sizing study (2 mm segments at 0.5 Gb/s) on the drawn cells. Its tables and the next section give the cell as drawn until commit 03908ff, with the 20 kohm termination; section Resizing jl_rep_low_1 gives the resized cell, and so do the sweep tables and the section Equations 6, 7 and 9 on extracted layout. Every cell of a link is its extracted netlist with identical fingers joined, the kit buffers are extracted the same way, and a driver cell of the link's own kind stands between the ideal source and the first measured cell. The sizing study's schematic links had no driver cell, so their first repeater was driven by the ideal source.

The extracted figures come from ``signoff run --only spec`` at commit 91a6793, on the repaired bench (each edge followed by its bit's index, a largest step of 12.5 ps, and the worst-case wire capacitance at the slow corner). The link sweep of ``make linkstudy`` at commit 2692ac4 printed the same values at these points. The schematic figures are those of the sizing study's re-run at the operating point on the same bench (section Re-run at the operating point).

.. list-table:: jl_rep_low_1 link on 2 mm at 0.5 Gb/s, extracted against the schematic of the sizing study
   :header-rows: 1

   * - Figure
     - tt, extracted
     - tt, schematic
     - ss 125 C, extracted
     - ss 125 C, schematic
     - ss 85 C, extracted
     - ss 85 C, schematic
   * - Energy per bit (fJ)
     - 1631
     - 1707
     - 1046
     - 1136
     - 790
     - 930
   * - Wire (fJ)
     - 477
     - 517
     - 325
     - 368
     - 221
     - 285
   * - Cells' switching (fJ)
     - 768
     - 785
     - 491
     - 487
     - 397
     - 431
   * - Static (fJ)
     - 387
     - 405
     - 230
     - 281
     - 172
     - 214
   * - Delay per segment (ps)
     - 954
     - 865
     - 1526
     - 1314
     - 1884
     - 1524
   * - Slowest edge per segment (ps)
     - 994
     - 896
     - 1660
     - 1393
     - 2024
     - 1635
   * - Worst swing (mV)
     - 179
     - 201
     - -68
     - 51
     - -192
     - -25
   * - Open sampling window (ps)
     - 1600
     - not measured
     - 380
     - not measured
     - 0
     - not measured
   * - Bits lost, PRBS and each idle case
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 15, 1, 1
     - 0, 0, 0
   * - Edges of the measured period that never arrive
     - 0
     - 0
     - 0
     - 0
     - 28
     - 0

At tt the extracted link takes 4% less energy than the schematic and is 10% slower. Its static part is 5% lower and its wire part 8% lower, because the far-end swing is smaller. At ss 125 C the extracted link is 16% slower than the schematic, its slowest edge takes 1660 ps a segment against 1526 ps on average, and an isolated bit arrives narrower than half a bit, so the far end is back across zero half a bit after the bit's crossing and the worst swing reads -68 mV. No bit is lost at the centre of a 380 ps window. At ss 85 C the link loses 15 bits of the PRBS and one bit in each idle case, and 28 of the period's 64 edges never reach the far end.

On the first bench (a largest step of 100 ps, the typical wire capacitance at every corner, crossings paired by sense) the same link read 939 ps and 1151 ps of delay a segment and 180 mV and -11 mV of worst swing at tt and ss 125 C, and lost 9 bits at ss 85 C (commit e9dd79f). At ss 125 C the convergence run's first step, 100 ps with the edge-followed delay and the worst-case capacitance, already reads 1518 ps and -62 mV (section Time step). Most of the change in delay therefore comes from the pairing and the capacitance, most of the change in swing from the capacitance, and the finer step adds 8 ps and takes 6 mV more.

The rows ``low_swing`` (ss 125 C), ``low_swing_85``, ``low_lost_bits_85`` and ``low_delay_ratio`` (1.58 at ss 125 C) therefore fail and stand in ``signoff/pending`` with these values, and so does ``full2_lost_bits_cold``, because the ``jl_rep_full_2`` link now loses 16 bits of the PRBS at ss -40 C. The rows ``full2_lost_bits``, ``low_lost_bits`` and ``low_energy_ratio`` pass.

Against the baseline, the kit chain and the paper
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: jl_rep_low_1 link over jl_rep_full_2 and over kit chains on 2 mm at 0.5 Gb/s, beside Table I of the DesignCon paper
   :header-rows: 1

   * - Link and condition
     - Energy over jl_rep_full_2
     - Delay over jl_rep_full_2
     - Energy over sg13g2_buf_8
     - Delay over sg13g2_buf_8
     - Energy over sg13g2_buf_4
     - Delay over sg13g2_buf_4
   * - extracted, tt
     - 0.67
     - 1.47
     - 1.90
     - 1.99
     - 2.04
     - 1.41
   * - extracted, ss 125 C
     - 0.54
     - 1.58
     - 1.39
     - 2.04
     - 1.96 (the buf_4 chain loses 16 bits)
     - 1.35 (the buf_4 chain loses 16 bits)
   * - schematic, tt
     - 0.71
     - 1.34
     - not run
     - not run
     - 1.96 (the buf_4 chain of the sweep at commit a194c30)
     - not tabulated
   * - schematic, ss 125 C
     - 0.59
     - 1.37
     - not run
     - not run
     - 1.77 (the buf_4 chain of the sweep at commit a194c30)
     - not tabulated
   * - paper, low-voltage repeater
     - 0.63 (7.54 over 12.06)
     - 1.09 (699 ps over 639 ps)
     -
     -
     -
     -
   * - paper, low-voltage repeater with charge recycling
     - 0.57 (6.92 over 12.06)
     - 1.21 (774 ps over 639 ps)
     -
     -
     -
     -

The paper's figures are power and delay of a 1 cm line on metal 3 in a 0.1 um process at 3.3 V (Design of a Low-Power Differential Repeater Using Low Voltage and Charge Recycling, Section IV and Table I). Its low-voltage repeater saves 37% of the full-swing power at 9% more delay. The extracted ``jl_rep_low_1`` link saves 33% at tt and 46% at ss 125 C, at 47% and 58% more delay. The paper's repeaters are inverters with drop devices, with no front end or termination that draws a static current. Here the static current alone takes 24% of the low-swing link's energy at tt. The extracted figures are those of ``signoff run --only spec`` at commit 91a6793, and the schematic ones those of the re-run at the operating point, whose baseline is the 8/16 um schematic.

No kit chain is beaten. The ``sg13g2_buf_8`` chain on one line of the same wire takes 860 fJ per bit at tt and 752 fJ at ss 125 C. The low-swing link's switching energy without its static part (1244 fJ at tt, 816 fJ at ss 125 C) already exceeds it, so there is no static current per repeater at which the low-swing link breaks even with the kit chain at the operating point.

The kit chain of the ratio rows is chosen by the sweep, as at the shorter segments. At 2 mm and 0.5 Gb/s a buffer counts only if its chain loses no bit and keeps at least half a bit of open window at each condition where ``jl_rep_full_2`` loses none, which on the repaired bench are tt, ss 125 C and ss 85 C. ``sg13g2_buf_2`` loses 27 to 31 bits at every condition of ss, and ``sg13g2_buf_4`` loses 16. ``sg13g2_buf_8`` is nearest to ``jl_rep_full_2``, with its delay off by a factor of 1.31 on average and at least 1540 ps of open window, against 1.61 for ``sg13g2_buf_16``. It also loses no bit at ss -40 C, where ``jl_rep_full_2`` loses 16. ``python -m jibeline.bench.link nearest doc/study/link_sweep.csv --baseline jl_rep_full_2 --seg-mm 2 --gbps 0.5`` prints the ranking, and the bench runs the ``sg13g2_buf_8`` chain at the operating point.

Equations 6, 7 and 9 on extracted layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m jibeline.study.equations doc/study/link_sweep.csv`` recomputes the equations of the DesignCon paper on the extracted cell. It finds the drop devices of ``jl_rep_low_1`` by their connections in the joined netlist (the NMOS with its gate at ``VDD`` and the PMOS with its gate at ``VSS``, each with a channel end on ``Z`` or ``Z_N``). An operating point of a driving cell, a 2 mm segment and a receiving cell gives each drop's threshold voltage, weighted by its current, and the static swing at the far end. The capacitance per line is the ladder's (to ground plus twice the partner, 771 fF on 2 mm at tt and 853 fF at the slow corner's worst-case capacitance), with or without the 85 fF that Magic's raw netlist puts on ``Z`` of the driving cell and ``A`` of the receiving cell of the resized cell (88 fF before). The run on the resized cell, on the tree of commit e33bf42 with the sweep table merged there, took 35 s for 12 benches.

Equation 6 gives 150 mV at tt, 33 mV at ss 125 C and none at ss 85 C, against static far-end swings of 170 mV, 124 mV and 101 mV on the resized cell (286 mV, 234 mV and 193 mV on the cell as drawn until commit 03908ff, where equation 6 gave 143 mV, 25 mV and none). At tt the resized drops carry the 3.9 kohm termination's current and sit near their thresholds, and equation 6 comes within 12% of the static swing, so ``tests/test_equations.py`` now holds it within 30% as a test that passes. At ss the drops' thresholds (0.535 V and 0.512 V at 125 C, 0.552 V and 0.535 V at 85 C) leave equation 6 little or nothing of the 1.08 V, while the drops still conduct below threshold, so equation 6 is no guide to the swing at ss.

With the static swing, C Vswing VDD per bit (64 transitions in 127 bits over four segments) on the ladder alone gives 316 fJ at tt and 230 fJ at ss 125 C, against 377 fJ and 267 fJ of wire energy in the link. The lines swing more than the far end does: the termination's current drops 76 mV across the wire's resistance at tt, so the near end swings 246 mV against the far end's 170 mV, and the extracted pins add their capacitance (351 fJ and 253 fJ with them). ``tests/test_equations.py`` holds the figure at tt within 30% of the link's.

For equation 9 a second simulation places an ideal share switch (a conductance of 0.1 S) between ``Z`` and ``Z_N`` of the driving cell for six differential time constants of the segment, with the output switches' supplies cut while it conducts. On the resized cell at tt the share saves 172 fJ a transition from the driving cell's supplies, against 87 fJ from equation 9's VDD-fed half on 856 fF. Without a share the output stage draws 283 fC a transition where the lines' capacitance takes 145 fC at the static swing, and the share halves the stage's whole charge (145 fC with the share), as if each line held 1692 fF. With the output stage left driving while the share conducts, the transition costs 954 fJ more at tt and 449 fJ more at ss 125 C, which is why a share cell must disable its stage first (review finding DR3). The equation 9 comparison is a listed miss in ``tests/test_equations.py`` and in ``signoff/pending`` (``plan:study:equation9``).

.. include:: study/equation_tables.rst

Long idle
~~~~~~~~~

The bench starts each idle case from ``.op``, which the cell's termination makes the idle state (review finding DR22). ``make idle`` checks this once outside CI. It holds each level for 10 us, then sends the bench's single bit, on the extracted ``jl_rep_low_1`` link on 2 mm at 0.5 Gb/s at tt and ss 125 C, at the bench's own largest step. A short idle of 0.05 us under the same step control is run beside it, so a change from the step control alone would show. The run of ``make idle`` on the resized cell, on the tree of commit e33bf42 with four workers, took 3440 s for 12 runs, of which each 10 us run took 3359 s to 3400 s at the 12.5 ps step. The first run, at commit e9dd79f on the 20 kohm cell at a step of a twentieth of a bit, took 926 s.

.. list-table:: Single bit after a 10 us idle against the start from .op, the resized jl_rep_low_1 on 2 mm at 0.5 Gb/s (make idle on the tree of commit e33bf42; the 20 kohm cell at commit e9dd79f in brackets)
   :header-rows: 1

   * - Condition and idle level
     - Delay from .op (ps)
     - Delay after 10 us (ps)
     - Swing from .op (mV)
     - Swing after 10 us (mV)
     - Lost bits, both starts
     - Open window from .op and after 10 us (ps)
   * - tt, 0
     - 839.0 (978.6)
     - 839.0 (978.6)
     - 141.6 (180.3)
     - 141.6 (180.3)
     - 0 (0)
     - 1920, 1920 (1580, 1600)
   * - tt, 1
     - 839.2 (981.1)
     - 839.2 (981.1)
     - 141.6 (180.7)
     - 141.6 (180.7)
     - 0 (0)
     - 1920, 1920 (1580, 1600)
   * - ss 125 C, 0
     - 1405.8 (1566.8)
     - 1405.8 (1566.8)
     - 86.5 (-1.6)
     - 86.5 (-1.6)
     - 0 (0)
     - 1740, 1740 (940, 940)
   * - ss 125 C, 1
     - 1406.2 (1567.4)
     - 1406.2 (1567.4)
     - 87.8 (-9.1)
     - 87.8 (-9.1)
     - 0 (0)
     - 1740, 1740 (940, 940)

On the resized cell, delay, swing, lost bits and the level before the bit (169.6 mV at tt, 124.1 mV at ss 125 C) agree to the printed 0.1 ps and 0.1 mV, and the short idle gives the start from ``.op`` exactly, as they did on the 20 kohm cell. The start from ``.op`` therefore stands for a long idle, and the idle cases stay in CI at 16 bits each.

Front-end offset
~~~~~~~~~~~~~~~~

A front end whose input offset approaches the swing loses bits on some chips, and a pass count over a few samples can't show it (review findings DR18 and DR23). The bench ``offset`` (the deck ``benches/offset.sp``) measures the offset of the extracted ``jl_rep_low_1`` for each of ``signoff``'s mismatch samples. Two ideal sources drive ``A`` and ``A_N`` about the cell's running common mode, the next cell's termination loads ``Z`` and ``Z_N`` as in the cell's fixture, and one DC sweep of the difference ``A`` - ``A_N`` from -100 mV to +100 mV in steps of 0.5 mV finds the input at which ``Z`` - ``Z_N`` changes sign. The output must be low at the lower end and high at the upper end, and its first and last crossing must agree within a step, or the sample prints no figure and the row fails. The crossing is read by a straight line between the two points beside it, so it errs by less than half a step, 0.25 mV, under a tenth of the 4.8 mV between the row's limit and the worst value measured so far (review finding DR35). The common mode is the middle of the running levels, 0.530 V at ss, written as a line in ``vdd`` like the cell's levels, so it is the same at 85 C and 125 C.

Before commit c29c3d0 a bisection inside one ngspice run halved the interval eleven times, to 0.1 mV, with one operating point a step. On the extracted netlist of commit a0e03e7, with seeds 5, 17 and 123 at ss 85 C, the sweep gave -1.132, 1.555 and -3.074 mV and the bisection -1.123, 1.611 and -3.174 mV, so the sweep agrees within 0.1 mV. On one core each the sweep took 1.0 s to 1.1 s a sample and the bisection 2.6 s to 2.8 s. The deck runs ngspice on one thread since commit 3440705; before, each run took as many threads as it found, and runs side by side slowed each other. ``tests/test_offset.py`` holds the sweep on an ideal front end with 7.3 mV and -12.6 mV planted in its true input, within 0.25 mV, holds that an output which never changes sign in the sweep or changes it three times gives no figure, and holds that a garbled, doubled or missing figure and a run without its cell fail.

The row ``low_offset`` takes the mean plus and minus three standard deviations of 200 samples at ss 125 C and ss 85 C. It allowed 36 mV (0.6 times the 60 mV of ``low_swing_85``) until the architecture's revision after the second round, and allows 6 mV since, a tenth of the minimum swing, because a repeater's offset adds up along its link (review finding DR34). ``signoff sim signoff/jibeline.toml offset --corner slow_1p08V_125C --samples 200`` on the tree of commit b2de827 gave the first two rows of the table below with the bisection, with signoff's fixed seeds, in 71 s on eight cores (533 s of run time for 400 runs). The ``signoff run`` on the tree of commit 2230621, with the sweep, gave -10.79 / +10.45 mV at ss 85 C and -10.65 / +10.32 mV at ss 125 C, within 0.01 mV of them. A draw with the seeds 4242 to 4441 (``python -m jibeline.bench.offset draw --seed 4242``, outside CI) is a score beside it, not a gate.

.. list-table:: Offset of the front end of jl_rep_low_1 over 200 mismatch samples, extracted netlist
   :header-rows: 1

   * - Condition
     - Seeds
     - Standard deviation (mV)
     - Mean minus and plus three standard deviations (mV)
   * - ss 85 C
     - signoff's, 1 to 200
     - 3.54
     - -10.80 and 10.46
   * - ss 125 C
     - signoff's, 1 to 200
     - 3.50
     - -10.65 and 10.32
   * - ss 85 C
     - 4242 to 4441
     - 3.82
     - -11.20 and 11.70
   * - ss 125 C
     - 4242 to 4441
     - 3.80
     - -11.10 and 11.70

The row met its first limit of 36 mV by 25 mV and misses its limit of 6 mV by 4.8 mV. It stands in ``signoff/pending`` (``jibeline:spec:low_offset``) until the cell is resized. The link with that offset at every front end loses bits. ``python -m jibeline.bench.offset link --offset-mv 10.8`` puts a source in series with the true input of every cell after the driver of the extracted ``jl_rep_low_1`` link on 2 mm at 0.5 Gb/s. The termination and the wire take part of it, so a DC operating point with the inputs held gives the pins' difference, and the source is scaled until the pins of the first measured cell move by 10.8 mV (within 0.05 mV). That took a source of 23.4 mV to 24.2 mV, so the pins see about 45% of it. The link then runs the bench's PRBS and idle cases, once in each sense, on the tree of commit b2de827 (327 s for four links on four workers).

.. list-table:: jl_rep_low_1 link with 10.8 mV of offset at every front end, 2 mm at 0.5 Gb/s
   :header-rows: 1

   * - Condition and sense
     - Series source (mV)
     - Worst swing (mV)
     - Open window (ps)
     - Lost bits, PRBS / idle 0 / idle 1
   * - ss 85 C, +10.8 mV
     - 23.42
     - -88.8
     - 0
     - 16 / 0 / 1
   * - ss 85 C, -10.8 mV
     - -24.18
     - -88.4
     - 0
     - 16 / 1 / 0
   * - ss 125 C, +10.8 mV
     - 23.37
     - -34.9
     - 700
     - 0 / 0 / 0
   * - ss 125 C, -10.8 mV
     - -23.92
     - -35.2
     - 680
     - 0 / 0 / 0

An offset at a front end delays the edges of one sense and advances those of the other, so the isolated bits of one level narrow from segment to segment. At ss 85 C, where the link without offset keeps every bit with only 60.6 mV of worst swing, it loses 16 of the period's bits in either sense. The run counts the bits and does not show which narrowing loses them. With half the offset, 5.4 mV, the link still loses 8 bits at ss 85 C in each sense, and with 2.7 mV it loses none, with 5.6 mV and 16.6 mV of worst swing (the same command with ``--offset-mv 5.4`` and ``2.7`` at ss 85 C only, on the tree of commit b2de827). At ss 85 C the link therefore tolerates less than one standard deviation of offset at every front end.

The row ``low_offset_lost_bits`` (review finding DR34) puts ``low_offset``'s limit at every front end of the extracted link, once in each sense, at ss 85 C and ss 125 C, and takes the larger count of the two senses' lost bits over the PRBS and idle cases. The bench ``link`` runs it at the point of ``low_lost_bits_85`` and at a point that names 125 C, which ``signoff`` keeps apart from the slow corner's own point. ``--offset-mv 6`` states the offset in the bench's command, and ``tests/test_link.py`` holds it equal to ``low_offset``'s limit in the locked specification, and fails on a stated 5.4 mV, on a missing or garbled statement and on two benches named ``link``. No bench takes another bench's figure: ``signoff`` runs a run's benches side by side, and a fault runs only the rows that it names. The search of the series source now stops where the pins show the stated offset or up to 0.05 mV more, so the pins never see less. The same tests hold the larger count with unequal counts of the two senses in both orders, one lost bit just past none, and a missing sense or case and a garbled count, which fail. The ``signoff run`` on the tree of commit 2230621 gave these figures.

.. list-table:: jl_rep_low_1 link with 6 mV, the limit of low_offset, at every front end, 2 mm at 0.5 Gb/s, signoff run on the tree of commit 2230621
   :header-rows: 1

   * - Condition and sense
     - Series source (mV)
     - Pins (mV)
     - Worst swing (mV)
     - Open window (ps)
     - Lost bits, PRBS / idle 0 / idle 1
   * - ss 85 C, +6 mV
     - 13.15
     - 6.025
     - -94.3
     - 0
     - 12 / 0 / 1
   * - ss 85 C, -6 mV
     - -13.39
     - -6.025
     - -94.1
     - 0
     - 8 / 1 / 0
   * - ss 125 C, +6 mV
     - 13.14
     - 6.045
     - 43.8
     - 1240
     - 0 / 0 / 0
   * - ss 125 C, -6 mV
     - -13.22
     - -6.003
     - 50.8
     - 1280
     - 0 / 0 / 0

``python -m jibeline.bench.offset link --offset-mv 6`` on the tree of commit c29c3d0, which still led the PRBS period with a whole period and searched the source within 0.05 mV either side, gave the same counts at ss 85 C, 12 / 0 / 1 and 8 / 1 / 0, with -94.3 mV and -94.2 mV of worst swing and the pins at 6.028 mV and -5.970 mV (653 s for the two links on two cores). The row's figure is 13 bits at ss 85 C and none at ss 125 C, so it fails at ss 85 C and stands in ``signoff/pending`` (``jibeline:spec:low_offset_lost_bits``) until the cell is resized. With 6 mV the link loses more than with 5.4 mV (8 bits on the tree of commit b2de827), as the falling tolerance above 2.7 mV suggests.

Front-end trade of jl_rep_low_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cell must meet ``low_offset`` (6 mV) and keep every bit with 6 mV at every front end at ss 85 C and ss 125 C. ``make frontend`` (``python -m jibeline.study.frontend``) runs the settings of ``study/frontend.toml`` on the cell's schematic form, ``study/jl_rep_low_cell.spice``, whose input pairs now take the lengths ``lan`` and ``lap`` (0.13 um as drawn). Each setting runs the offset deck over 200 mismatch samples (seeds 1 to 200) at ss 85 C and ss 125 C and once without mismatch, the pins' capacitance at 250 MHz and the front end's current and gain at the running levels, and, where the offset lies within 6.5 mV, the link on 2 mm at 0.5 Gb/s at tt, ss 125 C and ss 85 C. The largest offset at every front end that keeps every bit at ss 85 C is searched in steps of 0.5 mV up to 8 mV, in each sense, with the bench's source search. Before it runs, the study holds its drawn setting to ``cells/jl_rep_low_1.spice`` over a DC sweep (outputs within 3.9e-12 V). ``tests/test_frontend.py`` holds the capacitance, current and gain against a stand-in whose values the test sets (70 fF, 108 uA and a gain of 20), the search on stand-ins with a known threshold in each sense and just past it, and a garbled or missing plan or figure, which fail.

.. include:: study/frontend.rst

* The NMOS input pairs' length sets the offset. Four times the gate area by length (``l4``) gives a sigma of 1.82 mV against 4.01 mV, and by width (``w4``) only 2.47 mV. Only the NMOS pairs longer (``ln4``, 3/0.52 um) give 2.00 mV, with less capacitance than ``l4`` (41 fF against 80 fF held at ss 85 C) and no loss of speed. A longer PMOS pair adds capacitance and costs swing: ``l4`` and ``w2l2`` fall to 60.0 mV and 56.1 mV of worst swing at ss 85 C and keep only 4 mV and 4.5 mV at every front end.
* Halving the tails changes neither offset nor gain.
* ``ln6`` (NMOS pairs 3/0.78 um) meets both rows on the schematic form: -5.61 / +5.43 mV at ss 85 C and -5.56 / +5.31 mV at ss 125 C, every bit kept with 6 mV at ss 85 C, 65.1 mV of worst swing there, and 1876 fJ a bit at tt against 1649 fJ for the drawn setting, because its front end draws 47.9 uA against 30.1 uA at tt. Its gates would widen the cell by about 15.6 um (an estimate from the finger pitch, not a drawing), and the template draws every gate at 0.13 um. With the drops cut to 66/132 um so that it fits the 204.96 um (``ln6_fit``) it keeps only 5 mV, with 61.1 mV of worst swing at ss 85 C. ``ln4_fit`` (drops 69.5/139 um) keeps 6 mV with 64.3 mV but has -6.12 / +5.92 mV of offset. No setting that fits the drawn width meets both rows on the schematic form.
* The schematic form flatters the link and not the offset. The drawn setting keeps 6 mV at every front end on the schematic form, and the extracted link loses 13 bits (section Front-end offset above); its worst swing at ss 85 C is 67.1 mV against 60.6 mV extracted. Its offset sigma is 4.01 mV against 3.54 mV on the extracted cell. A candidate therefore needs its extracted link before it is drawn as the cell.
* Every setting with longer NMOS pairs draws 16 uA to 22 uA more at tt, and its link takes 1801 fJ to 1912 fJ a bit at tt on the schematic form, 0.74 to 0.79 of the extracted ``jl_rep_full_2``'s 2424 fJ, against ``low_energy_ratio``'s 0.75.

Front-end trade on extracted clones
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Because the schematic form flatters the link, ``make frontend_extracted`` runs the same trade on clones of the extracted netlist that ``signoff`` simulates (``build/netlist/jl_rep_low_1.spice``), over the settings of ``study/frontend_extracted.toml``. ``jibeline/study/clone.py`` finds each device of the schematic among the extracted instances by its model, its gate net and the pair of nets on its channel, checks that its fingers add up to the drawn width, scales its finger count through the instances' ``m`` and sets the input pairs' length. The drawn cell's wiring and the rest of its devices stay as extracted, so a clone shows what resized devices do among the drawn parasitics; a longer gate would also widen its fingers and their wiring, which no clone holds. The study holds the drawn setting's clone equal to the extracted netlist line for line before it runs. ``tests/test_clone.py`` holds the clone on a small cell of the same form: the base's sizes give the netlist back, a length reaches only the input pairs, finger counts are shared by hand in either order of the instances, and a netlist that is not the base's drawing, a size that the drawn fingers can't take and a garbled line fail. Every setting runs its link here, and the drawn setting's offset matches ``signoff``'s to the printed digits (-10.79 / +10.45 mV at ss 85 C). The table's last line gives the run time of the run on the tree of commit 399452f, on five workers while a clean-clone CI run used two other cores.

.. include:: study/frontend_extracted.rst

* On the extracted cell the input pairs' length buys less than on the schematic form. NMOS pairs of 3/0.52 um give -6.21 / +6.11 mV at ss 85 C against -6.09 / +5.92 mV on the schematic form, so ``ln4`` misses ``low_offset`` by 0.23 mV; 3/0.78 um with the drops cut to 66/132 um (``ln6_fit``) meets it with -5.77 / +5.71 mV at ss 85 C and -5.83 / +5.77 mV at ss 125 C.
* The extracted link keeps its bits with at most 4 mV at every front end at ss 85 C (4 mV in the + sense, 4.5 mV in the - sense), where the row asks for 6 mV, and no setting here keeps more than 4.5 mV. Longer NMOS pairs move it by 0.5 mV at most; with the drops cut so that the gates fit, the worst swing at ss 85 C falls (55.2 mV for ``ln4_fit``, 45.2 mV for ``ln6_fit``) and so does the tolerance (4 mV and 3.5 mV). Restoring inverters of twice the width lose more bits (2.5 mV kept): their gates load the amplifiers' outputs twice as much, and the mean delay at ss 85 C grows from 1690 ps to 1744 ps.
* Every setting that moves the offset opens other locked rows of ``jl_rep_low_1``: its worst swing at ss 85 C falls below ``low_swing_85``'s 60 mV (59.1 mV for ``ln4``, 55.2 mV and 45.2 mV for the fitted settings), and its front end's current, 48 uA to 52 uA at tt against 30 uA, takes the link to 1854 fJ to 1932 fJ a bit at tt, 0.76 to 0.80 of the ``jl_rep_full_2`` link's 2424 fJ, against ``low_energy_ratio``'s 0.75 (the drawn cell: 0.69).
* So no setting of this trade passes both offset rows, and the one that passes ``low_offset`` (``ln6_fit``) keeps only 3.5 mV along the link and opens ``low_swing_85`` and ``low_energy_ratio``. The gap is in the link's tolerance, 4 mV against 6 mV, more than in the front end's offset. Two single runs with +6 mV at every front end at ss 85 C, outside the plan and the table (``link.offset_link`` on clones written by ``jibeline.study.clone``, on the tree of commit c0b479a), lost 9 bits with the tails at twice their width (12/24 um), 11 bits with the termination at 0.5/1.3 um and 17 bits with the output switches at twice their width, against the drawn cell's 13. Neither is a candidate yet: the wider tails draw more current, which the energy row already lacks.
* The cell is not redrawn: the drawn cell stays, both rows stay in ``signoff/pending`` with their measured values, and the template still draws every gate at 0.13 um.

Bench runs and time
~~~~~~~~~~~~~~~~~~~

Each bench runs, at each point, only the links that its rows read, and ``signoff`` runs the points of all benches side by side on the cores it has. The bench ``link`` holds the locked rows at the operating point. Its ratio rows need the ``jl_rep_full_2`` and ``jl_rep_low_1`` links and the ``sg13g2_buf_8`` chain in one run, because no bench takes another bench's figure, so those three run in one command at tt and ss 125 C. After commit 3add23d the command runs the links of its point side by side on up to three workers, each link and each sense of the offset link in a folder of its own, and prints their figures in the links' order. In series, the point at ss 85 C (the ``jl_rep_low_1`` link and both senses of its offset link, 17 ngspice runs) took 1103 s in the clean-clone run at commit 72d0a4b, and in the CI run of commit 3add23d and in a clean-clone run of the same tree with the front-end study on six of the machine's other cores it had not finished after ``signoff``'s 30 minutes a run, so ``spec`` failed. The bench prints as its run time the processor time of its links, their ngspice runs and their measurement, added up, which the section's tables count, and the time from its start to its end. Before, it added up each link's seconds from start to end, which count a link's waits for a core: the idle clean-clone run at commit da97994 gave 6156 s of run time that way, for a ``spec`` stage of 2173 s, as long as the 2174 s of the serial run at commit 72d0a4b. The unlocked rows of ``jl_rep_full_1`` and of the ``sg13g2_buf_4`` chain run in the benches ``full`` and ``kit``, so the fault ``half_drive_baseline`` re-runs only the ``full`` bench's points of ``full_lost_bits``. ``python -m jibeline.bench.link times`` reads the runs that ``signoff`` left and prints each point's ngspice runs and seconds. A deck bench's run time is the time from its deck's writing to its log's last line. ``make signoff`` prints both after the verdict.

Two cuts keep every row, point and corner (review finding DR35):

* The offset deck sweeps the input difference in steps of 0.5 mV in place of a bisection to 0.1 mV (section Front-end offset above), at less than half the time a sample.
* Under ``signoff`` the PRBS case sends only the period's last 16 bits ahead of the measured period, in place of a whole period, so the measured period starts from the state that the period leaves, and the run simulates 159 bits in place of 270. ``python -m jibeline.bench.link sweep --case prbs --lead-bits 16`` against the same command without ``--lead-bits``, on the tree of commit a0e03e7, gave these figures. The studies keep the whole period.

.. list-table:: PRBS case on 2 mm at 0.5 Gb/s after a lead of a whole period and of 16 bits
   :header-rows: 1

   * - Link and condition
     - Energy (fJ), whole / 16
     - Delay (ps), whole / 16
     - Worst swing (mV), whole / 16
     - Lost bits, whole / 16
     - ngspice (s), whole / 16
   * - ``jl_rep_full_2``, tt
     - 2424.19 / 2424.21
     - 648.37 / 648.42
     - 1111.2 / 1111.2
     - 0 / 0
     - 46.8 / 29.2
   * - ``jl_rep_low_1``, ss 85 C
     - 824.84 / 824.84
     - 1690.13 / 1689.68
     - 60.56 / 60.56
     - 0 / 0
     - 546.8 / 296.8
   * - ``sg13g2_buf_8``, ss 125 C
     - 751.96 / 751.96
     - 749.24 / 749.84
     - 965.6 / 965.6
     - 0 / 0
     - 105.8 / 63.4

Energy, swing and lost bits agree to the printed digits and delay within 0.08%, inside the 1% and 2 mV of the bench's convergence runs (section Time step). The runs of a whole period ran while ``make`` used the machine's other cores, so their times are high, but the run simulates 41% fewer bits. ``tests/test_edges.py`` holds the measured period after a lead of 16 bits and of a whole period on written waveforms.

The clean-clone run of ``.ci/run`` at commit 36c9624, on cores 0 and 1 with five ngspice runs of the front-end study on five of the machine's other cores, counted these runs. The offset link's pin runs are the operating points of its source search.

.. list-table:: Bench runs of the clean-clone run at commit 36c9624 on 2 cores
   :header-rows: 1

   * - Bench and point
     - Links
     - Rows
     - ngspice runs
     - Run time (s)
   * - ``link``, tt, 2 mm at 0.5 Gb/s
     - ``jl_rep_full_2``, ``jl_rep_low_1``, ``sg13g2_buf_8``
     - ``full2_lost_bits``, ``low_lost_bits``, ``low_swing``, ``low_energy_ratio``, ``low_delay_ratio``, ``low_kit_energy_ratio``, ``low_kit_delay_ratio``
     - 9
     - 438
   * - ``link``, ss 125 C, 2 mm at 0.5 Gb/s
     - the same
     - the same
     - 9
     - 480
   * - ``link``, ss 85 C
     - ``jl_rep_low_1``, and with 6 mV at every front end in each sense
     - ``low_lost_bits_85``, ``low_swing_85``, ``low_offset_lost_bits``
     - 17
     - 928
   * - ``link``, ss at the named 125 C
     - ``jl_rep_low_1`` with 6 mV at every front end in each sense
     - ``low_offset_lost_bits``
     - 12
     - 675
   * - ``link``, ss -40 C
     - ``jl_rep_full_2``
     - ``full2_lost_bits_cold``
     - 3
     - 35
   * - ``full``, 9 points on 0.5 mm and 1 mm
     - ``jl_rep_full_1``
     - ``full_lost_bits``, ``full_lost_bits_1mm`` and their cold rows, ``full_energy``, ``full_delay``, ``full_swing``
     - 27
     - 229
   * - ``kit``, 4 points on 0.5 mm
     - ``sg13g2_buf_4``
     - ``kit_energy``, ``kit_delay``
     - 12
     - 117
   * - ``offset``, 200 samples at ss 85 C and 200 at ss 125 C
     - the front end alone
     - ``low_offset``
     - 400
     - 416

The benches took 3319 s of run time, 1660 s on the two cores, against the budget of 1200 s (20 minutes on 2 cores, review finding DR26). The row ``low_offset_lost_bits`` alone took about 1336 s of it: its four links with their pin runs, 675 s at the named 125 C and 661 s at ss 85 C beside the plain link's 267 s. Without that row the same run took 1983 s, against 2740 s (1050 s and 320 s on 2 cores) for the link and offset benches in the clean-clone runs at commit 786fd16, before the two cuts. The low-swing link is the costly one: its PRBS case ran 226 s to 294 s in this run, and its seven runs of three cases with the 14 pin runs took 2272 s, 68% of the whole. The runs of the earlier clean-clone checks are not comparable second for second, because this run shared the machine with the study's five runs. The stage is over its budget, so it stands in ``signoff/pending`` (``plan:budget:bench``) with this run's time, and no row is added until it fits. The ``spec`` check took 1883 s and the whole of ``.ci/run`` 46 minutes (254 s of build and 2480 s of tests and sign-off) against 60. The clean-clone run at commit 72d0a4b, on cores 0 and 1 of an otherwise idle machine, counted 3826 s of bench run time, 1913 s on the two cores; its ``spec`` check took 2174 s and the whole run 49 minutes (206 s of build and 2754 s of tests and sign-off), so CI is near its 60 minutes as well.

Earlier runs, before these rows and cuts: at commit c85e0c4, with the resized cell, the bench's 63 ngspice runs took 1576 s (788 s on the two cores) and the ``spec`` check 924 s. At commit e3c896d, with the 20 kohm cell, they took 1451 s. The first run of ``signoff run --only spec`` at the 12.5 ps step, at commit 91a6793 on four workers of a loaded machine, had counted 4067 s of ngspice time, when the full-swing pairs still ran at 12.5 ps and the kit chain at more points.
