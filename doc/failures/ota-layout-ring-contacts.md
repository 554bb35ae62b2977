# ota layout: abutting guard rings

Case: both DRC decks found 369 licon.2 errors (contact spacing under 0.17 um) along the borders between devices of a row.

Cause: devices were placed with their guard rings on one shared centre line. Where two devices of unequal height meet, the generators space their ring contacts from different ends, so the two rows of contacts on the shared edge overlap with an offset.

Fix: the rings stand 0.5 um apart. The n-wells of neighbouring pfets still merge, and every pfet ring has its own tie to vdd.
