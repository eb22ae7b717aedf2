Findings on the kit's cells
===========================

We run the row deck on one row of every sg13g2_stdcell cell, once each, in
alphabetical order and abutting, built by ``tests/cases/rows/rows.py`` (case
kit_row) from the kit's GDS, with the roles and pins of the kit's LEF
(``tests/cases/rows/kit.toml``). ``tests/test_rows_cases.py`` runs it in
``make test`` and fails when the findings differ from the list below, by
one more or one fewer.

Row deck
--------

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - rule
     - cell
     - finding, and whether it is a real problem
   * - ROW.PIN.a
     - sg13g2_sdfbbp_1
     - Pin D is drawn on Metal2.pin in the GDS, and its LEF port holds
       Metal2 and Via1 rectangles beside the Metal1 one. The deck gives
       one item for the GDS shape and one for the LEF pin. It is a real
       departure from pins on Metal1: the Metal2 track over D is taken by
       the pin, so a row that counts on free Metal2 tracks over every cell
       meets a blocked one here. It is not a fault of the cell as a
       circuit, and the OpenROAD flow routes to a Metal2 pin.

Every other rule of the row deck is clean on the kit's row. The kit's cells
carry their own NWell and substrate ties, and the worst distance to a working
tie was 1.725 um in NWell and 1.640 um in the substrate in the run at commit
95cfbde. Rails, labels, abutment and the NWell and pSD of the kit's fill and
decap cells hold.
