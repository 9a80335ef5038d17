Template
========

Every jibeline cell is drawn on this template. The numbers are held in the Python module ``jibeline.template`` and in the shared drawing module ``jibeline.cells.draw``, which every cell draws its frame, rails, ties, pins and gate band with, and a change needs a new design review.

Site and rails
--------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - ``CoreSite``, 0.48 um by 3.78 um. Every cell is a whole number of sites wide.
   * - Rails
     - ``VDD`` at the top and ``VSS`` at the bottom on Metal1, 0.44 um wide and centred on the cell edge.
   * - NWell
     - From y = 1.75 um to 4.17 um, and 0.24 um past each side, which is the boundary of the ``sg13g2_stdcell`` cells.
   * - pSD
     - From y = -0.18 um to 0.18 um over the substrate tie, and from 1.76 um to 3.60 um over the PMOS row, both 0.07 um past each side.
   * - Ties
     - Activ from y = -0.15 um to 0.15 um and from 3.63 um to 3.93 um across the full width, with one 0.16 um contact at the centre of every site.

Ties are drawn from Activ, Cont and Metal1 under the rails, as in the kit's cells, rather than with the ``ntap1`` and ``ptap1`` PCells. The ``ntap1`` PCell draws nBuLay 0.78 um high at rail height, which breaks NBL.a, and both PCells space their contacts on their own pitch, which gives ContBar faults where a cell abuts a kit cell. The wrappers for ``ntap1`` and ``ptap1`` remain for cells that tie wells away from the rails.

Pins
----

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Signal pins
     - Vertical Metal2 bars, 0.20 um wide, centred on x = 0.24 um + k * 0.48 um. A true pin and its complement are on neighbouring columns, true on the left.
   * - Pair pitch
     - 0.48 um, one column.
   * - Bias track
     - ``VBN`` on Metal3, 0.20 um wide, centred at y = 1.89 um across the full width of every cell.

The bias strip is 0.20 um wide, the Metal3 minimum, to keep the most room for the router's Metal3 wires. Its centre is at half the site height, so a flipped row keeps it in place.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Devices
     - ``sg13_lv_nmos`` and ``sg13_lv_pmos`` from the kit's ``SG13_dev`` PCells, L = 0.13 um unless a bias device needs more.
   * - Fingers
     - At least 0.30 um wide and a multiple of 10 nm, because the kit's PCell rounds W/ng down to its grid.
   * - NMOS row
     - Active area from y = 0.50 um, fingers up to 0.50 um wide.
   * - PMOS row
     - Active area from y = 2.20 um, fingers up to 1.0 um wide.
   * - Finger pitch
     - 0.51 um, as drawn by the kit's PCell at L = 0.13 um.
   * - Gate contacts
     - In the band between the rows, y = 1.45 um to 1.75 um on poly, with Metal1 from 1.43 um to 1.77 um to meet the Metal1 area rule (M1.d).
   * - Names
     - ``jl_<function>_<drive>``, for example ``jl_rep_low_2``.

The rows leave the band from y = 1.18 um to 2.02 um for the drain straps, the gate bus and the gate contacts. A wider NMOS finger brings its source Metal1 within 0.18 um (M1.b) of the drain strap at y = 1.18 um. The kit's PMOS PCell draws pSD 0.30 um past its active area, and that pSD must end below the ``VDD`` tie at y = 3.63 um, which allows about 1.1 um. The PMOS limit is set at 1.0 um, the widest finger drawn and checked so far. The PCells refuse wider fingers, and ``jl_rep_full_1`` uses eight fingers on each device (0.5 um and 1.0 um).

Cells that do not use ``VBN`` still carry the strip as a feedthrough pin, so the bias line continues past them.
