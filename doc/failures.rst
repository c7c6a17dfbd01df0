Design failures
===============

Each failure met while building the circuit is kept here with its cause and
the fix that was taken.

