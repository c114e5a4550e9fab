Logic bench checks that could not fail
======================================

The first build of the logic bench passed every conversion with the reversal's LSB
plate left in its D1 position, with VALID a cycle late and with the return to VCM a
cycle late. Each check appended its reason to the row's string through a task argument
declared inout string, and Icarus 13 returns nothing from such an argument, so every row
ended with an empty list of reasons. The reasons of the row in progress are now held in
one variable of the bench, which is safe because rows never overlap, and the bench was
run against ten such changes to the logic, each of which it now fails.
