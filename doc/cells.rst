Adding a cell
=============

A cell joins erleak by its name alone, in the ``CELLS`` of the Makefile and the ``[library]`` list of the
sign-off configurations. ``CELLS`` also takes ``all`` (every cell of the kit's catalogue that erleak
characterises) or a class such as ``combinational``. erleak reads the rest from the kit:

- the cell's identity, the kit's name of the cell: a cell is named by the kit's short name (mux2_1), its
  full name (sg13g2_mux2_1), or the specification's name where the kit's differs (mux2i_1 and einvp_1 of
  SG13G2 resolve to mux2_1 and einvn_2 through the twin table of ``erleak/kit/__init__.py``), and a cell named
  twice is run and written once;
- the subcircuit from the hd or SG13G2 SPICE netlist or the hdll CDL, converted as ``erleak/sim/netlist.py`` does;
- the output pin from the ``*.PININFO`` line of the library's CDL, where it is marked ``:O``, and the inputs
  as every other port but the library's power pins;
- the enable of a three-state output from the ``three_state`` attribute of the kit's Liberty of the
  library's reference corner (``(TE')`` on sky130's einvp_1, ``TE_B`` on SG13G2's einvn_2), with the level
  that drives the output;
- the states as every combination of the inputs, and the logic function and three-state condition from
  the measured truth table.

The states with the driver off are the ``float`` class, the output is left unconnected in them, and the
cell's second bench holds Z only in those states. The written ``three_state`` attribute is derived from
the measured float states, not from the kit's attribute.

Before any session starts, every device of a cell is checked against the kit's model library: its model
must be defined in the process section, and its length and width (divided by ``nf``) must fall in one of
the model's bins. A cell that fails is left out with its model and size named, and the other cells run.
A cell whose kit Liberty holds a storage group is refused, and so is a cell that the catalogue refuses
(``erleak catalogue`` writes the catalogue with every refusal and its reason).

A cell with more than one output (a full adder, say) has one state for every input vector, and each output's
function is read from its own column of the measured truth table.
