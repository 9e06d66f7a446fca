"""Race tiles: the composition layer (issue "Race tiles").

A race tile is a race network described as data (``tiles/<name>/<name>.tile``, read by
``desc``): which input drives which CDL tap on which race line, and where the termination
switch sits.  From that one description the package generates

* the layout (``layout``): the library's slice cells abutted on the slice template, rows
  flipped in turn so that they share rails, race lines joined on their Metal2 tracks, CDL
  taps on their Metal1 lines, a prBoundary, the tile's pin shapes and labels;
* the schematic (``schematic``): an hdl21 module written from the description and the
  cells' hand-written schematics, never extracted from the layout;
* the Verilog model (``verilog``): which line falls first, tap by tap;
* the LEF macro (``omsticks.views.lef.macro_lef`` with CLASS BLOCK);

and ``signoff`` runs the kit's DRC, LVS (KLayout and Magic + netgen), Magic extraction and
ngspice on every input vector at tt and ss against the Verilog model run by iverilog.
"""
