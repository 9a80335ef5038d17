Study
=====

Every figure of the library's low-swing claims is a ratio to a link that you can build from ``jl_rep_full_1`` or from the kit's own buffers. This document gives the reference wire that every bench uses and the full-swing baseline beside the kit's nearest buffer chain. The sizing of the low-swing and charge-recycling repeaters follows in later sections.

Reference wire
--------------

The reference wire is a shielded pair on Metal5. From bottom to top it holds a ``VSS`` shield, the true line, the complement line and a second ``VSS`` shield, all 0.20 um wide at 0.21 um spacing, which are the minimum width and the first spacing of the technology LEF. Nothing is drawn under the pair.

``make wire`` runs ``python -m jibeline.wire``, which draws the four lines at 100 um and 200 um, extracts both with the kit's Magic set-up and takes the difference, so the end effects cancel. It then writes ``build/wire/m5_pair.toml``. Magic was chosen because ``signoff extract`` uses the same set-up for the cells, so the wire and the cells are extracted alike. klayout-pex would not add an independent figure here, because its engines are a wrapper around Magic, FasterCap (which this machine does not have) and a 2.5D engine that its authors describe as under development.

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

Magic's capacitances do not agree with either of the other methods. Magic 8.3.629 applies the kit's sidewall coefficient for Metal5 (53.129 aF/um over the spacing plus 0.021 um) in full, which gives 0.231 fF/um, 1.96 times the OpenRCX table and 2.48 times the hand estimate. Its fringe model then leaves the inner lines almost no capacitance to the substrate. The OpenRCX table and the hand estimate agree within a factor of 1.26 on coupling and 1.40 on the total to ``VSS``. The ladder therefore takes its capacitances from the OpenRCX table and its resistance from Magic. The comparisons of Magic's capacitances stay in ``tests/test_wire.py`` as listed misses, and the disagreement is open in ``signoff/pending`` (``plan:wire:magic_coupling``). Note that ``signoff`` extracts the cells with the same Magic set-up, so the cells' own wiring capacitance at minimum spacing may be high by a similar factor.

Because the two lines of the pair switch in opposite senses, each line sees 0.150 fF/um to ``VSS`` and twice 0.118 fF/um to its partner, 0.385 pF per millimetre in all. A single line between two shields, as the kit's buffer chain uses it, sees 0.268 pF per millimetre, so each line of the pair is 1.44 times as heavy.

The sizing study also uses the pair at twice the minimum spacing, with all three gaps at 0.42 um. The OpenRCX table gives no coupling at that distance, only a total of 0.0840 fF/um for each edge, so ``make wire`` splits that total between the neighbour and ground in the proportion of the hand estimate at 0.42 um (0.048 fF/um of coupling against 0.008 fF/um of ground for each edge). The result is 0.0238 fF/um to the substrate and 0.0720 fF/um each to the shield and the partner, written to the table ``[wide]`` of ``build/wire/m5_pair.toml``. Each line of the wide pair then sees 0.240 pF per millimetre with its partner switching the other way, 0.62 times the load at minimum spacing. The split is an estimate, but the load hardly depends on it, because the partner's share counts twice and the shield's once. A neighbour share of 81% instead of 86% would give 0.236 pF per millimetre.

Ladder and link bench
---------------------

``jibeline.ladder`` writes a segment as 20 pi sections per millimetre, with the coupling capacitor between the two lines in every section. The single-line ladder of the kit chain puts the partner's capacitance to ``VSS``, because in its place lies a third shield.

``jibeline.link`` builds a link of four segments. An ideal source with 50 ps edges drives the first cell, each cell drives one segment, and a fifth cell on its own supply loads the last segment. The source sends three periods of a PRBS7 (127 bits). The first period warms the link up, the second is measured and the third carries the last measured bits to the far end.

.. list-table:: Figures of the link bench
   :header-rows: 1

   * - Figure
     - Measured as
   * - Energy per bit
     - charge drawn from the measured ``VDD`` over the second period, times ``VDD``, divided by 127. The first four cells are on that supply.
   * - Wire, cells and static parts
     - the wire part is the charge into each segment's capacitance, taken from ammeters at both ends of every line, times ``VDD``. The static part is the supply current at the DC operating point. The cells' part is the rest.
   * - Delay per segment
     - the time from a pair crossing at the far end of the first segment to the same crossing at the far end of the fourth, divided by three, averaged over the measured period
   * - Worst swing
     - the least far-end difference half a bit after each crossing, in the sense of the new bit
   * - Bits lost
     - far-end samples at the middle of each bit, delayed by the median latency from the source, whose sign differs from the bit sent
   * - Idle cases
     - a single bit after three bits at each level, started from the DC operating point, with its own lost bits and delay

A single line is compared with an ideal complement, so its difference is twice its voltage less ``VDD`` and full swing reads as ``VDD`` for either kind of link.

``signoff run`` runs the bench as ``[[bench]] link`` on the extracted netlists of ``jl_rep_full_1`` and ``sg13g2_buf_4``. It runs the three points at which x1 loses no bit at ss (0.5 mm at 0.5 and 1 Gb/s, 1 mm at 0.5 Gb/s) at both corners, and at ss at -40 C as an extra temperature. The rows ``full_lost_bits`` hold the lost bits of the full-swing link at 0 there. The energy, delay and swing of both links are stretch rows. After the verdict, ``make signoff`` prints the bench's run time for each corner. In the clean-clone run of ``.ci/run`` at commit 888fb98 on 2 cores, the nine runs took 75 s at tt, 69 s at ss 125 C and 71 s at ss -40 C, 216 s of run time in all, and the ``spec`` check took 150 s against the architecture's 10 minutes.

``make linkstudy`` runs the whole sweep outside ``signoff``: the full-swing link and chains of ``sg13g2_buf_2``, ``_4``, ``_8`` and ``_16`` at 0.5 mm, 1 mm and 2 mm and at 0.5 Gb/s and 1 Gb/s, at tt, ss 125 C and ss -40 C. It writes ``doc/study/link_sweep.csv`` and the tables below. The tables come from the run of ``make linkstudy JOBS=7`` on the tree of commit a194c30, which took 191 s for 270 runs on 8 cores. A second run at commit ea571d8 wrote the same table to the last digit.

.. include:: study/link_tables.rst

Full-swing baseline
-------------------

At ss, ``jl_rep_full_1`` loses no bit on 0.5 mm segments at either rate and on 1 mm segments at 0.5 Gb/s, at 125 C and at -40 C. On 1 mm at 1 Gb/s it loses 59 of 127 bits, and on 2 mm it loses 56 to 60 at either rate. The lost bits start as short bits. Each stage passes an isolated bit a little narrower, because its first edge starts from the rail and its second from a partial swing, and by the fourth segment the bit is gone. At tt the link works up to 2 mm at 0.5 Gb/s and loses 53 bits on 2 mm at 1 Gb/s.

x1 is therefore meant for segments up to 0.5 mm at 1 Gb/s and up to 1 mm at 0.5 Gb/s. The drive variants ``jl_rep_full_2`` and ``jl_rep_full_4`` must take over on 1 mm at 1 Gb/s and on 2 mm. Note that this differs from the architecture's review, which found 4/8 um working on 1 mm at 1 Gb/s at ss. That probe did not use this extracted wire, and the ratios of the sizing study at 1 mm and 1 Gb/s need the x2 baseline.

The energy follows the wire. At 0.5 mm and 1 Gb/s the wire takes 86% of the link's 657 fJ per bit at tt, and the static part is below 0.01 fJ. The hand figure for the wire is 64 transitions in 127 bits, each charging one line of each of the four segments by 0.193 pF to ``VDD``, which gives 559 fJ per bit at tt against 564 fJ measured. ``tests/test_link.py`` holds this within 5% at tt on 0.5 mm, and holds the delay per segment within 5% of ngspice's own measure of a single step.

Kit buffer chain
----------------

The kit's nearest buffer is chosen by the sweep. Of the points at which the full-swing link loses no bit, a buffer is left out if its chain loses a bit at any of them, and the others are ranked by the mean magnitude of the log of their delay per segment over that of the full-swing link. ``sg13g2_buf_2`` loses bits at those points. ``sg13g2_buf_4`` is nearest, with its delay off by a factor of 1.13 on average (slower at 0.5 mm, faster at 1 mm), against 1.44 for ``sg13g2_buf_8`` and 1.89 for ``sg13g2_buf_16``. Its output stage (2.96 um NMOS, 4.48 um PMOS) is smaller than each inverter of ``jl_rep_full_1`` (4 um and 8 um), because one line between shields is 1.44 times lighter than a line of the pair. ``python -m jibeline.link nearest doc/study/link_sweep.csv`` prints the ranking.

On one line of the same ladder, the ``sg13g2_buf_4`` chain takes 235 fJ per bit at tt and 189 fJ at ss on 0.5 mm at 1 Gb/s, against 657 fJ and 530 fJ for the full-swing pair, a ratio of 2.8. The pair pays for two lines and for a coupling capacitance that its partner doubles, which is the charge that a low-swing link must save.
