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
     - The sizing study. Not covered yet (``plan:row:low_swing``).
   * - DR2
     - The share device between lines near 0.6 V saves about what its gate charge costs, so the share gate fault would lower energy.
     - high
     - The study must show a net saving at both corners, with the pulse set by an explicit delay of at least 2.5 share time constants at ss.
     - The sizing study and the share gate fault. Not covered yet (``plan:fault:share_gate_cut``).
   * - DR3
     - The output stage drives the new value before the share pulse disables it.
     - high
     - Break before make: stages are disabled before the share device turns on and enabled after its pulse falls.
     - A share-cell bench that prints the overlap at both corners. Not covered yet (``plan:cell:jl_rep_share_1``).
   * - DR4
     - With 10 uA tails a low-swing segment is three times slower than full swing and drops isolated bits.
     - high
     - Tails are sized in the study, and lost bits must be 0 for every link.
     - The study's delay table and the lost-bits row. Not covered yet (``plan:row:lost_bits``).
   * - DR5
     - The low swing collapses when cold at ss, and the kit's slow corner is hot.
     - high
     - The low-swing rows are also held at ss at the lowest datasheet temperature, with -40 C as the target.
     - The low-swing row with its temperatures. Not covered yet (``plan:row:low_swing``).
   * - DR6
     - Lines with only gate loads drift after an idle run, so the first edge differs from a running link.
     - medium
     - A termination or bleed at the receiving end, and PRBS preconditioning in benches and characterisation.
     - An idle-run case in the link bench. Not covered yet (``plan:bench:link``).
   * - DR7
     - The technology LEF understates the wire capacitance by about 2.8 times because it has no neighbour term.
     - medium
     - The ladder carries coupling capacitors, and the hand check uses a plate-plus-fringe estimate.
     - A unit test of the extracted wire against the hand estimate. Not covered yet (``plan:bench:link``).
   * - DR8
     - A 2/4 um full-swing baseline loses bits at ss.
     - high
     - ``jl_rep_full_1`` is drawn at Wn = 4 um and Wp = 8 um per inverter.
     - The schematic and layout of ``jl_rep_full_1`` carry these sizes, and LVS in ``signoff run`` matches them. Lost bits at ss are not measured yet (``plan:row:lost_bits``).
   * - DR9
     - The bias current falls to about half at ss, and a mirrored tail loses current at low headroom.
     - medium
     - The tail stays saturated at 50 mV from a replica bias, and the bias cell's current must hold at ss.
     - The bias rows and the study's tail table. Not covered yet (``plan:row:bias``).
   * - DR10
     - The drop-width fault can pass LVS, because the kit's PCell rounds W/ng down and a 1% change matches.
     - medium
     - Each finger of the faulty device is widened by about 1.5%, and the fault's build checks the drawn width. The template's finger rule (multiples of 10 nm, at least 0.3 um) is enforced by ``jibeline.template.finger_width``, which the unit tests exercise.
     - The finger rule by ``tests/test_template.py``. The fault itself is not covered yet (``plan:fault:drop_device_width``).
   * - DR11
     - jibeline fill placed after routing would drop its bias strip onto router wires on Metal3.
     - medium
     - jibeline fill is placed before global routing, and ``VBN`` is a special net.
     - The routed check on a block with jibeline fill. Not covered yet (``jibeline:routed``).
   * - DR12
     - CI does not fit its hour with the full tables, benches and faults.
     - medium
     - Each stage has a budget, arcs loop in one ngspice process, ngspice runs one thread, and CI prints each stage's time.
     - ``.ci/run`` prints stage times. The characterisation and bench stages do not exist yet.
   * - DR13
     - The input pair's tail has no headroom at ss for common modes near 0.55 V.
     - medium
     - The front end must hold its gain from 0.4 V to 0.75 V at both corners.
     - The study's front-end table. Not covered yet (``plan:cell:jl_rep_low_1``).
   * - DR14
     - The receiver offset of about 25 mV worst in 30 samples still resolves a 100 mV pair.
     - none
     - None needed.
     - The receiver row with 30 samples. Not covered yet (``plan:row:receiver``).
