# ota layout: straps without via cuts

Case: the first extraction of the drawn `ota` did not match the schematic. The gates of the base tail top devices, and many drain columns, were on nets of their own, though the straps were drawn over them.

Cause: two things removed via cuts. Metal painted over a contact tile in Magic replaces the contact, and the metal2 straps and metal3 tracks were painted after the vias. Where a via was centred on a half-grid point (a finger width of 9.865 um puts the diffusion edge on one), the tile came out 0.255 um wide and Magic's grid-aligned cut of 0.15 um with 0.055 um border had no room.

Fix: the script holds every contact back and paints them last, and it snaps each via centre to the 5 nm grid before it draws the tile. Via2 and via3 pads were widened to cover the tile in both directions, which the enclosure rules of both decks ask for.
