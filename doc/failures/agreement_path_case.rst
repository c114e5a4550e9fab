Agreement bench lost the logic in a clone path with capitals
============================================================

On a clean clone in /tmp/tmp.t28Frnu2eS, .ci/run's agreement bench gave no VALID in any
row at any corner, and printed "the transistor rows are void". The bench writes its
deck itself and put the project's absolute path into the d_cosim model line. ngspice
reads model parameters in lower case, so it looked for the logic's VVP file under
/tmp/tmp.t28frnu2es and found none, and the logic never ran. The paths of the earlier
clean-clone runs, whose agreement rows gave values, were not kept, so whether they had
capitals is not known.

The deck now reaches the project through a link named project_root in its run folder,
as signoff does with a link of its own for the plain decks (python/tests/test_agreement.py
covers a path with capitals).
