# Rule faults of the first top cell

The first draw of `rx` had 91 faults in Magic's full rules. Ninety were `via3 width < 0.32`, one at every metal3 to metal4 via. The kit's via3 cut is 0.2 um, but Magic builds it from a contact area of at least 0.32 um, and the script drew 0.28 um as for via2. The via3 area is now 0.32 um.

The last fault was metal3 spacing at the follower's right edge. The `pb` line dropped straight onto the follower's pad 0.5 um from the via stack of `out`, whose label sits beside it. `pb` now turns off its track 4.5 um inside the follower and reaches the pad on metal4.

Both were found by `make build/layout/rx.gds`, which fails unless Magic reports no faults, and the top cell then matched `spice/rx.spice` at the first extraction.
