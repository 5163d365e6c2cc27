.. ------------------------------------------------------------------------------
.. design_notes.rst   design failures met and their fixes
.. ------------------------------------------------------------------------------

===================
MASTIC design notes
===================

1. Failures and fixes
=====================

Each failure met while the channel was designed is kept below with its cause
and its fix. The runs named are schematic simulations at the corner given.

