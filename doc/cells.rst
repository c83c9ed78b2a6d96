Adding a cell
=============

A cell joins erleak by its name alone, in the ``CELLS`` of the Makefile and the ``[library]`` list of the
sign-off configurations. erleak reads the rest from the kit:

- the subcircuit from the hd SPICE netlist or the hdll CDL, converted as ``erleak/netlist.py`` does;
- the output pin from the ``*.PININFO`` line of the library's CDL, where it is marked ``:O``, and the inputs
  as every other port but the four power pins;
- the states as every combination of the inputs, and the logic function and three-state condition from
  the measured truth table.

The one fact that the kit's netlists do not carry is the enable of a three-state output. ``*.PININFO``
marks TE of einvp_1 as an input like A, and nothing in the subcircuit says which input turns the driver
off. erleak needs it before it measures anything: the states with the enable low are the ``float`` class,
the output is left unconnected in them, and einvp_1's second bench holds Z only in those states. The enable
is therefore named in ``ENABLES`` of ``erleak/kit.py``, one entry per three-state cell. The written
``three_state`` attribute is still derived from the measured float states, not from that entry.

A cell with more than one output (a half adder, say) is refused with a message, because a leakage state
and its truth table are read from one output.
