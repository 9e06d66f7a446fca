Bad Lab 1 submissions, written by the project (tests/test_grade.py). Each folder is one
submission; the grader must withhold points with the reason given:

- missing_stk: no rl_switch.stk (compaction, and everything that needs a layout)
- stick_syntax: an unknown character '?' in [front] (compaction; the reason names file:line:col)
- netlist_name: the schematic's module is named rl_switch2 (netlist)
- cell_escape: `cell ../rl_switch`, a cell name that would write outside the work folder (compaction)
- sch_opens_file: the schematic opens a file outside its folder (netlist; never executed)
- sch_imports_os: the schematic imports os (netlist; never executed)

Made at test time (GDS and symlinks are not committed): a submitted rl_switch.gds with a
layer outside the kit, and a rl_switch.stk that is a symlink out of the folder.
